// Real-number model of the Darvox modulator loop, one sample a clock.
`timescale 1ns / 1ns

module darvox_model #(
  parameter longint SEED_DITHER = 64'h5EED_D17E_0000_0001,
  parameter longint SEED_NOISE = 64'h5EED_2015_E000_0002,
  parameter longint SEED_UNITS = 64'h5EED_0DAC_0000_0003
) (
  input  logic       clk,
  input  logic       pd,
  input  real        u,             // input, full scale
  input  real        a1,            // feedforward weight of x1
  input  real        a2,            // feedforward weight of x2
  input  real        k1,            // Cs / Ci1
  input  real        k2,            // C2s / C2i
  input  real        dither_steps,  // uniform dither, quantiser steps peak to peak
  input  real        noise_rms,     // input-referred noise a sample, full scale
  input  real        unit_sigma,    // DAC unit mismatch, relative
  output logic [1:0] dout,
  output logic       ready,
  output real        x1,
  output real        x2,
  output real        y
);

  localparam real STEP = 2.0 / 3.0;

  logic [2:0] therm;
  logic [2:0] sel;
  logic       rsti;
  real        unit [3];
  real        v;
  longint     state_dither = SEED_DITHER;
  longint     state_noise = SEED_NOISE;
  longint     state_units = SEED_UNITS;

  // RANDOM NUMBERS
  function automatic real uniform(ref longint state);
    state = state ^ (state << 13);
    state = state ^ (state >>> 7);
    state = state ^ (state << 17);
    return (real'(state[52:1]) + 0.5) / 4503599627370496.0;
  endfunction

  function automatic real gauss(ref longint state);
    real first = uniform(state);
    real second = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // DAC UNITS
  // Drawn once, when power-down is released.
  always @(negedge pd) begin
    for (int index = 0; index < 3; index++) unit[index] = 1.0 + unit_sigma * gauss(state_units);
    x1 = 0.0;
    x2 = 0.0;
  end

  // QUANTISER
  always_comb begin
    therm[0] = y > -STEP;
    therm[1] = y > 0.0;
    therm[2] = y > STEP;
  end

  // LOGIC
  darvox_logic logic_block (
    .clk(clk), .pd(pd), .therm(therm), .sel(sel), .rsti(rsti), .dout(dout), .ready(ready)
  );

  // LOOP
  // The strobe falls before the rising clock edge, so y is taken from the held states, and the
  // DAC level of this clock follows SEL before the edge moves the pointer.
  always @(negedge clk) begin
    y = u + a1 * x1 + a2 * x2 + dither_steps * STEP * (uniform(state_dither) - 0.5);
  end

  always @(posedge clk) begin
    v = 0.0;
    for (int index = 0; index < 3; index++) v += (sel[index] ? unit[index] : -unit[index]) / 3.0;
    if (rsti) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x2 = x2 + k2 * x1;
      x1 = x1 + k1 * (u + noise_rms * gauss(state_noise) - v);
    end
  end

endmodule
