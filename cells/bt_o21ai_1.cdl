* bt_o21ai_1 or-and-invert with equal rise and fall delay
.SUBCKT bt_o21ai_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 net1 A1 VDD VDD sg13_lv_pmos w=0.33u l=0.13u ng=1 m=4
MP1 Y A2 net1 VDD sg13_lv_pmos w=0.33u l=0.13u ng=1 m=4
MP2 Y B1 VDD VDD sg13_lv_pmos w=0.33u l=0.13u ng=1 m=2
MN0 Y A2 net2 VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=3
MN1 net2 B1 VSS VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN2 Y A1 net2 VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=3
.ENDS
