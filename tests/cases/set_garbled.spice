* a netlist line that the study can't read
.subckt set_garbled Y A VDD VSS
C1 Y VSS 10f
L1 Y VDD 1n
.ends set_garbled
