// A forced alignment's gate in the layout of OpenROAD's write_verilog, for the skew tests
module forced (clk,
    found);
 input clk;
 output found;

 wire a_q;
 wire a_qn;
 wire b_q;
 wire b_qn;
 wire h_qn;
 wire l_qn;
 wire f_qn;
 wire n_y;
 wire w_y;
 wire t_y;

 sg13g2_dfrbp_1 a (.CLK(clk),
    .D(found),
    .Q(a_q),
    .Q_N(a_qn),
    .RESET_B(clk));
 sg13g2_dfrbp_1 b (.CLK(clk),
    .D(found),
    .Q(b_q),
    .Q_N(b_qn),
    .RESET_B(clk));
 sg13g2_dfrbp_1 h (.CLK(clk),
    .D(found),
    .Q_N(h_qn),
    .RESET_B(clk));
 sg13g2_dfrbp_1 l (.CLK(clk),
    .D(found),
    .Q_N(l_qn),
    .RESET_B(clk));
 sg13g2_dfrbp_1 f (.CLK(clk),
    .D(found),
    .Q_N(f_qn),
    .RESET_B(clk));
 bt_nor4_1 n (.Y(n_y),
    .A(a_q),
    .B(a_qn),
    .C(b_q),
    .D(b_qn));
 bt_nand4_1 w (.Y(w_y),
    .A(n_y),
    .B(n_y),
    .C(a_q),
    .D(b_qn));
 bt_a22oi_1 t (.Y(t_y),
    .A1(h_qn),
    .A2(l_qn),
    .B1(w_y),
    .B2(f_qn));
 sg13g2_dfrbp_1 found_aoi8 (.CLK(clk),
    .D(t_y),
    .Q(found),
    .RESET_B(clk));
endmodule
