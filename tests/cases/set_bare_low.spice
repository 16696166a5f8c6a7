* bare 10 fF node held low through 1e15 ohm, with no restoring device
* X1 has every terminal on Y and only marks Y as a node with a pmos drain diffusion
.subckt set_bare_low Y A VDD VSS
C1 Y VSS 10f
R1 Y VSS 1e15
X1 Y Y Y Y sg13_lv_pmos w=0.15u l=0.13u
.ends set_bare_low
