lsup_en_x1
==========

lsup_en_x1 takes A and EN at VDD level to Y at IOVDD level (Y = A & EN) and
holds Y low while POC is high, also with VDD at 0 V and A floating. EN lets a
core that is still powered isolate its pad, and POC holds the pad low while the
core supply is off or not yet good. Y has its pin at the pad edge under the
``pad`` pin of ``sg13g2_IOPadAnalog``, with the drive of lsup_x1.

Ports
-----

=======  =========  ===========  ==================================================
port     direction  level        use
=======  =========  ===========  ==================================================
A        input      VDD          data from the core, pin at the core edge
EN       input      VDD          enable from the core, pin at the core edge
Y        output     IOVDD        to the pad, pin at the pad edge
IOVDD    inout      3.3 V        supply track, Metal4
VDD      inout      1.2 V        supply track, Metal4
VSS      inout      0 V          strap track, Metal4
POC      input      IOVDD        clamp: Y is held low while POC is high
=======  =========  ===========  ==================================================

=====  =====  =====  =====================
POC    EN     A      Y
=====  =====  =====  =====================
0      0      x      0
0      1      A      A
1      x      x      0, also with VDD off
=====  =====  =====  =====================

Circuit
-------

lsup_en_x1 is the enabled lsup description ``lsup_en`` of ``cells/lsup.py`` at
drive 1, which ``cells/lsup_en_x1.py`` writes. It keeps the DCVS latch and the
output inverter of lsup (lsup_x1 chapter, section Circuit) and changes three
things:

- An lv NAND and inverter on VDD make D_N = !(A & EN) and D = A & EN, which
  drive the two pull-downs in place of lsup's input inverter.
- The hv NMOS ``opener`` stands in series with ``pull_down_a`` between Y_N and
  VSS. Its gate is POC_N, the output of an hv inverter on IOVDD, so it opens
  the Y_N pull-down while POC is high.
- The hv NMOS ``clamp`` pulls LATCH low while POC is high. With LATCH low,
  ``load_a`` lifts Y_N to IOVDD and Y falls.

The opener stands above ``pull_down_a``, so the pull-down, whose gate sees only
VDD, keeps its source on VSS and its full gate drive. The lv stage is not gated
by POC, because it is unpowered exactly when POC is needed. With VDD at 0 V the
NAND and inverter give D and D_N near 0 V whatever A does, both pull-downs are
off, and the clamp alone sets the latch.

================  ==============  ==========  ============  =======  ===============
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ===============
nand_a_n, _en_n   sg13_lv_nmos    0.8         0.13          1        core-side N
nand_a_p, _en_p   sg13_lv_pmos    0.7         0.13          1        core-side P
inverter_n        sg13_lv_nmos    0.5         0.13          1        core-side N
inverter_p        sg13_lv_pmos    1.0         0.13          1        core-side P
opener            sg13_hv_nmos    4.0         0.6           2        pad-side N
pull_down_a, _b   sg13_hv_nmos    4.0         0.45          2        pad-side N
clamp             sg13_hv_nmos    1.0         0.6           1        pad-side N
load_a, _b        sg13_hv_pmos    0.3         1.0           1        pad-side P
poc_n             sg13_hv_nmos    0.5         0.6           1        pad-side N
poc_p             sg13_hv_pmos    0.5         0.6           1        pad-side P
output_p          sg13_hv_pmos    6.0         0.5           3        output block
output_n          sg13_hv_nmos    3.0         0.6           2        output block
================  ==============  ==========  ============  =======  ===============

The opener, the clamp and the POC inverter have gates on IOVDD-level nets, so
they take the lengths that the SG13G2 Process Specification qualifies for
3.3 V. The stick step keeps a series stack of NMOS in one row, on the pad side
when any net of the stack swings to IOVDD, so the opener and ``pull_down_a``
share diffusion in the pad-side N row.

