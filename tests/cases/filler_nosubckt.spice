* the same stand-in without its .subckt line
r1 IOVDD VSS 3.3g
r2 VDD VSS 600meg
r3 POC VDD 700meg
.ends
