* three-stage NAND2 for the layout model tests: inverters on A and B, a NOR2 and an output inverter
.SUBCKT model_staged Y A B VDD VSS
MP0 xa A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MN0 xa A VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP1 xb B VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MN1 xb B VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP2 net1 xa VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MP3 z xb net1 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MN2 z xa VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MN3 z xb VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP4 Y z VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
MN4 Y z VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
.ENDS
