// =============================================================================
// control.v  Phase and mode generator of the shared OTA
// =============================================================================

`timescale 1ns / 1ps

module control (
    input  wire clk,
    input  wire rst,
    output reg  phia_e,
    output reg  phia_e_b,
    output reg  phia,
    output reg  phia_b,
    output reg  phib_e,
    output reg  phib_e_b,
    output reg  phib,
    output reg  phib_b,
    output reg  mode1,
    output reg  mode1_b,
    output reg  mode2,
    output reg  mode2_b
);

    localparam [5:0] LAST = 6'd39;

    reg  [5:0] tick;
    wire [5:0] next = (tick == LAST) ? 6'd0 : tick + 6'd1;

    // decode of the next tick
    wire a_early = next <= 6'd17;
    wire a_late  = next <= 6'd18;
    wire b_early = next >= 6'd20 && next <= 6'd37;
    wire b_late  = next >= 6'd20 && next <= 6'd38;
    wire stage2  = next >= 6'd19 && next <= 6'd38;

    // Every output and its complement has its own flop, so that no decode glitch and
    // no inverter delay reaches the switches.
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            tick     <= LAST;
            phia_e   <= 1'b0;
            phia_e_b <= 1'b1;
            phia     <= 1'b0;
            phia_b   <= 1'b1;
            phib_e   <= 1'b0;
            phib_e_b <= 1'b1;
            phib     <= 1'b0;
            phib_b   <= 1'b1;
            mode1    <= 1'b1;
            mode1_b  <= 1'b0;
            mode2    <= 1'b0;
            mode2_b  <= 1'b1;
        end else begin
            tick     <= next;
            phia_e   <= a_early;
            phia_e_b <= !a_early;
            phia     <= a_late;
            phia_b   <= !a_late;
            phib_e   <= b_early;
            phib_e_b <= !b_early;
            phib     <= b_late;
            phib_b   <= !b_late;
            mode1    <= !stage2;
            mode1_b  <= stage2;
            mode2    <= stage2;
            mode2_b  <= !stage2;
        end
    end

endmodule
