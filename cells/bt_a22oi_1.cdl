* bt_a22oi_1 and-or-invert in three stages with equal rise and fall delay
.SUBCKT bt_a22oi_1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* first stage: xa = !(A1 & A2), xb = !(B1 & B2)
MN0 xa A1 net1 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN1 net1 A2 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN2 xb B1 net2 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN3 net2 B2 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP0 xa A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 xa A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2 xb B1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP3 xb B2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* second stage: z = !(xa & xb)
MN4 z xa net3 VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN5 net3 xb VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP4 z xa VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP5 z xb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* output stage: Y = !z
MN6 Y z VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP6 Y z VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS
