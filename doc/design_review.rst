Design review
=============

The tables below hold the known failing cases of the talshift design, each
with its severity, the design decision that answers it (or the reason for
none) and the test or run that checks it. The cases were found in four
readings of the plan against the requirements, and one in the off-state
benches of the built library. No requirement was eased to close one. The
figures in the failing-case and decision columns of the readings come from
the short ngspice runs on the kit models that each reading made and from its
reading of the kit's files (sg13g2_io LEF and GDS, rule deck values, SG13G2
Process Specification and SG13G2 Layout Rules). ``make`` does not repeat
those runs.

In the last column a name is a row of the locked limits
(``signoff/talshift.limits.toml``), a bench or a fault of the sign-off
configuration (``signoff/talshift.toml``), or a unit test file. Where that
test is not built yet, its entry in ``signoff/pending`` is named by key.

First reading of the plan
-------------------------

The plan was read against the requirements before any design work, once for
ordinary operation, once for limits, errors and mode changes, and once for
budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Design decision
     - Test or run
   * - 1
     - lsdn_x1 has no legal well for its hv PMOS. The source of that PMOS is
       on VDD, yet the IOVDD band was the only well for hv devices. With its
       bulk at IOVDD an hv PMOS of 4.65/0.45 um conducts 29 nA at tt against
       57 uA in a VDD well, so Y falls in about 1.1 us in place of 0.46 ns.
       With VDD up and IOVDD off, its source junction is forward-biased
       (about 0.4 mA per cell).
     - blocker
     - Bands are named after their well, and a device is placed by its
       polarity and bulk net. Oxide follows the device class, with a
       ThickGateOx island around each hv group, so this PMOS is placed in the
       core-side VDD well. A PMOS whose bulk has no well stops the build.
     - The logic and arcs checks of lsdn_x1 at the three corners, the row
       ``lsdn_x1_sequence_current`` (bench ``stress_lsdn_x1``) and
       ``tests/test_stick.py`` (band assignment, and a PMOS bulk without a
       well).
   * - 2
     - The pad ring gives the slices no IOVDD. In every sg13g2_io pad, iovdd
       lies only at y 66 to 119 um, behind iovss, vdd and vss bands that span
       the full width, and OBS reaches up to y 178 um. The ORFS grid carries
       only VDD and VSS, so the IOVDD of the slices is an island, lsup_x4 has
       no supply and the grid check of the block fails.
     - blocker
     - The IOVDD of the slices is a supply net of the block in its own right
       (``iovdd_core``). It is fed from a dedicated IOPadAnalog bonded to
       3.3 V through an iovdd_feed slice.
     - The grid and LVS checks of the pad ring's sign-off, listed in
       ``signoff/pending`` as ``plan:padring``, with the iovdd_feed slice
       (``plan:cell:iovdd_feed``).
   * - 3
     - Sign-off cannot run the flip check at the contention point. A sign-off
       corner uses one process for lv and hv devices. On the kit's latch a
       pull-down narrowed from 1.9 to 1.2 um still flips at typ, slow and fast
       and fails only with lv ss and hv sf at -40 C, 1.08 V and 3.6 V, so a
       deck bench at the library corners would pass the narrowed pull-down.
     - major
     - The flip bench is a ``command`` bench with ``no_corners``. It writes
       its own decks around ``$SIGNOFF_NETLIST`` and sets the
       ``cornerMOSlv`` and ``cornerMOShv`` sections apart. The narrowing of
       the fault is sized to fail at the contention point alone.
     - Bench ``flip_lsup_x1``, row ``lsup_x1_flip`` and the fault
       ``lsup_narrow_pulldown``, which fails that row. Bench
       ``flip_lsup_x4`` and row ``lsup_x4_flip``. Bench ``flip_lsup_en_x1``
       and row ``lsup_en_x1_flip``.
   * - 4
     - A latch gate tied to its own drain passes the logic check. With the
       kit's latch sizes Y still reaches 0 V and the full IOVDD at tt, ss and
       ff in both states. The fault shows only as 32 to 106 uA of static
       IOVDD current in one input state.
     - major
     - A quiescent IOVDD row on an iddq bench binds the current in each input
       state at every corner. The fault names this row, not logic, as its
       catch.
     - Bench ``iddq_lsup_x1``, row ``lsup_x1_iddq`` and the fault
       ``lsup_gate_to_drain`` (``fails = "spec:lsup_x1_iddq"``). Bench
       ``iddq_lsup_x4`` and row ``lsup_x4_iddq``. Bench ``iddq_lsup_en_x1`` and
       row ``lsup_en_x1_iddq``.
   * - 5
     - A fault that makes a latch load an lv PMOS fails extraction before the
       stress row can run. Moved into the lv band, the device has IOVDD as its
       schematic bulk but sits in the VDD well. Left under ThickGateOx, it is
       extracted by Magic as hv. Either way extraction fails, which says
       nothing about the stress row.
     - major
     - Oxide follows the device class, so an lv PMOS on IOVDD stays in the
       IOVDD well without a ThickGateOx island, extraction matches, and only
       the stress row sees the 3.3 to 3.6 V across its gate. The stick step
       also refuses an lv gate on a net that swings to IOVDD.
     - The fault ``lsup_lv_pmos`` is stopped by the stick step (``make
       stick-lsup_x1``, "load_a: lv gate on LATCH, which swings to IOVDD"), so
       it never reaches the stress row. The fault ``lsup_lv_pmos_stress``
       swaps the same device and also removes that refusal, so its build
       reaches layout and extraction and fails the row
       ``lsup_x1_lv_stress``. ``tests/test_operating.py`` tests the row's
       limit 1 mV on each side.
   * - 6
     - At 3.6 V the hv devices exceed the 3.3 V maximum of the SG13G2 Process
       Specification, and nothing said so. The specification rates VGS of
       HV-NMOS and HV-PMOS at 3.3 V maximum at 27 C. The fast corner and all
       75 sweep points run IOVDD at 3.6 V, so every hv gate driven from IOVDD
       sees 3.6 V.
     - major
     - The stress check reports hv gate pairs against 3.3 V, and the row
       binds at typ and slow. Points at 3.6 V are reported as beyond the
       rating.
     - Rows ``lsup_x1_hv_gate_stress`` and ``lsdn_x1_hv_gate_stress``, and
       ``tests/test_operating.py``. The sweep report is listed in
       ``signoff/pending`` as ``plan:step:sweep``.
   * - 7
     - lsup_x4 drives a bond pad without guard rings. The ``pad`` pin of
       IOPadAnalog carries the primary clamps and nothing else. The SG13G2
       Layout Rules, section 7.2.1, ask for tie rings around devices tied to
       a pad and for double rings between N and P output devices and towards
       internal circuits, and the kit's DRC does not check them.
     - major
     - The output stage gets these rings, and the project's own KLayout
       script checks them. The datasheet of each lsup cell states that the
       kit's DRC does not.
     - Bench ``rings_lsup_x4`` and row ``lsup_x4_rings``. The ring check
       runs on lsup_x1 as well (finding 11), and the lsup_x1 datasheet states
       the limit of the kit's DRC in its section Output rings.
   * - 8
     - The rebuilt check compared each view with itself. The build wrote
       directly into ``cells/``, ``lef/``, ``lib/`` and ``verilog/``, so a
       stale committed Liberty file was overwritten before the comparison.
     - major
     - Every step writes under ``build/``. ``make views`` copies the results
       to the committed paths, and sign-off compares the two.
     - The rebuilt check of every ``signoff run``, over the ``[[rebuilt]]``
       entries of ``signoff/talshift.toml``.
   * - 9
     - The CI budget held only on 8 cores, and fault builds repeated the
       characterisation. The pad ring run follows the cell run, so the stages
       form one serial chain (47 min on 8 cores, more than 77 min on 2). A
       fault built with ``make`` would remake the Liberty of the library four
       times.
     - major
     - Characterisation is budgeted in core-minutes, at most 25 for the
       library. A fault build remakes only the patched cell. The budget on a
       2-core machine stands as a pending row until it fits.
     - ``talshift.characterise`` prints the core-minutes of each cell and
       fails past the limit (``tests/test_core_minutes.py``). ``make test`` prints the time of each of its stages, as
       does ``.ci/run``. The faults build with ``make cell-lsup_x1``, ``make
       stick-lsup_x1`` or ``make cell-iso_lo_x1``. The 2-core budget is
       listed in ``signoff/pending`` as ``plan:ci:two_cores``.

Second reading of the plan
--------------------------

The plan was read again after the first slice frame was in the repository.
Findings 10 to 13 came from four cases raised against the plan, and findings
14 to 17 from a reading of the changed plan against the rest of the design,
again with short ngspice runs. A later reading of the plan and the
specification raised four more cases. They repeat findings 10 to 13, 15 and
16 and have no rows of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Design decision
     - Test or run
   * - 10
     - lsup_en_x1 could pass sign-off with a latch that does not flip at the
       contention point. The ISO path puts a series device into one
       pull-down, which is then weaker than that of lsup_x1. With ISO low,
       VDD at 1.08 V, IOVDD at 3.6 V, lv ss with hv sf and -40 C, Y can stay
       low while A rises. Only lsup_x1 had a flip row, and logic runs at the
       three library corners, where an undersized pull-down still flips. No
       row bound the clamp with VDD at 0 V.
     - major
     - Every lsup cell has a flip bench of its own and a binding flip row.
       The clamp rows of iso_lo_x1, iso_hi_x1 and lsup_en_x1 are locked too,
       with lsup_en_x1 held at VDD 0 V and A floating.
     - Rows ``iso_lo_x1_clamp_level``, ``iso_lo_x1_clamp_current``,
       ``iso_hi_x1_clamp_level`` and ``iso_hi_x1_clamp_current`` (benches
       ``clamp_iso_lo_x1`` and ``clamp_iso_hi_x1``). Rows
       ``lsup_en_x1_flip``, ``lsup_en_x1_clamp_level`` and
       ``lsup_en_x1_clamp_current`` (benches ``flip_lsup_en_x1`` and
       ``clamp_lsup_en_x1``), and the fault ``lsup_en_clamp_gate``, which
       fails the clamp level row.
   * - 11
     - lsup_x1 drives a bond pad without latch-up rings. Y of lsup_x1 lies
       under the ``pad`` pin, so an abutted lsup_x1 is the output buffer of a
       pad. The rings of the SG13G2 Layout Rules, section 7.2.1, were planned
       for lsup_x4 alone, and the kit's DRC does not check them. The well and
       pSD edges are fixed for every slice, so rings added after the central
       cells would force all of them to be redrawn.
     - major
     - The slice template reserves an output block under the ``pad`` pin for
       every lsup cell, with the rings of Figure 7.3 of the Layout Rules side
       by side in x. The project's ring check runs on every lsup cell as a
       binding row.
     - Bench ``rings_lsup_x1`` and row ``lsup_x1_rings``, which pass, and
       ``tests/test_rings.py``. The block is described in the Slice template
       reference, section Output block. Bench ``rings_lsup_x4`` and row
       ``lsup_x4_rings`` for lsup_x4, and ``rings_lsup_en_x1`` with row
       ``lsup_en_x1_rings`` for lsup_en_x1.
   * - 12
     - The ISO pin of lsup_en_x1 faces the pad. Both 3.3 V signals of
       lsup_en_x1 had pad-side pins at y = 0. With Y under ``pad`` and ISO
       under ``padres``, abutment joins them through the resistor of the pad,
       so a high Y asserts ISO and the cell clamps itself low. At any other
       place on the pad edge ISO cannot be routed.
     - major
     - Only the signal that meets the pad has its pin at y = 0, and every
       other signal leaves on Metal2 at the core edge. The clamp control then
       became a track of its own (finding 15).
     - The pin rule of the Slice template reference, section Supplies, POC
       and pins, and ``tests/test_render_devices.py`` for the pins of lsup_x1
       and lsdn_x1. lsup_en_x1 has A and EN at the core edge and Y at the pad
       edge. The pad ring is listed in ``signoff/pending``
       (``plan:padring``).
   * - 13
     - The lsup cells were characterised far below the load of a pad. A pad
       is the ``pad`` node of ``sg13g2_IOPadAnalog`` plus package and board.
       The kit characterises its own output pads to 10 pF, while the grid
       here stopped at 0.8 pF, so the main use of lsup_x4 was extrapolated.
     - major
     - The pad load is the measured pad node plus 10 pF. The grid of every
       lsup cell runs past it, and a pad bench drives that load (a capacitor
       since finding 16). lsup_x4 must be no slower than the kit's 4 mA
       output pad at its slow corner and aims at the 16 mA pad.
     - ``benches/pad_node.py`` and ``tests/test_pad_node.py`` (measured pad
       node against the hand estimate), described in the Characterisation
       reference, section Pad load. The pad bench ``pad_lsup_x1`` with rows
       ``lsup_x1_pad_delay`` and ``lsup_x1_pad_distortion``. Rows
       ``lsup_x4_pad_delay`` and ``lsup_x4_pad_delay_16ma`` (stretch) on the
       pad bench ``pad_lsup_x4``.
   * - 14
     - lsup_en_x1 could not meet its clamp-current row. The row asked for
       1 uA with the clamp asserted, VDD on and A at half its rail, where the
       lv input inverter conducts. An inverter sized like LevelUp drew 62 uA
       at tt, 29 uA at slow and 141 uA at fast, and a minimum inverter still
       drew 3.2 uA at tt. A mid-rail A belongs to the iso cells, whose data
       come from a domain that is off. In lsup_en_x1, A and the input stage
       share VDD.
     - major
     - The clamp states of lsup_en_x1 are POC high with VDD at 0 V and A
       floating, POC high with A at 0 and at VDD, and EN low. The iso cells
       keep the mid-rail state.
     - Rows ``lsup_en_x1_clamp_level`` and ``lsup_en_x1_clamp_current`` on
       bench ``clamp_lsup_en_x1``. The iso cells' clamp rows pass (finding
       10).
   * - 15
     - Nothing could drive the clamp of lsup_en_x1 while the core is off.
       After finding 12 the clamp input left at the core edge, but the core
       runs on VDD and holds no 3.3 V logic. The router could only join the
       input to a VDD net, which falls to 0 V when the clamp is needed, and Y
       on the bond pad is released. Cell sign-off drives the input from
       ``vddio`` and would pass.
     - major
     - The clamp control is POC, a Metal3 track at IOVDD level that every
       slice carries and passes on by abutment. A poc_feed slice under the
       ``padres`` pin of an analog pad feeds it at one place. lsup_en_x1 keeps
       a VDD-level EN at the core edge. The pad ring uses lsup_en_x1 and runs
       a state with VDD at 0 V in which its pad must stay low. A VDD detector
       slice is left to a later release.
     - Rows ``filler_broken_tracks`` and ``array_broken_tracks`` (benches
       ``tracks`` and ``tracks_array``) for the POC track of the built slices,
       and ``filler_poc_current``. The poc_feed slice and the pad ring's
       VDD-off state are listed in ``signoff/pending``
       (``plan:cell:poc_feed``, ``talshift:spec:poc_feed_height``,
       ``plan:padring``).
   * - 16
     - The pad bench could not run in CI on the pad netlist of the kit. Read
       in place, ``sg13g2_IOPadAnalog`` leaves ``sub!`` floating and ngspice
       stops on a singular matrix. With ``sub!`` tied, the kit's LevelUp into
       the pad and 10 pF reached 4.7 ns of a 20 ns window in 40 s and was
       still running after 600 s of CPU, most of it in the diode of the
       secondary protection. The same deck without the pad ran 400 ns in
       2.9 s.
     - blocker
     - The pad load is a capacitor equal to the pad node plus 10 pF. The pad
       node is measured by a small-signal run with ``sub!`` tied. The
       capacitor is compared once with the pad netlist less its dantenna
       diodes (the DCN diode and the secondary protection), which stop the
       transient in every deck tried.
     - ``benches/pad_node.py`` and ``tests/test_pad_node.py``; the comparison
       of ``tests/test_pad_bench.py`` (each edge within 3% at the typical
       corner). The full pad netlist does not run in ngspice, so no test
       covers its secondary protection.
   * - 17
     - The pad-load grid broke the characterisation budget. The plan counted
       1,500 runs of about 1 s each, which already filled the limit of 25
       core-minutes. With 35 points on each lsup edge the count is about
       1,740 (29 core-minutes), and a pad-load point needs a window about 25
       times as long as a 10 fF point.
     - major
     - One deck holds both edges of an arc and steps through every load of its
       slew with ``alterparam``, with window and time step scaled to each
       load. The characteriser prints its core-minutes for each cell against
       the limit and fails past it.
     - The core-minutes that ``talshift.characterise`` prints in ``make``,
       ``tests/test_core_minutes.py`` (the limit on each side) and
       ``tests/test_characterise.py`` (one deck steps every load).

Third reading of the plan, speed rows and floorplan
---------------------------------------------------

After the central cells were drawn, the plan gained the lsup speed
requirement, the drive parameter of the x4 cells and the cell record with its
floorplan. The changed parts were read with the drawn layout, and short
ngspice decks were run on the schematic with the extracted wiring of lsup_x1
added.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Design decision
     - Test or run
   * - 18
     - lsup_x4 cannot reach the pad in time as four times the output of
       lsup_x1. A latch-speed row at 10 fF holds the output stage of lsup_x1
       to about P 0.6 and N 1.0 um. Four times that into the pad load took
       37.0, 59.6 and 25.0 ns rising at typ, slow and fast, against 8.6 ns,
       and a taper cannot help because the last stage is too small.
     - blocker
     - The output stage of lsup_x4 is sized on the pad bench as a parameter
       of its own, behind a required two-inverter taper. A 24/9.6 um output
       stage took 4.9, 7.7 and 3.5 ns at typ, slow and fast, and 9.15 ns at
       slow without the taper.
     - Bench ``pad_lsup_x4`` with rows ``lsup_x4_pad_delay`` and
       ``lsup_x4_pad_distortion``. The sizing is recorded in the lsup_x4
       reference, section Sizing into the pad: an output stage of 24/12 um
       behind a skewed taper.
   * - 19
     - Speed rows at 10 fF would make lsup_x1 a far worse pad driver. Every
       lsup cell drives the bond pad. A re-size that met every 10 fF row took
       147, 236 and 100 ns rising into the pad load, against 16, 25 and 11 ns
       for lsup_x1 on its schematic, and no row saw it.
     - major
     - The 10 fF rows were withdrawn before they were locked. lsup_x1 is held
       to the pad load with a quarter of the drive of lsup_x4, and the latch
       at 10 fF is a datasheet figure beside the kit's LevelUp.
     - Bench ``pad_lsup_x1`` with rows ``lsup_x1_pad_delay``,
       ``lsup_x1_pad_distortion`` and their stretch rows. The output NMOS was
       sized on the extracted netlist into the pad load, as the lsup_x1
       reference records (section Output stage).
   * - 20
     - The feasibility figures were schematic only. With the extracted wiring
       (about 10 fF on Y_N and 5 fF on the latch), the re-size that looked
       fast took 0.754 ns falling at typ and showed 0.52 ns of distortion at
       slow.
     - major
     - The latch is placed against the output block and sized on a netlist
       that carries the extracted wiring. Stronger loads cost flip margin
       (0.926 V with 0.8/0.5 um loads), and the trade is recorded in the
       lsup_x1 reference, section Sizing at the contention point.
     - Bench ``flip_lsup_x1`` on the extracted netlist, rows ``lsup_x1_flip``
       and ``lsup_x1_flip_vdd_min`` (stretch), and bench ``pad_lsup_x1``. The
       latch sweep of ``benches/size_lsup.py`` runs on the schematic, so the
       extracted wiring enters the latch only through these rows. The output
       NMOS sweep runs on the extracted netlist.
   * - 21
     - A row on the larger edge let one edge be slower than the kit's. Loads
       of 1.0 um gave 1.281 ns falling at slow against the kit's 1.249 ns,
       under the row's 1.323 ns.
     - minor
     - Withdrawn with finding 19. The pad rows bind the larger edge and the
       distortion together.
     - Row ``lsup_x1_pad_distortion`` on the bench ``pad_lsup_x1``.
   * - 22
     - The route kinds of the floorplan could not draw lsdn_x1 and the
       isolation cells as they were drawn. lsdn_x1 runs A_N on Metal1 along the
       gate-contact line from the hv drain to the lv gate, and the isolation
       cells join N and P gates on one poly line. Neither was a route kind.
     - minor
     - Two route kinds are added (a gate join on one poly line, and a drain
       to a gate along the gate-contact line), with an anchor that places one
       region against another.
     - The drc and lvs checks of lsdn_x1, iso_lo_x1, iso_hi_x1 and the
       abutment arrays, on the cells as drawn by ``talshift.draw`` from their
       floorplans, and ``tests/test_draw.py`` for each route kind and anchor.

