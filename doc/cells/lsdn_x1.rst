lsdn_x1
=======

lsdn_x1 takes A at IOVDD level to Y at VDD level (Y = A). A has its pin at the
pad edge under the ``padres`` pin of ``sg13g2_IOPadAnalog``, so an abutted
lsdn_x1 reads the pad through the pad's own series resistor. Y leaves at the
core edge.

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
POC      input      IOVDD        passed on, not used
=======  =========  ===========  ==========================================

Circuit
-------

A thick-oxide inverter on VDD takes the 3.3 V input and makes A_N, and an lv
inverter on VDD restores the edge and drives Y. The hv PMOS has its source and
bulk on VDD, so it sits in the core-side VDD well under a ThickGateOx island of
its own, together with the hv NMOS. Both hv gates see the full swing of A, so
both use L = 0.6 um, which the SG13G2 Process Specification qualifies for a
3.3 V gate. One length for both lets the N and P fingers share their gates.

================  ==============  ==========  ============  =======  ====================
device            model           W (um)      L (um)        fingers  band
================  ==============  ==========  ============  =======  ====================
input_n           sg13_hv_nmos    0.8         0.6           2        core-side N, hv row
input_p           sg13_hv_pmos    1.2         0.6           2        core-side P, hv row
output_n          sg13_lv_nmos    0.7         0.13          1        core-side N
output_p          sg13_lv_pmos    1.1         0.13          1        core-side P
================  ==============  ==========  ============  =======  ====================

The input threshold lies near VDD/2, so the 3.3 V input crosses it early on a
rising edge and late on a falling one. The duty-cycle distortion that follows
is reported in the datasheet, not hidden.

Layout
------

``talshift.layouts.render_lsdn_x1`` places the thick-oxide inverter with its
first gate over the middle of ``padres``, so A runs on Metal2 straight from the
pad edge to that gate's contact. The two inverters' drains join on Metal1
through the gap between the rows, A_N runs along the gate line on Metal1 to
the output inverter's gate, and Y rises on Metal2 to its pin at the core edge.
The frame is the slice template's, with no output block.

Sign-off results, from ``signoff run signoff/talshift.toml`` in ``make test``
on 2026-12-22:

========================  ======================================================
check                     result
========================  ======================================================
drc                       no violation (density and antenna rules not run)
lvs                       4 devices and 6 ports match
lef, original             pass
logic, liberty, arcs      pass at the three corners
lsdn_x1_lv_stress         1.32 V (at most 1.65 V, fast worst)
lsdn_x1_hv_gate_stress    3.3 V (at most 3.3 V, typical), with VDD at 0 V and A at
                          IOVDD among the states
lsdn_x1_sequence_current  0.43 nA (at most 1 uA, slow worst), so no junction is
                          forward-biased with either supply at 0 V
height                    11.85 um
========================  ======================================================

Stick description
-----------------

.. include:: lsdn_x1_stick.txt
   :literal:
