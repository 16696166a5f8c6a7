* bare 10 fF node held high through 1e15 ohm, with no restoring device
* X1 has every terminal on Y, so it carries no current and adds no
* capacitance, and only marks Y as a node with an nmos drain diffusion
.subckt set_bare_high Y A VDD VSS
C1 Y VSS 10f
R1 Y VDD 1e15
X1 Y Y Y Y sg13_lv_nmos w=0.15u l=0.13u
.ends set_bare_high
