* a netlist with a device that the kit does not name
.subckt iso_hi_x1 A ISO Y IOVDD VDD VSS
xn Y A VSS VSS sg13_nokit_nmos w=0.5u l=0.13u
.ends
