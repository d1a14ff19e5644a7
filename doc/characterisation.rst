Characterisation
================

The lsup cells drive a bond pad, so each of them is characterised at loads
beyond the pad load, which is the capacitance of the pad node plus an
allowance for package and board.

Pad load
--------

The pad node is the ``pad`` net of the kit cell ``sg13g2_IOPadAnalog``, which
carries the ESD clamps and the secondary protection of an analog pad. The kit
netlist of this cell holds devices only, so the capacitance of the bond pad
metal and of the wiring inside the pad cell is not part of the measured value.

Measurement
~~~~~~~~~~~

The testbench ``benches/pad_node.py`` reads the SPICE netlist of the kit's
sg13g2_io library in place and runs ngspice with the typical models (mos_tt
for lv and hv devices, res_typ, dio_tt, cap_typ) at 25 C. VSS and IOVSS are
at 0 V, VDD is at 1.2 V and IOVDD at 3.3 V. The ``padres`` pin is left open,
so it reaches the pad through the kit's own resistor only. A source on
``pad`` sets each DC level in turn and carries an AC magnitude of 1. At each
level a small-signal analysis at 1 MHz gives C = Im(I) / (2 pi f), where I is
the current into the pad.

Note that the kit netlist uses the substrate node ``sub!`` in its resistors
without declaring it global. The testbench declares it with ``.global`` and
ties it to 0 V with a source. Without the declaration every subcircuit keeps
a floating ``sub!`` of its own, and ngspice still prints a result after a
failed gmin stepping (0.268 pF at 0 V). The testbench therefore fails on a
singular-matrix warning as well as on an error line, a missing or repeated
value and a value that is not a positive finite number.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20

   * - DC level of ``pad``
     - Printed as
     - C (pF)
   * - 0 V
     - ``pad_node_pf_0v``
     - 0.272
   * - 1.65 V
     - ``pad_node_pf_mid``
     - 0.256
   * - 3.3 V
     - ``pad_node_pf_iovdd``
     - 0.296

The pad node is the largest of the three values, printed as ``pad_node_pf``,
0.296 pF at 3.3 V. The PMOS clamp and the dpantenna diodes hold more junction
area than the NMOS side, and their junctions lose their reverse bias as the
pad rises to IOVDD. Half way the junctions of both sides are reverse-biased,
which gives the lowest value.

Hand estimate
~~~~~~~~~~~~~

The hand estimate at 0 V adds the junction, overlap and fringe capacitance of
every device with a terminal on the pad net. The kit netlist gives the clamp
transistors no diffusion areas, so the ``sg13_hv_nmos`` and ``sg13_hv_pmos``
subcircuits of the kit models compute them for a single finger with the
default extension of 0.34 um. A drain or source of width W then has an area
of 0.34 um times W and a perimeter of 2 (W + 0.34 um). PSP (SWJUNCAP 3)
counts W of this perimeter as gate edge and the rest as STI edge. The overlap
capacitance per um of width is 3.9 eps0 LOV / TOXOVO.

A junction under a reverse bias VR has C = C0 (1 + VR / VBI)^-P, with the
built-in voltage and grading coefficient of its own model. At 0 V on the pad
the NMOS junctions and the dantenna diodes have no bias, while the PMOS
junctions and the dpantenna diodes are reverse-biased by 3.3 V. The gates of
both clamps are held off through rppd resistors (NMOS gates at IOVSS, PMOS
gates at IOVDD), so every gate-to-pad overlap counts in full. The resistor of
the secondary protection is about 0.6 kOhm, and the diodes behind it are seen
in full at 1 MHz. Temperature corrections between the reference temperature
of each model and 25 C are left out, because they are well below 1 %.

.. list-table::
   :header-rows: 1
   :widths: 16 26 36 10 12

   * - Devices
     - Geometry on the pad
     - Capacitance per unit (model and parameter)
     - Reverse bias
     - Estimate (fF)
   * - hv NMOS of ``sg13g2_Clamp_N20N0D``
     - 20 drains or sources of W 4.4 um (L 0.6 um), each with 1.50 um2 of
       area, 5.08 um of STI edge and 4.4 um of gate edge
     - sg13g2_hv_nmos_psp: CJORBOT 0.859 fF/um2, CJORSTI 0.0246 fF/um,
       CJORGAT 0.0138 fF/um, overlap 0.297 fF/um (LOV 63.9 nm, TOXOVO
       7.43 nm), outer fringe CFRW 0.12 fF/um
     - 0 V
     - 66.1
   * - hv PMOS of ``sg13g2_Clamp_P20N0D``
     - 40 drains or sources of W 6.66 um (L 0.6 um), each with 2.26 um2 of
       area, 7.34 um of STI edge and 6.66 um of gate edge
     - sg13g2_hv_pmos_psp: CJORBOT 0.810 fF/um2 (VBIRBOT 0.726 V, PBOT
       0.331), CJORSTI 0.0426 fF/um (VBIRSTI 0.698 V, PSTI 0.224), CJORGAT
       0.0310 fF/um (VBIRGAT 1.199 V, PGAT 0.447), overlap 0.173 fF/um (LOV
       34.7 nm, TOXOVO 6.95 nm), CFRW 0
     - 3.3 V
     - 100.6
   * - dantenna of ``sg13g2_DCNDiode``
     - 2 diodes of 1.26 um by 27.78 um with the anode on IOVSS, 70.0 um2
       and 116.2 um of perimeter in all
     - darea CJ0 0.937 fF/um2, dperim CJ 0.0182 fF/um
     - 0 V
     - 67.7
   * - dpantenna of ``sg13g2_DCPDiode``
     - 2 diodes of 1.26 um by 27.78 um with the cathode on IOVDD, 70.0 um2
       and 116.2 um of perimeter in all
     - dparea CJ 0.825 fF/um2 (VJ 0.663 V, M 0.317), dpperim CJ
       0.0366 fF/um (VJ 0.524 V, M 0.151)
     - 3.3 V
     - 35.9
   * - ``sg13g2_SecondaryProtection`` behind rppd of 2 um by 1 um
     - dantenna of 3.1 um by 0.64 um to IOVSS (2.0 fF), dpantenna of
       0.64 um by 4.98 um to IOVDD (1.8 fF), rppd body to ``sub!`` at both
       ends (0.45 fF)
     - diode models as above, res_rppd CA 0.09 fF/um2 and CP 0.025 fF/um
       on 1.43 um2 and 3.86 um at each end
     - 0 V and 3.3 V
     - 4.2
   * - Total
     -
     -
     -
     - 274.6

Each NMOS terminal contributes 3.30 fF (1.47 fF of junction, 1.31 fF of
overlap and 0.53 fF of fringe), and each PMOS terminal 2.52 fF (1.37 fF of
junction and 1.15 fF of overlap). The hand estimate of 0.275 pF lies 1.1 %
above the 0.272 pF measured at 0 V and 7 % below the largest measured value.
The unit test of the testbench requires both measured values to lie within a
factor of 1.5 of the hand estimate.

The pad load is the largest measured value plus 10 pF for package and board,
0.296 pF + 10 pF = 10.30 pF.

Tables
------

``talshift.characterise`` writes the Liberty tables of each cell from the
netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``),
with the kit's models of each corner of the locked limits. Thresholds are 50%
of each pin's own rail, and slews run from 20% to 80%. The input is a straight
ramp, 1/0.6 times the slew long.

==============================  =================================================
grid                            values
==============================  =================================================
input slew (ns)                 0.01, 0.05, 0.2, 0.6, 1.5
load of an lsup cell (pF)       0.002, 0.01, 0.05, 0.25, 1, 4, 12
==============================  =================================================

The largest load lies past the pad load of 10.30 pF, and it is the Liberty
``max_capacitance`` of Y. One deck holds both edges of the arc at one input
slew and steps through every load with ``alterparam``. The window of each edge
is 10 ns plus eight times the load times 4 kOhm, a first guess of the output
stage, and the time step is a 2500th of the window, so one deck serves the
whole row and the pad-load points do not set the step of the small ones. The
10 ns floor covers the falling edge, on which the latch's weak load must pull
the latch node up before the output moves.

Each deck also integrates the current of every source over each edge. The
internal energy of an edge is the charge that each supply gives times its
voltage, less its leakage over the window and, on a rising edge, less the
load's charge times IOVDD. Liberty keeps it per supply, as two
``internal_power`` groups with ``related_pg_pin`` IOVDD and VDD. The pin
capacitance of A is its charge over the swing at the smallest slew and load,
rise and fall apart. A static deck takes the operating point in each input
state for the leakage of each supply (the pull-down that is on sets the
latch, so each state is the held one) and the charge of POC over a swing.

