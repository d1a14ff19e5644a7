Slice template
==============

Every talshift cell is a slice of one sg13g2_io pad pitch, drawn in the frame
of the pad that it serves. The pad edge is y = 0 and the core edge is y = H.
The width is the SIZE of the ``sg13g2_IOPad*`` macros (80 um), read from the
kit's sg13g2_io LEF at build time, and the spacer width is the width of
``sg13g2_ioSite`` (1 um). ``talshift.template.derive`` computes every edge
below from the kit's DRC rule deck values, looked up by rule name, and from a
short list of project choices (row heights, track counts, track widths).
``talshift.template.validate`` then checks each edge against the rules again,
independently of the derivation, and the build stops with the name of the rule
that an edge breaks. The tables of rule values, choices and edges are written
by the generator into ``doc/template_derivation.rst`` and are included at the
end of this page.

The slice height H is 11.850 um, against the locked limit of 12 um.

Bands
-----

The bands are named by well and polarity, from the pad edge upwards. A
device's band follows from its polarity and bulk net, and its oxide from its
device class. Thick-oxide devices keep the hv spacings (NW.c1, NW.d1, TGO.a,
TGO.b and TGO.c), so the hv rows of the core side are narrower than the lv
rows that share their band. Along the gates an hv row keeps 0.61 um (TGO.c
plus TGO.b) from a tie, because the ThickGateOx island must pass every gate by
TGO.c. Across the gates, where the diffusion ends, 0.54 um (TGO.a plus TGO.b)
is enough.

==============  ==============  ==============  =============================================  ==========================
band            y (um)          well            device rows (y, um)                            tie
==============  ==============  ==============  =============================================  ==========================
pad-side P      0 to 2.77       NWell on IOVDD  hv PMOS 1.15 to 2.15                           ntap1 0.24 to 0.54, IOVDD
pad-side N      2.77 to 5.96    substrate       hv NMOS 3.39 to 5.79                           ground rail
ground rail     5.96 to 8.36    substrate       none, two Metal1 channels                      ptap1 7.01 to 7.31, VSS
core-side N     8.36 to 9.47    substrate       lv NMOS 8.36 to 9.16, hv NMOS 8.36 to 8.85     ground rail
core-side P     9.47 to 11.85   NWell on VDD    lv PMOS 9.78 to 10.98, hv PMOS 10.09 to 10.70  ntap1 11.31 to 11.61, VDD
==============  ==============  ==============  =============================================  ==========================

Both NWells run the full slice width at fixed y, so slices abut in R0 and MY
and merge wells of one net only. They are 6.70 um apart (NW.b1 asks for
1.80 um) and each is less than 3 um high, so the DRC deck generates no nBuLay
inside them. The pSD edges are fixed as well: 0.75 to 2.55 um over the
pad-side PMOS row, 6.92 to 7.40 um over the ground rail and 9.48 to 11.28 um
over the core-side PMOS rows. Ties stop 0.24 um short of the slice's left and
right edges (NW.e), so a slice is clean on its own and abutted ties are 0.48 um
apart. Every slice carries its own ntap1 and ptap1, with a Cont every 0.68 um.

Gate contacts land outside the diffusion. The pad-side rows take them on two
lines between the PMOS and NMOS rows (2.29 and 3.09 um), the core side on one
line at 9.39 um. The ground rail band holds two Metal1 channel tracks on each
side of the rail, 0.21 um wide at a 0.39 um pitch. A floorplan can lay a net
over a channel on Metal3, reached through Via2, on as many tracks as keep the
Metal3 space (one over the pad-side channel), where the net must pass over the
Metal1 tracks of others. lsup_x1 and lsup_x4 route LATCH there.

Supplies, POC and pins
----------------------

===========  =====================================  ================  ================
net          shape                                  y (um)            layer
===========  =====================================  ================  ================
IOVDD        track, full width                      0.500 to 2.500    Metal4
IOVDD        tie strap over the ntap1 strip         0.240 to 0.790    Metal1
POC          track, full width                      1.240 to 1.640    Metal3
VSS          strap track, full width                6.560 to 7.760    Metal4
VSS          ground rail over the ptap1 strip       6.960 to 7.360    Metal1
VDD          track, full width                      9.605 to 11.605   Metal4
VDD          tie strap over the ntap1 strip         11.310 to 11.610  Metal1
===========  =====================================  ================  ================

