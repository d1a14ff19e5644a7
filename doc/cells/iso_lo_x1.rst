iso_lo_x1
=========

iso_lo_x1 clamps a signal that enters the core from a domain that may be off.
Y = A & !ISO, and ISO is active high. While ISO is asserted Y is held low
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

An inverter on ISO makes ISO_N, a NAND2 of A and ISO_N makes Y_N, and an
output inverter drives Y. A and ISO_N sit in the NAND's series NMOS stack. While
ISO is high the ISO_N device is off, so the stack is open and an A at VDD/2
draws no crossbar current through it. Y_N is then held at VDD by the ISO_N
PMOS alone. The cell is not symmetric in A and ISO, so a swap of the two
changes its function, which the logic check sees (fault ``iso_lo_swap``).
iso_lo_x1 is the first cell of the abutment arrays' order, so it stands in
``abut_iso_lo_x1`` alone, beside itself and every other drawn cell in R0 and
MY, and the fault's rebuild of the cell changes that array only.

================  ==============  ==========  ============  =======
device            model           W (um)      L (um)        fingers
================  ==============  ==========  ============  =======
enable_n          sg13_lv_nmos    0.5         0.13          1
enable_p          sg13_lv_pmos    0.8         0.13          1
nand_a_n          sg13_lv_nmos    0.8         0.13          1
nand_iso_n        sg13_lv_nmos    0.8         0.13          1
nand_a_p          sg13_lv_pmos    0.8         0.13          1
nand_iso_p        sg13_lv_pmos    0.8         0.13          1
output_n          sg13_lv_nmos    0.7         0.13          1
output_p          sg13_lv_pmos    1.1         0.13          1
================  ==============  ==========  ============  =======

The output inverter has the sizes of the output inverter of lsdn_x1, so both
cells drive the same core load the same way.

Layout
------

``talshift.draw`` draws the gates from the core-side lv rows only, with the
floorplan that both isolation cells share in ``talshift/cells.py``. The N and P columns share their gate lines, which run through the gap
between the rows, and every gate and the diffusion beside it stand one Metal2
pitch apart, so each terminal rises on a Metal2 column of its own. The gate
contacts lie below the N row. STACK is a shared diffusion between its two
gates and needs no wire. ISO_N and Y_N drop on Metal2 to Metal1 tracks in the
empty pad-side half of the slice, and A, ISO and Y rise
on Metal2 to their pins at the core edge. The frame is the slice template's,
with no output block.

Sign-off
--------

``signoff run signoff/talshift.toml``, which ``make test`` runs, judges
iso_lo_x1 with the checks and locked rows below. The figures are in the report
of that run, and the delay, energy and standby figures are in the iso_lo_x1
datasheet.

=========================  =====================================================
check or row               what iso_lo_x1 must show
=========================  =====================================================
drc                        no violation of the kit's DRC deck (density and
                           antenna rules are not run)
lvs                        layout and ``cells/iso_lo_x1.spice`` match
pex                        the extracted netlist that the benches and the
                           characteriser simulate (wiring capacitance, no
                           resistors)
lef                        ``lef/iso_lo_x1.lef`` is true of the layout
original                   the cell differs from every kit cell
logic, liberty, arcs       model, Liberty and ngspice agree at the three corners
iso_lo_x1_clamp_level      bound at every corner (bench ``clamp_iso_lo_x1``), with
                           ISO asserted and A at 0, VDD/2 and VDD
iso_lo_x1_clamp_current    bound at every corner in the same states
iso_lo_x1_height           the slice height, from the layout
=========================  =====================================================

Stick description
-----------------

.. include:: iso_lo_x1_stick.txt
   :literal:
