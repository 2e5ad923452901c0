`timescale 1ns / 1ps

// Real-number model of the analog chain. The defaults are the model
// testbench's tt block runs at 1.2 V, with the supply terms from its tt run
// at 1.08 V. The testbench compiles with LIARRA_MODEL_FIT and its own
// corner's liarra_model_fit.svh on the include path.
module liarra_model (
  input  real        temp_c,
  input  real        vdd,
  input  logic [1:0] coarse,
  input  logic [3:0] fine,
  input  logic       en,
  output logic       clkout
);

`ifdef LIARRA_MODEL_FIT
  `include "liarra_model_fit.svh"
`else
  // ladder
  localparam real LADDER_DV0_V       = 89.948e-3;
  localparam real LADDER_FINE_STEP   = 1.04;
  localparam real LADDER_COARSE_STEP = 0.1427;
  localparam real LADDER_TC1         = -2.3063e-3;
  localparam real LADDER_TC2         = 1.6175e-6;

  // sensor pair
  localparam real SENSOR_ETA         = 1.2321;
  localparam real SENSOR_ETA_TC1     = 4.936e-4;
  localparam real SENSOR_ETA_TC2     = 2.995e-6;

  // divider
  localparam real DIVIDER_TAIL_A     = 10.083e-9;
  localparam real DIVIDER_GAIN       = 1.7095;
  localparam real DIVIDER_GAIN_TC1   = 2.584e-4;
  localparam real DIVIDER_GAIN_TC2   = 6.854e-6;
  localparam real DIVIDER_GAIN_VDD   = 0.0402;

  // ring oscillator
  localparam real CCO_REFERENCE_A    = 0.48618e-9;
  localparam real CCO_CAP_F          = 18.688e-15;
  localparam real CCO_OFFSET_V       = 0.2529;
  localparam real CCO_EXPONENT       = 0.9977;
  localparam real CCO_CURVATURE      = 0.01743;
  localparam real CCO_TC1            = -1.597e-4;
  localparam real CCO_TC2            = 0.319e-6;
`endif

  localparam real BOLTZMANN_EV = 8.617333262e-5;
  localparam real REFERENCE_C  = 27.0;
  localparam real REFERENCE_V  = 1.2;

  // delta V = V_G2 - V_G1, the ladder current times the tapped rhigh
  function automatic real ladder_dv(real temp, logic [1:0] setting, logic [3:0] code);
    real rise;
    rise = temp - REFERENCE_C;
    return LADDER_DV0_V * (1.0 - LADDER_COARSE_STEP * (3 - setting)) * LADDER_FINE_STEP ** code
           * (1.0 + LADDER_TC1 * rise + LADDER_TC2 * rise * rise);
  endfunction

  // I_D1 / I_D2 = exp(delta V / (eta U_T))
  function automatic real sensor_ratio(real temp, real dv);
    real rise, thermal_v, eta;
    rise = temp - REFERENCE_C;
    thermal_v = BOLTZMANN_EV * (temp + 273.15);
    eta = SENSOR_ETA * (1.0 + SENSOR_ETA_TC1 * rise + SENSOR_ETA_TC2 * rise * rise);
    return $exp(dv / (eta * thermal_v));
  endfunction

  // I_OUT = G I_TAIL I_D2 / I_D1
  function automatic real divider_iout(real temp, real supply, real ratio);
    real rise, gain;
    rise = temp - REFERENCE_C;
    gain = DIVIDER_GAIN * (1.0 + DIVIDER_GAIN_TC1 * rise + DIVIDER_GAIN_TC2 * rise * rise)
           * (1.0 + DIVIDER_GAIN_VDD * (supply - REFERENCE_V));
    return gain * DIVIDER_TAIL_A / ratio;
  endfunction

  // f = I / (C (VDD - V_offset)) for a rail-to-rail ring, with its small
  // departures in current (ln f a parabola in ln I) and temperature
  function automatic real cco_hz(real temp, real supply, real current);
    real rise, log_ratio;
    rise = temp - REFERENCE_C;
    log_ratio = $ln(current / CCO_REFERENCE_A);
    return CCO_REFERENCE_A * $exp((CCO_EXPONENT + CCO_CURVATURE * log_ratio) * log_ratio)
           / (CCO_CAP_F * (supply - CCO_OFFSET_V))
           * (1.0 + CCO_TC1 * rise + CCO_TC2 * rise * rise);
  endfunction

  function automatic real chain_hz(real temp, real supply, logic [1:0] setting, logic [3:0] code);
    real ratio;
    ratio = sensor_ratio(temp, ladder_dv(temp, setting, code));
    return cco_hz(temp, supply, divider_iout(temp, supply, ratio));
  endfunction

  // ring phase, in half periods
  real     phase;
  real     half_periods_per_ns;
  realtime since;
  logic    expired;

  initial begin
    clkout = 1'b0;
    phase  = 0.0;
  end

  // The phase advances at the present rate, and any change of an input
  // re-plans the next edge from the phase reached so far, as the ring does.
  // A reduction xor tests for unknown bits, because Icarus 13 misreads
  // $isunknown of a concatenation.
  always begin
    if (en !== 1'b1) begin
      clkout = (en === 1'b0) ? 1'b0 : 1'bx;
      phase  = 0.0;
      @(en);
    end else if ((^{coarse, fine}) === 1'bx || vdd <= CCO_OFFSET_V) begin
      clkout = 1'bx;
      phase  = 0.0;
      @(coarse, fine, vdd, en);
    end else begin
      half_periods_per_ns = 2e-9 * chain_hz(temp_c, vdd, coarse, fine);
      since   = $realtime;
      expired = 1'b0;
      fork
        begin
          #((1.0 - phase) / half_periods_per_ns);
          expired = 1'b1;
        end
        @(temp_c, vdd, coarse, fine, en);
      join_any
      disable fork;
      phase = phase + ($realtime - since) * half_periods_per_ns;
      if (expired || phase >= 1.0) begin
        clkout = (clkout === 1'b1) ? 1'b0 : 1'b1;
        phase  = 0.0;
      end
    end
  end

endmodule