The third reading also found that the re-size it examined used 0.45 um on
gates that swing to IOVDD. The stick step already refuses such a gate (an hv
NMOS below 0.6 um or an hv PMOS below 0.5 um), as ``tests/test_stick.py``
shows, so no row was added.

Fourth reading of the plan, pad ring, drive and aspect
------------------------------------------------------

After the family and the corner study were built, the plan gained the pad
ring's floorplan, ports, bench and timing, the ring side with VDD off, drive
and aspect as parameters with lsup_x16, and lsup_pn_x1. The changed parts were
read against the kit's sg13g2_io views, OpenSTA and Verilator, with one
Verilator case and two OpenSTA cases. All five findings are in the pad ring.
None was found in the parts on drive, aspect and lsup_pn_x1.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Design decision
     - Test or run
   * - 23
     - The analog pad's Liberty breaks the chip's port timing. Every sg13g2_io
       Liberty file gives ``sg13g2_IOPadAnalog`` an abstract arc of 1000 ns
       (200 ns transition) from ``pad`` to ``pad`` and no arc from ``pad`` to
       ``padres``. At slow, with a register, lsup_x1, the pad and 10 pF,
       OpenSTA gave -991.5 ns of slack on the output, found no path from
       shift_in and left the register behind lsdn_x1 unconstrained, so the
       locked crossing bound matches nothing.
     - blocker
     - The SDC disables the pad-to-pad arc of each analog pad, with a
       comment. A Liberty view of the analog pad from the project's own
       ngspice run on the kit's netlist, with arcs between ``pad`` and
       ``padres`` through the secondary protection, takes the place of the
       kit's abstract model of that cell at the pad ring's corners.
     - ``plan:padring:analog_pad_liberty`` in ``signoff/pending``, then the
       pad ring's timing and crossing checks and a test of the Liberty view
       against a second simulation.
   * - 24
     - The chip's bench cannot pass a signal through an analog pad. The kit's
       Verilog model of ``sg13g2_IOPadAnalog`` is two continuous assigns,
       ``pad`` from ``padres`` and back. Verilator reported the pair as
       circular logic, and with the board loop driving shift_in the
       ``padres`` net (the A of lsdn_x1) stayed at 0, so the loopback
       register never saw data and POC never reached poc_feed.
     - blocker
     - The pad ring names its own one-way model of the analog pad (``padres``
       follows ``pad``) under ``[[macro]]``. It holds for every analog pad of
       the chip, since nothing drives ``padres`` from the core side. If
       sign-off refuses a model for a kit pad, that item becomes a row whose
       reason starts with 'tool:'.
     - ``padring/models/sg13g2_IOPadAnalog.v`` under ``[[macro]]`` in
       ``signoff/padring.toml``, with the chip bench's loopback and POC phases
       passing in the pad ring's bench check, and
       ``tests/test_padring_pad_model.py``, which runs a loopback bench on the
       kit's model and shows the value lost. The fault ``padring_poc_ignored``
       of ``signoff/padring.toml`` (a lsup_en_x1 model that ignores POC)
       fails the chip bench in its POC phase.
   * - 25
     - The ring side's power-up transients cannot run in CI. A transient
       through the full ``sg13g2_IOPadAnalog`` netlist spends its time in the
       kit's dantenna diodes (a 20 ns window took over 600 s of CPU). Seven
       pads, two orders and three corners come to at least 7,200 s.
     - blocker
     - The DC off state runs on the full pad netlist as an operating point.
       The two power-up orders run with the pad node as the pad bench's
       capacitor, or with the pad netlist less its dantenna diodes, and each
       bench prints its core-minutes. The full netlist in transient runs in
       ``make sweep``.
     - ``ring_side_held_out``, ``ring_side_off_current``,
       ``ring_side_iovdd_first_glitch`` and ``ring_side_vdd_first_glitch``
       (benches ``ring_side_off`` and ``ring_side_sequence_*``), with the pad
       node as the pad bench's capacitor in both orders; the fault
       ``ring_side_poc_cut``, which fails the IOVDD-first glitch row at every
       corner (Pad ring reference, section The side with VDD off); and
       ``doc/reports/ring_side_full_pads.txt`` from ``make sweep``.
   * - 26
     - POC breaks the kit's fanout limit of 8. Every slice had a POC pin in LEF
       and Liberty, so the one POC net of the analog side had at least nine
       loads, driven from the poc pad's ``padres``, an inout pin. OpenSTA
       showed a fanout of 13 against the limit of 8, and sg13g2_stdcell has
       no 3.3 V buffer to split the net.
     - major
     - POC is a pin only of the cells that read or feed it (lsup_en_x1 and
       poc_feed). In every other slice the POC track is plain metal under the
       LEF's OBS, with no label and no port in the schematic, Liberty or
       Verilog, so abutment still joins it and the chip's POC net has two
       loads.
     - ``tests/test_cells.py`` (POC is a port of those two cells alone),
       ``tests/test_render.py`` (no POC label on the other slices),
       ``tests/test_characterise.py`` and ``tests/test_verilog.py`` (the
       committed Liberty and models), LVS, LEF and the track benches of every
       cell and abutment array in ``signoff run signoff/talshift.toml``. The
       chip's electrical check follows with the routed pad ring
       (``padring:electrical`` in ``signoff/pending``).
   * - 27
     - The locked pad row of lsup_x1 does not fit the chip's clock. With the
       40 ns clock, 4.0 ns of output delay, 0.2 ns of uncertainty, the 5%
       late derate and 0.33 ns from clock to output, lsup_x1 may take at most
       33.8 ns in STA. Its row allows 34.4 ns, and STA, which loads the pad
       with its default 1 pF plus 10 pF, already shows 27.2 ns where the pad
       bench gives 25.5 ns.
     - minor
     - The row stays. The pad ring's setup check at slow binds lsup_x1 too,
       and a re-size of lsup_x1 is signed off only together with the pad
       ring.
     - ``plan:padring:lsup_x1_setup`` in ``signoff/pending``, then the pad
       ring's setup check at the slow corner.

Found in the built library
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Design decision
     - Test or run
   * - 28
     - With VDD at 0 V the lsup_x1 and lsup_x4 latches kept no state, and
       Y_N left partway drew up to 328 uA from IOVDD (``stress_lsup_x4``,
       fast corner, on ea2e7c6).
     - major
     - A VDD-off detector clamps LATCH low.
     - ``lsup_x*_sequence_current``, ``ring_side_off_current``, fault
       ``lsup_clamp_cut``

Checked and found sound
-----------------------

The first reading found the following parts of the plan sound:

- The flip target (VDD 0.90 V with lv ss and hv sf) can be reached. A 4 um
  pull-down with 0.5 um loads flips at -40 C, 27 C and 125 C.
- The front end fits in about 9.4 um and the slice in about 11.8 um with two
  Metal1 channels.
- ``NW_b1`` does not bind, because the gap between the wells is over 4 um.
- The nearest front-end shape of a pad is 12 um from its core edge.
- One characterisation transient takes about 1 s.
- The analog pad node was estimated at about 0.26 pF, inside the 800 fF grid
  of that time. Finding 13 made the pad load this node plus 10 pF, and the
  measured node is given in the Characterisation reference.

The second reading worked out the fit of the output block and found no fault.
The ``pad`` pin is 24.8 um wide at the core edge, and the rings of Figure 7.3
cost about 9 um in x and 3.7 um in y. At the slow corner into the pad load, a
20 um hv PMOS (L 0.5 um) alone takes 7.7 ns and an 8 um hv NMOS (L 0.6 um)
takes 7.4 ns. Once the latch and pre-driver are added, the row
``lsup_x4_pad_delay`` therefore needs about 24 um of PMOS and 10 um of NMOS in
lsup_x4. The Slice template reference records the height of the pad-side half
that this requires.