Sizing at the contention point
------------------------------

The series opener weakens the Y_N pull-down, so lsup_en_x1 is proved on its
own flip bench at the contention point (lv ss against hv sf at -40 C, VDD
1.08 V, IOVDD 3.6 V) with POC low and EN high. The sizing run
``doc/reports/size_lsup_en.txt`` swept the opener from 1.5 to 6.0 um against
pull-downs of 2.4, 3.0 and 4.0 um on the schematic. The opener moves the
lowest VDD that flips by at most 9 mV, and the pull-downs by about 30 mV for
each step. Pull-downs of 4.0 um (two fingers of 2.0 um, inside the 2.4 um row)
gave 0.819 V where lsup's 3.0 um gave 0.851 V. The opener takes the same
4.0 um in two fingers, so that every finger of the stack is equally tall, at a
cost of 3 mV.

.. include:: ../reports/size_lsup_en.txt
   :literal:

Power-up sequences
------------------

Two command benches ramp the supplies one after the other over 10 us each,
with 10 us of settling between events, and load Y with 10 pF. Inputs at 1 sit
on VDD, so they are 0 V while VDD is off, as behind a core driver.

- ``sequence_iovdd_first_lsup_en_x1``: IOVDD rises with POC following it,
  then VDD rises, then POC falls.
- ``sequence_vdd_first_lsup_en_x1``: VDD rises, then IOVDD, with POC low
  throughout, because the core supply is good before the pad supply.

Each bench runs three input cases (A low with EN high, A high with EN low, both
high) and prints the largest Y while Y must be low, and the largest current of
each supply during either ramp. Y must end within 10% of its rail of the level
that its inputs give it, or the bench fails. The limits are rows of the
project's own in ``signoff/talshift.toml``:

=================================  ==========  ===============================================
row                                limit       reason
=================================  ==========  ===============================================
lsup_en_x1_*_glitch                0.1         10% of IOVDD, the clamp rows' bound, lies at
                                               least 0.2 V under the threshold of an hv NMOS
                                               that receives the pad
lsup_en_x1_*_iovdd_peak            100 uA      charging 10 pF over 10 us takes about 3 uA and
                                               the output stage's late turn-on about 20 uA;
                                               an output stage conducting with both gates at
                                               mid-rail draws 126 uA or more at every library
                                               corner (Crowbar currents of lsup_en_x1)
lsup_en_x1_*_vdd_peak              1 uA        VDD charges gate capacitance only, nanoamperes,
                                               while an lv gate of the cell conducting with
                                               its inputs at mid-VDD draws 2.97 uA or more at
                                               every library corner (Crowbar currents of
                                               lsup_en_x1)
=================================  ==========  ===============================================

The crowbar figures are DC operating points of single stages of the
schematic, each on a supply of its own with its output free: the output
inverter with Y_N at IOVDD/2, and the NAND and the inverter with their inputs
at VDD/2, at the three library corners. Both least figures fall at the slow
corner, the IOVDD one in the output inverter and the VDD one in the NAND with
A and EN both at VDD/2 (Crowbar currents of lsup_en_x1, from
``benches/crowbar.py``).
The supplies are at their full corner value there, so a stage that conducts
while its supply is still ramping draws less.

With VDD first and A and EN high, Y follows IOVDD only once the output PMOS
turns on, near 0.6 to 0.9 V, and then catches up. That catch-up sets the IOVDD
peak of this order, which the test of the sequence bench compares with a second
deck that holds the output PMOS and the load alone.

Layout
------

lsup_en_x1 is drawn by ``talshift.draw`` from ``lsup_en_floorplan`` in
``talshift/cells.py``. From the output block leftwards stand the latch PMOS
(2.0 um from the block), the latch NMOS row with the opener, both pull-downs
and the clamp, the POC inverter and the NAND and inverter, each 1.0 um from
the next. The POC inverter's two devices stand one over the other with one
poly gate, their drains joined on Metal1.

