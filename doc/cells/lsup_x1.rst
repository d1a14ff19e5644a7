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
block, drives Y from Y_N. The description is the lsup description of
``cells/lsup.py`` at drive 1 (Hdl21 with ihp-hdl21), which ``cells/lsup_x1.py``
writes, and ``cells/lsup_x1.spice`` is generated from it. lsup_x4 is the same
description at drive 4.

================  ==============  ==========  ============  =======  ==========
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ==========
input_n           sg13_lv_nmos    0.5         0.13          1        core-side N
input_p           sg13_lv_pmos    1.0         0.13          1        core-side P
pull_down_a, _b   sg13_hv_nmos    3.0         0.45          2        pad-side N
load_a, _b        sg13_hv_pmos    0.3         1.0           1        pad-side P
drop_1, drop_2    sg13_hv_pmos    0.3         1.0           1        detector P
sense_p           sg13_hv_pmos    0.3         1.0           1        detector P
sense_n           sg13_hv_nmos    0.5         0.45          1        detector N
clamp             sg13_hv_nmos    1.0         0.6           1        detector N
output_p          sg13_hv_pmos    6.0         0.5           3        output block
output_n          sg13_hv_nmos    2.94        0.6           2        output block
================  ==============  ==========  ============  =======  ==========

With VDD at 0 V, A and A_N are both at 0 V and neither pull-down conducts, so
the loads alone would leave the latch wherever IOVDD's rise or VDD's fall had
put it, often with Y_N partway, where the output inverter conducts from IOVDD
to VSS. A VDD-off detector therefore holds LATCH low whenever VDD is at 0 V,
so that Y_N sits at IOVDD and Y is low, whatever came before. sense_p and
sense_n take VDD on their gates and drive VDD_OFF, the gate of the clamp on
LATCH. The diode-connected drop_1 and drop_2 hold the source of sense_p about
two thresholds below IOVDD. With VDD on, sense_n holds VDD_OFF at 0 V and
sense_p passes about a nanoampere. With VDD at 0 V, sense_p lifts VDD_OFF
towards IOVDD and the clamp pulls LATCH low, so load_a lifts Y_N. The Verilog
model gives Y low while VDD is 0 under ``USE_POWER_PINS``. The Liberty
``power_down_function`` still gives Y as undefined with VDD off, since Liberty
has no way to name the level that a missing supply sets.

The detector releases LATCH well below the lowest VDD at which the latch
flips, so it takes no part in a flip. ``tests/test_off_state.py`` sweeps VDD
on the extracted netlist at the contention point (lv ss, hv sf, -40 C, IOVDD
3.6 V) and requires VDD_OFF below 0.1 V from VDD 0.80 V up and above half of
IOVDD at VDD 0.40 V.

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
drifts to IOVDD and releases the latch. DC sweeps of A from a latch held by
``.nodeset`` therefore report flips for narrow pull-downs that the transient
shows cannot flip at 1.08 V, and the sizing uses the transient criterion of
the flip bench.

The sweep below, with two pull-down fingers, is the run recorded in
``doc/reports/size_lsup.txt``, whose first line gives its command:

.. include:: ../reports/size_lsup.txt
   :literal:
   :start-line: 7

The chosen pair is a 3.0 um pull-down in two fingers with 0.3/1.0 um loads.
On the schematic it flips down to 0.844 V, below the target of the stretch row
``lsup_x1_flip_vdd_min``, and the two fingers of 1.5 um fit the pad-side N
row. A longer load also weakens the pull-up of the latch node, which charges
the gates of the output inverter, so the falling edge of Y is the slow one
(lsup_x1 datasheet, section Edges and contention). With the kit's sizes
(1.9 um pull-downs, 0.3/0.45 um loads) the same script gives 1.005 V, and a
1.2 um pull-down does not flip at 1.08 V (``doc/reports/size_lsup_kit.txt``).
The unit test ``tests/test_size_lsup.py`` runs the chosen pair again with half
the time step (5 ps) and requires a flip at 0.850 V and none at 0.835 V.

Output stage
------------

