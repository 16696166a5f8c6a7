* bt_nand4_1 four-input NAND with equal rise and fall delay
* The NMOS stack is a reversed pair of single-finger chains, A B C D and D C B A from Y.
.SUBCKT bt_nand4_1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A n1a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 n1a B n2a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 n2a C n3a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 n3a D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 Y D n1b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 n1b C n2b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 n2b B n3b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 n3b A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 Y D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ENDS
