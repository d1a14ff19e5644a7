iso_hi_x1
=========

iso_hi_x1 clamps a signal that enters the core from a domain that may be off.
Y = A | ISO, and ISO is active high. While ISO is asserted Y is held high
whatever A does, including a floating A anywhere between the rails. All pins
are at VDD level and leave at the core edge.

Ports
-----

=======  =========  ===========  ==========================================
port     direction  level        use
=======  =========  ===========  ==========================================
A        input      VDD          data from the domain that may be off
ISO      input      VDD          isolation enable, active high
Y        output     VDD          to the core
IOVDD    inout      3.3 V        supply track, Metal4 (passed on)
VDD      inout      1.2 V        supply track, Metal4
VSS      inout      0 V          strap track, Metal4
=======  =========  ===========  ==========================================

All three signal pins are Metal2 stubs at the core edge. The
Liberty files mark the cell with ``is_isolation_cell``, ISO with
``isolation_cell_enable_pin`` and A with ``isolation_cell_data_pin``.

Circuit
-------

A NOR2 of A and ISO makes Y_N, and an output inverter drives Y. The ISO PMOS
sits at the VDD end of the NOR's series PMOS stack. While ISO is high that
device is off, so the stack is open and an A at VDD/2 draws no crossbar
current through it. Y_N is then held at VSS by the ISO NMOS. The series PMOS
are 1.1 um wide to make up for the stack.

================  ==============  ==========  ============  =======
device            model           W (um)      L (um)        fingers
================  ==============  ==========  ============  =======
nor_iso_p         sg13_lv_pmos    1.1         0.13          1
nor_a_p           sg13_lv_pmos    1.1         0.13          1
nor_a_n           sg13_lv_nmos    0.5         0.13          1
nor_iso_n         sg13_lv_nmos    0.5         0.13          1
output_n          sg13_lv_nmos    0.7         0.13          1
output_p          sg13_lv_pmos    1.1         0.13          1
================  ==============  ==========  ============  =======

Layout
------

``talshift.draw`` draws iso_hi_x1 with the floorplan of iso_lo_x1, from the core-side lv rows, with shared gate lines one Metal2 pitch
from their diffusion and gate contacts below the N row. STACK is a shared diffusion
and needs no wire, and Y_N drops on Metal2 to a Metal1 track in the empty
pad-side half. A, ISO and Y rise on Metal2 to their pins at the core edge.

Sign-off
--------

``signoff run signoff/talshift.toml``, which ``make test`` runs, judges
iso_hi_x1 with the checks and locked rows below. The figures are in the report
of that run, and the delay, energy and standby figures are in the iso_hi_x1
datasheet.

=========================  =====================================================
check or row               what iso_hi_x1 must show
=========================  =====================================================
drc                        no violation of the kit's DRC deck (density and
                           antenna rules are not run)
lvs                        layout and ``cells/iso_hi_x1.spice`` match
pex                        the extracted netlist that the benches and the
                           characteriser simulate (wiring capacitance, no
                           resistors)
lef                        ``lef/iso_hi_x1.lef`` is true of the layout
original                   the cell differs from every kit cell
logic, liberty, arcs       model, Liberty and ngspice agree at the three corners
iso_hi_x1_clamp_level      bound at every corner (bench ``clamp_iso_hi_x1``), with
                           ISO asserted and A at 0, VDD/2 and VDD
iso_hi_x1_clamp_current    bound at every corner in the same states
iso_hi_x1_height           the slice height, from the layout
=========================  =====================================================

Stick description
-----------------

.. include:: iso_hi_x1_stick.txt
   :literal:
