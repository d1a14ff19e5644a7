* an lv inverter written for the stick tests
.subckt iso_hi_x1 A ISO Y IOVDD VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
