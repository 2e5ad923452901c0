`timescale 1ns / 1ps

module logic_tb;

  localparam int HALF_SYS = 15260;
  localparam int INTERVAL_CYCLES = 1311;
  localparam int BURST_CYCLES = 64;
  localparam logic [75:0] FULL = {76{1'b1}};

  logic        clk_cco;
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

  // chain
  real        temp_c = 27.0;
  real        vdd = 1.2;
  logic [3:0] fine = 4'd6;
  logic       chain_en = 1'b0;
  logic       chain_clk;
  logic       bench_clk = 1'b0;
  logic       from_chain = 1'b0;

  assign clk_cco = from_chain ? chain_clk : bench_clk;

  liarra_model chain (
    .temp_c, .vdd, .coarse(coarse_out), .fine, .en(chain_en), .clkout(chain_clk)
  );

  liarra_logic dut (
    .clk_cco, .clk_sys, .tick, .rst_n, .nsel, .coarse, .coarse_out,
    .acc, .count, .saturated, .overrun
  );

  // clocks
  // clk_sys rises on even nanoseconds and the bench's own CCO edges on odd
  // ones, so the reference count never races the synchroniser.
  always #HALF_SYS clk_sys = ~clk_sys;

  int cco_half = 500;
  int idle_half = 500;

  initial begin
    #1;
    forever begin
      wait (cco_half != 0);
      if ($time % 2 == 0) #1;
      bench_clk = 1'b1;
      #cco_half bench_clk = 1'b0;
      #cco_half;
    end
  end

  // reference edge count
  // The Gray counter leaves reset at the second CCO edge after rst_n rises
  // and counts from the third. An edge in the same time step as a clk_sys
  // edge is sampled at the next one, as the logic's non-blocking update
  // does, whichever of the two Icarus runs first.
  longint  counted = 0;
  int      cco_since_release = 0;
  realtime last_counted = -1.0;
  int      sys_edge = 0;
  int      sys_since_release = 0;
  longint  snapshot [256];

  always @(posedge clk_cco or negedge rst_n)
    if (!rst_n) begin
      counted = 0;
      cco_since_release = 0;
    end else begin
      cco_since_release++;
      if (cco_since_release > 2) begin
        counted++;
        last_counted = $realtime;
      end
    end

  always @(posedge clk_sys) begin
    sys_edge++;
    snapshot[sys_edge % 256] = counted - (last_counted == $realtime ? 1 : 0);
  end

  always @(posedge clk_sys or negedge rst_n)
    if (!rst_n) sys_since_release = 0;
    else        sys_since_release++;

  logic [1:0] nsel_order [4] = '{2'd1, 2'd2, 2'd3, 2'd0};
  real        chain_temps [3] = '{-40.0, 27.0, 85.0};

  // reference state
  int          failures = 0;
  int          checks = 0;
  int          counted_intervals = 0;
  int          discarded_intervals = 0;
  int          chain_intervals = 0;
  int          last_tick = 0;
  longint      baseline;
  longint      last_edges;
  logic        opened;
  logic        discard_model;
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

  task automatic check_outputs_cleared(input string label);
    check({label, ": count"}, count, 0);
    check({label, ": acc"}, acc, 0);
    check({label, ": saturated"}, saturated, 0);
    check({label, ": overrun"}, overrun, 0);
    check({label, ": coarse_out follows coarse"}, coarse_out, coarse);
  endtask

  task automatic forget_intervals;
    opened = 1'b0;
    discard_model = 1'b0;
    count_model = '0;
    acc_model = '0;
    saturated_model = 1'b0;
    overrun_model = 1'b0;
  endtask

  task automatic reset_dut(input int released_cycles = 4);
    rst_n = 1'b0;
    tick = 1'b0;
    #1 check_outputs_cleared("as reset is asserted");
    wait_sys(4);
    check_outputs_cleared("during reset");
    rst_n = 1'b1;
    forget_intervals();
    wait_sys(released_cycles);
    check_outputs_cleared("after reset");
    last_tick = sys_edge;
  endtask

  // one tick, checked edge by edge
  // The tick rises mid-cycle and the synchroniser takes it at the next
  // clk_sys edge once it is out of reset (sample_edge). count must change two
  // edges later, at the edge that also reads nsel and coarse for the next
  // interval. A setting given in before or after changes half a cycle ahead
  // of that edge or after it. retick raises a second tick that many cycles
  // after the closing edge, inside the burst.
  task automatic close_interval(input string label, input int retick = 0,
                                input int nsel_before = -1, input int coarse_before = -1,
                                input int nsel_after = -1, input int coarse_after = -1);
    int              sample_edge, close_edge, update_edge;
    longint          edges;
    logic [15:0]     count_before;
    logic [75:0]     acc_before;
    logic [76:0]     acc_expected;
    logic [1:0]      mode, shift;
    logic            discarded;

    @(negedge clk_sys);
    tick = 1'b1;
    last_tick = sys_edge;
    count_before = count;
    acc_before = acc;

    while (sys_since_release < 2) @(negedge clk_sys);
    sample_edge = sys_edge + 1;
    close_edge = sample_edge + 2;
    @(posedge clk_sys);
    if (opened && !from_chain) cco_half = idle_half;

    while (sys_edge < close_edge - 1) @(negedge clk_sys);
    check({label, ": count held before the closing edge"}, count, count_before);
    if (opened)
      check({label, ": coarse_out held before the closing edge"}, coarse_out, coarse_model);
    if (nsel_before >= 0) nsel = nsel_before[1:0];
    if (coarse_before >= 0) coarse = coarse_before[1:0];
    mode = nsel_model;
    shift = coarse_model;
    discarded = discard_model;
    discard_model = !opened || coarse != coarse_model;
    nsel_model = nsel;
    coarse_model = coarse;
    @(negedge clk_sys);
    if (nsel_after >= 0) nsel = nsel_after[1:0];
    if (coarse_after >= 0) coarse = coarse_after[1:0];
    check({label, ": coarse_out after the closing edge"}, coarse_out, coarse_model);

    if (!opened) begin
      opened = 1'b1;
      baseline = snapshot[sample_edge % 256];
      check({label, ": count after the opening tick"}, count, count_before);
      wait_sys(2);
      tick = 1'b0;
      wait_sys(4);
      check({label, ": acc after the opening tick"}, acc, acc_before);
      check({label, ": saturated after the opening tick"}, saturated, saturated_model);
      return;
    end

    edges = snapshot[sample_edge % 256] - baseline;
    baseline = snapshot[sample_edge % 256];
    last_edges = edges;
    count_model = edges >= 65536 ? 16'hffff : edges[15:0];
    if (discarded) begin
      discarded_intervals++;
    end else begin
      counted_intervals++;
      if (edges >= 65536) saturated_model = 1'b1;
      acc_expected = acc_model + step_of(count_model, mode, shift);
      acc_model = acc_expected[76] ? {1'b0, FULL} : acc_expected;
    end

    $display("%s: %0d edges, count %0d, nsel %0d, coarse %0d, %s, acc %0d", label, edges,
             count_model, mode, shift, discarded ? "discarded" : "counted", acc_model[75:0]);
    check({label, ": count at the closing edge"}, count, count_model);
    check({label, ": saturated"}, saturated, saturated_model);

    update_edge = 0;
    while (sys_edge < close_edge + BURST_CYCLES) begin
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
    if (discarded)
      check({label, ": no accumulator update in a discarded interval"}, update_edge, 0);
    else if (acc_model[75:0] != acc_before)
      check($sformatf("%s: burst of %0d cycles within %0d", label, update_edge - close_edge,
                      BURST_CYCLES),
            update_edge > close_edge && update_edge <= close_edge + BURST_CYCLES, 1);
    if (retick != 0)
      check({label, ": second tick inside the burst"}, update_edge > close_edge + retick + 2, 1);
    check({label, ": count held after the burst"}, count, count_model);
    check({label, ": overrun"}, overrun, overrun_model);
    check({label, ": coarse_out held through the burst"}, coarse_out, coarse_model);
  endtask

  task automatic interval(input string label, input int half, input int cycles);
    cco_half = half;
    wait_sys(cycles);
    close_interval(label);
  endtask

  // exact edge count between two ticks, with the bench's clock stopped
  task automatic drive_edges(input int edges);
    cco_half = 0;
    @(negedge clk_sys);
    #1;
    for (int i = 0; i < edges; i++) begin
      clk_cco_pulse();
    end
    @(negedge clk_sys);
  endtask

  task automatic clk_cco_pulse;
    bench_clk = 1'b1;
    #5 bench_clk = 1'b0;
    #5;
  endtask

  task automatic exact_interval(input string label, input int edges, input int retick = 0,
                                input int nsel_before = -1, input int coarse_before = -1);
    drive_edges(edges);
    close_interval(label, retick, nsel_before, coarse_before);
  endtask

  // one product interval of the chain, ticks INTERVAL_CYCLES apart
  task automatic chain_interval(input int nsel_before = -1, input int coarse_before = -1);
    string label;
    label = $sformatf("%0.0f C, coarse %0d, nsel %0d", temp_c, coarse_model, nsel_model);
    while (sys_edge < last_tick + INTERVAL_CYCLES - 1) @(negedge clk_sys);
    close_interval(label, 0, nsel_before, coarse_before);
    chain_intervals++;
    check({label, ": CCO edges from the chain"}, last_edges > 0, 1);
  endtask

  // one CCO edge in the same time step as the clk_sys edge that samples the
  // count, which belongs to the next interval
  task automatic edge_on_sample(input string label, input int edges);
    int target;
    drive_edges(edges);
    fork
      close_interval(label);
      begin
        @(posedge tick);
        target = sys_edge + 1;
        wait (sys_edge == target);
        clk_cco_pulse();
      end
    join
  endtask

  // reset asserted inside a burst, then the whole opening sequence again
  task automatic reset_in_burst(input string label, input int edges, input int cycles_in);
    drive_edges(edges);
    fork
      close_interval({label, ", interrupted"});
      begin
        repeat (4 + cycles_in) @(negedge clk_sys);
        check({label, ": burst running when reset is asserted"}, dut.state != 2'd0, 1);
        reset_dut();
      end
    join_any
    disable fork;
    tick = 1'b0;
    check({label, ": acc stays clear after release"}, acc, 0);
    wait_sys(BURST_CYCLES);
    check({label, ": no burst resumes after release"}, acc, 0);
    check_outputs_cleared({label, ", after the burst window"});
    last_tick = sys_edge;
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("logic_tb.vcd");
      $dumpvars(0, logic_tb);
    end
    forget_intervals();

    // n = 1, 2, 4 and nsel 0 at the top coarse setting
    #10;
    foreach (nsel_order[i]) begin
      nsel = nsel_order[i];
      coarse = 2'd3;
      reset_dut();
      interval($sformatf("nsel %0d, opening", nsel), 500, 5);
      interval($sformatf("nsel %0d, discarded after reset", nsel), 500, 60);
      interval($sformatf("nsel %0d, first", nsel), 500, 90);
      interval($sformatf("nsel %0d, second", nsel), 733, 120);
    end

    // every coarse setting at n = 4, up to the fastest count and past it
    idle_half = 0;
    for (int c = 0; c < 4; c++) begin
      coarse = c[1:0];
      nsel = 2'd3;
      reset_dut();
      interval($sformatf("coarse %0d, opening", c), 0, 5);
      exact_interval($sformatf("coarse %0d, discarded after reset", c), 1000);
      exact_interval($sformatf("coarse %0d, mid count", c), 3001);
      exact_interval($sformatf("coarse %0d, fastest count", c), 65535);
      check($sformatf("coarse %0d, no saturation at 65535 edges", c), saturated, 0);
      exact_interval($sformatf("coarse %0d, 65536 edges", c), 65536);
      check($sformatf("coarse %0d, saturation at 65536 edges", c), saturated, 1);
      exact_interval($sformatf("coarse %0d, after saturation", c), 4321);
      check($sformatf("coarse %0d, saturated sticky", c), saturated, 1);
    end

    // discard rule
    // A discarded interval that runs over range shows 65535 but sets no flag.
    nsel = 2'd2;
    coarse = 2'd3;
    reset_dut();
    interval("discard, opening", 0, 5);
    exact_interval("discard, over range after reset", 70000);
    check("discard, no saturation from a discarded interval", saturated, 0);
    exact_interval("discard, first counted", 2000);
    exact_interval("discard, coarse changed before the tick", 2100, 0, -1, 1);
    exact_interval("discard, at the new coarse", 2200);
    exact_interval("discard, counted at the new coarse", 2300);
    drive_edges(2400);
    close_interval("discard, coarse changed after the tick", 0, -1, -1, -1, 2);
    exact_interval("discard, old coarse held over the change", 2500);
    exact_interval("discard, at the coarse given after the tick", 2600);
    exact_interval("discard, nsel changed before the tick", 2700, 0, 3);
    exact_interval("discard, no discard at a new nsel", 2800);
    drive_edges(2900);
    close_interval("discard, nsel changed after the tick", 0, -1, -1, 1);
    exact_interval("discard, old nsel held over the change", 3000);
    exact_interval("discard, new nsel", 3100);
    drive_edges(1600);
    coarse = 2'd0;
    drive_edges(1600);
    coarse = 2'd2;
    close_interval("discard, coarse changed and restored between ticks");
    drive_edges(3210);
    coarse = 2'd1;
    close_interval("discard, coarse changed a cycle before the tick rises");
    drive_edges(3220);
    nsel = 2'd2;
    close_interval("discard, nsel changed a cycle before the tick rises");
    exact_interval("discard, at coarse 1 and nsel 2", 3230);
    exact_interval("discard, coarse and nsel before the tick", 3300, 0, 3, 3);
    exact_interval("discard, changed again at the discarding tick", 3400, 0, -1, 0);
    exact_interval("discard, second discarded in a row", 3500);
    exact_interval("discard, counted at coarse 0", 30000);

    // CCO edge on the sampling edge
    nsel = 2'd1;
    coarse = 2'd3;
    reset_dut();
    interval("same step, opening", 0, 5);
    exact_interval("same step, discarded", 100);
    edge_on_sample("same step, edge on the sampling edge", 200);
    exact_interval("same step, the edge counted next", 300);

    // tick in the first cycles after reset
    // The tick rises before the clk_sys synchroniser has released, so it is
    // taken at the third clk_sys edge after rst_n rises.
    nsel = 2'd3;
    coarse = 2'd3;
    reset_dut(0);
    close_interval("early tick, opening");
    exact_interval("early tick, discarded", 1234);
    exact_interval("early tick, first counted", 5000);

    // stopped cco gives a zero step
    nsel = 2'd2;
    coarse = 2'd3;
    idle_half = 500;
    reset_dut();
    interval("stopped, opening", 500, 5);
    interval("stopped, discarded", 500, 20);
    idle_half = 0;
    interval("stopped, running", 500, 70);
    interval("stopped, zero count", 0, 70);

    // accumulator saturation
    // acc is preloaded near full because about 4096 full-scale bursts would
    // be needed from zero.
    nsel = 2'd1;
    coarse = 2'd3;
    reset_dut();
    interval("acc full, opening", 0, 5);
    exact_interval("acc full, discarded", 100);
    force dut.acc = FULL - 76'd100;
    #1 release dut.acc;
    acc_model = {1'b0, FULL - 76'd100};
    exact_interval("acc full, step to exactly full", 100);
    check("acc full, full word", acc, FULL);
    check("acc full, saturated flag untouched", saturated, 0);
    exact_interval("acc full, one more count", 1);
    check("acc full, no wrap by one", acc, FULL);
    force dut.acc = FULL - 76'h8000_0000_0000_0000;
    #1 release dut.acc;
    acc_model = {1'b0, FULL - 76'h8000_0000_0000_0000};
    exact_interval("acc full, below", 300, 0, 3);
    exact_interval("acc full, crossing", 65535);
    check("acc full, saturated word", acc, FULL);
    exact_interval("acc full, held", 65535);
    check("acc full, no wrap", acc, FULL);

    // tick during a burst
    // The second tick is ignored and takes no sample, so the next accepted
    // tick closes an interval that started at the last accepted one.
    nsel = 2'd3;
    coarse = 2'd3;
    idle_half = 500;
    reset_dut();
    interval("overrun, opening", 500, 5);
    interval("overrun, discarded", 500, 20);
    cco_half = 47;
    wait_sys(70);
    close_interval("overrun, tick in the burst", 20);
    check("overrun, flag set", overrun, 1);
    interval("overrun, merged interval", 61, 70);
    check("overrun, flag sticky", overrun, 1);
    cco_half = 53;
    wait_sys(70);
    close_interval("overrun, coarse change at the ignored tick", 20, -1, -1, -1, 1);
    interval("overrun, interval after the ignored change", 61, 70);
    coarse = 2'd3;
    interval("overrun, coarse restored before the tick", 500, 70);

    // reset during a burst
    idle_half = 0;
    nsel = 2'd3;
    coarse = 2'd3;
    reset_dut();
    interval("reset in burst, opening", 0, 5);
    exact_interval("reset in burst, discarded", 500);
    reset_in_burst("reset in burst", 40000, 10);
    interval("reset in burst, reopening", 0, 5);
    exact_interval("reset in burst, discarded again", 700);
    exact_interval("reset in burst, counted", 40000);

    // the chain's model, cold first
    // At -40 C the Gray counter leaves reset only two CCO periods after
    // rst_n, about 16 clk_sys cycles, later than the opening tick.
    cco_half = 0;
    temp_c = chain_temps[0];
    from_chain = 1'b1;
    chain_en = 1'b1;
    nsel = 2'd1;
    coarse = 2'd3;
    reset_dut(1);
    close_interval("-40 C, opening");
    foreach (chain_temps[t]) begin
      for (int c = 3; c >= 0; c--) begin
        chain_interval(1, c);
        temp_c = chain_temps[t];
        chain_interval();
        chain_interval(2);
        chain_interval(3);
        chain_interval(0);
      end
    end
    chain_interval();

    $display("counted_intervals = %0d", counted_intervals);
    $display("discarded_intervals = %0d", discarded_intervals);
    $display("chain_intervals = %0d", chain_intervals);
    $display("ended at %0t", $time);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a bench that stalls prints no failures line
  initial begin
    #4_000_000_000;
    $fatal(1, "logic bench stalled at %0t", $time);
  end

endmodule
