* a netlist with a line that is no instance
.subckt iso_hi_x1 A ISO Y IOVDD VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
r1 Y A 1k
.ends
