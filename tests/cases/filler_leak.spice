* resistive stand-in for the extracted pitch_filler
.subckt pitch_filler IOVDD VDD VSS
r1 IOVDD VSS 3.3g
r2 VDD VSS 600meg
r3 POC VDD 700meg
.ends
