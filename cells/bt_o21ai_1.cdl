* bt_o21ai_1 or-and-invert in three stages with equal rise and fall delay
.SUBCKT bt_o21ai_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
* first stage: xa = !(A1 | A2), xb = !B1
MP0 net1 A1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=2
MP1 xa A2 net1 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=2
MN0 xa A1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN1 xa A2 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP2 xb B1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN2 xb B1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
* second stage: z = !(xa | xb)
MP3 net2 xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=2
MP4 z xb net2 VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=2
MN3 z xa VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN4 z xb VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
* output stage: Y = !z
MP5 Y z VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=2
MN5 Y z VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
.ENDS
