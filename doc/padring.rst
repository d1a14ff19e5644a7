Pad ring
========

``padring`` is a small chip whose pads are the kit's sg13g2_io cells. One of
its four sides, the analog side, holds every pad that a slice serves, and a
continuous row of slices runs along the inner edge of that side from corner to
corner, so the IOVDD, VDD, VSS and POC tracks of the slices join by abutment
along the whole side.

Ports
-----

=============  ==================  ====================  ====================================================
port           pad                 slice                 core side
=============  ==================  ====================  ====================================================
clk            sg13g2_IOPadIn      none                  the clock, 40 ns
rst_n          sg13g2_IOPadIn      none                  reset, active low, released through two registers
status         sg13g2_IOPadOut4mA  none                  bit 5 of the counter
shift_out      sg13g2_IOPadAnalog  lsup_x4 (pad)         bit 0 of the counter to A
slow_out       sg13g2_IOPadAnalog  lsup_x1 (pad)         a register of counter bit 2 to A
held_out       sg13g2_IOPadAnalog  lsup_en_x1 (pad)      A and EN from registers, held low while POC is high
shift_in       sg13g2_IOPadAnalog  lsdn_x1 (padres),     synchroniser and loopback register
                                   then iso_lo_x1
wide_in        sg13g2_IOPadAnalog  lsdn_x4 (padres),     synchroniser and its register
                                   then iso_hi_x1
iovdd_core     sg13g2_IOPadAnalog  iovdd_feed (pad)      IOVDD of every slice, a supply pad bonded to 3.3 V
poc            sg13g2_IOPadAnalog  poc_feed (padres)     POC of every slice, driven high by the board while
                                                         the core supply is not good
VDD, VSS,      IOPadVdd,           iso_lo_x1,            core grid and pad ring
IOVDD, IOVSS   IOPadVss,           iso_hi_x1,
               IOPadIOVdd,         pitch_filler,
               IOPadIOVss          tap_slice
=============  ==================  ====================  ====================================================

The board returns shift_out to shift_in and slow_out to wide_in. Each
returned signal has no clock of its own, so it enters through a two-register
synchroniser. The top, ``padring/rtl/padring.sv``, is written by
``python3 -m padring.top`` from the position list below, with every pad and
slice marked to be kept through synthesis, since most slices drive no net of
the core.

Core
----

The core, ``padring/rtl/padring_core.sv``, is clocked by clk alone.

=============  =====================================================================
register       function
=============  =====================================================================
reset_meta,    rst_n asserts them at once and they release one clock apart; every
reset_n        other register is reset by reset_n
count[5:0]     free-running counter: bit 0 to shift_out, bit 5 to status
shift_sync,    two-register synchronisers of the returned shift_out and slow_out,
wide_sync      behind lsdn_x1 and iso_lo_x1, and lsdn_x4 and iso_hi_x1
settle,        ISO of both isolation cells, set by reset and cleared four clocks
isolated       after reset_n releases, once both synchronisers hold values taken
               after the release
loop_q,        loopback registers after the synchronisers
wide_q
slow_q         counter bit 2, to slow_out
enable_q       EN of lsup_en_x1, high one clock after ISO clears
=============  =====================================================================

held_out is the exclusive OR of loop_q and wide_q while EN is high and POC is
low, so the bench sees both loopback paths at one pad. While ISO is high
iso_lo_x1 holds its output low and iso_hi_x1 holds its output high.

Bench
-----

The Verilator testbench ``padring/tb/padring_tb.sv`` drives the pads' outside
pins only. The board returns shift_out to shift_in after 3.1 ns and slow_out
to wide_in after 7.3 ns. A reference model of the core, written from the pads'
side, predicts status, shift_out, slow_out and held_out, and every output is
compared with it in the middle of each cycle. The run holds reset with POC
high, releases reset with POC still high, runs with POC low, raises POC for 60
cycles in the middle of operation, lowers it, and resets the chip a second time
with slow_out high, checking that the outputs fall at once. It fails when an
output differs from the model, when held_out is not low while POC is high,
when status changes fewer than four times or held_out never rises, and at its
watchdog of 2,000 cycles. It prints BENCH PASS and the figure bench_cycles.

The fault ``padring_poc_ignored`` of ``signoff/padring.toml`` plants a
lsup_en_x1 model that ignores POC, and the bench fails on it in the phase with
POC high.

Analog side
-----------

The analog side is the south side of the die, read from west to east. Its
positions are recorded once in the module ``padring.ring``, and the chip's RTL,
the floorplan Tcl and the ring-side array cell are generated from that list or
checked against it. Each position holds a pad cell with its port, or a gap of
one or more ``sg13g2_Filler`` cells, together with the slices under it. Every
slice stands in R0 with its pad edge on the inner edge of the pads.

The die is 1.53 mm on a side. The kit platform sets its IO rows in from the
die edge by the bond pad (70 um) plus the seal-ring offset (70 um), and the
corners are 180 um wide, so 890 um of side remain between the corners. Seven
analog pads and the four slices of pad width that meet no pad pin take eleven
positions (880 um), and the spacer needs a filler gap, which leaves a gap of
5 um at each end.

========  ====  ========  ==================  ==========  ============  ===========
position  x um  width um  ring cell           port        slice         orientation
========  ====  ========  ==================  ==========  ============  ===========
1         0     5         sg13g2_Filler1000               5 x spacer    R0
2         5     80        sg13g2_IOPadIOVss   IOVSS       tap_slice     R0
3         85    80        sg13g2_IOPadAnalog  iovdd_core  iovdd_feed    R0
4         165   80        sg13g2_IOPadAnalog  poc         poc_feed      R0
5         245   80        sg13g2_IOPadAnalog  held_out    lsup_en_x1    R0
6         325   80        sg13g2_IOPadAnalog  shift_out   lsup_x4       R0
7         405   80        sg13g2_IOPadAnalog  slow_out    lsup_x1       R0
8         485   80        sg13g2_IOPadVdd     VDD         iso_lo_x1     R0
9         565   80        sg13g2_IOPadAnalog  shift_in    lsdn_x1       R0
10        645   80        sg13g2_IOPadAnalog  wide_in     lsdn_x4       R0
11        725   80        sg13g2_IOPadVss     VSS         iso_hi_x1     R0
12        805   80        sg13g2_IOPadIOVdd   IOVDD       pitch_filler  R0
13        885   5         sg13g2_Filler1000               5 x spacer    R0
========  ====  ========  ==================  ==========  ============  ===========

The x offsets run from the inner edge of the west corner (die x 320 um). They
are not recorded. ``padring.ring.place`` adds up the widths of the ring cells
and of the slices as the kit's sg13g2_io LEF gives them, the slices being a
pad wide except the spacer, which is one io site wide. ``python3 -m
padring.ring`` checks the list and prints the table above (``--rst`` for this
page), and it needs no package beyond the standard library.

``padring.ring.check`` stops at the first rule that the list breaks and names
the position:

* The positions run from the west corner to the east corner with no gap and
  no overlap.
* Every cell of talshift.cells stands at least once.
* Under a pad stands one slice of the pad's width, in R0.
* Under a filler gap stands a run of spacers as wide as the gap, or one slice
  that meets no pad pin where the gap is a pad wide.
* Every analog port of the table below stands on one ``sg13g2_IOPadAnalog``,
  and its slice meets the pad pin given there.
* A slice that meets no pad pin stands under a supply pad or a filler gap, and
  the port of a supply pad is its own supply net.
* No digital pad (``sg13g2_IOPadIn``, ``sg13g2_IOPadOut*``, ``sg13g2_IOPadTriOut*``
  or ``sg13g2_IOPadInOut*``) stands on the side, because a slice would cover
  its core pins.
* The slices with a POC pin (poc_feed and lsup_en_x1) stand side by side. The
  POC track crosses every other slice as plain metal under its LEF's OBS,
  which the router and the layout checks of the database do not see, so the
  chip's POC net joins the two pins and the poc pad's ``padres`` by touching
  shapes alone, with no routed wire.

An lsup cell drives the ``pad`` pin and an lsdn cell reads ``padres``, behind
the secondary protection. The feed slices meet the pin that their record
names.

==========  ==========  ============
port        pad pin     slice
==========  ==========  ============
shift_out   pad         lsup_x4
slow_out    pad         lsup_x1
held_out    pad         lsup_en_x1
shift_in    padres      lsdn_x1
wide_in     padres      lsdn_x4
iovdd_core  pad         iovdd_feed
poc         padres      poc_feed
==========  ==========  ============

Each isolation cell stands under a supply pad beside the lsdn cell whose
output it takes (iso_lo_x1 with shift_in, iso_hi_x1 with wide_in). The tap
slice stands under the IOVSS pad at the west end, and the pitch filler under
the IOVDD pad at the east end.

