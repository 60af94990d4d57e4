..
   ==============================================================================
   gmid_tables.rst  gm/ID tables of the lv MOS devices
   ==============================================================================

gm/ID Tables
============

1. Design
---------

The gm/ID tables hold the small-signal values of ``sg13_lv_nmos`` and
``sg13_lv_pmos`` over length, gate, drain and body voltage, for the OTA sizing
code. They are built by ``python3 -m andlay.sizing.tables`` (``make tables``)
from ngspice DC sweeps with the kit's models, ``cornerMOSlv.lib`` and the
PSP103 OSDI module. Each run simulates one finger of W = 5 um (``ng=1``) at one
corner and one length. It steps the body source over the VSB axis and runs a
nested DC sweep of VDS and VGS at each step, with VDS as the inner sweep. A VDS
step changes the drain current less than a VGS step, so the run needs fewer Newton
iterations: 0.83 million against 1.00 million with VGS inside, for the NMOS at
tt, 27 C and L = 0.3 um (ngspice ``rusage``, tree of this note). The PMOS
sources are turned so that every voltage is swept as a magnitude. Every
current, conductance and capacitance is divided by 5 um before it is stored,
so the tables hold values per um of width. Runs use one ngspice thread each
and are spread over a process pool (``--jobs``, by default the number of
cores).

Only the corners and lengths that the OTA sizing reads are built. The corners
are the processes and temperatures of the corners in ``signoff/ota.limits.toml``,
which leave out ff at 27 C, and the lengths are those of the devices in
``cells/ota/sizes.spice`` and of the comparator device in
``cells/ota/load.toml``. Both lists are held in ``CORNERS`` and ``LENGTHS`` of
the generator, and ``tests/test_gmid.py`` fails when they differ from what the
OTA uses, so a new corner or device length must be added there before the
sizing can read it.

The tables cover the corners in the following table, 16 files in all, each
written to ``build/gmid/<device>_<process>_<temp>.pkl`` (for example
``nmos_tt_27.pkl`` or ``pmos_ss_-40.pkl``).

=========  ======================================  ===============
Process    Model section of ``cornerMOSlv.lib``    Temperature (C)
=========  ======================================  ===============
tt         ``mos_tt``                              -40, 27, 85
ss         ``mos_ss``                              -40, 27, 85
ff         ``mos_ff``                              -40, 85
=========  ======================================  ===============

The grid is listed in the following table. VGS, VDS and VSB are magnitudes for
both devices. The steps are finest where the interpolation error of section 3
concentrates: VGS below 0.75 V, where ID, GM and GDS are exponential in VGS,
and VDS from 0.05 V to 0.25 V, where GDS of a long device in weak inversion
falls exponentially with VDS.

=====  ==================  ==========================================================  ======
Axis   Range               Steps                                                       Points
=====  ==================  ==========================================================  ======
L      0.13 um to 2 um     NMOS: 0.13, 0.3, 1 and 2 um                                 4
                           PMOS: 0.13, 0.2, 0.3, 0.5 and 2 um                          5
VGS    0 V to 1.32 V       7.5 mV to 0.15 V, 6.25 mV to 0.6 V, 7.5 mV to 0.75 V,       137
                           15 mV to 0.9 V, 30 mV to 1.32 V
VDS    0 V to 1.32 V       10 mV to 0.05 V, 5 mV to 0.25 V, 10 mV to 0.4 V,            92
                           15 mV to 0.55 V, 30 mV to 0.7 V, 20 mV to 0.72 V,
                           40 mV to 1.32 V
VSB    0 V to 1 V          30 mV to 0.36 V, 40 mV to 1 V                               29
=====  ==================  ==========================================================  ======

VSB reaches 1 V so that every OTA device with its body on a rail and its
source well off it, such as the NMOS inputs of the PMOS-side boosters, lies
inside the table.

Each table is a pickled dict in the layout that pygmid's ``Lookup`` loads. The
axes ``L`` (um), ``VGS``, ``VDS`` and ``VSB`` (V) are 1-D float64 arrays. Every
quantity is a float32 array in the order L, VGS, VDS, VSB, of shape
(4, 137, 92, 29) for the NMOS and (5, 137, 92, 29) for the PMOS. The stored
quantities and the PSP103 operating-point values they are made of are listed
in the following table.