Each Metal1 strap reaches its Metal4 track through a stack of two Via1, Via2
and Via3 at each end of the slice, with Metal2 and Metal3 pads between. The
supply tracks are pins of every slice and join by abutment. POC is an
IOVDD-level control, high while the core supply is not good, fed at one place
in a block by a poc_feed slice. Every slice carries the POC track across its
full width, so abutment joins it too, but POC is a pin only of the cells that
read or feed it (lsup_en_x1 and poc_feed). In every other slice the track is
plain metal under the LEF's OBS, with no label and no port in the schematic,
so the chip's POC net has two loads and keeps within the kit's fanout limit
of 8. IOVDD reaches the tracks from the pad ring through iovdd_feed slices.

The pin rule is the same for every cell. The one signal that meets the pad has
a Metal2 pin at y = 0 inside the x range of the pad pin that it lands on
(``pad`` of ``sg13g2_IOPadAnalog``, x 26.105 to 50.875 um, for an lsup output,
and ``padres``, x 57.46 to 57.75 um, for an lsdn input). Every other signal, at
either level, has a Metal2 pin at y = H. Metal2 and Metal3 are kept out of the
bottom 0.5 um of the slice except at that pin stub, because the pads bring
their own Metal2 and Metal3 pin stubs to their core edge at positions that
differ between pad types. The two feeds follow the same rule with IOVDD and
POC as their pad-edge pins.

Output block
------------

Every lsup cell drives a bond pad, so its output devices sit in an output
block under the ``pad`` pin, x 26.105 to 50.875 um and y 0 to 5.96 um. The
output PMOS and NMOS stand side by side in x, in the order of the Layout
Rules' Figure 7.3 (SG13G2 Layout Rules, section 7.2.1): an N+ ring on IOVDD
around the PMOS, a P+ isolator on VSS, an N+ isolator (an NWell stripe on
IOVDD with its own ntap1) and a P+ ring on VSS around the NMOS. From left to
right the block holds:

- an N+ isolator and a P+ isolator,
- the PMOS in its NWell and N+ ring,
- a P+ isolator, an N+ isolator and a second P+ isolator,
- the NMOS in its P+ ring,
- a P+ isolator and an N+ isolator.

Above the rings a P+ isolator row and an N+ isolator row close the block. The
middle N+ isolator runs up into the N+ row and parts the P+ row, so the PMOS
lies inside a P+ isolator of its own and the NMOS inside another, and both lie
inside the N+ isolators. Every path from an output device to any other device
then crosses a P+ isolator and an N+ isolator. The pad side faces only the
pad's pin stubs. The N+ isolator wells start at the pad edge, and the P+
isolators stop 0.09 um above it, their pSD enclosure, so the pad edge closes
each isolator.

============================  =============
ring or isolator              width (um)
============================  =============
N+ ring (ntap1 Activ)         0.30
P+ ring (ptap1 Activ)         0.30
P+ isolator (ptap1 Activ)     0.30
N+ isolator (NWell stripe)    0.78
============================  =============

The rings and isolators take 9.24 um of the block's 24.77 um in x and 3.86 um
in y. That leaves 15.53 um of x for the PMOS and NMOS fingers, each 2.10 um
high. The design review's estimate for lsup_x4 (about 24 um of hv PMOS at
0.5 um and 10 um of hv NMOS at 0.6 um) needs about 16.1 um at that finger
height, so lsup_x4 will need slightly narrower devices, a finger height traded
against the pad-side rows, or block rings that reach past the pad pin when it
is sized. Within the block the wells and pSD follow the rings. The band edges
at the slice's left and right edges keep their template values. The pad-side P
band's NWell and pSD stop a same-net NWell space (0.62 um) short of the block,
so each N+ isolator is a well of its own. Its IOVDD tie stops inside the band
well, and the IOVDD strap alone runs on into the block's outer N+ isolators, so
IOVDD stays joined on Metal1 across the block edge.

Ring check
----------

The kit's DRC does not check these rings, so ``talshift.rings`` does. It
extracts the layout with KLayout (MOS devices, ties, wells and Metal1 to
Metal4 with their pin labels) and takes every device with a source or drain on
the pad pin's net. For each it asks for a closed tie ring (N+ on IOVDD around a
PMOS, P+ on VSS around an NMOS), and for a P+ isolator on VSS and an N+
isolator well on IOVDD between it and every device that is not an output
device of its own polarity. A device's own ring does not count as an
isolator. An isolator that reaches within 0.09 um of the pad edge is closed by
it. The bench ``rings_lsup_x1`` prints each device that lacks something, with
its position and what is missing, and the count as ``unringed_devices``, which
the locked row ``lsup_x1_rings`` binds to 0.

The cases of ``tests/test_rings.py`` are drawn by ``tests/cases/ring_cases.py``
at test time: a complete set (0), a ring with a gap of one contact pitch (1),
no N+ isolator (1), an N+ isolator on VDD (1), and two output NMOS of which one
is ringed, in both orders (1 each). The rendered lsup_x1 gives 0, and the same
layout with the pad-edge allowance 5 nm short gives 2.

pitch_filler
------------

The filler is the frame alone: both NWells, the three pSD strips, the three
ties with their straps, the via stacks, the three Metal4 supply tracks and the
POC track, with the supply pins labelled on the pin layers in the top cell. Its
schematic (``cells/pitch_filler.spice``) has ports IOVDD, VDD and VSS and no
devices, so LVS compares its wiring and pins. It has no logic, so the bench
``filler`` stands in for logic and arcs. The bench drives IOVDD at the
corner's vddio, VDD at vdd and the POC track high and low, and reports the
current that each source draws. The track is no port, so the bench finds it
as the one net of the extracted slice that is no port and drives it by the
name that ngspice gives it inside the instance. A netlist with no such net or
with more than one fails the bench. The extraction ties a net without a
device to ground through 1 POhm, so the POC current is about 3.3 fA at the
typical corner, the IOVDD level over that resistance. The rows bind each current to 1 nA, a thousandth of the
quiescent limit of an lsup slice. The extracted netlist holds no junction
diodes, so the bench sees a resistive path or short between the tracks, not
well leakage.

The bench ``tracks`` proves that the slice joins its neighbours. It reads the
GDS and counts every supply track, the POC track and every Metal1 strap of the
template that is not covered from x = 0 to the slice width, and every supply
track net (and POC for a cell that has the pin) that is not a port of the
extracted netlist. The row
``filler_broken_tracks`` binds the count to 0.

``signoff run signoff/talshift.toml``, which ``make test`` runs, judges the
filler with the checks and locked rows below. The figures are in the report of
that run.

=========================  ===========================================================
check or row               what pitch_filler must show
=========================  ===========================================================
drc                        no violation of the kit's DRC deck (density rules not run)
lvs                        no devices, and the four ports match
pex                        the extracted netlist that the filler bench simulates
lef                        ``lef/pitch_filler.lef`` is true of the layout
pitch_filler_height        the slice height of the template
filler_iovdd_current,      1 nA or less from each supply and from POC, with POC high
filler_vdd_current,        and low
filler_poc_current
filler_broken_tracks       no track or strap short of the slice width
=========================  ===========================================================

tap_slice
---------

The tap slice is the frame with a substrate tie along the middle of each
substrate band that holds devices in other slices (the pad-side N band and the
core-side N band). Each tie runs the slice width less the tie inset at both
ends, under a Metal1 strip, with contacts at twice their least pitch, and
three Metal1 bars, 2.0 um in from each edge and in the middle, join it to the
ground rail. The NWell bands already carry their ntap1 ties in the frame, so
every band of the slice is tied along its full width. The latch-up rules of
the SG13G2 Layout Rules (section 7.2, LU.a and LU.b) bound the distance from a
device's diffusion to a tie at 20 um, and ask nothing of a band without
devices. A tap slice placed between two slices of devices therefore ties their
bands across the abutment from both sides.

spacer
------