Analog pad model
----------------

The chip's RTL and bench simulate every ``sg13g2_IOPadAnalog`` with the pad
ring's own Verilog model, ``padring/models/sg13g2_IOPadAnalog.v``, which
``signoff/padring.toml`` names under ``[[macro]]``. It keeps the kit model's
ports in the kit's order. ``pad`` is an input and ``padres`` an output that
follows it, and the supply ports carry no function. The model holds for every
analog pad of the chip, because nothing on the core side drives ``padres``.
The output pads and the iovdd_core pad use ``pad`` alone, and lsdn_x1, lsdn_x4
and poc_feed only read ``padres``. With ``pad`` an input, the chip's input
ports (shift_in, wide_in, iovdd_core, poc) can drive it. Verilator refuses an
input port wired to an inout pad pin (ASSIGNIN), and sign-off's own models of
the kit's digital pads have one-way pins for that reason too.

The kit's own model joins ``pad`` and ``padres`` by two continuous assigns, one
in each direction, and cannot serve in Verilator. A bench in which the board
drives ``pad`` to 0, 1, 0 and 1 and reads ``padres`` at each step shows this
with Verilator 5.046 and 5.032. A default build reports the pair as circular
combinational logic (UNOPTFLAT, twice) and stops. A build with warnings not
fatal, as sign-off builds its benches, runs but leaves ``padres`` at its
initial value (0 from a default start) at every step. With the pad ring's model
the same bench sees ``padres`` take each value, and the model lints clean with
``-Wall``. Sign-off's model of the cell from the kit's Liberty, when no
``[[macro]]`` model is named, has both pins inout and drives ``padres`` from
nothing, so the value is lost there as well.

``tests/test_padring_pad_model.py`` keeps these results checked. It compares
the model's ports and directions with the kit model, lints the model, and
builds and runs the bench on both models. It fails when Verilator or the kit
model is missing, when the pad ring's model does not build, or when either
model no longer shows the result stated here.

Constraints and synthesis
-------------------------

``padring/design.json`` names the RTL, the clock of 40 ns, the reset and the
bench. The SDC, ``padring/padring.sdc``, sets the locked budgets: 0.05 and
0.2 ns of clock uncertainty for hold and setup, 5% derates on cells and nets,
sg13g2_buf_4 driving every input, the board's 10 pF on every output, and port
delays of 0.5 and 4.0 ns on rst_n and 0.0 and 4.0 ns on the outputs. rst_n
and status count from the clock at its pad. The analog outputs count from the
mean clock arrival at the registers, because sign-off sees their slices and
not a pad there. shift_in and wide_in are asynchronous inputs with a bound of
20 ns and no hold check. poc is listed as an analog port with its reason.
iovdd_core is a supply pad like the core's, so it is no port of the RTL. Its
``pad`` pin joins the supply net iovdd_core in the layout.

``make`` (or ``make padring``) runs OpenROAD-flow-scripts on
``padring/config.mk`` in ``build/padring`` with the kit's sg13g2_io views and
the slices' LEF, Liberty and GDS as macros. ``python3 -m padring.floorplan``
writes the footprint and grid Tcl from the position list. The die is 1.53 mm
on a side, and the core (345.6 to 1185.6 um by 351.54 to 453.6 um) lies just
above the slice row. The pads stand on the platform's IO rows, the analog side
in the order of the list, clk and rst_n on the west side and status on the
east side, with sg13g2_Filler cells in the gaps and a bondpad_70x70 on each
pad. Each slice is placed at its pad's x with its pad edge on the pads' inner
edge (y 320 um), in R0, and fixed. The core ring's bottom bands of Metal5 lie
on the slices' VSS and VDD tracks, and each slice but the spacer meets them
through Via4 arrays, which stay 40 columns wide so that the arrays of two
abutting slices keep their space. TopMetal2 straps join the ring to the pads.
The core has no TopMetal1 stripes, because the straps to the north pads
extended them across the pads' rails of the other net. iovdd_core is a supply
net of its own, its track drawn again as a Metal4 wire of the net over the
slices' own, fed at the iovdd_feed slice (``power.sources``). The whole flow
took 63 s in the clean-clone run of ``.ci/run`` on ba61f02 (Characterisation
reference, section CI budget).

.. figure:: padring.png
   :width: 100%

   The chip from the final GDS, with the analog side at the bottom.

