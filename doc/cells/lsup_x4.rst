lsup_x4
=======

lsup_x4 is the pad driver of the family. It takes A at VDD level to Y at
IOVDD level (Y = A) with four times the drive of lsup_x1. Y has its pin at the
pad edge under the ``pad`` pin of ``sg13g2_IOPadAnalog``, so an abutted
lsup_x4 drives the bond pad.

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

lsup_x4 is the lsup description of ``cells/lsup.py`` at drive 4, which
``cells/lsup_x4.py`` writes. The input inverter and the DCVS latch are those
of lsup_x1 (lsup_x1 chapter, section Circuit). Two hv inverters on IOVDD, the
taper, stand between the latch node Y_N and the output inverter, because an
output stage large enough for the pad would load Y_N far beyond what the weak
latch loads can drive.

================  ==============  ==========  ============  =======  ===============
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ===============
input_n           sg13_lv_nmos    0.5         0.13          1        core-side N
input_p           sg13_lv_pmos    1.0         0.13          1        core-side P
pull_down_a, _b   sg13_hv_nmos    3.0         0.45          2        pad-side N
load_a, _b        sg13_hv_pmos    0.3         1.0           1        pad-side P
taper_1_n         sg13_hv_nmos    1.4         0.6           1        pad-side N
taper_1_p         sg13_hv_pmos    1.0         0.5           1        pad-side P
taper_2_n         sg13_hv_nmos    1.82        0.6           1        pad-side N
taper_2_p         sg13_hv_pmos    8.0         0.5           8        pad-side P
drop_1, drop_2    sg13_hv_pmos    0.3         1.0           1        detector P
sense_p           sg13_hv_pmos    0.3         1.0           1        detector P
sense_n           sg13_hv_nmos    0.5         0.45          1        detector N
clamp             sg13_hv_nmos    1.0         0.6           1        detector N
output_p          sg13_hv_pmos    24.0        0.5           12       output block
output_n          sg13_hv_nmos    12.0        0.6           6        output block
================  ==============  ==========  ============  =======  ===============

The VDD-off detector and its clamp are those of lsup_x1 (lsup_x1 chapter,
section Circuit). They hold LATCH low whenever VDD is at 0 V, so Y_N sits at
IOVDD, neither taper inverter conducts, and Y is low.

The stick step places the taper inverters in bands of their own
(``buffer_n`` and ``buffer_p``, on the rows of the pad-side N and P bands),
because they are inverters on IOVDD that do not drive the pad pin. The gates
of the taper and of the output inverter see the full IOVDD, so they take the
lengths that the SG13G2 Process Specification qualifies for 3.3 V.

Sizing into the pad
-------------------

The specification binds the larger delay from A into the pad load (the pad
node of sg13g2_IOPadAnalog plus 10 pF, Characterisation reference, section Pad
load) to 8.6 ns, the slow-corner figure of the kit's 4 mA output pad, and the
distortion to 0.5 ns, both at every corner. The output PMOS is the 24 um that
the Design review found for this load (section Checked and found sound), in
twelve fingers of 2.0 um, the tallest that the output block's rows take.

The latch makes Y_N rise more slowly than it falls, and after the taper that
slow edge is the falling edge of Y. The output NMOS is therefore half the
PMOS, not the 40% that the Design review estimated, and the taper is skewed
the same way: the first taper inverter has the stronger NMOS, so TAPER_1
falls fast when Y_N rises, and the second the stronger PMOS, so TAPER_2 rises
fast. The widths were found on the extracted netlist of a first layout (output
NMOS 9.6 um, taper 1.5/0.7 and 6.0/2.6 um) by scaling the extracted device
widths at the three library corners. That layout took 9.65 ns falling at the
slow corner with 2.2 ns of distortion. In the library's sign-off run on
06f583b the widths above give 8.31 ns at the slow corner on the pad bench
``pad_lsup_x4``, against the row's 8.6 ns, and at most 0.28 ns of distortion.
The stretch row ``lsup_x4_pad_delay_16ma`` takes the kit's 16 mA pad at 4.24
ns, its slow corner between the 9 and 12 pF points of the kit's Liberty
tables, which have no 10 pF point (lsup_x4 datasheet, section Pad load). It is
met at the fast corner (3.50 ns) and missed at the typical (5.10 ns) and slow
ones.

The taper PMOS rows are only 1.0 um tall, so the second taper PMOS takes eight
fingers, and the rows of the pad-side bands use nearly all of the 24 um left
of the output block.

Layout
------

lsup_x4 is drawn by ``talshift.draw`` from the lsup floorplan at drive 4 in
``talshift/cells.py``. From the output block leftwards stand the taper PMOS
(2.0 um from the block), the taper NMOS, the latch PMOS, the latch NMOS and the
input inverter, each 1.0 um from the next. Every row has an x range of its
own, so the Metal2 drops of one row never cross those of another. Y_N runs on
the second core-side channel track to the first taper inverter, A_N on the
first, and TAPER_1 and TAPER_2 on the pad-side tracks. A drop from the
upper end of a taper PMOS stripe would crowd the gate contacts of its 0.5 um
gates, so those drops leave from the lower end.

The rows left of the output block leave no room for the VDD-off detector, so
its two rows stand right of the block: sense_n and the clamp from x 54.385 to
56.495 um, 2.0 um from the block's outer isolator, and drop_1, drop_2 and
sense_p from x 57.495 to 61.935 um. LATCH runs from the latch to the clamp on a
Metal3 track over the pad-side channel, reached through Via2, and so crosses
the output block above its Metal1 and Metal2. The detector's other nets are
wired as in lsup_x1.

The output devices stand under the ``pad`` pin, from x 28.745 to 50.015 um.
The outer P+ and N+ isolators of the output block then run to x 52.385 um,
1.51 um past the pad pin's right edge, where the slice holds nothing else.
The ring check ``rings_lsup_x4`` finds every output device ringed.

Sign-off
--------

``signoff run signoff/talshift.toml`` judges lsup_x4 with the checks of
lsup_x1 (lsup_x1 chapter, section Sign-off) and the locked rows below. The
figures are in the report of that run.

========================  ================  =================================
row                       bench             corners
========================  ================  =================================
lsup_x4_flip              flip_lsup_x4      its own two points
lsup_x4_lv_stress         stress_lsup_x4    every corner
lsup_x4_hv_gate_stress    stress_lsup_x4    typ and slow
lsup_x4_sequence_current  stress_lsup_x4    every corner
lsup_x4_iddq              iddq_lsup_x4      every corner
lsup_x4_rings             rings_lsup_x4     none, a layout check
lsup_x4_pad_delay         pad_lsup_x4       every corner
lsup_x4_pad_distortion    pad_lsup_x4       every corner
lsup_x4_height            none              the layout
========================  ================  =================================

The abutment arrays hold lsup_x4 in R0 and MY beside every drawn cell, the
arrays of the cells before it beside those cells, and ``abut_lsup_x4`` beside
itself and the eight cells after it. The faults of the lsup description are judged on lsup_x1
(lsup_x1 chapter, section Faults).
