* bt_nor4_1 four-input NOR with equal rise and fall delay
.SUBCKT bt_nor4_1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=4
MP1 net2 B net1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=4
MP2 net3 C net2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=4
MP3 Y D net3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=4
MN0 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN2 Y C VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN3 Y D VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
.ENDS
