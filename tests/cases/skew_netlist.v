// A compare path netlist in the layout of OpenROAD's write_verilog, for the skew tests
module tiny (clk,
    found);
 input clk;
 output found;

 wire a_q;
 wire a_qn;
 wire b_q;
 wire h_q;
 wire l_q;
 wire n1;
 wire g_y;

 sg13g2_dfrbp_1 a (.CLK(clk),
    .D(found),
    .Q(a_q),
    .Q_N(a_qn),
    .RESET_B(clk));
 sg13g2_dfrbp_1 b (.CLK(clk),
    .D(found),
    .Q(b_q),
    .RESET_B(clk));
 sg13g2_dfrbp_1 h (.CLK(clk),
    .D(found),
    .Q(h_q),
    .RESET_B(clk));
 sg13g2_dfrbp_1 l (.CLK(clk),
    .D(found),
    .Q(l_q),
    .RESET_B(clk));
 bt_nand4_1 n (.Y(n1),
    .A(a_q),
    .B(a_qn),
    .C(b_q),
    .D(b_q));
 bt_o21ai_1 g (.Y(g_y),
    .A1(h_q),
    .A2(l_q),
    .B1(n1));
 sg13g2_dfrbp_1 found_oai0 (.CLK(clk),
    .D(g_y),
    .Q(found),
    .RESET_B(clk));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
