* bt_a21oi_1 and-or-invert with equal rise and fall delay
* The NMOS A1-A2 stack is a reversed pair of single-finger chains, A1 A2 and A2 A1 from Y.
.SUBCKT bt_a21oi_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
MN1 Y A1 n1a VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
MN2 n1a A2 VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
MN3 Y A2 n1b VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
MN4 n1b A1 VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
MP0 net2 A1 VDD VDD sg13_lv_pmos w=0.43u l=0.13u ng=1 m=6
MP1 net2 A2 VDD VDD sg13_lv_pmos w=0.43u l=0.13u ng=1 m=6
MP2 Y B1 net2 VDD sg13_lv_pmos w=0.43u l=0.13u ng=1 m=2
.ENDS
