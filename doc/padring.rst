Pad ring
========

``padring`` is a small chip whose pads are the kit's sg13g2_io cells. One of
its four sides, the analog side, holds every pad that a slice serves, and a
continuous row of slices runs along the inner edge of that side from corner to
corner, so the IOVDD, VDD, VSS and POC tracks of the slices join by abutment
along the whole side.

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
3         85    80        sg13g2_IOPadAnalog  poc         poc_feed      R0
4         165   80        sg13g2_IOPadAnalog  iovdd_core  iovdd_feed    R0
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