The decks run on any ``concurrent.futures.Executor``, a local process pool by
default, each in a folder of its own with ``set num_threads=1``. A Dask
distributed client serves as well (``client.get_executor()``), which
``tests/test_characterise.py`` runs on a local cluster of two workers. A
deck that fails, and a value that is missing, repeated or not a number, stops
the run with the deck named.

The characteriser prints the core-minutes of each cell (the CPU time of its
ngspice runs) and the total against the limit of 25 core-minutes for the whole
library at three corners, and it fails past that limit.

These figures appear in the output of ``make`` (stage make of ``.ci/run``) and
in ``build/characterise/CELL.json``. They are CPU times of the machine that ran
the build, so they are not committed.

Corner study
------------

``make sweep`` runs the flip testbench of sign-off (``talshift.flip``) on the
extracted netlist of every lsup cell, at every pairing of a ``cornerMOSlv``
section with a ``cornerMOShv`` section. A sign-off corner has one process for
both oxides, so these mixed pairings can only be run here. The lsup cells are
the shifters whose pad pin is Y in ``talshift/cells.py``. The target needs the
extracted netlists and nothing of sign-off, and it is not part of ``make
test``. ``JOBS`` sets the number of local worker processes (2 unless given).

A point flips when Y comes within 10% of each rail within 20 ns of each edge
of A and the IOVDD current falls back below 1 uA after each edge, the
criterion of the flip testbench. Every point runs its own deck with Y loaded
by 10 fF. The flip testbench refuses a run in which Y does not start low, but
the study counts it as a miss. Below its working VDD the input inverter turns
neither pull-down on, so the latch settles either way and holds no state, and
the bisection for the lowest VDD reaches such steps.

=========================  ====================================================
points                     values
=========================  ====================================================
lv and hv sections         mos_tt, mos_ss, mos_ff, mos_sf, mos_fs (25 pairings)
rated temperatures (C)     -40, 27, 125
supply settings            VDD 1.08 V with IOVDD 3.6 V, VDD 1.32 V with
                           IOVDD 3.0 V
beyond the rating (C)      -55, 150 and 175 at every pairing and supply
                           setting
lowest VDD                 every pairing at -40 C and IOVDD 3.6 V
mismatch                   100 seeds at lv mos_ss_mismatch, hv
                           mos_sf_mismatch, -40 C, 1.08 V, 3.6 V
stress                     tt, VDD 1.32 V, IOVDD 3.6 V, at -40 C and 125 C
=========================  ====================================================

The rated points are 75 for each supply setting, and the pass mark of a cell
is the share of them that flips. Every miss is listed with its pairing,
temperature and supplies. The lowest VDD that flips is found as the flip
testbench finds it, by eight halvings between 0.5 V and 1.08 V, so it is
resolved to 2.3 mV. A pairing that misses at 1.08 V has no lowest VDD, and it
is listed as the one with the least margin. The points beyond the rating are
reported apart and bind nothing.

The stress testbench of sign-off runs with a model header written for each
temperature, and its largest lv terminal-pair voltage and hv gate voltage
stand in the report beside the ratings (1.65 V for lv devices, 3.3 V for hv
gates by the SG13G2 Process Specification). IOVDD at 3.6 V is beyond the hv
gate rating, so the hv figure is reported and not bound.

The mismatch sections of the kit draw every device's parameters with
``agauss`` while ngspice expands the netlist, so each sample is a run of its
own with ``.option seed=N`` in its deck (seeds 1 to 100). The same seed gives
the same circuit. The share that flips is a score and never a limit, and
``tests/test_sweep.py`` only checks that two seeds give different edges of Y
and that a repeated seed gives the same levels. The edges are compared by the
mean of Y over the first 5 ns after each edge of A, a measure that follows the
delay and exists at a miss as well.

