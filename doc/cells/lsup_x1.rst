lsup_x1
=======

lsup_x1 takes A at VDD level to Y at IOVDD level (Y = A). Y has its pin at the
pad edge under the ``pad`` pin of ``sg13g2_IOPadAnalog``, so an abutted
lsup_x1 drives the bond pad.

Ports
-----

=======  =========  ===========  ==========================================
port     direction  level        use
=======  =========  ===========  ==========================================
A        input      VDD          data from the core, pin at the core edge
Y        output     IOVDD        to the pad, pin at the pad edge
IOVDD    inout      3.3 V        supply track, Metal4
VDD      inout      1.2 V        supply track, Metal4
VSS      inout      0 V          strap track, Metal4
POC      input      IOVDD        passed on, not used
=======  =========  ===========  ==========================================

Circuit
-------

An lv inverter on VDD makes A_N. Two hv NMOS pull-downs, driven by A and
A_N, fight a cross-coupled pair of hv PMOS loads on IOVDD (a DCVS latch, as
in the Logic Families lecture slides, section on DCVS logic). The latch node
Y_N is low while A is high. An hv inverter on IOVDD, placed in the output
block, drives Y from Y_N. The description is ``cells/lsup_x1.py`` (Hdl21 with
ihp-hdl21), and ``cells/lsup_x1.spice`` is generated from it.

================  ==============  ==========  ============  =======  ==========
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ==========
input_n           sg13_lv_nmos    0.5         0.13          1        core-side N
input_p           sg13_lv_pmos    1.0         0.13          1        core-side P
pull_down_a, _b   sg13_hv_nmos    3.0         0.45          2        pad-side N
load_a, _b        sg13_hv_pmos    0.3         1.0           1        pad-side P
output_p          sg13_hv_pmos    6.0         0.5           3        output block
output_n          sg13_hv_nmos    2.4         0.6           2        output block
================  ==============  ==========  ============  =======  ==========

The gates of the loads and of the output inverter see the full IOVDD, so they
use the lengths that the SG13G2 Process Specification qualifies for 3.3 V
(0.5 um for the PMOS, 0.6 um for the NMOS). The pull-down gates see VDD only
and use the minimum hv length of 0.45 um. The stick step checks both rules and
stops the build when a device breaks them.

Sizing at the contention point
------------------------------

The latch is ratioed. The weakest pull-down (hv NMOS slow, gate at the lowest
VDD) must overpower the strongest load (hv PMOS fast, at the highest IOVDD).
``benches/size_lsup.py`` sweeps the pull-down width and the load length on the
schematic at lv ss with hv sf, -40 C and IOVDD 3.6 V. For each pair it finds
the lowest VDD at which Y follows a rising and then a falling edge of A with
the criterion of the flip bench (``talshift.flip``): within 10% of each rail
20 ns after each edge, with 10 fF on Y, and IOVDD drawing less than 1 uA over
the last 2 ns before the next edge. It starts in the state that the rising
edge must overturn and bisects VDD from 0.5 V to 1.08 V in 8 steps (2.3 mV).

A DC sweep of A cannot decide this. Once A_N falls, the node that the second
pull-down held low floats, and in DC it settles at the leakage balance of the
off devices. At hv sf the load leaks more than the pull-down, so the node
drifts to IOVDD and releases the latch. An earlier form of the same script,
with DC sweeps of A from a latch held by ``.nodeset``, reported a flip at
0.75 V for a 0.4 um pull-down that the transient shows cannot flip at 1.08 V.
The sizing therefore uses the transient criterion of the flip bench.

Result of ``PYTHONPATH=. .venv/bin/python benches/size_lsup.py --pull-down 1.6
2.0 2.4 3.0 4.0 --load-l 0.5 0.7 1.0`` on the schematic with two pull-down
fingers, run on 2026-12-22:

================  ===========  ==========================
pull-down W (um)  load L (um)  lowest VDD that flips (V)
================  ===========  ==========================
1.6               0.5          1.032
2.0               0.5          0.983
2.4               0.5          0.946
3.0               0.5          0.908
4.0               0.5          0.867
1.6               0.7          0.985
2.0               0.7          0.942
2.4               0.7          0.910
3.0               0.7          0.878
4.0               0.7          0.840
1.6               1.0          0.935
2.0               1.0          0.899
2.4               1.0          0.872
3.0               1.0          0.844
4.0               1.0          0.813
================  ===========  ==========================

