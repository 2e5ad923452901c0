`timescale 1ns / 1ps

// One 40 ms interval of the gate-level logic at n = 4, COARSE = 3, with the
// CCO at the rate of the analog deck, dumped for the supply-current testbench.
module idd_activity;
  localparam real SYS_HALF_NS = 1e9 / 32768.0 / 2.0;
  localparam int INTERVAL_CYCLES = 1311;

  // the dump starts well before the second tick and ends as long before the third
  localparam int FIRST_TICK = 6;
  localparam int LEAD_CYCLES = 100;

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
  wire saturated, overrun, coarse_out1, coarse_out0;
  logic [75:0] acc_before;
  logic [15:0] count_before;

  liarra_logic_cells logic_cells (
    .clk_cco, .clk_sys, .tick, .rst_n,
    .nsel1(1'b1), .nsel0(1'b1), .coarse1(1'b1), .coarse0(1'b1),
    .acc75(acc[75]), .acc74(acc[74]), .acc73(acc[73]), .acc72(acc[72]),
    .acc71(acc[71]), .acc70(acc[70]), .acc69(acc[69]), .acc68(acc[68]),
    .acc67(acc[67]), .acc66(acc[66]), .acc65(acc[65]), .acc64(acc[64]),
    .acc63(acc[63]), .acc62(acc[62]), .acc61(acc[61]), .acc60(acc[60]),
    .acc59(acc[59]), .acc58(acc[58]), .acc57(acc[57]), .acc56(acc[56]),
    .acc55(acc[55]), .acc54(acc[54]), .acc53(acc[53]), .acc52(acc[52]),
    .acc51(acc[51]), .acc50(acc[50]), .acc49(acc[49]), .acc48(acc[48]),
    .acc47(acc[47]), .acc46(acc[46]), .acc45(acc[45]), .acc44(acc[44]),
    .acc43(acc[43]), .acc42(acc[42]), .acc41(acc[41]), .acc40(acc[40]),
    .acc39(acc[39]), .acc38(acc[38]), .acc37(acc[37]), .acc36(acc[36]),
    .acc35(acc[35]), .acc34(acc[34]), .acc33(acc[33]), .acc32(acc[32]),
    .acc31(acc[31]), .acc30(acc[30]), .acc29(acc[29]), .acc28(acc[28]),
    .acc27(acc[27]), .acc26(acc[26]), .acc25(acc[25]), .acc24(acc[24]),
    .acc23(acc[23]), .acc22(acc[22]), .acc21(acc[21]), .acc20(acc[20]),
    .acc19(acc[19]), .acc18(acc[18]), .acc17(acc[17]), .acc16(acc[16]),
    .acc15(acc[15]), .acc14(acc[14]), .acc13(acc[13]), .acc12(acc[12]),
    .acc11(acc[11]), .acc10(acc[10]), .acc9(acc[9]), .acc8(acc[8]),
    .acc7(acc[7]), .acc6(acc[6]), .acc5(acc[5]), .acc4(acc[4]),
    .acc3(acc[3]), .acc2(acc[2]), .acc1(acc[1]), .acc0(acc[0]),
    .count15(count[15]), .count14(count[14]), .count13(count[13]), .count12(count[12]),
    .count11(count[11]), .count10(count[10]), .count9(count[9]), .count8(count[8]),
    .count7(count[7]), .count6(count[6]), .count5(count[5]), .count4(count[4]),
    .count3(count[3]), .count2(count[2]), .count1(count[1]), .count0(count[0]),
    .saturated, .overrun, .coarse_out1, .coarse_out0,
    .VDD(), .VSS()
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
    if (cycle >= FIRST_TICK && (cycle - FIRST_TICK) % INTERVAL_CYCLES == 0)
      tick <= #(SYS_HALF_NS) 1'b1;
    else
      tick <= #(SYS_HALF_NS) 1'b0;
  end

  // both ends lie a quarter cycle after a rising edge, so the window holds
  // exactly INTERVAL_CYCLES of each clk_sys edge
  always @(posedge clk_sys) begin
    #(SYS_HALF_NS / 2);
    if (cycle == FIRST_TICK + INTERVAL_CYCLES - LEAD_CYCLES) begin
      $dumpfile(dump);
      $dumpvars(1, logic_cells);
      dumping = 1;
      $display("dump_from_ns = %.3f", $realtime);
    end
    if (cycle == FIRST_TICK + 2 * INTERVAL_CYCLES - LEAD_CYCLES) begin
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
