* lsup_en_x1 whose Y follows IOVDD whatever its inputs and POC
.subckt lsup_en_x1 A EN Y IOVDD VDD VSS POC
rpull Y IOVDD 100k
.ends