.. figure:: padring_analog_side.png
   :width: 100%

   The analog side from x 560 um to 900 um: the pads of held_out, shift_out,
   slow_out and VDD, their slices (lsup_en_x1, lsup_x4, lsup_x1 and
   iso_lo_x1) on the pads' inner edge, and the lowest rows of the core.

``python3 -m padring.picture`` draws both pictures from the final GDS with
KLayout in batch mode and the kit's layer properties, and ``make views``
copies them here.

``python3 -m padring.placement`` (run under ``openroad -python``) reads the
final database and fails when a slice is more than the manufacturing grid off
its position, turned, not fixed, or when a pad pin and its slice pin do not
meet. ``python3 -m padring.gds_contents`` fails when the merged GDS lacks a
slice of the list, or holds a cell that is not the top, a via of the flow, or
a cell of the kit or of a slice's own GDS with its shapes unchanged.

Sign-off
--------

``signoff/padring.toml`` includes the locked ``signoff/padring.limits.toml``.
It names every slice as a ``[[macro]]`` with its LEF, GDS, Liberty at the
three corners by role and model, and gives each locked corner the kit's sg13g2_io
Liberty of that corner less sg13g2_IOPadAnalog, whose Liberty is the
project's own (section Analog pad timing). ``make test`` runs the early run on the synthesised
netlist (``signoff run signoff/padring.toml --early``) and then the whole run,
after the library's run, and fails when either fails.

=================================  ==========================================================
check                              state in the whole run
=================================  ==========================================================
every other check                  passes, DRC with the kit's main and extra rules on the
                                   merged GDS and LVS with each slice compared at transistor
                                   level with its schematic
drc, rule NBL.d                    open, 'tool:' row: two markers inside lsup_x4, where the
                                   check keeps the slice's NWell without its contacts
parasitics                         open, 'tool:' row: held_out, shift_out and slow_out are
                                   joined by abutment alone, with no wire to extract
electrical                         open, port_buffers only ('tool:' row); the slews at the
                                   output pads pass
record                             open until the run passes
=================================  ==========================================================

The whole run therefore ends in SIGNOFF OPEN, and every open item stands in
``signoff/pending`` with its reason.

Once the library's run has passed, the drc check takes the seven slices with
devices as black boxes. In the database that it checks, such a slice keeps its
NWell and its metal but not its Activ and contacts, so the kit deck's NWell
nets no longer reach the slice's ties. Two wells of lsup_x4 near its pad
edge, 0.78 um apart and one net in the drawn cell, then read as different
nets, and NBL.d marks them at (679.17, 324.79) and (686.08, 322.35) um. The
library's own drc of lsup_x4 passes that rule. ``python3 -m padring.wells``
runs the kit deck's NWell and nBuLay tables on the flat merged GDS, with every
slice whole, and ``tests/test_padring_wells.py`` requires it to find no
marker. On the database that the clean-clone run of ba61f02 checked, the same
tables found nine NBL.d markers, at the same place in each of lsup_en_x1,
lsup_x4 and lsup_x1, and eleven NW.b1 markers beside them, so the stand-in sees
the case. Sign-off counted two of them.

The side with VDD off
---------------------

Sign-off takes every supply as on, so the states of the analog side with the
core supply off are proved by the project's own benches on ``ring_side``, a
cell of ``signoff/talshift.toml``. ``python3 -m padring.ring_side`` draws it
from the position list as one flat array of the side's 21 slices in ring
order, in R0, and writes its schematic. Its ports are the supplies, POC, the
pad pins and the core pins, so that the benches reach every pin of the side.

===============  ==============================================================
port             pin of the side
===============  ==============================================================
IOVDD, VDD, VSS  the tracks, labelled along the whole array
POC              poc_feed's stub under the poc pad's ``padres``; the track
                 carries it to lsup_en_x1
held_out,        Y of lsup_en_x1, lsup_x4 and lsup_x1, on the pad node of
shift_out,       their pads
slow_out
shift_in_res,    A of lsdn_x1 and lsdn_x4, behind the secondary protection
wide_in_res
CELL_PIN         every core pin (lsup_en_x1_A, iso_lo_x1_ISO, lsdn_x1_Y and
                 so on); the chip joins some of them by routing that the side
                 does not hold
===============  ==============================================================

The array has a bench and a reason in place of logic and arcs, and no
Liberty or LEF. Its DRC, LVS and extraction run with the library's, and
``tests/test_ring_side.py`` checks its ports, labels and schematic.

Benches
~~~~~~~