The chosen pair is a 3.0 um pull-down in two fingers with 0.3/1.0 um loads.
It flips down to 0.844 V, 56 mV under the 0.90 V target of the locked stretch
row, and the two fingers of 1.5 um fit the pad-side N row. A longer load also
weakens the pull-up of the latch node, which charges the output inverter's
gates, so the falling edge of Y is the slow one (see the datasheet). The same
script with the kit's sizes (1.9 um pull-downs, 0.3/0.45 um loads) gives
1.005 V, and a 1.2 um pull-down does not flip at 1.08 V, as the plan found.
A second run with half the time step (5 ps) flips at 0.850 V and not at
0.835 V (``tests/test_size_lsup.py``).

Output stage
------------

The output inverter is the x1 quarter of the drive that the design review
estimated for lsup_x4 (about 24 um of hv PMOS and 10 um of hv NMOS for the
8.6 ns row): 6.0 um of PMOS in three fingers and 2.4 um of NMOS in two, which
take about 5.2 um of the 15.53 um of device room in the output block. Delay
from A to Y at 50% of each rail into the pad load of 10.30 pF (the 0.296 pF
pad node measured in the characterisation reference, plus 10 pF), from the
same run of ``benches/size_lsup.py``:

======================  =====================  ======================
corner                  A to Y rising (ns)     A to Y falling (ns)
======================  =====================  ======================
typ_1p2V_3p3V_25C       16.01                  18.71
slow_1p08V_3p0V_125C    25.19                  29.08
fast_1p32V_3p6V_m40C    10.94                  13.22
======================  =====================  ======================

These are schematic figures. The datasheet gives the extracted ones.

Layout
------

``talshift.layouts.render_lsup_x1`` draws the cell from its stick description
and the slice template. Its placement hints put the input inverter at x 3.0 um,
the pull-downs at x 5.0 um and the loads at x 10.5 um. The output PMOS and
NMOS stand side by side in the output block from x 26.105 um, each with its
ring, and the isolators of the Layout Rules' Figure 7.3 between and around
them. The block uses 14.44 um of the 24.77 um under the ``pad`` pin.

=========  ===========================================================================
net        wiring
=========  ===========================================================================
A          Metal2 pin bar at the core edge, down to the inverter gate and straight to
           the gate of the first pull-down
A_N        inverter drains joined on Metal1, then Metal2 and the first core-side
           channel track to the gate of the second pull-down
Y_N        Metal2 from the pull-down and load terminals and from both output gate
           combs to one pad-side channel track
LATCH      Metal2 from the pull-down and load terminals to the other pad-side track
Y          Metal2 from each output drain down to the pin bar at the pad edge
VSS        Metal2 from the pull-down sources and the P+ isolators to the ground rail,
           Metal1 from the inverter source and inside the NMOS ring
IOVDD      Metal1 from the load source to the IOVDD strap and inside the PMOS ring,
           via stacks from the ring and the middle N+ isolator to the Metal4 track
VDD        Metal1 from the inverter source to the VDD strap
=========  ===========================================================================

Sign-off results, from ``signoff run signoff/talshift.toml`` in ``make test``
on 2026-12-22:

=========  =============================================================
check      result
=========  =============================================================
drc        no violation (density and antenna rules not run)
lvs        8 devices and 6 ports match
pex        52.5 fF of wiring, no resistors
lef        80 by 11.85 um, 6 pins, all metal covered
original   differs from all 168 kit cells
rings      0 output devices without their rings and isolators
height     11.85 um (``lsup_x1_height``, at most 12 um)
area       948 um2
=========  =============================================================

The kit's DRC does not check the rings of the Layout Rules, section 7.2.1, so
the project's ring check (described in the template reference) runs as the
bench ``rings_lsup_x1``. The abutment array ``abut_central`` holds the five
central cells (lsup_x1, lsdn_x1, iso_lo_x1, iso_hi_x1 and pitch_filler) in R0
and MY, 101 slices with every ordered pair of the ten variants side by side
once, so its DRC and LVS prove that the slices abut, and its track bench finds
every track and strap joined.

