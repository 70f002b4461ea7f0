module counter (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire _0_;
 wire high;
 wire \state[1] ;

 (* keep = 1 *)
 sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .Q_N(),
    .RESET_B(rst_n));
 sg13g2_dfrbp_1 \state[1]$_DFF_PN0_  (.CLK(clk),
    .D(high),
    .Q(\state[1] ),
    .RESET_B(rst_n));
 sg13g2_nand2_1 _1_ (.A(q[0]),
    .B(1'b1),
    .Y(_0_));
 sg13g2_tiehi _2_ (.L_HI(high))
 sg13g2_fill_2 FILLER_0_1 ();
 assign q[1] = \state[1] ;
endmodule
