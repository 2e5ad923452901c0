`timescale 1ns / 1ps

// One 40 ms interval of the routed logic at n = 4, COARSE = 3, with the CCO
// at the rate of the analog deck, dumped for the supply-current testbench.
module idd_activity;
  localparam real SYS_HALF_NS = 1e9 / 32768.0 / 2.0;
  localparam int INTERVAL_CYCLES = 1311;

  // The interval that the first tick opens is discarded, so a second tick
  // follows soon and opens the interval that is accumulated. The dump starts
  // well before the tick that closes it and ends as long before the next.
  localparam int FIRST_TICK = 6;
  localparam int SECOND_TICK = FIRST_TICK + 40;
  localparam int LEAD_CYCLES = 100;
  localparam int CLOSING_TICK = SECOND_TICK + INTERVAL_CYCLES;

  real cco_hz;
  real cco_half_ns;
  string dump;
  longint cycle = 0;
  bit dumping = 0;
  logic clk_cco = 1'b0;
  logic clk_sys = 1'b0;
  logic tick = 1'b0;
  logic rst_n = 1'b0;

  wire [75:0] acc;
  wire [15:0] count;
  wire [1:0] coarse_out;
  wire saturated, overrun;
  logic [75:0] acc_before;
  logic [15:0] count_before;

  liarra_logic logic_routed (
    .clk_cco, .clk_sys, .tick, .rst_n,
    .nsel(2'b11), .coarse(2'b11),
    .coarse_out, .acc, .count, .saturated, .overrun
  );

  initial begin
    if (!$value$plusargs("cco_hz=%f", cco_hz) || cco_hz <= 0.0)
      $fatal(1, "no CCO rate: give +cco_hz=<Hz>");
    if (!$value$plusargs("dump=%s", dump))
      $fatal(1, "no dump file: give +dump=<path>");
    cco_half_ns = 1e9 / cco_hz / 2.0;
    $display("cco_hz = %.6g", cco_hz);
  end

  always #(SYS_HALF_NS) clk_sys = !clk_sys;

  // the CCO starts at a fraction of its period that no clk_sys edge shares
  initial begin
    #(0.37 * cco_half_ns);
    forever #(cco_half_ns) clk_cco = !clk_cco;
  end

  // ticks rise mid-cycle and last one cycle
  always @(posedge clk_sys) begin
    cycle <= cycle + 1;
    if (cycle == 3)
      rst_n <= 1'b1;
    if (cycle == FIRST_TICK || (cycle >= SECOND_TICK && (cycle - SECOND_TICK) % INTERVAL_CYCLES == 0))
      tick <= #(SYS_HALF_NS) 1'b1;
    else
      tick <= #(SYS_HALF_NS) 1'b0;
  end

  // both ends lie a quarter cycle after a rising edge, so the window holds
  // exactly INTERVAL_CYCLES of each clk_sys edge
  always @(posedge clk_sys) begin
    #(SYS_HALF_NS / 2);
    if (cycle == CLOSING_TICK - LEAD_CYCLES) begin
      $dumpfile(dump);
      $dumpvars(2, logic_routed);
      dumping = 1;
      $display("dump_from_ns = %.3f", $realtime);
      $display("dump_acc = %0d", acc);
    end
    if (cycle == CLOSING_TICK + INTERVAL_CYCLES - LEAD_CYCLES) begin
      $display("dump_to_ns = %.3f", $realtime);
      $display("dump_cycles = %0d", INTERVAL_CYCLES);
      $finish;
    end
  end

  // the burst runs from the count's update to the accumulator's
  always @(posedge clk_sys) begin
    #1;
    if (dumping && count !== count_before) begin
      $display("burst_from_ns = %.3f", $realtime - 1);
      $display("interval_count = %0d", count);
    end
    if (dumping && acc !== acc_before) begin
      $display("burst_to_ns = %.3f", $realtime - 1);
      $display("acc_step = %0d", acc - acc_before);
    end
    count_before = count;
    acc_before = acc;
  end
endmodule
