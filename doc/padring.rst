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
iovdd_core     sg13g2_IOPadAnalog  iovdd_feed (pad)      IOVDD of every slice, bonded to 3.3 V
poc            sg13g2_IOPadAnalog  poc_feed (padres)     POC of every slice, driven high by the board while
                                                         the core supply is not good
VDD, VSS,      IOPadVdd, IOPadVss, iso_lo_x1, iso_hi_x1,  core grid and pad ring
IOVDD, IOVSS   IOPadIOVdd,         pitch_filler,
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
delays from the mean clock arrival (0.5 and 4.0 ns in, 0.0 and 4.0 ns out).
shift_in and wide_in are asynchronous inputs with a bound of 20 ns and no hold
check. The SDC disables the kit's abstract arc from ``pad`` to ``pad`` of each
analog pad, which no signal of the chip takes. iovdd_core and poc are listed
as analog ports with their reasons.

``make`` runs the synthesis of OpenROAD-flow-scripts on ``padring/config.mk``
in ``build/padring`` with the kit's sg13g2_io views, since the platform's copy
of the sg13g2_io Liberty lacks ``sg13g2_IOPadAnalog``, and with the slices'
LEF and Liberty as macros. The synthesised netlist holds 39 cells besides the
pads and slices.

Sign-off
--------

``signoff/padring.toml`` includes the locked ``signoff/padring.limits.toml``.
It names every slice as a ``[[macro]]`` with its LEF, GDS, Liberty at the
three corners by role and model, and gives each locked corner the sg13g2_io
Liberty of that corner. ``make test`` runs the early run on the synthesised
netlist (``signoff run signoff/padring.toml --early``) and then the whole run,
after the library's run, and fails when either fails.

==========================================  ==========================================================
check                                       state
==========================================  ==========================================================
lock, rebuilt, design, bench, coverage,     pass in the whole run
mutants, size, faults
gatesim                                     passes on the synthesised netlist; the final netlist is
                                            pending
sdc, constrained, exceptions                pass in the early run on the synthesised netlist; pending
                                            in the whole run until the routed database exists
structure, equiv, rtl                       pass on the synthesised database
                                            (``-D stage=1_synth --only logic``); pending in the whole run
crossings                                   pending: no path reaches the synchronisers from shift_in or
                                            wide_in, because the kit's Liberty of the analog pad has no
                                            arc from ``pad`` to ``padres`` (Design review, finding 23)
placement, macros, grid, routing, antenna,  pending until the floorplan, routing and merged GDS exist
power, ir, drc, lvs, corners, parasitics,
slack, clocks, electrical, levels, record
==========================================  ==========================================================

The whole run therefore ends in SIGNOFF OPEN, and every open item stands in
``signoff/pending`` with its reason.