- POC reaches the gates of the POC inverter and of the clamp by Metal2 drops
  that land on the POC track (Metal3) through Via2.
- The two stripes of OPEN join on Metal3 over the latch NMOS row, because the
  pad-side channel has two tracks and Y_N, LATCH and POC_N already take them.
- D and D_N run on the core-side channel tracks. The NAND's VSS stripe lies
  under those tracks, so it reaches the ground rail on Metal2.
- The NAND and inverter rows space gate and diffusion so that a gate-contact
  pad clears the Metal1 of the stripes beside it.

The ring check ``rings_lsup_en_x1`` finds both output devices ringed.

Models
------

The Verilog model holds Y low while POC is high, whatever A and EN do
(``assign Y = POC ? 1'b0 : A & EN``), so a chip's bench sees the pad held in a
phase with POC high. A unit test proves this with Yosys over every state of A,
EN and POC, with and without ``USE_POWER_PINS``, and fails a model that
ignores POC.

The Liberty function of Y stays ``A & EN``, with POC an input pin of its own
and no timing arc. POC is a static control of the block, and the
characteriser times only the A and EN arcs. Sign-off's logic check holds POC
at 0 V (the cell's bias in ``signoff/talshift.toml``) and compares the
transistors with both views there. A Liberty function that names POC, with a
characterised POC arc, has not been tried. The Liberty
``power_down_function`` gives Y as undefined with VDD off, since Liberty has
no way to say that POC holds it low.

Sign-off
--------

``signoff run signoff/talshift.toml`` judges lsup_en_x1 with the checks of
lsup_x1 (lsup_x1 chapter, section Sign-off), the locked rows below and the
sequence rows above. The figures are in the report of that run.

==============================  =====================  =================================
row                             bench                  corners
==============================  =====================  =================================
lsup_en_x1_flip                 flip_lsup_en_x1        its own two points
lsup_en_x1_lv_stress            stress_lsup_en_x1      every corner
lsup_en_x1_hv_gate_stress       stress_lsup_en_x1      typ and slow
lsup_en_x1_sequence_current     stress_lsup_en_x1      every corner
lsup_en_x1_iddq                 iddq_lsup_en_x1        every corner
lsup_en_x1_clamp_level          clamp_lsup_en_x1       every corner
lsup_en_x1_clamp_current        clamp_lsup_en_x1       every corner
lsup_en_x1_rings                rings_lsup_en_x1       none, a layout check
lsup_en_x1_height               none                   the layout
==============================  =====================  =================================

The stress bench holds every input combination with POC low, POC high with VDD
on, IOVDD off with VDD on, and VDD off with IOVDD on, with POC high (A and EN
floating) and low. A floating input has no source, only 1 TOhm to ground to
define its DC level. lsup_en_x1 has no VDD-off detector and relies on POC
being high whenever VDD is off, so its latch keeps no state of its own with
VDD at 0 V and POC low. That state is therefore solved from the powered state
with the same inputs alone, with Y low. The off-state transients of lsup_x1
(lsup_x1 chapter, section Sign-off) run on lsup_en_x1 with POC rising with
IOVDD or as VDD falls, from each of its powered states, and
``tests/test_off_state.py`` requires them to leave Y low. The clamp bench takes the states of the clamp rows: POC
high with VDD at 0 V and A and EN floating, POC high with EN high and A at 0
and VDD, and EN low with A at 0 and VDD.

The fault ``lsup_en_clamp_gate`` moves the clamp's gate from POC to D_N. With
POC high and D_N low nothing then holds the latch, and the clamp row
``lsup_en_x1_clamp_level`` fails. The abutment arrays hold
lsup_en_x1 in R0 and MY beside every drawn cell: ``abut_iso_lo_x1`` beside
iso_lo_x1, and ``abut_lsup_en_x1`` beside itself and the ten cells after it.
