* model_nor4_cyclic four-input NOR with the PMOS stack as four chains in cyclic order
.SUBCKT model_nor4_cyclic Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 Y A n1a VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP1 n1a B n2a VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP2 n2a C n3a VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP3 n3a D VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP4 Y B n1b VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP5 n1b C n2b VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP6 n2b D n3b VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP7 n3b A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP8 Y C n1c VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP9 n1c D n2c VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP10 n2c A n3c VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP11 n3c B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP12 Y D n1d VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP13 n1d A n2d VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP14 n2d B n3d VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP15 n3d C VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN2 Y C VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MN3 Y D VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
.ENDS
