* lsup_en_x1 with its clamp gate on VSS and its opener gate on IOVDD, so POC has no effect
.SUBCKT lsup_en_x1
+ A EN Y IOVDD VDD VSS POC 
xnand_a_n
+ D_N A STACK VSS 
+ sg13_lv_nmos
+ w=0.8u l=0.13u ng=1 m=1 
xnand_en_n
+ STACK EN VSS VSS 
+ sg13_lv_nmos
+ w=0.8u l=0.13u ng=1 m=1 
xnand_a_p
+ D_N A VDD VDD 
+ sg13_lv_pmos
+ w=0.7u l=0.13u ng=1 m=1 
xnand_en_p
+ D_N EN VDD VDD 
+ sg13_lv_pmos
+ w=0.7u l=0.13u ng=1 m=1 
xinverter_n
+ D D_N VSS VSS 
+ sg13_lv_nmos
+ w=0.5u l=0.13u ng=1 m=1 
xinverter_p
+ D D_N VDD VDD 
+ sg13_lv_pmos
+ w=1u l=0.13u ng=1 m=1 
xopener
+ Y_N IOVDD OPEN VSS 
+ sg13_hv_nmos
+ w=4u l=0.6u ng=2 m=1 
xpull_down_a
+ OPEN D VSS VSS 
+ sg13_hv_nmos
+ w=4u l=0.45u ng=2 m=1 
xpull_down_b
+ LATCH D_N VSS VSS 
+ sg13_hv_nmos
+ w=4u l=0.45u ng=2 m=1 
xclamp
+ LATCH VSS VSS VSS 
+ sg13_hv_nmos
+ w=1u l=0.6u ng=1 m=1 
xload_a
+ Y_N LATCH IOVDD IOVDD 
+ sg13_hv_pmos
+ w=0.3u l=1u ng=1 m=1 
xload_b
+ LATCH Y_N IOVDD IOVDD 
+ sg13_hv_pmos
+ w=0.3u l=1u ng=1 m=1 
xpoc_p
+ POC_N POC IOVDD IOVDD 
+ sg13_hv_pmos
+ w=0.5u l=0.6u ng=1 m=1 
xpoc_n
+ POC_N POC VSS VSS 
+ sg13_hv_nmos
+ w=0.5u l=0.6u ng=1 m=1 
xoutput_p
+ Y Y_N IOVDD IOVDD 
+ sg13_hv_pmos
+ w=6u l=0.5u ng=3 m=1 
xoutput_n
+ Y Y_N VSS VSS 
+ sg13_hv_nmos
+ w=3u l=0.6u ng=2 m=1 
.ENDS
