`timescale 1ns / 1ps

module directed_tb;

  localparam int HALF_SYS = 15260;
  localparam logic [75:0] FULL = {76{1'b1}};

  logic        clk_cco = 1'b0;
  logic        clk_sys = 1'b0;
  logic        tick = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  nsel = 2'd1;
  logic [1:0]  coarse = 2'd3;
  logic [1:0]  coarse_out;
  logic [75:0] acc;
  logic [15:0] count;
  logic        saturated;
  logic        overrun;

  liarra_logic dut (
    .clk_cco, .clk_sys, .tick, .rst_n, .nsel, .coarse, .coarse_out,
    .acc, .count, .saturated, .overrun
  );

  // clocks
  // clk_sys rises on even nanoseconds and clk_cco on odd ones, so the
  // reference count never races the synchroniser.
  always #HALF_SYS clk_sys = ~clk_sys;

  int cco_half = 500;
  int idle_half = 500;

  initial begin
    #1;
    forever begin
      wait (cco_half != 0);
      if ($time % 2 == 0) #1;
      clk_cco = 1'b1;
      #cco_half clk_cco = 1'b0;
      #cco_half;
    end
  end

  // reference
  longint cco_edges = 0;
  int     sys_edge = 0;
  longint snapshot [0:199999];

  always @(posedge clk_cco) cco_edges++;

  always @(posedge clk_sys) begin
    sys_edge++;
    snapshot[sys_edge] = cco_edges;
  end

  logic [1:0]  nsel_cases [4] = '{2'd1, 2'd2, 2'd3, 2'd0};
  int          failures = 0;
  int          checks = 0;
  int          baseline_edge;
  logic        opened;
  logic [15:0] count_model;
  logic [76:0] acc_model;
  logic [1:0]  nsel_model;
  logic [1:0]  coarse_model;
  logic        saturated_model;
  logic        overrun_model;

  task automatic check(input string what, input logic [75:0] got, input logic [75:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d (%h), expected %0d (%h) at %0t", what, got, got, want, want, $time);
    end
  endtask

  task automatic wait_sys(input int cycles);
    repeat (cycles) @(negedge clk_sys);
  endtask

  task automatic reset_dut;
    rst_n = 1'b0;
    tick = 1'b0;
    wait_sys(4);
    check("coarse_out follows coarse during reset", coarse_out, coarse);
    rst_n = 1'b1;
    wait_sys(4);
    opened = 1'b0;
    count_model = '0;
    acc_model = '0;
    saturated_model = 1'b0;
    overrun_model = 1'b0;
    check("count after reset", count, 0);
    check("acc after reset", acc, 0);
    check("saturated after reset", saturated, 0);
    check("overrun after reset", overrun, 0);
    check("coarse_out follows coarse before the first tick", coarse_out, coarse);
  endtask

  function automatic longint unsigned step_of(input logic [15:0] value, input logic [1:0] mode,
                                              input logic [1:0] shift);
    longint unsigned scaled;
    scaled = value >> (3 - shift);
    case (mode)
      2'd2:    return scaled * scaled;
      2'd3:    return scaled * scaled * scaled * scaled;
      default: return scaled;
    endcase
  endfunction

  // one tick, checked edge by edge
  // The tick rises mid-cycle, the synchroniser takes it at the next clk_sys
  // edge (sample_edge) and count must change two edges later, at the edge
  // that also takes nsel and coarse for the next interval. A setting given
  // in before or after changes half a cycle ahead of that edge or after it.
  task automatic close_interval(input string label, input int retick = 0,
                                input int nsel_before = -1, input int coarse_before = -1,
                                input int nsel_after = -1, input int coarse_after = -1);
    int              sample_edge, close_edge, update_edge;
    longint          difference;
    logic [15:0]     count_before;
    logic [75:0]     acc_before;
    logic [76:0]     acc_expected;
    logic [1:0]      mode, shift;
    string           what;

    @(negedge clk_sys);
    tick = 1'b1;
    sample_edge = sys_edge + 1;
    close_edge = sample_edge + 2;
    count_before = count;
    acc_before = acc;

    @(posedge clk_sys);
    if (opened) cco_half = idle_half;
    while (sys_edge < close_edge - 1) @(negedge clk_sys);
    check({label, ": count held before the closing edge"}, count, count_before);
    if (opened)
      check({label, ": coarse_out held before the closing edge"}, coarse_out, coarse_model);
    if (nsel_before >= 0) nsel = nsel_before[1:0];
    if (coarse_before >= 0) coarse = coarse_before[1:0];
    mode = nsel_model;
    shift = coarse_model;
    nsel_model = nsel;
    coarse_model = coarse;
    @(negedge clk_sys);
    if (nsel_after >= 0) nsel = nsel_after[1:0];
    if (coarse_after >= 0) coarse = coarse_after[1:0];
    check({label, ": coarse_out after the closing edge"}, coarse_out, coarse_model);

    if (!opened) begin
      opened = 1'b1;
      baseline_edge = sample_edge;
      check({label, ": count after the opening tick"}, count, count_before);
      wait_sys(2);
      tick = 1'b0;
      wait_sys(4);
      check({label, ": acc after the opening tick"}, acc, acc_before);
      return;
    end

    difference = snapshot[sample_edge] - snapshot[baseline_edge];
    baseline_edge = sample_edge;
    if (difference >= 65536) begin
      count_model = 16'hffff;
      saturated_model = 1'b1;
    end else begin
      count_model = difference[15:0];
    end
    acc_expected = acc_model + step_of(count_model, mode, shift);
    acc_model = acc_expected[76] ? {1'b0, FULL} : acc_expected;

    $display("%s: %0d edges, count %0d, n code %0d, coarse %0d, acc %0d", label, difference,
             count_model, mode, shift, acc_model[75:0]);
    check({label, ": count at the closing edge"}, count, count_model);
    check({label, ": saturated"}, saturated, saturated_model);

    update_edge = 0;
    while (sys_edge < close_edge + 64) begin
      @(negedge clk_sys);
      if (sys_edge == close_edge + 2) tick = 1'b0;
      if (update_edge == 0 && acc !== acc_before) update_edge = sys_edge;
      if (retick != 0 && sys_edge == close_edge + retick) begin
        check({label, ": overrun before the second tick"}, overrun, overrun_model);
        tick = 1'b1;
        overrun_model = 1'b1;
      end
      if (retick != 0 && sys_edge == close_edge + retick + 3) tick = 1'b0;
    end
    check({label, ": acc after the burst"}, acc, acc_model[75:0]);
    if (acc_model[75:0] != acc_before) begin
      $display("%s: acc updated at closing edge + %0d", label, update_edge - close_edge);
      what = $sformatf("%s: burst length in cycles (%0d)", label, update_edge - close_edge);
      check(what, update_edge - close_edge <= 64 && update_edge > close_edge, 1);
    end
    check({label, ": count held after the burst"}, count, count_model);
    check({label, ": overrun"}, overrun, overrun_model);
    check({label, ": coarse_out held through the burst"}, coarse_out, coarse_model);
  endtask

  task automatic interval(input string label, input int half, input int cycles);
    cco_half = half;
    wait_sys(cycles);
    close_interval(label);
  endtask

  // exact edge count between two ticks
  task automatic drive_edges(input int edges);
    cco_half = 0;
    @(negedge clk_sys);
    #1;
    for (int i = 0; i < edges; i++) begin
      clk_cco = 1'b1;
      #5 clk_cco = 1'b0;
      #5;
    end
    @(negedge clk_sys);
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/logic/directed_tb.vcd");
      $dumpvars(0, directed_tb);
    end

    // n = 1, 2, 4 at the top coarse setting
    #10;
    for (int i = 0; i < 4; i++) begin
      nsel = nsel_cases[i];
      coarse = 2'd3;
      reset_dut();
      interval($sformatf("nsel %0d, opening", nsel), 500, 5);
      interval($sformatf("nsel %0d, first", nsel), 500, 90);
      interval($sformatf("nsel %0d, second", nsel), 733, 120);
    end

    // coarse settings with a mid count and the fastest count
    for (int c = 0; c < 4; c++) begin
      coarse = c[1:0];
      nsel = 2'd3;
      reset_dut();
      interval($sformatf("coarse %0d, opening", c), 500, 5);
      interval($sformatf("coarse %0d, mid count", c), 40, 80);
      interval($sformatf("coarse %0d, fastest count", c), 12, 60);
      check($sformatf("coarse %0d, saturated sticky", c), saturated, 1);
      interval($sformatf("coarse %0d, after saturation", c), 300, 80);
    end

    // settings changed half a cycle before and after the closing edge
    nsel = 2'd3;
    coarse = 2'd3;
    reset_dut();
    interval("settings, opening", 500, 5);
    cco_half = 40;
    wait_sys(80);
    close_interval("settings, changed before the tick", 0, 2, 1);
    cco_half = 40;
    wait_sys(80);
    close_interval("settings, changed after the tick", 0, -1, -1, 1, 2);
    interval("settings, held over the change", 40, 80);
    interval("settings, new setting", 40, 80);
    cco_half = 40;
    wait_sys(80);
    close_interval("settings, coarse only before the tick", 0, -1, 3);
    interval("settings, top coarse", 40, 80);

    // stopped cco gives a zero step
    nsel = 2'd2;
    coarse = 2'd3;
    reset_dut();
    interval("stopped, opening", 500, 5);
    idle_half = 0;
    interval("stopped, running", 500, 70);
    interval("stopped, zero count", 0, 70);
    idle_half = 500;

    // exactly 65535 and 65536 edges
    nsel = 2'd1;
    reset_dut();
    interval("count limit, opening", 500, 5);
    idle_half = 0;
    interval("count limit, stopped", 0, 5);
    drive_edges(65535);
    close_interval("count limit, 65535 edges");
    check("count limit, no saturation at 65535", saturated, 0);
    drive_edges(65536);
    close_interval("count limit, 65536 edges");
    check("count limit, saturation at 65536", saturated, 1);
    idle_half = 500;

    // accumulator saturation
    // acc is preloaded near full because about 4096 full-scale bursts would
    // be needed from zero.
    nsel = 2'd3;
    coarse = 2'd3;
    reset_dut();
    interval("acc full, opening", 500, 5);
    force dut.acc = FULL - 76'h8000_0000_0000_0000;
    #1 release dut.acc;
    acc_model = {1'b0, FULL - 76'h8000_0000_0000_0000};
    interval("acc full, below", 300, 70);
    interval("acc full, crossing", 12, 60);
    check("acc full, saturated word", acc, FULL);
    interval("acc full, held", 12, 60);
    check("acc full, no wrap", acc, FULL);

    // tick during a burst
    // The second tick is ignored and takes no sample, so the next accepted
    // tick closes an interval that started at the last accepted one.
    nsel = 2'd3;
    coarse = 2'd3;
    reset_dut();
    interval("overrun, opening", 500, 5);
    cco_half = 47;
    wait_sys(70);
    close_interval("overrun, tick in the burst", 20);
    check("overrun, flag set", overrun, 1);
    interval("overrun, merged interval", 61, 70);
    check("overrun, flag sticky", overrun, 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "directed test failed");
    $finish(0);
  end

endmodule
