`timescale 1ns / 1ps

// Rate of the model at every fine code and the fit temperatures, at 1.2 V
// and at the supply given as +vdd, on the top coarse setting.
module liarra_model_rates_tb;

  localparam int PERIODS = 20;

  real        temp_c;
  real        vdd;
  logic [1:0] coarse;
  logic [3:0] fine;
  logic       en;
  logic       clkout;

  real        corner_vdd;
  real        supplies[2];
  real        temps[4];
  real        frequency;
  realtime    first;

  liarra_model model (
    .temp_c (temp_c),
    .vdd    (vdd),
    .coarse (coarse),
    .fine   (fine),
    .en     (en),
    .clkout (clkout)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", corner_vdd)) begin
      $display("error: no +vdd");
      $finish;
    end
    supplies = '{1.2, corner_vdd};
    temps = '{-40.0, 0.0, 27.0, 85.0};
    coarse = 2'd3;
    en = 1'b1;

    foreach (supplies[s]) begin
      for (int t = 0; t < 4; t++) begin
        for (int code = 0; code < 16; code++) begin
          vdd = supplies[s];
          temp_c = temps[t];
          fine = code;

          // the edge after a change is partial
          repeat (2) @(posedge clkout);
          first = $realtime;
          repeat (PERIODS) @(posedge clkout);
          frequency = PERIODS / (($realtime - first) * 1e-9);
          $display("rate %g %g %0d %.9e", vdd, temp_c, code, frequency);
        end
      end
    end
    $display("rates done");
    $finish;
  end

endmodule
