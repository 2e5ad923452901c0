`timescale 1ns / 1ps

// A stepped temperature history on the model, counted and accumulated by
// the logic. The steps file holds "intervals temp_c" lines; the interval
// opened by the first tick is discarded by the logic and runs at the first
// step's temperature.
module liarra_model_history_tb;

  localparam real SYS_PERIOD_NS   = 1e9 / 32768.0;
  localparam int  INTERVAL_CYCLES = 1311;
  localparam int  LEAD_CYCLES     = 12;
  localparam int  BURST_CYCLES    = 70;
  localparam int  MOST_INTERVALS  = 4096;

  real         temp_c;
  real         vdd;
  logic [3:0]  fine;
  logic        en;
  logic        clkout;

  logic        clk_sys = 1'b0;
  logic        tick = 1'b0;
  logic        rst_n;
  logic [1:0]  nsel;
  logic [1:0]  coarse = 2'd3;
  logic [1:0]  coarse_out;
  logic [75:0] acc;
  logic [15:0] count;
  logic        saturated;
  logic        overrun;

  real         interval_temps[MOST_INTERVALS];
  int          intervals;
  int          cycle = 0;

  liarra_model model (
    .temp_c (temp_c),
    .vdd    (vdd),
    .coarse (coarse_out),
    .fine   (fine),
    .en     (en),
    .clkout (clkout)
  );

  liarra_logic counter (
    .clk_cco    (clkout),
    .clk_sys    (clk_sys),
    .tick       (tick),
    .rst_n      (rst_n),
    .nsel       (nsel),
    .coarse     (coarse),
    .coarse_out (coarse_out),
    .acc        (acc),
    .count      (count),
    .saturated  (saturated),
    .overrun    (overrun)
  );

  always #(SYS_PERIOD_NS / 2) clk_sys = ~clk_sys;

  always @(posedge clk_sys) cycle <= cycle + 1;

  // history
  task automatic read_steps(input string path);
    int channel, step_intervals, fields;
    real step_temp;
    channel = $fopen(path, "r");
    if (channel == 0) begin
      $display("error: no steps file %s", path);
      $finish;
    end
    intervals = 1;
    while (!$feof(channel)) begin
      fields = $fscanf(channel, "%d %f\n", step_intervals, step_temp);
      if (fields != 2 || step_intervals < 1 || intervals + step_intervals > MOST_INTERVALS) begin
        $display("error: steps file %s line after interval %0d", path, intervals);
        $finish;
      end
      if (intervals == 1)
        interval_temps[0] = step_temp;
      repeat (step_intervals) begin
        interval_temps[intervals] = step_temp;
        intervals++;
      end
    end
    $fclose(channel);
  endtask

  // A tick rises in the low half of clk_sys and holds four cycles. The
  // logic samples the counter on the first rising edge after it, so the
  // temperature of the next interval is set on that edge.
  task automatic tick_at(input int at_cycle, input real next_temp);
    wait (cycle == at_cycle);
    @(negedge clk_sys);
    #(SYS_PERIOD_NS / 4) tick = 1'b1;
    @(posedge clk_sys);
    temp_c = next_temp;
    repeat (3) @(posedge clk_sys);
    tick = 1'b0;
  endtask

  int    power;
  string steps_path;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("fine=%d", fine)
        || !$value$plusargs("power=%d", power) || !$value$plusargs("steps=%s", steps_path)) begin
      $display("error: +vdd, +fine, +power and +steps are needed");
      $finish;
    end
    case (power)
      1: nsel = 2'd1;
      2: nsel = 2'd2;
      4: nsel = 2'd3;
      default: begin
        $display("error: power %0d is not 1, 2 or 4", power);
        $finish;
      end
    endcase
    read_steps(steps_path);

    temp_c = interval_temps[0];
    en = 1'b1;

    // reset falls after time zero, so that it clears the CCO domain at
    // once; a cold ring may give no edge before the release
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk_sys);
    @(negedge clk_sys);
    #(SYS_PERIOD_NS / 4) rst_n = 1'b1;

    tick_at(LEAD_CYCLES, interval_temps[0]);
    for (int index = 0; index < intervals; index++) begin
      tick_at(LEAD_CYCLES + (index + 1) * INTERVAL_CYCLES,
              index + 1 < intervals ? interval_temps[index + 1] : interval_temps[index]);
      repeat (BURST_CYCLES) @(posedge clk_sys);
      $display("interval %0d %0.6f %0d %0d", index, interval_temps[index], count, acc);
    end
    $display("flags %b %b", saturated, overrun);
    $finish;
  end

endmodule
