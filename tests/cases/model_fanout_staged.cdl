* two NAND2 stages that both take the inner net xa, for the layout model tests
.SUBCKT model_fanout_staged Y A B VDD VSS
MP0 xa A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN0 xa A VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP1 xb xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MP2 xb B VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN1 xb xa n1 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP3 Y xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MP4 Y xb VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
MN3 Y xa n2 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN4 n2 xb VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
.ENDS
