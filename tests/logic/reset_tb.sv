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

  // unknown output bits, from the assertion of reset to the end
  logic [95:0] outputs;
  logic [95:0] ever_unknown = '0;
  logic        watching = 1'b0;
  int          unknown;

  assign outputs = {coarse_out, overrun, saturated, count, acc};

  task automatic look;
    for (int i = 0; i < 96; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  always @(negedge clk_sys)
    if (watching) look();

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("reset_tb.vcd");
      $dumpvars(0, reset_tb);
    end

    tick = 1'b0;
    nsel = 2'd3;
    coarse = 2'd3;

    // reset from an unknown state with both clocks running
    #1 rst_n = 1'b0;
    #1 watching = 1'b1;
    look();
    #150000 rst_n = 1'b1;

    // tick in the first clk_sys cycles after release, before the
    // synchroniser lets it through
    #20000 tick = 1'b1;
    #100000 tick = 1'b0;

    // the second tick closes the discarded first interval, the third closes
    // a counted one and runs the whole n = 4 burst
    #600000 tick = 1'b1;
    #100000 tick = 1'b0;
    #600000 tick = 1'b1;
    #100000 tick = 1'b0;
    #2500000;
    look();

    unknown = 0;
    for (int i = 0; i < 96; i++)
      if (ever_unknown[i]) unknown++;

    $display("final count %0d, acc %0d", count, acc);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "outputs unknown after reset");
    $finish(0);
  end

endmodule
