Design review
=============

The plan of the library was checked in two rounds before any cell was drawn.
The first round was held before any design work. The requirements and the plan
were read side by side three times, and each reading looked for one kind of
failure (ordinary operation, then limits, errors and mode changes, then
budgets). Numbers were checked with short ngspice runs on the kit models and
against the sg13g2_io LEF and GDS, the rule deck values of the kit, the SG13G2
Process Specification and the SG13G2 Layout Rules. The second round began
after the first slice frame was in the repository. Four cases raised in an
issue gave findings 10 to 13, and a reading of the changed plan against the
rest of the design, again with short ngspice runs, gave findings 14 to 17.
Every finding was checked against the plan and the kit's files before the plan
was changed, and no requirement was eased. A further reading of the plan and
the specification raised four more cases, filed as issue 6.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 30 27 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - 1
     - No legal well for the hv PMOS of lsdn_x1.
     - blocker
     - The PMOS source is on VDD, yet the IOVDD band was the only well for hv
       devices. With its bulk at IOVDD an hv PMOS of 4.65/0.45 um conducts
       29 nA at tt against 57 uA in a VDD well, so Y falls in about 1.1 us
       in place of 0.46 ns. With VDD up and IOVDD off its source junction is
       forward-biased (about 0.4 mA per cell).
     - Bands are named after their well, and a device is placed by its
       polarity and bulk net. Oxide follows the device class, with a
       ThickGateOx island around each hv group, so this PMOS is placed in
       the core-side VDD well. A PMOS whose bulk has no well stops the build.
     - Logic and arcs of lsdn_x1 at every corner, the sequence-current row of
       the stress bench, and a unit test of the band assignment.
   * - 2
     - The pad ring gives the slices no IOVDD.
     - blocker
     - In every sg13g2_io pad, iovdd lies only at y 66 to 119 um, behind
       iovss, vdd and vss bands that span the full width, and OBS reaches up
       to y 178 um. The ORFS grid carries only VDD and VSS. The IOVDD of the
       slices is left as an island, lsup_x4 has no supply and the grid check
       of the block fails.
     - The IOVDD of the slices is a supply net of the block in its own right
       (``iovdd_core``). It is fed from a dedicated IOPadAnalog bonded to
       3.3 V through a new iovdd_feed slice.
     - ``signoff run signoff/padring.toml`` with its grid and LVS checks.
   * - 3
     - Sign-off cannot run the flip check at the contention point.
     - major
     - A sign-off corner uses one process for lv and hv, and a plain deck is
       given the sign-off models. On the kit's latch a pull-down cut from 1.9
       to 1.2 um still flips at typ, slow and fast and fails only with lv ss
       and hv sf at -40 C, 1.08 V and 3.6 V. A deck bench would pass the
       narrowed pull-down.
     - The flip bench is a ``command`` bench with ``no_corners``. Its script
       writes its own decks around ``$SIGNOFF_NETLIST`` and sets
       ``cornerMOSlv`` and ``cornerMOShv`` separately. The narrowing of the
       fault is sized to fail at that point alone.
     - Share row of the flip bench (``lsup_x1_flip``) and the narrowed
       pull-down fault.
   * - 4
     - A latch gate tied to its own drain passes the logic check.
     - major
     - With the kit's latch sizes Y still reaches 0 V and the full IOVDD at
       tt, ss and ff in both states. The fault shows only as 32 to 106 uA of
       static IOVDD current in one input state.
     - A quiescent IOVDD row on an iddq bench (1 uA or less in each input
       state at every corner) catches it. The fault table names this row in
       place of logic.
     - The gate-to-drain fault with ``fails = "spec:iddq"`` (row
       ``lsup_x1_iddq``).
   * - 5
     - The patch from hv to lv PMOS fails LVS before the stress row can run.
     - major
     - Moved into the lv band, the device has IOVDD as its schematic bulk but
       sits in the VDD well. Left under ThickGateOx, it is extracted by Magic
       as hv. Either way extraction fails, and a failed extraction says
       nothing about the stress check.
     - Oxide follows the device class, so the patched lv PMOS stays in the
       IOVDD well and loses its ThickGateOx island. Extraction matches, and
       only the stress row fails (VGS of 3.3 to 3.6 V).
     - The lv PMOS fault, run on a copy to show that it fails the stress row
       (``lsup_x1_lv_stress``) and nothing else.
   * - 6
     - At 3.6 V the hv devices exceed the 3.3 V maximum of the SG13G2 Process
       Specification, and the plan did not say so.
     - major
     - The specification rates VGS of HV-NMOS and HV-PMOS at 3.3 V maximum at
       27 C. The fast corner and all 75 sweep points run IOVDD at 3.6 V, so
       every hv gate driven from IOVDD sees 3.6 V.
     - The stress check reports hv gate pairs against 3.3 V, and the row
       binds at typ and slow. Points at 3.6 V are reported as beyond the
       rating.
     - The hv row of the stress bench and the sweep report.
   * - 7
     - lsup_x4 drives a bond pad without guard rings.
     - major
     - The ``pad`` pin of IOPadAnalog carries the primary clamps and nothing
       else. The SG13G2 Layout Rules, section 7.2.1, ask for tie rings around
       devices tied to a pad and for double rings between N and P output
       devices and towards internal circuits. The kit's DRC does not check
       them.
     - The output stage of lsup_x4 gets these rings, and a KLayout script of
       the project checks them. The datasheet states that the kit's DRC does
       not.
     - The ring check on lsup_x4 (``lsup_x4_rings``).
   * - 8
     - The rebuilt check compared each view with itself.
     - major
     - The build wrote directly into ``cells/``, ``lef/``, ``lib/`` and
       ``verilog/``, so a stale committed Liberty file was overwritten before
       the comparison.
     - Every step writes under ``build/``. ``make views`` copies the results
       to the committed paths, and ``[[rebuilt]]`` compares the two.
     - The rebuilt check of every ``signoff run``.
   * - 9
     - The CI budget held only on 8 cores, and fault builds repeated the
       characterisation.
     - major
     - The pad ring run follows the cell run, so the stages form one serial
       chain (47 min on 8 cores, more than 77 min on 2). A fault built with
       ``make`` would remake the Liberty of the library four times.
     - Characterisation is budgeted in core-minutes (25 or fewer, measured).
       A fault build remakes only the patched cell. The budget has a 2-core
       column, which stands in ``signoff/pending`` until it fits.
     - Stage times printed by ``make test`` and the CI budget table of the
       reference manual.