``benches/ring_side.py`` runs three benches on the extracted side at every
corner, with the deck code in ``padring.side``.

==================================  ==============================================================
bench                               state
==================================  ==============================================================
ring_side_off                       VDD at 0 V, the poc pad driven to IOVDD, the iovdd_core pad's
                                    ``pad`` node on IOVDD, the board holding the input pads at 0 V,
                                    10 pF beyond each output pad, every core pin floating on
                                    1 TOhm; the kit's sg13g2_IOPadAnalog netlist on all seven analog
                                    pads; one operating point for each start of the three lsup
                                    latches (Y high and Y low); then the off-state transients
                                    below
ring_side_sequence_iovdd_first      IOVDD and iovdd_core ramp in 10 us with POC following from its
                                    pad, then VDD, then POC falls; lsup_en_x1's A and EN follow
                                    VDD, so held_out must rise once POC has fallen
ring_side_sequence_vdd_first        VDD first, then IOVDD, POC low; lsup_en_x1's A follows VDD
                                    and EN is at 0 V, so held_out stays low
==================================  ==============================================================

In both power-up orders the isolation cells' ISO follows VDD, the other core
inputs are at 0 V, the board holds the input pads at 0 V, and each analog pad
node is the pad bench's capacitor (0.2956 pF, the pad node bench's largest
value) in place of the kit's netlist, whose dantenna diodes would take the
transient to femtosecond steps (Design review, finding 25). The time step is
a 500th of a ramp. Each bench prints its core-minutes.

The off state must be a DC solution. With the input pads' board nodes
floating, Newton found none, and ngspice fell back to its transient op, whose
10 us leave the nodes that only leakage holds where the start put them. The
board therefore holds the input pads low, as an idle driver does, and the
bench fails when the log shows the transient op. With VDD at 0 V the VDD-off
detectors of lsup_x1 and lsup_x4 hold their latches at Y low and POC holds
lsup_en_x1's, so the operating point is the same from either start of the
latches, and the bench still solves both and judges the worse.

An operating point does not show how the side reaches its off state, so
ring_side_off also runs three off-state transients with each analog pad node
taken as the pad bench's capacitor, each with its ramp in 10 us and in 1 ms.
POC rises at its pad with IOVDD or as VDD falls, as the board drives it while
the core supply is not good.

==================  ======================================================================
case                state
==================  ======================================================================
iovdd_ramp          IOVDD and iovdd_core ramp from 0 V with VDD at 0 V; every core input
                    at 0 V, as behind core drivers on the unpowered VDD
vdd_fall_high       the side powered with the inputs of the three lsup cells on VDD (held_out,
                    shift_out and slow_out high), then VDD falls and those inputs with it
vdd_fall_low        the same with those inputs at 0 V
==================  ======================================================================

In every case the isolation cells' ISO follows VDD and their data inputs are
at 0 V. The largest iovdd_core current and the highest held_out from ten to
twenty ramp times after the ramp count in ``iovdd_current_ua`` and
``held_out_frac`` with the operating points.

Results
~~~~~~~

The figures come from the library's sign-off run of ``make test`` on the
working tree of 06f583b.

=====================  =============  ==============  =============  ============  ================
corner                 held_out_frac  iovdd current   iovdd_first    vdd_first     iovdd_first
                       (off)          (off, uA)       glitch         glitch        IOVDD peak (uA)
=====================  =============  ==============  =============  ============  ================
typ_1p2V_3p3V_25C      1.6e-08        0.0025          8.0e-05        7.3e-05       1074
slow_1p08V_3p0V_125C   1.3e-06        0.0074          1.6e-04        1.3e-04       632
fast_1p32V_3p6V_m40C   6.3e-08        0.0087          6.7e-05        6.3e-05       1649
=====================  =============  ==============  =============  ============  ================

Every row holds at every corner: held_out stays within 10% of ground with
VDD off and in both power-up orders, and the side draws at most 8.7 nA from
iovdd_core with VDD off, at the fast corner from 110 to 210 us after VDD has
fallen in 10 us with the lsup latches held high. The operating points from
the two starts of the latches agree, at 0.33 nA at the fast corner. The IOVDD
peak of the IOVDD-first order is held_out rising into its pad and 10 pF once
POC falls (56 us into the run at the fast corner), and no row bounds it.