=========  ======  ====================================  ==================================
Key        Unit    PSP103 values                         Meaning
=========  ======  ====================================  ==================================
ID         A/um    ``ids``                               drain current
GM         S/um    ``gm``                                transconductance
GMB        S/um    ``gmb``                               body transconductance
GDS        S/um    ``gds``                               output conductance
CGG        F/um    ``cgg + cgsol + cgdol``               gate capacitance with overlap
CGS        F/um    ``cgs + cgsol``                       gate-source capacitance
CGD        F/um    ``cgd + cgdol``                       gate-drain capacitance
CDD        F/um    ``cdd + cgdol + cjd``                 drain capacitance with junction
CJD        F/um    ``cjd``                               drain junction capacitance
VDSAT      V       ``vdss``                              saturation voltage
VTH        V       ``vth``                               threshold voltage
=========  ======  ====================================  ==================================

The dict also holds ``W`` = 1.0 (um), ``TEMP`` in kelvin, ``DEVICE``,
``PROCESS``, ``MODEL`` (library and section), ``GRID``, ``WIDTH`` (the
simulated finger, 5 um), ``NFING`` = 1 and ``INFO``, which names the command
that wrote the table.

The names and signs were read from an ``.op`` with ``show all`` of both devices
at VGS = VDS = 0.6 V. PSP103 reports ``ids``, ``gm``, ``gmb``, ``gds``,
``vth`` and ``vdss`` of the PMOS as positive magnitudes, so no sign is turned.
Its ``cgg``, ``cgs`` and ``cgd`` leave out the overlap capacitances, which it
reports as ``cgsol`` and ``cgdol``, and its ``cdd`` is the intrinsic part only.
The sums in the table above are checked against a 1 MHz AC analysis in
section 4.

2. Reader
---------

``andlay.sizing.lookup`` reads a table through pygmid's ``Lookup``.
``load(device, process, temp, folder="build/gmid")`` returns a ``Table`` and
fails with ``TableError`` on a missing file, a pickle that cannot be read, a
dict without a required key, an axis that does not rise, a quantity of the
wrong shape or with non-finite values, and a table of another device or
corner. The methods of ``Table`` are listed in the following table.

===================================================  ========================================================
Method                                               Result
===================================================  ========================================================
``point(L, VGS, VDS, VSB)``                          dict of the 11 quantities per um at one bias
``vgs(L, VDS, VSB, id_w=None, gm_id=None)``          VGS of a current density (A/um) or of a gm/ID (S/A)
``look_up(out, **kwargs)``                           pygmid's ``look_up``, after the range check
``curve(L, VDS, VSB)``                               VGS axis with ID and GM per um along it
===================================================  ========================================================

pygmid interpolates with ``interpn`` and ``bounds_error`` off, so it
extrapolates outside the grid without a warning. Every argument is therefore
checked first, and a point outside the table raises ``RangeError``, a subclass
of ``ValueError`` that names the quantity, the value and the range. L must be
one of the lengths of the table, and a length between them is refused, because
the error of section 3 was measured along the grid lengths only. In
``look_up`` a gm/ID, ID/W or other ratio that the table does not reach, over
the part of the curve that pygmid reads, is refused in the same way.

``vgs`` does not use pygmid's ``look_upVGS``, which prints a warning and
returns NaN for a gm/ID above the peak. It takes ID and GM along the VGS axis
from pygmid's interpolation, and solves each VGS step in closed form, since
both are linear in VGS between two grid points. A gm/ID is taken on the
strong-inversion side of the peak of gm/ID, and ``point`` at the VGS found
gives the target back.

3. Interpolation error
----------------------

The error was measured at grid midpoints by ``python3 -m andlay.sizing.tables
--out build/gmid --check --devices nmos pmos --processes tt ss ff --temps 85
--jobs 2``, on the tables that ``make tables GMID_JOBS=2`` built at the commit
of this note. For every table and length the check simulates the device at
points half a step away from the grid, along VGS, VDS or VSB alone and at the
centres of the grid cells (half a step along all three). It compares the table
read through ``load`` and pygmid with those direct values. The design region is
the strong-inversion side of the gm/ID peak with gm/ID from 5 S/A to 25 S/A,
over the whole VSB axis and VDS from 0.1 V to 1.32 V. The triode strip, VDS
from 0.05 V to 0.1 V, is listed apart because the sizing reads GDS there at the
output extremes.

The worst errors over the six tables at 85 C and their lengths (four of the
NMOS, five of the PMOS) are listed in the following table, with the place of
the worst error in the design region (table, then L, VGS, VDS and VSB).

