* staged a22oi for the layout model tests: NAND2(A1, A2) and NAND2(B1, B2), a NAND2 of the two and an output inverter
.SUBCKT model_a22oi_staged Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 xa A1 n1 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP0 xa A1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MP1 xa A2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN2 xb B1 n2 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN3 n2 B2 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP2 xb B1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MP3 xb B2 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN4 z xa n3 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN5 n3 xb VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP4 z xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MP5 z xb VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN6 Y z VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP6 Y z VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
.ENDS
