* a21oi with three A fingers per PMOS input, for the model tests
.SUBCKT model_a21oi Y A1 A2 B1 VDD VSS
MN0 Y B1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MP0 p1 A1 VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=3
MP1 p1 A2 VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=3
MP2 Y B1 p1 VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
.ENDS