Y drives the bond pad, so the output inverter is sized into the pad load of
the Characterisation reference (section Pad load), the pad node of
sg13g2_IOPadAnalog plus 10 pF. The specification binds the larger of the two
delays from A into that load to 34.4 ns and the distortion (the magnitude of
tpHL minus tpLH) to 1.0 ns at every corner. Into that load the output stage
sets both edges. The latch adds its own skew of about 1.7 ns, because the weak
loads make Y_N rise slowly, so the output NMOS is made stronger than a
balanced inverter needs, to take that skew back on the falling edge of Y.

The PMOS keeps 6.0 um in three fingers, the x1 quarter of the drive that the
Design review estimates for lsup_x4 (section Checked and found sound). The
NMOS was swept on the extracted netlist of the layout with a 3.0 um NMOS by
scaling the width of each output NMOS finger, into the same load as the pad
bench:

.. include:: ../reports/size_lsup_pad.txt
   :literal:
   :start-line: 1

A share of 0.98 (2.94 um in two fingers of 1.47 um) keeps the distortion within
0.27 ns at every corner, under the specification's 1.0 ns and, at the typical
corner, under the 0.20 ns of the kit's 4 mA output pad. The larger delay is
25.4 ns at the slow corner against the specification's 34.4 ns. Half of that
time (the stretch row ``lsup_x1_pad_delay_half``, 17.2 ns) would need about
half as much again of both devices, and is not met. The latch was left as it
was, because a stronger load costs flip margin and moves only the 1.7 ns of the
latch's own skew out of an edge of some 25 ns. With the latch against the
output block, lsup_x1 flips down to 0.851 V at the contention point on its
extracted netlist, so the stretch row ``lsup_x1_flip_vdd_min`` (0.90 V) is
met. Its sign-off figures are in the report of ``signoff run``, from the
benches ``pad_lsup_x1`` and ``flip_lsup_x1``.

The pad bench replaces the pad by a capacitor. ``tests/test_pad_bench.py``
compares it at the typical corner with the kit's ``sg13g2_IOPadAnalog``
netlist and 10 pF beyond it, and each edge must agree within 3%. The pad's DCN
diode and its secondary protection are left out
of that deck, because their dantenna diodes stop ngspice's transient within a
few nanoseconds, either with "timestep too small" or in steps of 1e-23 s that
never end, as the diode of ``sg13g2_LevelDown`` does. Its clamps and DCP diode
stay. Both decks end 45 ns after the falling edge of A.

The schematic run of the original sizing (``doc/reports/size_lsup.txt``, 2.4
um NMOS) gives these delays into the pad load:

.. include:: ../reports/size_lsup.txt
   :literal:
   :start-line: 1
   :end-line: 6

Layout
------

lsup_x1 is drawn by ``talshift.draw`` from its stick description and its
floorplan in ``talshift/cells.py``. The output PMOS and NMOS stand side by side
in the output block from x 26.105 um, each with its ring, and the isolators of
the Layout Rules' Figure 7.3 between and around them. The loads stand 2.0 um
left of the block, the pull-downs 1.0 um left of the loads and the input
inverter 1.0 um left of the pull-downs.