======  ========  ======  ======  ======================================================
Offset  Quantity  Design  Triode  Worst design point
======  ========  ======  ======  ======================================================
VGS     ID        0.44 %  0.44 %  ``nmos_ff_85``, 0.3 um, 0.0338 V, 0.1 V, 0 V
VGS     GM        0.44 %  0.44 %  ``pmos_ff_85``, 0.3 um, 0.1237 V, 0.43 V, 0.15 V
VGS     GDS       0.86 %  0.46 %  ``pmos_ss_85``, 2 um, 0.7575 V, 0.27 V, 1 V
VGS     CGG       0.08 %  0.09 %  ``nmos_ff_85``, 2 um, 0.1462 V, 1.32 V, 0.68 V
VDS     ID        0.04 %  0.08 %  ``pmos_ss_85``, 0.13 um, 0.4688 V, 0.74 V, 1 V
VDS     GM        0.04 %  0.08 %  ``nmos_ff_85``, 2 um, 0.525 V, 0.255 V, 0.96 V
VDS     GDS       0.57 %  0.39 %  ``pmos_ss_85``, 2 um, 0.5938 V, 0.255 V, 0 V
VDS     CGG       0.03 %  0.02 %  ``nmos_ff_85``, 2 um, 0.5 V, 0.255 V, 1 V
VSB     ID        0.39 %  0.40 %  ``pmos_tt_85``, 0.2 um, 0.2188 V, 0.1 V, 0.38 V
VSB     GM        0.38 %  0.39 %  ``pmos_tt_85``, 0.2 um, 0.2188 V, 0.1 V, 0.38 V
VSB     GDS       0.67 %  0.46 %  ``pmos_tt_85``, 2 um, 0.3187 V, 0.445 V, 0.38 V
VSB     CGG       0.05 %  0.06 %  ``pmos_ss_85``, 2 um, 0.3625 V, 0.1 V, 0.38 V
centre  ID        0.80 %  0.80 %  ``pmos_ff_85``, 0.2 um, 0.1462 V, 0.1275 V, 0.38 V
centre  GM        0.79 %  0.78 %  ``pmos_ff_85``, 0.2 um, 0.1462 V, 0.1275 V, 0.38 V
centre  GDS       1.48 %  1.22 %  ``pmos_ss_85``, 2 um, 0.7575 V, 0.265 V, 0.98 V
centre  CGG       0.12 %  0.15 %  ``nmos_ff_85``, 2 um, 0.1313 V, 0.1025 V, 0.42 V
======  ========  ======  ======  ======================================================

ID, GM and CGG stay within 1% over the whole region, cell centres included.
GDS stays within 1% half a step along any one axis, and at the cell centres,
where the three errors add, it reaches 1.5%. The check took 7 min 53 s and
16.4 CPU minutes (858 s user and 129 s system time) on 2 processes. Its
figures are those of the check of all six lengths at commit 616da5d, except
that the worst VDS error of GDS in the triode strip fell from 0.40% to 0.39%
and the worst VGS errors of ID and GM, 0.44% both times, moved from the NMOS
at 0.2 um, which is no longer built, to the places above.

The tables at -40 C and 27 C were not checked again. The earlier check of all
18 tables, at commit b03c5e0 with a VSB axis of 30 mV steps to 0.3 V and 40 mV
steps to 0.5 V, found errors along VGS and VDS within 0.11 point of those above, and
GDS up to 2.0% (2.2% in the triode strip) at the cell centres for L = 2 um at
-40 C near VDS = 0.1 V, where it falls exponentially with VDS and rises
exponentially with VGS. Two interim VSB axes were also checked at 85 C during
this work: steps of 50 mV to 0.6 V and 0.1 V to 1 V gave 2.0% in ID half a
step along VSB near 0.65 V, and steps of 40 mV from 0 V gave 1.1% in ID at the
cell centres near 0.02 V, which is why the axis keeps 30 mV steps to 0.36 V.

4. Comparison with ngspice
--------------------------

``tests/test_gmid.py`` builds small tables of both devices at tt and 27 C with
the generator, on a patch of the full grid with its steps (L = 0.3 um, VGS
0.5 V to 0.75 V, VDS 0.505 V to 0.7 V, VSB 0 V to 0.3 V). It compares them at
L = 0.3 um, VGS = 0.6137 V, VDS = 0.5731 V and VSB = 0.137 V, off every grid
point, with an ``.op`` and a 1 MHz AC analysis of one 5 um finger. The
figures below and the finger figures of section 6 are from ``python3 -m
pytest -q -s tests/test_gmid.py -k "operating_point or ac_analysis or
finger"`` at commit 5a7e483.

