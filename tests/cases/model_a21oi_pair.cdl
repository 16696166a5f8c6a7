* model_a21oi_pair and-or-invert with the NMOS A1-A2 stack as a reversed pair of chains
.SUBCKT model_a21oi_pair Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN1 Y A1 n1a VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN2 n1a A2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN3 Y A2 n1b VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN4 n1b A1 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP0 net2 A1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=5
MP1 net2 A2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=5
MP2 Y B1 net2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=2
.ENDS
