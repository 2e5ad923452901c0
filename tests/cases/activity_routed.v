module activity_routed (clk_cco,
    clk_sys,
    y);
 input clk_cco;
 input clk_sys;
 output [1:0] y;

 wire \n[1] ;

 sg13g2_inv_1 _1_ (.A(clk_cco),
    .Y(\n[1] ));
 sg13g2_nand2_1 _2_ (.A(\n[1] ),
    .B(clk_sys),
    .Y(y[1]));
 sg13g2_inv_1 _3_ (.A(clk_sys),
    .Y(y[0]));
 sg13g2_inv_1 clkload0 (.A(clk_sys));
 sg13g2_nand2_1 _4_ (.A(clk_sys),
    .B(clk_cco));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
