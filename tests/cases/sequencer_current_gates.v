module tiny (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire \n[0] ;
 wire net1;

 sg13g2_inv_1 _1_ (.Y(\n[0] ),
    .A(d));
 sg13g2_dfrbpq_1 \q$_DFF_PP0_  (.RESET_B(net1),
    .D(\n[0] ),
    .Q(q),
    .CLK(clk));
 sg13g2_tiehi \q$_DFF_PP0__1  (.L_HI(net1));
endmodule
