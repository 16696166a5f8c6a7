* three inverters with wiring between every kind of net, for the inner wiring tests
.subckt wiring_chain Y A VDD VSS
X0 xa A VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X1 xa A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X2 z xa VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X3 z xa VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X4 Y z VSS VSS sg13_lv_nmos w=0.46u l=0.13u
X5 Y z VDD VDD sg13_lv_pmos w=0.36u l=0.13u
Cw0 xa z 2e-16
Cw1 A xa 3e-16
Cw2 VDD A 4e-16
Cw3 VSS z 1e-15
Cw4 Y z 5e-17
Cw5 VDD xa 6e-16
Cw6 VSS Y 7e-16
.ends wiring_chain
