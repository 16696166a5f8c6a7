* model_stack_inv inverter whose networks are each a series pair on one input
.SUBCKT model_stack_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 n1 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP0 Y A p1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 p1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ENDS
