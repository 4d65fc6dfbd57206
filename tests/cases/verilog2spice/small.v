// a flat netlist in the form the flow writes, with fill and decap left in
module small (q,
    clk,
    d,
    rst_n);
 output q;
 input clk;
 input d;
 input rst_n;

 wire \state[0] ;
 wire state_0_;
 wire _1_;
 wire _2_;
 wire tie;

 (* keep *)
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_1_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_a21oi_1 _3_ (.B1(d),
    .Y(_1_),
    .A2(tie),
    .A1(state_0_));
 sg13g2_nand2b_1 _4_ (.B(\state[0] ),
    .A_N(_2_),
    .Y(state_0_));
 sg13g2_inv_1 _5_ (.A(\state[0] ),
    .Y(_2_));
 sg13g2_inv_1 _7_ (.A(_2_),
    .Y());
 sg13g2_tiehi _6_ (.L_HI(tie));
 sg13g2_fill_1 FILLER_0_1 ();
 sg13g2_fill_1 FILLER_0_2 ();
 sg13g2_decap_4 FILLER_1_1 ();
 /* the output buffer is an assign here */
 assign q = _2_;
endmodule
