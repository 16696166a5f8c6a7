* inverter for the sizing bench hand check
.SUBCKT sizing_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.32u l=0.13u ng=1 m=1
.ENDS