The figures are listed in the following table, for one 5 um finger.

======  =========  ==========  ==========  ========
Device  Quantity   Table       ngspice     Error
======  =========  ==========  ==========  ========
nmos    ID         205.49 uA   205.46 uA   +0.014 %
nmos    GM         1.3358 mS   1.3358 mS   -0.003 %
nmos    GDS        66.227 uS   66.195 uS   +0.048 %
nmos    CGG, .op   15.253 fF   15.252 fF   +0.002 %
nmos    CGG, AC    15.253 fF   15.253 fF   +0.002 %
nmos    CDD, AC    4.724 fF    4.760 fF    -0.761 %
pmos    ID         30.592 uA   30.581 uA   +0.036 %
pmos    GM         255.77 uS   255.76 uS   +0.005 %
pmos    GDS        5.7183 uS   5.7134 uS   +0.087 %
pmos    CGG, .op   14.428 fF   14.428 fF   -0.001 %
pmos    CGG, AC    14.428 fF   14.435 fF   -0.045 %
pmos    CDD, AC    3.909 fF    3.910 fF    -0.005 %
======  =========  ==========  ==========  ========

5. Build time and size
----------------------

The build was timed with ``/usr/bin/time -v`` on the session's machine, which
other jobs shared, before and after the corners, lengths and sweep order of
section 1 were adopted. The figures are listed in the following table.

==========================  ======  =====  ==========  ==========  ==========  ==========
Build                       Tables  Runs   Wall time   User time   Sys time    CPU time
==========================  ======  =====  ==========  ==========  ==========  ==========
before, commit 616da5d      18      108    8 min 40 s  904 s       143 s       17.5 min
this note                   16      72     5 min 24 s  562 s       90 s        10.9 min
==========================  ======  =====  ==========  ==========  ==========  ==========

Both were ``python3 -m andlay.sizing.tables --out <folder> --jobs 2``, the
command of ``make tables GMID_JOBS=2``. Most of a run is spent in the PSP103
evaluations and in fetching the 13 operating-point values at every point. In
one NMOS run at tt, 27 C and L = 0.3 um with the earlier sweep order, leaving
the values out cut the ngspice time from 9.2 s to 6.7 s and writing no raw
files saved 0.4 s, while 870 sweeps of one point each took 0.4 s in all, so
the number of ``dc`` commands hardly counts. Each NMOS table is 64.3 MB and
each PMOS table 80.4 MB, and the 16 tables take 1.19 GB in ``build/gmid``.
The largest process held 399 MB. The midpoint check of section 3 is not part
of ``make``. The time of the build on 2 cores in CI is kept in
``doc/ci_budget.rst``.

6. Limits
---------

The tables hold fingers of 5 um (``Table.finger``). A device of several
5 um fingers follows them: in the run of section 4, four fingers matched ID, GM
and GDS within 0.1%. Their gate capacitance for each um is lower than ``CGG``,
by 10.9% for the NMOS and 5.5% for the PMOS at that bias, because PSP103 adds
the gate fringe once a device and not once a finger.

Fingers of another width do not follow the NMOS tables. In the same run a
2 um NMOS finger carried 12.3% less current for each um than the table, and a
10 um finger 13.4% more. A one-off comparison, run at commit b03c5e0 against
the tables of section 3 and not kept in the repository, covered fingers of
1 um to 10 um at tt, 27 C and ss, -40 C, L from 0.13 um to 2 um, gm/ID of
10 S/A and 20 S/A and VDS = 0.6 V. NMOS fingers of 10 um carried 17% to 38%
more current for each um and fingers of 1 um 18% to 48% less, while PMOS
fingers stayed within -13% and +16%. There, two 5 um fingers had up to 14%
less gate capacitance for each um than ``CGG`` at L = 0.13 um. Devices sized
from the tables must therefore be drawn in 5 um fingers, or the tables rebuilt
for the finger that the layout uses (``WIDTH`` in the generator).

``CJD`` and ``CDD`` hold the junction of one finger with the kit's schematic
diffusion, a drain 0.34 um long, for each um of width. A drain shared by two
fingers in a layout has less junction for each um.

The AC drain capacitance exceeds ``CDD`` by the product of gm, the gate
resistance of the finger and ``CGD``, which belongs to the gate connection and
is left out of the table.

The tables are pickles of numpy 2 arrays, which numpy 1 cannot load.