The latch stands against the output block because the Metal1 track of Y_N,
which runs from the latch to both output gate combs, loads the slow falling
edge. Earlier the input inverter, pull-downs and loads stood at x 3.0, 5.0 and
10.5 um, and Y_N ran about 11 um further. Moving the latch took 4% off tpHL at
the typical corner with 10 fF (2.26 ns in the characterisation run of the
earlier layout, 2.16 ns in today's), so the falling edge remains set by the
weak loads.

The VDD-off detector and its clamp stand in two rows of their own left of the
input inverter, 1.0 um apart and 1.0 um from the inverter: drop_1, drop_2 and
sense_p as one hv PMOS row in the pad-side P band (x 6.065 to 10.505 um), and
sense_n and the clamp as one hv NMOS row in the pad-side N band (x 11.505 to
13.615 um).

=========  ===========================================================================
net        wiring
=========  ===========================================================================
A          Metal2 pin bar at the core edge, down to the inverter gate and straight to
           the gate of the first pull-down
A_N        inverter drains joined on Metal1, then Metal2 and the first core-side
           channel track to the gate of the second pull-down
Y_N        Metal2 from the pull-down and load terminals and from both output gate
           combs to the first pad-side channel track
LATCH      Metal2 and Via2 from the pull-down, load and clamp terminals to a Metal3
           track over the pad-side channel
VDD_OFF    Metal2 from the drains of sense_p and sense_n and the gate of the clamp to
           the first pad-side channel track, left of Y_N's piece of it
DROP_1,    each diode's drain stripe up to its gate contact on Metal1 along the
DROP_2     pad-side P gate line
Y          Metal2 from each output drain down to the pin bar at the pad edge
VSS        Metal2 from the pull-down sources, the clamp and sense_n source and the P+
           isolators to the ground rail, Metal1 from the inverter source and inside
           the NMOS ring
IOVDD      Metal1 from the load and drop_1 sources to the IOVDD strap and inside the
           PMOS ring, via stacks from the ring and the middle N+ isolator to the
           Metal4 track
VDD        Metal1 from the inverter source to the VDD strap, Metal2 from the gates of
           sense_p and sense_n up to it
=========  ===========================================================================

The kit's DRC does not check the rings of the Layout Rules, section 7.2.1, so
the project's ring check (Slice template reference, section Ring check) runs
as the bench ``rings_lsup_x1``. The abutment arrays
(Slice template reference, section Abutment arrays) hold every drawn cell of
the library in R0 and MY, with every ordered pair of cell and orientation side
by side once in one of them, so their DRC and LVS prove that the slices abut,
and their track bench finds every track and strap joined. lsup_x1 stands in
``abut_iso_lo_x1`` and ``abut_lsup_en_x1`` beside those cells, and in
``abut_lsup_x1`` beside itself and the nine cells after it.

Sign-off
--------

``signoff run signoff/talshift.toml``, which ``make test`` runs, judges
lsup_x1 with the checks and locked rows below. The figures are in the report
of that run and are not repeated here.

====================  =====================================================
check                 what lsup_x1 must show
====================  =====================================================
drc                   no violation of the kit's DRC deck (density and antenna
                      rules are not run)
lvs                   layout and ``cells/lsup_x1.spice`` match
pex                   the extracted netlist that the benches and the
                      characteriser simulate (wiring capacitance, no
                      resistors)
lef                   ``lef/lsup_x1.lef`` is true of the layout
original              the cell differs from every kit cell
logic, liberty, arcs  model, Liberty and ngspice agree at the three corners
rebuilt               the committed views equal those just built
lsup_x1_height        the slice height, from the layout
====================  =====================================================

The benches run on the netlist that ``signoff extract`` writes.

==============================  ================  =================================
row                             bench             corners
==============================  ================  =================================
lsup_x1_flip                    flip_lsup_x1      its own two points
lsup_x1_flip_vdd_min (stretch)  flip_lsup_x1      lv ss, hv sf, -40 C, IOVDD 3.6 V
lsup_x1_lv_stress               stress_lsup_x1    every corner
lsup_x1_hv_gate_stress          stress_lsup_x1    typ and slow
lsup_x1_sequence_current        stress_lsup_x1    every corner
lsup_x1_iddq                    iddq_lsup_x1      every corner
lsup_x1_rings                   rings_lsup_x1     none, a layout check
==============================  ================  =================================

``flip_lsup_x1`` (``benches/flip.py``) writes its own model lines, the
``cornerMOSlv`` and ``cornerMOShv`` sections apart, for two points: tt with tt
at 27 C and nominal supplies, and lv ss with hv sf at -40 C, VDD 1.08 V and
IOVDD 3.6 V. It judges a flip by the criterion given under Sizing at the
contention point and bisects the lowest VDD that flips in the same way. The
same bench gives the kit's ``sg13g2_LevelUp``, read in place from the kit's
sg13g2_io netlist, a lowest VDD of 0.989 V at the contention point
(``doc/reports/flip_levelup.txt``), against the figure of
``lsup_x1_flip_vdd_min`` for lsup_x1.