Second round
------------

Findings 10 to 13 are the four cases of the issue. Findings 14 to 17 came from
the reading of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 30 27 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - 10
     - lsup_en_x1 could pass sign-off with a latch that does not flip at the
       contention point.
     - major
     - The ISO path puts a series device into one pull-down, which is then
       weaker than that of lsup_x1. With ISO low, VDD at 1.08 V, IOVDD at
       3.6 V, lv ss with hv sf and -40 C, Y can stay low while A rises. Only
       lsup_x1 had a flip row, and logic runs at the three library corners,
       where an undersized pull-down still flips. No row bound the clamp with
       VDD at 0 V.
     - Every lsup cell has a flip bench of its own and a binding flip row in
       the locked limits. The clamp rows of iso_lo_x1, iso_hi_x1 and
       lsup_en_x1 are locked too, with lsup_en_x1 held at VDD 0 V and A
       floating.
     - ``flip_lsup_en_x1``, ``clamp_lsup_en_x1`` and the clamp rows of the
       iso cells, pending until the cells exist.
   * - 11
     - lsup_x1 drives a bond pad without latch-up rings.
     - major
     - Y of lsup_x1 lies under the ``pad`` pin, so an abutted lsup_x1 is the
       output buffer of a pad. The rings of the SG13G2 Layout Rules, section
       7.2.1, were planned for lsup_x4 alone, and the kit's DRC does not check
       them. The well and pSD edges are fixed for every slice, and rings added
       after the central cells would force all of them to be redrawn.
     - The template reserves an output block under the ``pad`` pin for every
       lsup cell, with the rings of Figure 7.3 of the Layout Rules side by
       side in x. The ring check of the project runs on every lsup cell as a
       binding row.
     - ``rings_lsup_x1``, then ``rings_lsup_x4`` and ``rings_lsup_en_x1``,
       the unit tests of the ring check, and the output block in the template
       reference.
   * - 12
     - The ISO pin of lsup_en_x1 faces the pad.
     - major
     - Both 3.3 V signals of lsup_en_x1 had pad-side pins at y = 0. With Y
       under ``pad`` and ISO under ``padres``, abutment joins them through the
       resistor of the pad, so a high Y asserts ISO and the cell clamps itself
       low. At any other place on the pad edge ISO cannot be routed.
     - Only the signal that meets the pad has its pin at y = 0, and every
       other signal leaves on Metal2 at the core edge. The clamp control then
       became a track of its own (finding 15).
     - The LEF of lsup_en_x1 and the routing of the pad ring.
   * - 13
     - The lsup cells were characterised far below the load of a pad.
     - major
     - A pad is the ``pad`` node of ``sg13g2_IOPadAnalog`` (about 0.26 pF,
       from the first round) plus package and board. The kit characterises
       its own output pads to 10 pF, while the grid here stopped at 0.8 pF,
       so the main use of lsup_x4 was extrapolated.
     - The pad load is the measured pad node plus 10 pF. The grid of every
       lsup cell runs past it, and a pad bench drives the pad (on a capacitor
       since finding 16). lsup_x4 must be no slower than the kit's 4 mA
       output pad at its slow corner (8.6 ns, binding) and aims at the 16 mA
       pad (5.0 ns, stretch).
     - The ``pad_lsup_x4`` rows and the pad node measurement against a hand
       estimate.
   * - 14
     - lsup_en_x1 could never meet its clamp-current row.
     - major
     - The row asked for 1 uA with the clamp asserted, VDD on and A at half
       its rail. The lv input inverter conducts in that state. An inverter
       sized like LevelUp drew 62 uA at tt, 29 uA at slow and 141 uA at fast,
       and a minimum inverter still drew 3.2 uA at tt. A mid-rail A belongs to
       the iso cells, whose data come from a domain that is off. In
       lsup_en_x1, A and the input stage share VDD.
     - The clamp states of lsup_en_x1 are POC high with VDD at 0 V and A
       floating, POC high with A at 0 and at VDD, and EN low. The iso cells
       keep the mid-rail state.
     - The ``clamp_lsup_en_x1`` rows.
   * - 15
     - Nothing could drive the clamp of lsup_en_x1 while the core is off.
     - major
     - After finding 12 the clamp input left at the core edge, but the core
       runs on VDD and holds no 3.3 V logic. The router could only join the
       input to a VDD net, which falls to 0 V exactly when the clamp is
       needed, and Y on the bond pad is released. Cell sign-off drives the
       input from ``vddio`` and would pass.
     - The clamp control is POC, a track at IOVDD level that every slice
       carries and passes on by abutment. A poc_feed slice under the
       ``padres`` pin of an analog pad feeds it at one place. lsup_en_x1 keeps
       a VDD-level EN at the core edge. The pad ring uses lsup_en_x1 and runs
       a state with VDD at 0 V in which its pad must stay low. A VDD detector
       slice is left to a later release.
     - The VDD-off state of the pad ring and the ``poc_feed_height`` row.
   * - 16
     - The pad bench could not run in CI on the pad netlist of the kit.
     - blocker
     - Read in place, ``sg13g2_IOPadAnalog`` leaves ``sub!`` floating and
       ngspice stops on a singular matrix. With ``sub!`` tied, the kit's
       LevelUp into the pad and 10 pF reached 4.7 ns of a 20 ns window in
       40 s and was still running after 600 s of CPU, most of it spent in the
       diode of the secondary protection. The same deck without the pad ran
       400 ns in 2.9 s.
     - The pad load is a capacitor equal to the pad node plus 10 pF. The pad
       node is measured once by a small-signal run with ``sub!`` tied, and
       ``make sweep`` compares the capacitor once with the full pad netlist.
     - The pad node measurement against a hand estimate and the comparison
       in ``make sweep``.
   * - 17
     - The pad-load grid broke the characterisation budget.
     - major
     - The plan counted 1,500 runs of about 1 s each, which already filled
       the limit of 25 core-minutes. With 35 points on each lsup edge the
       count is about 1,740 (29 core-minutes), and a pad-load point needs a
       window about 25 times as long as a 10 fF point.
     - One deck holds both edges of an arc and steps through every load of
       its slew with ``alterparam``, with window and time step scaled to each
       load. The characteriser prints its core-minutes for each cell against
       the limit, and a cell that exceeds it is pending.
     - The core-minutes that the characteriser prints in CI.

