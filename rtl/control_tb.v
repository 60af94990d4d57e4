// =============================================================================
// control_tb.v  Icarus testbench of the phase and mode generator
// =============================================================================

`timescale 1ns / 1ps

module control_tb;

    localparam real HALF    = 1.25;
    localparam      TICKS   = 40;
    localparam      PERIODS = 4;

    reg clk = 1'b0;
    reg rst = 1'b1;

    wire phia_e, phia_e_b, phia, phia_b, phib_e, phib_e_b, phib, phib_b;
    wire mode1, mode1_b, mode2, mode2_b;

    control dut (
        .clk(clk), .rst(rst),
        .phia_e(phia_e), .phia_e_b(phia_e_b), .phia(phia), .phia_b(phia_b),
        .phib_e(phib_e), .phib_e_b(phib_e_b), .phib(phib), .phib_b(phib_b),
        .mode1(mode1), .mode1_b(mode1_b), .mode2(mode2), .mode2_b(mode2_b)
    );

    always #HALF clk = !clk;

    integer errors  = 0;
    integer checked = 0;

    // -------------------------------------------------------------------------
    // Expected levels
    // -------------------------------------------------------------------------

    // phase order {phia_e, phia, phib_e, phib, mode1, mode2}
    function [5:0] expected(input integer tick);
        begin
            expected[5] = tick >= 0  && tick <= 17;
            expected[4] = tick >= 0  && tick <= 18;
            expected[3] = tick >= 20 && tick <= 37;
            expected[2] = tick >= 20 && tick <= 38;
            expected[1] = !(tick >= 19 && tick <= 38);
            expected[0] = tick >= 19 && tick <= 38;
        end
    endfunction

    wire [5:0] levels = {phia_e, phia, phib_e, phib, mode1, mode2};

    task fail(input [8*64-1:0] what, input integer tick);
        begin
            errors = errors + 1;
            if (errors <= 20)
                $display("control_tb: tick %0d: %0s (phia_e phia phib_e phib mode1 mode2 = %b)",
                         tick, what, levels);
        end
    endtask

    // -------------------------------------------------------------------------
    // Checks at one tick
    // -------------------------------------------------------------------------

    task check_complements(input integer tick);
        begin
            if (phia_e_b !== !phia_e) fail("phia_e_b is not the inverse of phia_e", tick);
            if (phia_b   !== !phia)   fail("phia_b is not the inverse of phia", tick);
            if (phib_e_b !== !phib_e) fail("phib_e_b is not the inverse of phib_e", tick);
            if (phib_b   !== !phib)   fail("phib_b is not the inverse of phib", tick);
            if (mode1_b  !== !mode1)  fail("mode1_b is not the inverse of mode1", tick);
            if (mode2_b  !== !mode2)  fail("mode2_b is not the inverse of mode2", tick);
        end
    endtask

    task check_reset_state(input integer tick);
        begin
            if (levels !== 6'b000010) fail("reset state is not that of tick 39", tick);
            check_complements(tick);
        end
    endtask

    reg [5:0] previous;

    task check_tick(input integer count);
        integer tick;
        reg [5:0] now;
        begin
            tick = count % TICKS;
            now  = levels;
            checked = checked + 1;

            if (now !== expected(tick)) fail("levels differ from the phase table", tick);
            check_complements(tick);

            // non-overlap
            if (phia && phib)     fail("phia overlaps phib", tick);
            if (phia_e && phib_e) fail("phia_e overlaps phib_e", tick);
            if (phia_e && !phia)  fail("phia_e is high without phia", tick);
            if (phib_e && !phib)  fail("phib_e is high without phib", tick);

            // early phase rises with its late phase and falls one tick before it
            if (now[5] !== previous[5] || now[4] !== previous[4]) begin
                if (now[4] && !previous[4] && !(now[5] && !previous[5]))
                    fail("phia rose without phia_e", tick);
                if (now[5] && !previous[5] && !(now[4] && !previous[4]))
                    fail("phia_e rose without phia", tick);
                if (!now[5] && previous[5] && !(now[4] && previous[4]))
                    fail("phia_e fell but phia did not stay high", tick);
                if (!now[4] && previous[4] && !(!now[5] && !previous[5]))
                    fail("phia fell but phia_e was not low a tick before", tick);
            end
            if (now[3] !== previous[3] || now[2] !== previous[2]) begin
                if (now[2] && !previous[2] && !(now[3] && !previous[3]))
                    fail("phib rose without phib_e", tick);
                if (now[3] && !previous[3] && !(now[2] && !previous[2]))
                    fail("phib_e rose without phib", tick);
                if (!now[3] && previous[3] && !(now[2] && previous[2]))
                    fail("phib_e fell but phib did not stay high", tick);
                if (!now[2] && previous[2] && !(!now[3] && !previous[3]))
                    fail("phib fell but phib_e was not low a tick before", tick);
            end

            // mode changes only in the gaps
            if (now[1:0] !== previous[1:0]) begin
                if (tick != 19 && tick != 39)
                    fail("mode changed outside ticks 19 and 39", tick);
                if (phia_e || phia || phib_e || phib)
                    fail("mode changed while a phase is high", tick);
            end

            previous = now;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    integer count;
    integer held;

    initial begin
        // reset held over several clock edges
        for (held = 0; held < 5; held = held + 1) begin
            @(negedge clk);
            check_reset_state(39);
        end

        // release between edges, the next rising edge starts tick 0
        previous = levels;
        rst = 1'b0;
        for (count = 0; count < PERIODS * TICKS; count = count + 1) begin
            @(negedge clk);
            check_tick(count);
        end

        // asynchronous reset in the middle of phase A
        repeat (7) @(negedge clk);
        #(HALF / 2) rst = 1'b1;
        #(HALF / 4) check_reset_state(39);
        repeat (3) @(negedge clk);
        check_reset_state(39);

        // restart after the second reset
        previous = levels;
        rst = 1'b0;
        for (count = 0; count < TICKS; count = count + 1) begin
            @(negedge clk);
            check_tick(count);
        end

        if (errors == 0) begin
            $display("control_tb: PASS, %0d ticks in %0d periods checked against the phase table",
                     checked, checked / TICKS);
            $finish;
        end else begin
            $display("control_tb: FAIL, %0d errors in %0d ticks", errors, checked);
            $fatal(1, "control_tb: the control logic does not match the phase table");
        end
    end

endmodule
