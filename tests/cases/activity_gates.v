module activity_pair(clk_cco, clk_sys, y);
  input clk_cco;
  wire clk_cco;
  input clk_sys;
  wire clk_sys;
  output y;
  wire y;
  wire n1;
  wire y2;
  sg13g2_inv_1 _1_ (
    .A(clk_cco),
    .Y(n1)
  );
  sg13g2_nand2_1 _2_ (
    .A(n1),
    .B(clk_sys),
    .Y(y2)
  );
  assign y = y2;
endmodule
