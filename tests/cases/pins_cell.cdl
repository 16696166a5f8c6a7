* test cell for the pin access check
.SUBCKT pins_cell Y P2 P1 VDD VSS
MN0 Y P2 n1 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MN1 n1 P1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MP0 Y P2 VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
MP1 Y P1 VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
.ENDS