``make sweep`` runs both orders at each corner once more with the kit's
sg13g2_IOPadAnalog on every pad node, its dantenna's transit time set to 0 as
in the analog pad's Liberty decks (section Analog pad timing), and writes
``doc/reports/ring_side_full_pads.txt``. In the run that wrote the committed
report (``python3 -m padring.side``, the step of ``make sweep``, on the
working tree of 06f583b) held_out rises to at most 0.40%
of IOVDD (slow corner, IOVDD first), against 0.016% with the capacitor, since
the pad's junctions and clamps couple the pad ring's own IOVDD ramp into the
pad node. The IOVDD peaks differ by less than 10%, the VDD peaks, all under
0.2 uA, by up to 1.2%, and each run with the pad netlist took between 0.30 and
0.80 core-minutes beside a sign-off run on the same machine.

Second opinion
~~~~~~~~~~~~~~

``tests/test_ring_side_second_opinion.py`` solves the off state at the
typical corner again, slice by slice. Each lsup slice runs alone on its own
extracted netlist with its latch in the same start, and the current that its
Y gives an sg13g2_IOPadAnalog held at Y's level is added where Y is high,
with the iovdd_core pad held at IOVDD. The sum must lie within 10% of the
side's current from the iovdd_core source, and held_out must be below 1% of
IOVDD in both. The figures below come from the test's computation run once
on the working tree of afcc96b.

=================  ===============  ===============
start              side (nA)        slices alone (nA)
=================  ===============  ===============
Y high             4.17             4.26
Y low              1.39             1.39
=================  ===============  ===============

Most of the current is the pads' junctions, 1.39 nA for each pad node at
IOVDD, and the slices' own leakage is below 0.01 nA.

Fault
~~~~~

The fault ``ring_side_poc_cut`` of ``signoff/talshift.toml`` cuts the Metal3
POC track where poc_feed meets lsup_en_x1 and ties the east part to VSS
through the last spacer's VSS via stack, in the layout and the schematic
alike, so LVS still matches. It must fail ``ring_side_iovdd_first_glitch``.
The table gives ``signoff sim`` of both benches on a copy of the working tree
of afcc96b with the patch applied. The clean-clone CI run of afcc96b caught
the fault with the same row, 1.0038 at the fast corner.

=====================  ======================  ==========================================
corner                 iovdd_first glitch      off state (held_out_frac)
=====================  ======================  ==========================================
typ_1p2V_3p3V_25C      1.000                   1.000
slow_1p08V_3p0V_125C   1.000                   1.000
fast_1p32V_3p6V_m40C   1.004                   0.931
=====================  ======================  ==========================================

The row sees the fault at every corner because it does not rest on leakage.
In the IOVDD-first order lsup_en_x1's A and EN follow VDD, so once VDD is up
its pull-down drives Y_N low while the poc pad still holds POC high. With the
track cut, the clamp's gate and the opener's inverter see 0 V, nothing opposes
the pull-down, and held_out rises to IOVDD, ten times the bound, until POC
falls. The off state fails as well, from the start with Y high.

Analog pad timing
-----------------

The pad ring times its analog input ports through a Liberty view of
``sg13g2_IOPadAnalog`` of its own, ``lib/sg13g2_IOPadAnalog_CORNER.lib`` at
each of the three library corners, which ``python3 -m padring.analog_pad --out
DIR`` writes from ngspice runs on the kit's netlist of the cell. The view
describes the cell as the pad ring's Verilog model does. ``pad`` is an input
whose capacitance is the pad node, and ``padres`` is an output with the
function ``pad`` and one combinational, positive-unate arc from ``pad``, with
``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``
tables over input slew and load. The cell keeps the kit's area of 14400, its
supply pins ``vss``, ``vdd``, ``iovss`` and ``iovdd``, and ``pad_cell``,
``dont_touch`` and ``dont_use``. Delays are taken at 50% of IOVDD and slews
from 20% to 80%, as in sg13g2_stdcell.

The kit's Liberty gives the cell only an abstract arc from ``pad`` to ``pad``
(Design review, finding 23), and OpenSTA must not read both definitions.
``python3 -m padring.analog_pad --kit-copy DIR`` therefore writes a run-time
copy of the kit's sg13g2_io Liberty of each corner without that cell,
``DIR/sg13g2_io_CORNER_less_analog.lib``, and reads the copy back to check
that no other cell was lost. The pad ring's corners read that copy and this
view in place of the kit's file. With the kit's whole file read as well,
OpenSTA warned that the two definitions differ in their arcs, and the path from
the input port either vanished or took the kit's ``padres`` pin of 15 pF,
depending on the order in which the files were read.

