* inverter whose fingers leave 1.98 um between the diffusions
.SUBCKT model_np198 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
.ENDS
