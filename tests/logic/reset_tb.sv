`timescale 1ns / 1ps

module reset_tb;

  logic        clk_cco;
  logic        clk_sys;
  logic        tick;
  logic        rst_n;
  logic [1:0]  nsel;
  logic [1:0]  coarse;
  logic [1:0]  coarse_out;
  logic [75:0] acc;
  logic [15:0] count;
  logic        saturated;
  logic        overrun;

  liarra_logic dut (
    .clk_cco, .clk_sys, .tick, .rst_n, .nsel, .coarse, .coarse_out,
    .acc, .count, .saturated, .overrun
  );

  initial begin
    clk_sys = 1'b0;
    forever #15259 clk_sys = ~clk_sys;
  end

  initial begin
    clk_cco = 1'b0;
    #7;
    forever #733 clk_cco = ~clk_cco;
  end

  int unknown;
  logic [95:0] outputs;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/logic/reset_tb.vcd");
      $dumpvars(0, reset_tb);
    end

    tick = 1'b0;
    nsel = 2'd3;
    coarse = 2'd3;

    // reset from an unknown state with both clocks running
    #1 rst_n = 1'b0;
    #150000 rst_n = 1'b1;

    // tick in the first clk_sys cycles after release
    #20000 tick = 1'b1;
    #100000 tick = 1'b0;

    // second tick closes the first interval, then the whole burst
    #600000 tick = 1'b1;
    #100000 tick = 1'b0;
    #2500000;

    outputs = {coarse_out, overrun, saturated, count, acc};
    unknown = 0;
    for (int i = 0; i < 96; i++)
      if ($isunknown(outputs[i])) unknown++;

    $display("count = %0d", count);
    $display("acc = %0d", acc);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "outputs unknown after reset");
    $finish(0);
  end

endmodule
