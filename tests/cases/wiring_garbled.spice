* bt_o21ai_1 whose wiring capacitor has an unreadable value, for the inner wiring tests
.subckt bt_o21ai_1 Y A1 A2 B1 VDD VSS
X0 xa A1 VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X1 Y xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u
Cw0 A1 xa 1.9046e-16
Cw1 VSS xa 1.1x5e-15
.ends bt_o21ai_1
