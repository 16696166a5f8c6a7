* inverter-like cell for the LEF writer tests
.SUBCKT lef_cell A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS lef_cell