Issue 6
-------

Each of the four cases of issue 6 repeats a failure that an earlier finding
had already named, and the status below is that of this repository. No
simulation was run for any of these cases, because each concerns a part that
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 52

   * - Case
     - Failing case
     - Finding
     - Status
   * - C1
     - lsup_en_x1 can pass sign-off with a latch that does not flip at the
       contention point, and no clamp row binds with VDD at 0 V.
     - 10
     - Handled in the plan and in the locked limits, which hold the rows
       ``lsup_en_x1_flip``, ``lsup_en_x1_clamp_level`` and
       ``lsup_en_x1_clamp_current``. The cell is not built yet, so these rows
       stand in ``signoff/pending`` until lsup_en_x1 exists.
   * - C2
     - lsup_x1 and lsup_en_x1 drive a bond pad without the guard rings of the
       SG13G2 Layout Rules, section 7.2.1.
     - 11
     - Fixed in the slice template, which reserves the output block under the
       ``pad`` pin with the rings and isolators of Figure 7.3 of the Layout
       Rules side by side in x (template reference, ``doc/template.rst``).
       The ring check and its benches ``rings_lsup_x1``, ``rings_lsup_x4``
       and ``rings_lsup_en_x1`` (rows ``lsup_x1_rings``, ``lsup_x4_rings``
       and ``lsup_en_x1_rings``) are not built yet and stand in
       ``signoff/pending``.
   * - C3
     - The clamp control of lsup_en_x1 faces the pad.
     - 12, 15
     - Fixed in the pin rule of the slice template. Only the signal that
       meets the pad has its pin at y = 0, every other signal leaves on Metal2
       at y = H, and the clamp control is the POC track on Metal3 that every
       slice carries (template reference, ``doc/template.rst``).
   * - C4
     - lsup_x4 is characterised to 800 fF, far below the load of a pad.
     - 13, 16
     - Not built yet. The pad load is the ``pad`` node of
       ``sg13g2_IOPadAnalog`` plus 10 pF, and the locked row
       ``lsup_x4_pad_delay`` (8.6 ns) binds the delay into it. Both stand in
       ``signoff/pending`` until characterisation exists.