The spacer is the frame one io site wide (the width of ``sg13g2_ioSite``,
read from the kit's sg13g2_io LEF at build time, 1.0 um). It fills the gaps
of a ring that are not a pad pitch. Its wells, pSD strips, ties, Metal1
straps, Metal4 supply tracks and POC track run its full width, so it joins
the slices on both sides. Two via stacks of the pad pitch do not fit, so each
supply has one via in the middle of the slice, and its Metal2 and Metal3 pads
are widened to 0.5 um to meet their least area (M2.d and M3.d).

Both slices have no devices. Their schematics have the ports IOVDD, VDD and
VSS, so LVS compares wiring and pins. The benches ``supply_tap_slice``
and ``supply_spacer`` (``benches/filler.py``) and ``tracks_tap_slice`` and
``tracks_spacer`` (``benches/tracks.py``) stand in for logic and arcs, with
the rows ``tap_slice_iovdd_current`` to ``spacer_broken_tracks`` of
``signoff/talshift.toml`` bound as the filler's, and the locked rows
``tap_slice_height`` and ``spacer_height``. The abutment arrays hold both in
R0 and MY beside every drawn cell, and they keep each slice's boundary,
so their track bench finds the slice edges of slices of both widths.

iovdd_feed
----------

The IOVDD feed is placed under an ``sg13g2_IOPadAnalog`` whose pad is bonded
to 3.3 V, and joins the pad's ``pad`` pin to the IOVDD track. The pad brings
``pad`` to its core edge on Metal2 and Metal3 at x 26.105 to 50.875 um. Over
that x range the feed draws a Metal2 plate from the pad edge to y 2.58 um,
across the POC track. Metal3 cannot cross POC, so it is split into two islands
that keep the wide-metal space (Mn.e, 0.24 um) from the track. The lower island
runs from the pad edge to y 1.00 um and meets the pad's own Metal3. The upper
island runs from y 1.88 to 2.58 um. Each island takes one row of Via2 from the
plate and one row of Via3 up to the IOVDD track. The lowest Via2 row starts a
via space (0.22 um) above the pad edge, so it clears the pad's Via2, which
stand 0.05 um inside the pad. The rest of the slice is the frame of
pitch_filler.

The stub is an IOVDD pin on Metal2 at y 0 to 0.29 um over the whole x range of
``pad``. IOVDD is therefore one net with a pin on the Metal4 track and a pin at
the pad edge, in the layout, the schematic and the LEF.

The SG13G2 Layout Rules give no current density, so the path is sized by the
SG13G2 Process Specification (section 2.15, Maximum Current Densities), which
rates Metal2 to Metal4 at 2 mA/um for widths above 0.3 um, and Via1 to Via3 at
0.4 mA per via. The IOVDD track is 2.0 um of Metal4, so it carries at most
4 mA in each direction, and the feed, which feeds both directions, at most
8 mA. Every part of the path is sized for 8 mA. Either island can carry the
whole current alone, so the rows of one island are rated for it as well.

=====================  =============  ============  ==========  =========
element                size           current       load        of rating
=====================  =============  ============  ==========  =========
Metal2 stub and plate  24.77 um wide  8 mA          0.32 mA/um  16 %
Metal3 island, each    24.77 um wide  8 mA          0.32 mA/um  16 %
Via2, both islands     2 rows of 60   8 mA          0.067 mA    17 %
Via2, one island       60             8 mA          0.133 mA    33 %
Via3, both islands     2 rows of 60   8 mA          0.067 mA    17 %
Via3, one island       60             8 mA          0.133 mA    33 %
Metal4 track           2.0 um wide    4 mA per way  2.0 mA/um   100 %
=====================  =============  ============  ==========  =========

The track is at its rating by construction, because its rating sets the 8 mA.
A ring that draws more IOVDD current needs more feeds, placed so that no
stretch of track carries more than 4 mA.

poc_feed
--------

The POC feed is placed under an ``sg13g2_IOPadAnalog`` and joins the pad's
``padres`` pin to the POC track. The pad brings ``padres`` to its core edge on
Metal2 at x 57.46 to 57.75 um (and on Metal3 at x 57.355 to 57.855 um). A
Metal2 stub as wide as the Metal2 pin rises from the pad edge to the top of the
POC track. It takes one Via2 in the middle of the track and a second one in a
Metal3 tab under the track, from y 0.885 um, so the join does not depend on a
single via and Metal3 stays clear of the pad edge. The stub is a POC pin on
Metal2 at y 0 to 0.29 um, and the track is a POC pin on Metal3. POC carries gate charge and leakage only, far below
the 0.8 mA of the two vias. The rest of the slice is the frame of
pitch_filler.

Feed checks
-----------

Both feeds have no devices. The schematic of iovdd_feed has the ports IOVDD,
VDD and VSS, and that of poc_feed has POC as well. LVS fails a feed whose stub is not joined to its track, because
the port is then open between its two labels. The benches
``supply_iovdd_feed`` and ``supply_poc_feed`` (``benches/filler.py``) report
the larger of the currents that each supply draws with POC high and with POC
low, which for poc_feed is its leakage to each supply. The rows bind them to
1 nA as for pitch_filler.

For a feed the track bench (``tracks_iovdd_feed`` and ``tracks_poc_feed``)
also checks the join. It finds the Metal2 pin of the feed's net at the pad
edge, and asks that it lie inside the x range of the pad pin. It then extracts
the connectivity of Metal2, Via2, Metal3, Via3 and Metal4 with KLayout,
ignoring labels, and probes the stub and the track at the middle of the stub.
A missing stub, a stub outside the pad pin and a stub that is not joined to
its track each count as a broken track. The cases of ``tests/test_tracks.py``
are drawn by ``tests/cases/feed_cases.py`` at test time from each rendered
feed: the feed as drawn, with its stub on the pad pin's edges (0), without
its vias in the pad pin's column (1), without its Via2 there (1), without its
stub pin (1), and with its stub moved 5 nm left, 5 nm right and 30 um left
(1 each).

The abutment arrays hold both feeds in R0 and MY. An array's track label for
IOVDD is taken from the widest pin of the net, so it lands on the track and
not on a feed's stub. POC is no port of an array: the schematic of the array
joins the POC pins of its poc_feed and lsup_en_x1 slices on one inner net, and
LVS finds them joined through the track.

=========================  ===================================================
check or row               what each feed must show
=========================  ===================================================
drc                        no violation of the kit's DRC deck (density rules
                           not run)
