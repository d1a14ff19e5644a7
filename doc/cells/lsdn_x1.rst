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

lsdn_x1 is drawn by ``talshift.draw`` from its stick description and its
floorplan in ``talshift/cells.py``. The floorplan centres the thick-oxide
inverter's first gate on ``padres``, so A runs on Metal2 straight from the pad
edge to that gate's contact. The two inverters' drains join on Metal1
through the gap between the rows, A_N runs along the gate line on Metal1 to
the output inverter's gate, and Y rises on Metal2 to its pin at the core edge.
The frame is the slice template's, with no output block. The pin of A at the
pad edge ends 0.21 um below the IOVDD via row, as the pin of every pad-edge
signal does, so it is 0.29 um tall where the cell's first layout had 0.5 um.

Sign-off
--------

``signoff run signoff/talshift.toml``, which ``make test`` runs, judges
lsdn_x1 with the checks and locked rows below. The figures are in the report
of that run, and the delay, distortion and standby figures are in the lsdn_x1
datasheet.

========================  ======================================================
check or row              what lsdn_x1 must show
========================  ======================================================
drc                       no violation of the kit's DRC deck (density and
                          antenna rules are not run)
lvs                       layout and ``cells/lsdn_x1.spice`` match
pex                       the extracted netlist that the benches and the
                          characteriser simulate (wiring capacitance, no
                          resistors)
lef                       ``lef/lsdn_x1.lef`` is true of the layout
original                  the cell differs from every kit cell
logic, liberty, arcs      model, Liberty and ngspice agree at the three corners
lsdn_x1_lv_stress         bound at every corner (bench ``stress_lsdn_x1``)
lsdn_x1_hv_gate_stress    bound at typ and slow, with VDD at 0 V and A at IOVDD
                          among the states
lsdn_x1_sequence_current  bound at every corner, so no junction may be
                          forward-biased with either supply at 0 V
lsdn_x1_height            the slice height, from the layout
========================  ======================================================

Stick description
-----------------

.. include:: lsdn_x1_stick.txt
   :literal:
