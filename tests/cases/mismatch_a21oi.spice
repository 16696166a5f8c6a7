* bt_a21oi_1 in the form of an extracted netlist, for the mismatch bench tests
.subckt bt_a21oi_1 Y A1 A2 B1 VDD VSS
X0 Y B1 VSS VSS sg13_lv_nmos w=0.38u l=0.13u
X1 Y A1 net1 VSS sg13_lv_nmos w=0.38u l=0.13u
X2 net1 A2 VSS VSS sg13_lv_nmos w=0.38u l=0.13u
X3 net2 A1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u
X4 net2 A2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u
X5 Y B1 net2 VDD sg13_lv_pmos w=0.44u l=0.13u
Cw0 Y VSS 0.5f
.ends bt_a21oi_1
