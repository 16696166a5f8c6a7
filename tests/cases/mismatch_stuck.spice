* bt_a21oi_1 whose output is held at VDD, so no delay can be measured, for the mismatch bench tests
.subckt bt_a21oi_1 Y A1 A2 B1 VDD VSS
R0 Y VDD 1k
R1 A1 VSS 1meg
R2 A2 VSS 1meg
R3 B1 VSS 1meg
.ends bt_a21oi_1
