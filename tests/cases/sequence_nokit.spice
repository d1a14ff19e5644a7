* lsup_en_x1 built on a model that no kit defines
.subckt lsup_en_x1 A EN Y IOVDD VDD VSS POC
mpull Y POC VSS VSS nokit_nmos w=1u l=1u
.ends