lvs                        no devices, and the four ports match
pex                        the extracted netlist that the supply bench
                           simulates
lef                        its LEF abstract is true of the layout
iovdd_feed_height,         the slice height of the template
poc_feed_height
iovdd_feed_iovdd_current   1 nA or less from each supply and from POC, with
to poc_feed_poc_current    POC high and low
iovdd_feed_broken_tracks,  no track or strap short of the slice width, and the
poc_feed_broken_tracks     stub inside the pad pin and joined to its track
=========================  ===================================================

Abutment arrays
---------------

Slices abut in rows that share the tracks, so every drawn cell must be clean
beside every other, and beside itself, in R0 and MY. The abutment arrays hold
each ordered pair of (cell, orientation) of the twelve drawn cells side by
side exactly once, 576 pairs in all, and sign-off's DRC and LVS of each array
prove those junctions. ``talshift.abutment`` lists the arrays and the slices of
each, left to right; it needs the standard library alone, so the Makefile
reads the array names with ``python3 -m talshift.abutment``, and
``talshift.array`` draws each array as one flat cell.

The cells are ordered iso_lo_x1, lsup_en_x1 and lsup_x1 first, the cells that
the faults rebuild, then the other cells with devices, then the passive
slices. The hub array ``abut_CELL`` of each cell with devices holds its pairs
with itself and, on either side, with every cell after it, in all four
combinations of R0 and MY. Every (cell, orientation) of such a set of pairs has
as many pairs on its left as on its right and all of them touch the hub cell,
so one Eulerian circuit, taken by Hierholzer's method in a fixed order, sets
them all in one row of E + 1 slices for E pairs, starting and ending with the
hub cell in R0. The passive slices come last, and ``abut_passive`` holds every
ordered pair among them (a de Bruijn order of their ten variants), since
their own hubs would be small.

=================  ======  ============================================
array              slices  pairs held
=================  ======  ============================================
abut_iso_lo_x1     93      iso_lo_x1 with itself and all eleven others
abut_lsup_en_x1    85      lsup_en_x1 with itself and the ten after it
abut_lsup_x1       77      lsup_x1 with itself and the nine after it
abut_lsup_x4       69      lsup_x4 with itself and the eight after it
abut_lsdn_x1       61      lsdn_x1 with itself and the seven after it
abut_lsdn_x4       53      lsdn_x4 with itself and the six after it
abut_iso_hi_x1     45      iso_hi_x1 with itself and the five passive
                           slices
abut_passive       101     the five passive slices among themselves
=================  ======  ============================================

A cell stands in its own array and in the arrays of the cells before it, so
a fault that rebuilds iso_lo_x1 changes ``abut_iso_lo_x1`` alone, and one that
rebuilds lsup_x1 the first three arrays. Sign-off runs each fault in a copy of
the project and extracts every cell and array there again, so the order does
not shorten a fault's run. The split does: sign-off extracts the arrays side by
side, each in under a minute, where one array of every pair in 577 slices took
27 minutes. Each array's ports are the supplies IOVDD, VDD and VSS. Each
slice's signals are inner nets of its schematic ``cells/ARRAY.spice``, and POC
is one inner net that joins the POC pins of the array's lsup_en_x1 and
poc_feed slices through the track. The bench
``tracks_array`` (``benches/tracks.py --arrays``) names every array, so the
logic check finds it standing in for each and sign-off gives it each array's
extracted netlist; it runs the track check over every array's GDS, asks that
each array's netlist have the supply tracks as ports, and fails when an array
is missing. The row ``array_broken_tracks`` bounds its count at 0.
``tests/test_array.py`` counts the pairs of all arrays together, none
missing and none twice, and checks that each array is one row of its own
pairs.

Derivation
----------

.. include:: template_derivation.rst
