* model_nand4_pair at ss, 1.08 V, 125 C and 10 fF: each input switched with the other three high
.lib cornerMOSlv.lib mos_ss
.temp 125

.subckt model_nand4_pair Y A B C D VDD VSS
XMN0 Y A n1a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN1 n1a B n2a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN2 n2a C n3a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN3 n3a D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN4 Y D n1b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN5 n1b C n2b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN6 n2b B n3b VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMN7 n3b A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP1 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP2 Y C VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP3 Y D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends model_nand4_pair

* supply and the two input edges: a 0.1 ns (20 to 80 %) transition is a 0.16667 ns ramp from rail to rail
vdd vdd 0 1.08
vrise rise 0 pwl(0 0 0.2n 0 0.36667n 1.08)
vfall fall 0 pwl(0 1.08 0.2n 1.08 0.36667n 0)

* rising input, falling output
xa_hl ya_hl rise vdd vdd vdd vdd 0 model_nand4_pair
xb_hl yb_hl vdd rise vdd vdd vdd 0 model_nand4_pair
xc_hl yc_hl vdd vdd rise vdd vdd 0 model_nand4_pair
xd_hl yd_hl vdd vdd vdd rise vdd 0 model_nand4_pair
ca_hl ya_hl 0 10f
cb_hl yb_hl 0 10f
cc_hl yc_hl 0 10f
cd_hl yd_hl 0 10f

* falling input, rising output
xa_lh ya_lh fall vdd vdd vdd vdd 0 model_nand4_pair
xb_lh yb_lh vdd fall vdd vdd vdd 0 model_nand4_pair
xc_lh yc_lh vdd vdd fall vdd vdd 0 model_nand4_pair
xd_lh yd_lh vdd vdd vdd fall vdd 0 model_nand4_pair
ca_lh ya_lh 0 10f
cb_lh yb_lh 0 10f
cc_lh yc_lh 0 10f
cd_lh yd_lh 0 10f

* each edge from its own DC operating point, delays from 50 % to 50 % of 1.08 V
.control
set num_threads=1
tran 5p 1.7n
meas tran tphl_a trig v(rise) val=0.54 rise=1 targ v(ya_hl) val=0.54 fall=1
meas tran tphl_b trig v(rise) val=0.54 rise=1 targ v(yb_hl) val=0.54 fall=1
meas tran tphl_c trig v(rise) val=0.54 rise=1 targ v(yc_hl) val=0.54 fall=1
meas tran tphl_d trig v(rise) val=0.54 rise=1 targ v(yd_hl) val=0.54 fall=1
meas tran tplh_a trig v(fall) val=0.54 fall=1 targ v(ya_lh) val=0.54 rise=1
meas tran tplh_b trig v(fall) val=0.54 fall=1 targ v(yb_lh) val=0.54 rise=1
meas tran tplh_c trig v(fall) val=0.54 fall=1 targ v(yc_lh) val=0.54 rise=1
meas tran tplh_d trig v(fall) val=0.54 fall=1 targ v(yd_lh) val=0.54 rise=1
.endc
.end
