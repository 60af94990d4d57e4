# andlay

andlay is a Python library of analog layout primitives for IHP SG13G2. Every primitive is
drawn with klayout.db from the kit's SG13_dev PCells and writes its own schematic netlist from
the same parameters, so that LVS compares two independent descriptions. The library is being
proved on the shared four-input OTA of a pipeline ADC front end at 1.2 V.

## 1. Set-up and use

The two commands below build everything from source and run every test.

| Command     | What it does |
|-------------|--------------|
| `make`      | installs the Python package, then draws every layout and writes every netlist into build/ |
| `make test` | runs `make`, the unit tests, then `signoff run` on each configuration, whole |

`make` also builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into build/gmid (16 tables
of the corners and lengths that the sizing reads, about 11 CPU minutes and 1.2 GB), and then evaluates the committed OTA sizes at the 14 corners
of the specification (`make sizing-check`), which fails if a sizing target is missed.
`make tables GMID_JOBS=2` builds the tables alone on two ngspice processes. `make sizing`
searches the sizes again and rewrites cells/ota/sizes.spice and doc/sizing_corners.rst.

`make` also builds the ngspice model of the control logic (rtl/control.v) into build/rtl with
ngspice's vlnggen, which the settle and modes benches load through d_cosim, and `make test`
first runs the logic's own Icarus testbench (`make rtl-test`).

`make mc` runs 200 more Monte Carlo samples of the mc bench at ss_1v08 with seed 2 through
`signoff sim` (MC_SAMPLES, MC_SEED and MC_JOBS change them) and writes their histogram of gain
and settling error to doc/mc_histogram.svg, naming its run.

`make pictures` writes a PNG view of every built cell into build/pictures.

The tools below must be on the PATH. They are part of the machine image, not of this repository.

| Tool      | Use |
|-----------|-----|
| klayout   | drawing, under `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout folder |
| signoff   | the project's sign-off: DRC, LVS, extraction, benches and planted faults |
| ngspice, magic | called by signoff |
| iverilog, vvp | the control logic's testbench |
| verilator, g++ | the control logic's model, through ngspice's vlnggen |

PDK_ROOT must hold ihp-sg13g2. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## 2. Primitives

Each primitive is a class with `draw(layout)`, `netlist()` and `expects()`. The last one
declares the rings and end dummies that the cell must contain, from its parameters alone, and
`python3 -m andlay.structure --build build` checks them in the GDS.

| Primitive | Class | Ports |
|-----------|-------|-------|
| mos row, n fingers with an end dummy each side and its own ring | `MosRow(kind, w, l, fingers)` | d g s vss (n) or vdd (p) |
| common-centroid differential pair, ABBA units of two fingers | `DiffPair(kind, w, l, fingers)` | da db ga gb s vss (n) or vdd (p) |
| ptap ring, or ntap ring in n-well | `GuardRing(kind, width, height, content)` | vss (ptap) or vdd (ntap) |
| cascode mirror 1:N, reference units spread through the output units | `CascodeMirror(kind, w, l, cascode_l, ratio, fingers)` | iref out vcas vss (n) or vdd (p) |
| cap_cmim unit array, common centroid on both sides, in a ring of dummy units | `CapArray(unit, groups)` | one bottom plate a group and side (cfp ... cs3n), topp topn vss |
| transmission gate, each device in its own ring | `TransmissionGate(width, ratio, length, fingers, pmos_fingers)` | a b en en_b vss vdd |

Widths are a finger's, in um, but for the transmission gate, whose width is the NMOS total. Every grid point of tests/cases/*.toml is a cell of
signoff/primitives.toml, named from its parameters, such as `diffpair_p_w3_l0p3_f16`.

## 3. Repository

| Path | Contents |
|------|----------|
| andlay/ | technology data, PCell access, drawing helpers, primitives, build, structure check |
| andlay/sizing/ | gm/ID table generator and reader, switch and stage loads, OTA sizing, transistor-level probe |
| andlay/bench/ | readers of the OTA benches' output and the settle and modes sequence generators |
| cells/ota/ | OTA netlist, its design choices and loads, and the generated sizes |
| cells/mdac_pair/ | the stage-1 and stage-2 MDACs around the OTA |
| rtl/ | the control logic and its Icarus testbench |
| benches/ | ngspice decks of the characterisation benches and of the OTA |
| signoff/ | configurations, copies of the locked specification, open items |
| tests/ | unit tests, grid points (cases/), fault patches (faults/) |
| doc/ | design review table, bench notes, load sizing and OTA sizing reports |

## 4. gm/ID tables

`andlay.sizing.lookup` reads the tables through pygmid's `Lookup`, after checking that every
length, voltage and ratio lies inside the table, since pygmid extrapolates without a warning.
pygmid does not serve the inverse lookup: its `look_upVGS` prints a warning and returns NaN
for a gm/ID above the peak, so `Table.vgs` solves for VGS on the table's own interpolated
curve with numpy. The tables, their grid and their measured error are described in
doc/gmid_tables.rst.

The sizing code (`andlay.sizing.devices`) reads single points tens of thousands of times, and
one call of pygmid's `Lookup` for each quantity is about a hundred times slower than needed. It
therefore interpolates the same arrays linearly in every axis, as `Lookup` does, after the
same range check, and a test compares the two.

## 5. OTA sizing

`python3 -m andlay.sizing.ota` sizes every device of the shared OTA (cells/ota/ota.spice)
from the tables, the design choices of cells/ota/design.toml and the stage loads of
cells/ota/load.toml, and writes the sizes to cells/ota/sizes.spice, which the netlist reads.
`python3 -m andlay.sizing.probe --corners tt` simulates the sized netlist in ngspice as a
second opinion on the model. The method, the predictions at every corner and the comparison
are in doc/load_sizing.rst and doc/sizing.rst.

## 6. OTA sign-off

signoff/ota.toml signs off the cell `ota` against the locked specification
signoff/ota.limits.toml and the project's own rows. Until the OTA layout exists the rows are
held to the schematic. `signoff sim signoff/ota.toml openloop --schematic --corner tt` prints
the openloop bench's figures at one corner. The netlist, the benches and their results at the
14 corners are described in doc/ota.rst. The MDAC pair (cells/mdac_pair/mdac_pair.spice) runs
under the control logic in the settle and modes benches (doc/settle_bench.rst,
doc/modes_bench.rst). The cmfb bench starts the MDAC pair from zero and steps its input common
mode (doc/cmfb_bench.rst), the noise bench refers the OTA's noise to its input in stage-1 mode
(doc/noise_bench.rst), and the mc bench reads the gain and the stage-1 settling of one mismatch
sample a run (doc/mc_bench.rst). The planted faults of the extra branch and of the phases are
[[fault]] entries of signoff/ota.toml. The control logic is described in doc/control.rst.