Proof at the contention point
-----------------------------

The benches run on the netlist that ``signoff extract`` writes. Results from
``signoff run signoff/talshift.toml`` in ``make test`` on 2026-12-22:

==============================  ===============  ===========  ==========================
row                             lsup_x1          limit        corners
==============================  ===============  ===========  ==========================
lsup_x1_flip                    1                at least 1   its own two points
lsup_x1_flip_vdd_min (stretch)  0.856 V          at most 0.9  lv ss, hv sf, -40 C, 3.6 V
lsup_x1_lv_stress               1.32 V           1.65 V       every corner (fast worst)
lsup_x1_hv_gate_stress          3.3 V            3.3 V        typ and slow
lsup_x1_sequence_current        0.87 nA          1 uA         every corner (slow worst)
lsup_x1_iddq                    0.13 nA          1 uA         every corner (slow worst)
==============================  ===============  ===========  ==========================

``flip_lsup_x1`` (``benches/flip.py``) writes its own model lines, the
``cornerMOSlv`` and ``cornerMOShv`` sections apart, for two points: tt with tt
at 27 C and nominal supplies, and lv ss with hv sf at -40 C, VDD 1.08 V and
IOVDD 3.6 V. A point flips when Y comes within 10% of each rail 20 ns after
each edge of A and IOVDD draws less than 1 uA over the 2 ns before the next
edge. The lowest VDD that flips is bisected in 8 steps from 0.5 V. The same
bench gives the kit's ``sg13g2_LevelUp``, read in place from the kit's
netlist, 0.989 V at that point (``benches/flip.py sg13g2_LevelUp`` with
``SIGNOFF_NETLIST`` set to the kit's sg13g2_io netlist, run on 2026-12-22),
so lsup_x1 keeps 133 mV more margin. The plan quotes 0.95 V for the kit cell, from
a run with a criterion of its own.

``stress_lsup_x1`` (``benches/stress.py``) takes the operating points in both
input states and in three supply sequences (VDD at 0 V with IOVDD on, and
IOVDD at 0 V with A at 0 and at VDD). The hv loads and the output inverter see
the full IOVDD across gate and source, exactly the 3.3 V of the Process
Specification at the typical corner, and the fast corner's 3.6 V is reported
beyond the rating, not bound. ``iddq_lsup_x1`` (``benches/iddq.py``) takes
the IOVDD current of both held input states.

Three faults are planted by ``signoff run`` in a copy of the project, each a
patch of ``cells/lsup_x1.py``:

===========================  ===========================================  ==============================================
fault                        patch                                        caught by
===========================  ===========================================  ==============================================
lsup_narrow_pulldown         pull-downs narrowed from 3.0 um to 0.7 um    spec:lsup_x1_flip (0.5, the contention point
                                                                          fails while the library corners still flip)
lsup_gate_to_drain           load_a's gate tied to its own drain          spec:lsup_x1_iddq (16.8 to 53.6 uA)
lsup_lv_pmos                 load_a made an sg13_lv_pmos                  the stick step, ``make stick-lsup_x1``
===========================  ===========================================  ==============================================

The lv PMOS fault never reaches a layout. The stick step refuses an lv device
whose gate swings to IOVDD, so the fault stops the build with "load_a: lv gate
on LATCH, which swings to IOVDD" before the stress row could see it. The plan
expected the stress row's lv figure to catch it. That row stays bound and is
tested at 1 mV on each side of its limit in ``tests/test_operating.py``.

Second opinions (``tests/test_second_opinions.py``): at the contention point
the 3.0 um pull-down alone draws 121 uA against 48 uA of the fully on load at
mid swing, and the 0.7 um pull-down of the fault 27 uA, which agrees with the
flip share of each. The stress figures of the held states equal the rails
(1.2 V across the lv devices and 3.3 V across the hv gates at the typical
corner) within 1 mV.

Stick description
-----------------

The stick step reads ``build/cells/lsup_x1.spice`` and builds one device graph
for each band and oxide, with nets as vertices and fingers as edges between
source and drain. The output devices, whose drains are on Y, form the output
block's own regions. Every band is covered by a single trail, so lsup_x1 needs
no diffusion break. The N and P rows of the core side share the gate of A.

.. include:: lsup_x1_stick.txt
   :literal:
