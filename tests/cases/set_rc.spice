* 10 fF node restored through 10 kohm to VDD, a 100 ps time constant
* X1 has every terminal on Y and only marks Y as a node with an nmos drain diffusion
.subckt set_rc Y A VDD VSS
C1 Y VSS 10f
R1 Y VDD 10k
X1 Y Y Y Y sg13_lv_nmos w=0.15u l=0.13u
.ends set_rc
