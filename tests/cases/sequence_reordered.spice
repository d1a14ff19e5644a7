* lsup_en_x1 with A and EN swapped on its .subckt line
.subckt lsup_en_x1 EN A Y IOVDD VDD VSS POC
rpull Y VSS 100k
.ends
