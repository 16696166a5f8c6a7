* bt_o22ai_1 or-and-invert in three stages with equal rise and fall delay
.SUBCKT bt_o22ai_1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* first stage: xa = !(A1 | A2), xb = !(B1 | B2)
MP0 xa A1 net1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 net1 A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2 xb B1 net2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP3 net2 B2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN0 xa A1 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN1 xa A2 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN2 xb B1 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN3 xb B2 VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* second stage: z = !(xa | xb)
MP4 z xa net3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP5 net3 xb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN4 z xa VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN5 z xb VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* output stage: Y = !z
MN6 Y z VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MP6 Y z VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
.ENDS
