* the same stand-in with its ports in another order
.subckt pitch_filler POC VSS
+ VDD IOVDD
r1 IOVDD VSS 3.3g
r2 VDD VSS 600meg
r3 POC VDD 700meg
.ends