The runs go through any ``concurrent.futures.Executor`` or a Dask distributed
client (only ``submit`` and ``result`` are used), a local process pool of
``JOBS`` workers by default. Each run has its own folder under
``build/sweep/CELL/KIND/POINT`` and sets ``num_threads=1``. The CPU time of a
run is taken from the children of its worker process, so a threaded executor
must give each process one thread. A run that fails stops the sweep, and a
result that is missing, repeated or not a number fails the reduction. No point
is counted as a flip or a miss without its own result.

Each cell gets a report, ``doc/reports/sweep_CELL.txt``, and a flip map,
``doc/datasheets/CELL_flip_map.png`` (lv section by hv section, a panel for
each rated temperature, a row for each supply setting). The points beyond the
rating stand in the report alone. The sweep prints the share of each cell at
each supply setting, its misses and the core-minutes of all runs.

Results
~~~~~~~

The figures below are from one sweep run, ``make sweep JOBS=4``
(``benches/sweep.py --jobs 4``), made on commit 06f583b on the extracted
netlists of that commit. Its reports, committed as
``doc/reports/sweep_CELL.txt``, give the bench command in their first line. The
run took 17.3 minutes with 4 jobs and 64.7 core-minutes in all, beside a
sign-off run on the same machine. Every lsup cell
flips at all 75 rated points of both supply settings and at all 150 points
beyond the rating (-55, 150 and 175 C at 25 pairings and two supply settings),
so no cell has a miss.

==========  ===============  ===============  ======  ==============  =================  ==============  ========
cell        share at 1.08 V  share at 1.32 V  rated   share beyond    lowest VDD, lv ss  least margin    mismatch
            and 3.6 V        and 3.0 V        misses  the rating      with hv sf (V)     (hv, V)         share
==========  ===============  ===============  ======  ==============  =================  ==============  ========
lsup_x1     1 (75 of 75)     1 (75 of 75)     none    1 (150 of 150)  0.851              ss, 0.876       1
lsup_x4     1 (75 of 75)     1 (75 of 75)     none    1 (150 of 150)  0.844              ss, 0.869       1
lsup_en_x1  1 (75 of 75)     1 (75 of 75)     none    1 (150 of 150)  0.831              ss, 0.856       1
==========  ===============  ===============  ======  ==============  =================  ==============  ========

The lowest VDD at lv ss with hv sf equals the flip testbench's figure at its
contention point, as it must. The least margin, however, falls at hv ss, about
25 mV above hv sf, with almost no effect of the lv section, because lv devices
drive only the pull-down gates. At hv ss the slow load PMOS completes the
transition late, and below the lowest VDD the latch is still switching when the
20 ns window of the criterion closes. In this run the bisection step of lsup_x1
at lv tt, hv ss and VDD 0.874 V brings Y low after the falling edge of A but
still draws 1.06 uA from IOVDD over the last 2 ns of the window. The window,
not the DC fight, sets the lowest VDD there. The full 5 by 5 tables, the stress figures
at the extreme points and the mismatch run are in each report, and the flip
maps are in the datasheets.


CI budget
---------

``.ci/run`` prints the time of each stage and its total against the limit of
60 minutes. The stages run one after the other. The figures below are from
``.ci/run`` on a clean clone of commit 2b74064 with an empty HOME, on this
machine's 8 cores. The plan's figure of each stage on 8 cores is given beside
it. The pad ring's synthesis and layout flow run inside the make stage, and
the flow's own time is printed apart.

==========================================  ==========  ============
stage                                       plan (min)  measured (s)
==========================================  ==========  ============
install (both virtual environments)         3           68
make: build, extract, characterise, views,  5           583
pad ring synthesis and flow
of which the pad ring flow (floorplan to    8           72
merged GDS)
unit tests                                  none        431
signoff run talshift, faults included       20          525
signoff run padring, early and whole        12          346
total                                       48          1956
==========================================  ==========  ============

In that run the characteriser took 21.08 core-minutes against its limit of
25, the library's nine faults took 361 s of its sign-off run, and the drc
check of the pad ring, with the kit's main and extra rules on the merged GDS,
took 333 s of the pad ring's. The split of the abutment proof into eight
arrays (Slice template reference, section Abutment arrays) brought the
library's sign-off run from 2,709 s on a clean clone of 0b836f2, most of it
one Magic extraction of a 577-slice array, to 230 s on 869d04a. The budget on
a 2-core machine has not been measured, so ``plan:ci:two_cores`` stands in
``signoff/pending``.
