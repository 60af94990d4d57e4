..
   ==============================================================================
   pair_bench.rst  Offset bench of the OTA PMOS input pair
   ==============================================================================

Input Pair Offset Bench
=======================

1. Design
---------

The bench ``benches/pair.sp`` measures the input-referred offset of
``diffpair_p_w3_l0p3_f16``, the PMOS pair that is placed at the OTA input. Each
side has 16 fingers of 3 um by 0.3 um (``sg13_lv_pmos``, 14.4 um\ :sup:`2` of
gate). A behavioural source drives ``gb`` until both drain currents are equal,
so the offset is the result of a single DC operating point. ``ga`` stays at the
input common mode and ``offset_mv`` is ``v(gb) - v(ga)``, signed.

The bias is listed in the following table.

=================  =========================  ==============
Quantity           Node or source             Value
=================  =========================  ==============
Supply and body    ``vdd``                    corner supply
Tail current       ``itail``, vdd to ``s``    175 uA
Gate A             ``ga``                     0.30 V
Drains             ``da``, ``db``             0.20 V
Loop gain          ``bgb``                    1e7 V/A
Gate B swing       ``bgb``                    0.30 V +- 0.1 V
=================  =========================  ==============

The swing of ``gb`` is limited with a tanh. An unlimited loop found a second
solution in 4 of 30 samples, with ``gb`` near 19 V, where gate current into
``db`` balanced the drain currents.

2. Figures
----------

The bench prints the following figures.

==============  ====  =============================================
Figure          Unit  Meaning
==============  ====  =============================================
``offset_mv``   mV    gate B minus gate A at equal drain currents
``vs_v``        V     common source
``ida_ua``      uA    drain current of side A
``idb_ua``      uA    drain current of side B
==============  ====  =============================================

The binding row ``pair_offset_sigma`` limits the sigma of ``offset_mv`` over
30 mismatch samples at ``tt`` to 2.0 mV.

3. Results
----------

The following table gives the figures measured on the extracted netlist unless
noted otherwise.

=============================  =======  =================  ================
Run                            Samples  Offset             ``vs_v``
=============================  =======  =================  ================
``tt``, no mismatch            0        below 1e-10 mV     0.835 V
All 14 corners, no mismatch    0        below 1e-9 mV      0.751 to 0.910 V
``tt``                         30       sigma 0.826 mV     0.833 to 0.836 V
``tt``                         300      sigma 0.824 mV     0.833 to 0.836 V
``tt``, schematic netlist      30       sigma 0.688 mV     0.834 to 0.836 V
=============================  =======  =================  ================

At ``tt`` without mismatch, the schematic operating point of each side gives
gm = 1.21 mS (gm/Id = 13.8 /V), Vth = 0.433 V, Vsd = 0.635 V and
Vdsat = 0.155 V, so each side has 0.48 V of saturation margin.

4. Mismatch Estimate
--------------------

The kit models mismatch per device instance with the parameters listed below.
The threshold and mobility terms scale with the inverse root of W L.

===============================  ==================
Parameter                        ``sg13_lv_pmos``
===============================  ==================
Threshold, ``delvto``            2.2 mV um
Mobility, ``factuo``             0.33 % um
Width, ``dw``                    4 nm
Length, ``dl``                   2 nm
===============================  ==================

With 14.4 um\ :sup:`2` a side, the threshold term alone gives
sigma(dVth) = 1.41 x 2.2 / 3.79 = 0.82 mV. The mobility term adds 0.09 mV
through Id/gm = 72.6 mV. The extracted netlist holds one device for each finger,
so the width and length errors average over 16 fingers and add about 0.17 mV.
The sum in quadrature is about 0.84 mV, which agrees with the 300-sample sigma.