Checked and found sound
-----------------------

The first round found the following parts of the plan sound:

- The flip target (VDD 0.90 V with lv ss and hv sf) can be reached. A 4 um
  pull-down with 0.5 um loads flips at -40 C, 27 C and 125 C.
- The front end fits in about 9.4 um and the slice in about 11.8 um with two
  Metal1 channels.
- ``NW_b1`` does not bind, because the gap between the wells is over 4 um.
- The nearest front-end shape of a pad is 12 um from its core edge.
- One characterisation transient takes about 1 s.
- The analog pad node is about 0.26 pF, inside the 800 fF grid. Finding 13
  later made the pad load this node plus 10 pF.

The second round worked out the fit of the output block and found no fault.
The ``pad`` pin is 24.8 um wide at the core edge, and the rings of Figure 7.3
cost about 9 um in x and 3.7 um in y. At the slow corner into the pad load, a
20 um hv PMOS (L 0.5 um) alone takes 7.7 ns and an 8 um hv NMOS (L 0.6 um)
takes 7.4 ns. Once the latch and pre-driver are added, the 8.6 ns row of
lsup_x4 therefore needs about 24 um of PMOS and 10 um of NMOS. The height of
the pad-side half that this requires is recorded in the template reference
before lsup_x1 is drawn.
