`timescale 1ns / 1ps

module liarra_logic (
  input  logic        clk_cco,
  input  logic        clk_sys,
  input  logic        tick,
  input  logic        rst_n,
  input  logic [1:0]  nsel,
  input  logic [1:0]  coarse,
  output logic [1:0]  coarse_out,
  output logic [75:0] acc,
  output logic [15:0] count,
  output logic        saturated,
  output logic        overrun
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] FIRST = 2'd1;
  localparam logic [1:0] SECOND = 2'd2;
  localparam logic [1:0] ADD = 2'd3;

  // reset release, one synchroniser per domain
  logic [1:0] rst_cco_sync, rst_sys_sync;
  logic       rst_cco_n, rst_sys_n;

  always_ff @(posedge clk_cco or negedge rst_n)
    if (!rst_n) rst_cco_sync <= 2'b00;
    else        rst_cco_sync <= {rst_cco_sync[0], 1'b1};

  always_ff @(posedge clk_sys or negedge rst_n)
    if (!rst_n) rst_sys_sync <= 2'b00;
    else        rst_sys_sync <= {rst_sys_sync[0], 1'b1};

  assign rst_cco_n = rst_cco_sync[1];
  assign rst_sys_n = rst_sys_sync[1];

  // free-running gray counter
  logic [17:0] gray;
  logic [17:0] gray_binary, count_up;

  assign count_up = gray_binary + 18'd1;

  always_ff @(posedge clk_cco or negedge rst_cco_n)
    if (!rst_cco_n) gray <= '0;
    else            gray <= count_up ^ (count_up >> 1);

  // crossing into clk_sys
  logic [17:0] gray_meta, gray_sync;
  logic [2:0]  tick_sync;

  always_ff @(posedge clk_sys or negedge rst_sys_n)
    if (!rst_sys_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      tick_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      tick_sync <= {tick_sync[1:0], tick};
    end

  // interval
  // The sample taken at edge E was captured by gray_meta at the clk_sys edge
  // two cycles before E, so count covers CCO edges in (E_prev - 2T, E - 2T].
  logic        tick_edge;
  logic [17:0] sample, difference;
  logic        over_range;
  logic [15:0] count_next;
  logic [15:0] scaled;

  for (genvar i = 0; i < 18; i++) begin : to_binary
    assign gray_binary[i] = ^gray[17:i];
    assign sample[i]      = ^gray_sync[17:i];
  end

  assign tick_edge  = tick_sync[1] & ~tick_sync[2];
  assign over_range = |difference[17:16];
  assign count_next = over_range ? 16'hffff : difference[15:0];
  assign scaled     = count_next >> (2'd3 - coarse_out);

  // serial power, square then square again
  logic [1:0]  state;
  logic [1:0]  squarings;
  logic [4:0]  bits;
  logic [31:0] multiplicand;
  logic [63:0] product;
  logic [32:0] partial;
  logic [31:0] square;
  logic [63:0] step;
  logic [76:0] total;
  logic [17:0] baseline;
  logic        opened;
  logic        discard;
  logic [1:0]  nsel_run;
  logic [1:0]  coarse_held;

  // the ladder sees the COARSE pin until the first tick, reset included, so
  // a reset never steps the ladder away from the setting it has settled at
  assign coarse_out = opened ? coarse_held : coarse;

  assign difference = sample - baseline;
  assign partial    = {1'b0, product[63:32]} + (product[0] ? {1'b0, multiplicand} : 33'd0);
  assign square     = {partial[16:0], product[31:17]};
  assign total      = {1'b0, acc} + {13'd0, step};

  assign step = squarings == 2'd2 ? product :
                squarings == 2'd1 ? {32'd0, product[47:16]} : {32'd0, multiplicand};

  always_ff @(posedge clk_sys or negedge rst_sys_n)
    if (!rst_sys_n) begin
      state        <= IDLE;
      squarings    <= '0;
      bits         <= '0;
      multiplicand <= '0;
      product      <= '0;
      baseline     <= '0;
      opened       <= 1'b0;
      discard      <= 1'b0;
      nsel_run     <= '0;
      coarse_held  <= '0;
      count        <= '0;
      acc          <= '0;
      saturated    <= 1'b0;
      overrun      <= 1'b0;
    end else begin
      // a tick during a burst sets overrun and takes no sample
      if (tick_edge && state != IDLE)
        overrun <= 1'b1;

      case (state)
        IDLE: begin
          // A tick sets n and the ladder's coarse setting for the interval
          // it opens, while the closed count is shifted and raised with the
          // setting it ran with.
          if (tick_edge || !opened) begin
            nsel_run    <= nsel;
            coarse_held <= coarse;
          end

          // The divider's output node takes tens of milliseconds to settle
          // when cold, so the interval opened after reset or at a new coarse
          // setting is counted but never accumulated.
          if (tick_edge) begin
            baseline <= sample;
            opened   <= 1'b1;
            discard  <= !opened || coarse != coarse_held;
            if (opened)
              count <= count_next;
            if (opened && !discard) begin
              saturated    <= saturated | over_range;
              multiplicand <= {16'd0, scaled};
              product      <= {48'd0, scaled};
              bits         <= 5'd15;
              case (nsel_run)
                2'd2: begin squarings <= 2'd1; state <= FIRST; end
                2'd3: begin squarings <= 2'd2; state <= FIRST; end
                default: begin squarings <= 2'd0; state <= ADD; end
              endcase
            end
          end
        end

        FIRST, SECOND: begin
          product <= {partial, product[31:1]};
          bits    <= bits - 5'd1;
          if (bits == 5'd0) begin
            if (state == FIRST && squarings == 2'd2) begin
              multiplicand <= square;
              product      <= {32'd0, square};
              bits         <= 5'd31;
              state        <= SECOND;
            end else begin
              state <= ADD;
            end
          end
        end

        ADD: begin
          acc   <= total[76] ? {76{1'b1}} : total[75:0];
          state <= IDLE;
        end
      endcase
    end

endmodule