Netlist and decks
~~~~~~~~~~~~~~~~~

In the kit's netlist the clamps and the primary diodes (sg13g2_DCNDiode and
sg13g2_DCPDiode) stand on ``pad``, and ``padres`` is reached through
``sg13g2_SecondaryProtection``. That is an rppd resistor of 2 um by 1 um from
``pad`` to ``padres``, a dantenna diode of 3.1 um by 0.64 um from IOVSS and a
dpantenna diode of 0.64 um by 4.98 um to IOVDD. In STA the board's driver
drives ``pad``, so the timing deck drives ``pad`` with an ideal ramp from 0 V
to IOVDD and loads ``padres`` with a capacitor. The clamps and primary diodes
then hang on the ideal source and cannot change ``padres``, so the timing deck
holds the secondary protection alone. Their capacitance belongs to the ``pad``
pin, where OpenSTA adds it to the load of the board's driver.

Each figure comes from one of two decks on the kit's
``libs.ref/sg13g2_io/spice/sg13g2_io.spi``. Both declare ``sub!`` global and
tie it to ground, since the kit netlist leaves it undeclared.

=========================  =================================  ===============================================
figure                     netlist                            analysis
=========================  =================================  ===============================================
``pad`` capacitance        the whole ``sg13g2_IOPadAnalog``,  AC at 1 MHz with ``pad`` at 0 V, half IOVDD and
                           VDD and IOVDD at the corner's      IOVDD, the largest of the three taken
                           supplies
arc tables                 ``sg13g2_SecondaryProtection``     transient, both edges of an ideal ramp on
                           alone, a capacitor on ``padres``   ``pad`` at each input slew, the loads stepped
                                                              with ``alter``
=========================  =================================  ===============================================

Every deck takes the corner's temperature and supplies, the kit's MOS section
of the corner's process for lv and hv devices, and the res_typ, dio_tt and
cap_typ sections, as the characterisation of the slices does.

The kit's dantenna model carries a transit time of 0.7 us together with a
soft reverse breakdown current. ngspice adds that current only beyond three
thermal voltages of reverse bias, so the current, and the diffusion charge
that the transit time makes of it, steps at about 0.1 V. Every edge of
``padres`` crosses that point, the time step collapses to femtoseconds, and
the charge is not conserved. On a ramp from 0 V to 3.0 V at the slow corner a
single dantenna of the secondary protection took 13.1 fC in 50 s of CPU, 2.9
times the 4.49 fC that its junction models give when integrated in closed form. Each deck therefore
sets the transit time of the dantenna's area model to 0 (``altermod darea
tt=0``) at the start of its control section, and the same ramp then takes
4.14 fC in 0.15 s. The loads are stepped with ``alter``, because ``reset``
reads the kit's model again. What the tables leave out is the transit time
times the reverse current, 2.1 nA at 3.0 V and 125 C, which is 1.5 fC over the
swing, about 0.5 fF of ``padres``. The rising edge at the second opinion's
point below, run once with the kit's transit time, took 121 s of CPU and gave
13.5 ps in place of 8.2 ps, a figure that carries the excess charge.

With the same setting the whole pad netlist runs a transient of 40 ns in 20 s
of CPU, against over 600 s for 20 ns without it (Design review, finding 25).
The setting holds only while every dantenna junction stays reverse-biased,
since a forward-biased junction stores charge that the transit time describes.

Grid and loads
~~~~~~~~~~~~~~

=================  ==========================================
grid               values
=================  ==========================================
input slew (ns)    0.01, 0.05, 0.2, 0.6, 1.5, 4, 15, 50
load (pF)          0.002, 0.01, 0.03, 0.1, 0.3, 1
=================  ==========================================

sg13g2_buf_4, the SDC's driving cell, gives the pad node a slew of 0.52 ns
rising and 0.42 ns falling at the slow corner in OpenSTA. At an output pad the
``pad`` pin sits on the net of an lsup slice's Y, whose slew into the board's
10 pF reaches 34.8 ns (lsup_x1 at the slow corner), so the grid runs to 50 ns.
The last slew is the ``max_transition`` of ``pad``, and the last load the
``max_capacitance`` of ``padres``. The loads on ``padres`` in this chip are slice pins, whose
capacitances the generator reads from the slices' committed Liberty.

