lsdn_x4
=======

lsdn_x4 takes A at IOVDD level to Y at VDD level (Y = A) with four times the
output drive of lsdn_x1. A has its pin at the pad edge under the ``padres``
pin of ``sg13g2_IOPadAnalog``, and Y leaves at the core edge.

Ports
-----

=======  =========  ===========  ==========================================
port     direction  level        use
=======  =========  ===========  ==========================================
A        input      IOVDD        from the pad, pin at the pad edge
Y        output     VDD          to the core, pin at the core edge
IOVDD    inout      3.3 V        supply track, Metal4 (passed on)
VDD      inout      1.2 V        supply track, Metal4
VSS      inout      0 V          strap track, Metal4
=======  =========  ===========  ==========================================

Circuit
-------

lsdn_x4 is the lsdn description of ``cells/lsdn.py`` at drive 4, which
``cells/lsdn_x4.py`` writes. The circuit is that of lsdn_x1 (lsdn_x1 chapter,
section Circuit). The output inverter has four times the width of lsdn_x1's,
in four fingers, and the thick-oxide inverter that drives it has twice the
width, in four fingers, the most that the hv rows of the core-side bands take
at their heights of 0.49 um (N) and 0.61 um (P).

================  ==============  ==========  ============  =======  ====================
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ====================
input_n           sg13_hv_nmos    1.6         0.6           4        core-side N, hv row
input_p           sg13_hv_pmos    2.4         0.6           4        core-side P, hv row
output_n          sg13_lv_nmos    2.8         0.13          4        core-side N
output_p          sg13_lv_pmos    4.4         0.13          4        core-side P
================  ==============  ==========  ============  =======  ====================

The input threshold and the duty-cycle distortion that it causes are those of
lsdn_x1 in kind, and the lsdn_x4 datasheet gives both per corner.

Layout
------

lsdn_x4 is drawn by ``talshift.draw`` with the floorplan of lsdn_x1. The first
gate of the thick-oxide inverter stands over the middle of ``padres``, so A
drops straight to the pad edge. The two A_N drains of the thick-oxide rows
join through the gap between the rows, and the Metal1 of A_N along the
gate-contact line to the output inverter's gate joins them to each other. The
two Y drains of the output rows join through their gap, and the pin of Y spans
both at the core edge.

Sign-off
--------

``signoff run signoff/talshift.toml`` judges lsdn_x4 with the checks of
lsdn_x1 (lsdn_x1 chapter, section Sign-off) and the rows
``lsdn_x4_lv_stress``, ``lsdn_x4_hv_gate_stress`` and
``lsdn_x4_sequence_current`` on the bench ``stress_lsdn_x4``, and
``lsdn_x4_height``. The figures are in the report of that run. The abutment
arrays hold lsdn_x4 in R0 and MY beside every drawn cell, the arrays of the
cells before it beside those cells, and ``abut_lsdn_x4`` beside itself, iso_hi_x1
and the passive slices.

Stick description
-----------------

.. include:: lsdn_x4_stick.txt
   :literal:
