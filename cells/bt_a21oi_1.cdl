* bt_a21oi_1 and-or-invert with equal rise and fall delay
.SUBCKT bt_a21oi_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN1 Y A1 net1 VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=2
MN2 net1 A2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=2
MP0 net2 A1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=5
MP1 net2 A2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=5
MP2 Y B1 net2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=2
.ENDS
