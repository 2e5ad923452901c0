`timescale 1ns / 1ps

module liarra_logic_cosim (
  input  logic [7:0]  din,
  output logic [31:0] dout_high,
  output logic [31:0] dout_middle,
  output logic [31:0] dout_low
);

  // ngspice's verilator shim takes ports of at most 32 bits, so dout leaves
  // as three words in descending order and d_cosim still lists dout[95] first
  logic [95:0] dout;

  assign {dout_high, dout_middle, dout_low} = dout;

  liarra_logic logic_core (
    .clk_cco    (din[0]),
    .clk_sys    (din[1]),
    .tick       (din[2]),
    .rst_n      (din[3]),
    .nsel       (din[5:4]),
    .coarse     (din[7:6]),
    .acc        (dout[75:0]),
    .count      (dout[91:76]),
    .saturated  (dout[92]),
    .overrun    (dout[93]),
    .coarse_out (dout[95:94])
  );

endmodule
