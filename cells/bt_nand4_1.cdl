* bt_nand4_1 four-input NAND with equal rise and fall delay
.SUBCKT bt_nand4_1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MN1 net1 B net2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MN2 net2 C net3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MN3 net3 D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 Y D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ENDS