``stress_lsup_x1`` (``benches/stress.py``) takes the operating points in both
input states and in the supply sequences: IOVDD at 0 V with A at 0 and at VDD,
and VDD at 0 V with IOVDD on, solved once from each held input state, since
VDD falling leaves the latch where it was. Beside them it runs the off-state
transients of ``talshift/off_state.py``, each with Y into 10 pF: IOVDD ramping
from 0 V with VDD at 0 V, and VDD falling from each held input state with A
falling with it, each ramp in 10 us and in 1 ms. The largest supply current
from ten to twenty ramp times after the ramp counts in
``sequence_current_ua`` with the operating points. ``tests/test_off_state.py``
runs the same cases at the typical corner and requires each to leave Y within
10% of IOVDD of 0 V. The hv loads and the output inverter see
the full IOVDD between gate and source, which equals the 3.3 V rating of the
Process Specification at the typical corner. The fast corner's 3.6 V is
reported beyond the rating, not bound. ``iddq_lsup_x1`` (``benches/iddq.py``)
takes the IOVDD current of both held input states.

Faults
------

Six faults are planted by ``signoff run`` in a copy of the project, each a
patch of the lsup description listed in ``signoff/talshift.toml``. Each fault
build remakes lsup_x1 alone, so the faults are judged on lsup_x1:

===========================  ==============================================  ===============================================
fault                        patch                                           caught by
===========================  ==============================================  ===============================================
lsup_narrow_pulldown         pull-downs narrowed from 3.0 um to 0.7 um       spec:lsup_x1_flip (the contention point fails
                                                                             while the nominal point still flips)
lsup_gate_to_drain           load_a's gate tied to its own drain             spec:lsup_x1_iddq
lsup_lv_pmos                 load_a made an sg13_lv_pmos                     the stick step, ``make stick-lsup_x1``
lsup_lv_pmos_stress          load_a made an sg13_lv_pmos, and the stick      spec:lsup_x1_lv_stress
                             step's refusal of an lv gate on IOVDD removed
lsup_clamp_cut               the clamp left out                              spec:lsup_x1_sequence_current
lsup_clamp_on_vdd            the clamp's gate on VDD in place of VDD_OFF     missed, listed in ``signoff/pending``
===========================  ==============================================  ===============================================

``lsup_clamp_on_vdd`` leaves Y high at its rail after VDD falls while Y is
high, and no current flows, so the sequence row, which bounds a current, does
not see it. No locked row bounds the level of Y with VDD at 0 V.

The stick step refuses an lv device whose gate swings to IOVDD, so
``lsup_lv_pmos`` stops the build with "load_a: lv gate on LATCH, which swings
to IOVDD" and never reaches the stress row. ``lsup_lv_pmos_stress`` swaps the
same device and also removes that refusal, so its build reaches layout and
extraction, and the row ``lsup_x1_lv_stress`` fails. The limit of that row is
tested at 1 mV on each side in ``tests/test_operating.py``.

The second opinions of lsup_x1 in ``tests/test_second_opinions.py`` are these:

- At the contention point, with each device alone at mid swing, the 3.0 um
  pull-down must draw more current than the fully on load, and the 0.7 um
  pull-down of ``lsup_narrow_pulldown`` must draw less, which agrees with the
  flip share of each.
- In the held input states at the typical corner, the stress figures must
  equal the rails (1.2 V across the lv devices and 3.3 V across the hv gates)
  within 1 mV.
- The sequence current of ``stress_lsup_x1`` must equal the worst of the
  settled currents after one supply steps off from each powered state and of
  the off-state transients, each written in the test apart from the bench, at
  the typical and slow corners. Because the detector clamps LATCH with VDD at
  0 V, the bench's VDD-off operating point is the same from either held state.
- The figure of ``iddq_lsup_x1`` must equal the IOVDD standby current of the
  worse input state in the characterisation record at the slow corner.

Stick description
-----------------

The stick step reads ``build/cells/lsup_x1.spice`` and builds one device graph
for each band and oxide, with nets as vertices and fingers as edges between
source and drain. The output devices, whose drains are on Y, form the output
block's own regions. Every band is covered by a single trail, so lsup_x1 needs
no diffusion break. The N and P rows of the core side share the gate of A.

.. include:: lsup_x1_stick.txt
   :literal:
