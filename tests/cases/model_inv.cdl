* inverter for the model tests
.SUBCKT model_inv Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
.ENDS
