* bt_a21oi_1 whose devices name a model that does not exist, for the mismatch bench tests
.subckt bt_a21oi_1 Y A1 A2 B1 VDD VSS
X0 Y B1 VSS VSS nosuch_nmos w=0.38u l=0.13u
X1 Y A1 VDD VDD nosuch_pmos w=0.44u l=0.13u
X2 Y A2 VDD VDD nosuch_pmos w=0.44u l=0.13u
.ends bt_a21oi_1