==============  ===================================  ========  ========  ========
net             pins                                 slow fF   typ fF    fast fF
==============  ===================================  ========  ========  ========
shift_in_res    lsdn_x1 A                            5.9       6.1       6.4
wide_in_res     lsdn_x4 A                            10.9      11.3      11.8
poc_res         poc_feed POC and lsup_en_x1 POC      29.7      30.0      30.3
==============  ===================================  ========  ========  ========

The generator stops when ten times the pins of the heaviest net exceed the
last load. The margin leaves room for the wiring, chiefly the POC track, which
crosses the whole analog side in Metal3 and which no pin capacitance counts.

Results
~~~~~~~

The arc is an RC lag of a few picoseconds. The table gives the pad node and
the delay at an input slew of 0.6 ns into 0.01 pF, near the board's driver and
lsdn_x4's A.

=======================  ==========  ==========  ==========  =========  ==========  ==========
corner                   pad at      pad at      pad at      ``pad``    delay       delay
                         0 V (pF)    half (pF)   IOVDD (pF)  pin (pF)   rise (ps)   fall (ps)
=======================  ==========  ==========  ==========  =========  ==========  ==========
slow_1p08V_3p0V_125C     0.2883      0.2700      0.3241      0.3241     8.16        8.22
typ_1p2V_3p3V_25C        0.2716      0.2561      0.2956      0.2956     8.02        8.07
fast_1p32V_3p6V_m40C     0.2594      0.2441      0.2772      0.2772     7.93        7.96
=======================  ==========  ==========  ==========  =========  ==========  ==========

The ``pad`` pin takes the largest of the three, as the pad load does. The
largest delay of any table is 0.590 ns, at the slow corner into 1 pF. At the smallest slews the protection diodes add less than their
junction capacitance, because the kit's diode models set it behind series
resistances of 54 kOhm to 226 kOhm. Into 2 fF at 0.01 ns the delay is 1.5 ps,
where the resistor times the load and the diodes would give 3.3 ps.

In OpenSTA at the slow corner, with sg13g2_stdcell, the slices' Liberty, the
copy of the kit's file and this view, an input port through the analog pad
and lsdn_x1 into a sg13g2_dfrbpq_1 clocked at 40 ns has its path through the
pad's arc, 5.6 ps rising and 5.7 ps falling, and a worst slack of 38.6 ns. The
generation of the three corners took 48 s on one core in a run on this
machine, of which 0.80 core-minutes were ngspice's.

Second opinion
~~~~~~~~~~~~~~

``python3 -m padring.analog_pad --check`` prints the figures below.
``tests/test_analog_pad.py`` requires each edge within 25% of the hand
calculation, the whole pad within 1% of the secondary protection, and the pad
node within 5% of the pad node bench.

================================================  ===================  ===================
figure                                            generator            second opinion
================================================  ===================  ===================
delay, slow corner, 1.5 ns into 0.01 pF           8.17 ps both edges   8.01 ps, R times C
same point on the whole ``sg13g2_IOPadAnalog``    8.17 ps both edges   8.17 ps both edges
``pad`` pin at the typical corner                 0.2956 pF            0.2956 pF
================================================  ===================  ===================

For a ramp much longer than its time constant an RC lags the ramp by R times
C, so the hand delay is the rppd's resistance times the load and the diodes.
The resistance comes from the r3_cmc parameters of the kit's res_typ section
at 125 C. The body is 260 Ohm/sq times 2 um over the effective width of
1.006 um, times a depletion factor of 0.9968 and a temperature factor of
1.0205 (tc1 and tc2 from 27 C), which gives 525.8 Ohm. Each of the two
contacts is 35 Ohm, rzspec over the width, less 9.3% by tc1rc, which gives
31.7 Ohm. R is therefore 589.3 Ohm. The diodes are taken at half IOVDD, 1.5 V
of reverse bias on each, as CJ (1 + VR / VJ)^-M of the area and perimeter
models with their values at 27 C, which gives 1.44 fF for the dantenna and
2.14 fF for the dpantenna. R times 13.59 fF is 8.01 ps, 2% under the
simulation. The rppd's own end capacitance and the diodes' rise with
temperature are left out of the hand figure. Both edges pass through the same
network, so the hand figure stands for each of them.

The whole pad netlist, driven in the same way, gives the same delays to four
digits (3.1 s of CPU against 0.2 s), which confirms that the clamps and the
primary diodes do not reach ``padres``. The pad node at the typical corner is
compared with the pad node bench (Characterisation reference, section Pad
load), whose figure lies 7% above its own hand estimate there.
