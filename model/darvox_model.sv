// Real-number model of the Darvox modulator loop, one sample a clock.
`timescale 1ns / 1ns

module darvox_model #(
  parameter longint SEED_DITHER = 64'h5EED_D17E_0000_0001,
  parameter longint SEED_NOISE = 64'h5EED_2015_E000_0002,
  parameter longint SEED_FLICKER = 64'h5EED_F11C_0000_0004
) (
  input  logic       clk,
  input  logic       pd,
  input  real        u,              // input, full scale
  input  real        u_slope,        // du/dt of the input, full scale a second
  input  real        a1,             // feedforward weight of x1
  input  real        a2,             // feedforward weight of x2
  input  real        k1,             // Cs / Ci1
  input  real        k2,             // C2s / C2i
  input  real        gain1 [3],      // OTA1 gain at 0, 0.5 and 1 FS of output swing
  input  real        gain2 [3],      // OTA2 gain, as gain1
  input  real        settle1,        // share of the int1 step left at the end of PH2
  input  real        offset [3],     // nominal comparator offsets, full scale of y
  input  real        offset_sigma,   // comparator offset mismatch, full scale of y
  input  real        ron_p [5],      // INP switch resistance r0 + r1 w + ... + r4 w^4 at its level w, ohm
  input  real        ron_n [5],      // INN switch resistance, as ron_p
  input  real        cs,             // sampling capacitance a side, farad
  input  real        dither_steps,   // uniform dither, quantiser steps peak to peak
  input  real        noise_rms,      // white input-referred noise a sample, full scale
  input  real        ota1_offset,    // OTA1 input-referred offset, full scale
  input  real        flicker_k,      // OTA1 flicker density times frequency, full scale squared
  input  real        unit_sigma,     // DAC unit mismatch, relative
  input  real        dac_level,      // reference span under the ladder's load over its unloaded span
  input  real        x1_start,       // states that the first clock after the reset integrates from
  input  real        x2_start,
  input  longint     seed_units,     // DAC unit draw
  input  longint     seed_comparators, // comparator offset draw
  output logic [1:0] dout,
  output logic       ready,
  output real        x1,
  output real        x2,
  output real        y,
  output real        flicker,        // OTA1 flicker noise of this clock, unchopped
  output real        ota1_error      // OTA1 offset and flicker as int1 integrates them
);

  localparam real STEP = 2.0 / 3.0;
  localparam real TWO_PI = 6.283185307179586;
  localparam int SOURCES = 22;       // 1/f sources an octave apart, corners fs/4 down to 0.73 Hz

  logic [2:0] therm;
  logic [2:0] sel;
  logic       chop;
  logic       rsti;
  real        unit [3];
  real        threshold_offset [3];
  real        source [SOURCES];
  real        pole [SOURCES];
  real        chop_sign;
  real        v;
  real        u_sampled;
  real        x1_next;
  real        x2_next;
  longint     state_dither;
  longint     state_noise;
  longint     state_flicker;
  longint     state_units;
  longint     state_comparators;

  // RANDOM NUMBERS
  // Each stream starts from its seed through one SplitMix64 step, because xorshift streams from
  // seeds that differ in a few bits stay alike for their first draws.
  function automatic longint scramble(longint seed);
    logic [63:0] z = seed + 64'h9E37_79B9_7F4A_7C15;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(ref longint state);
    state = state ^ (state << 13);
    state = state ^ (state >>> 7);
    state = state ^ (state << 17);
    return (real'(state[52:1]) + 0.5) / 4503599627370496.0;
  endfunction

  function automatic real gauss(ref longint state);
    real first = uniform(state);
    real second = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

  // OTA GAIN AGAINST SWING
  // Quadratic through the three bench points in |x|, held at its 1 FS value beyond.
  function automatic real ota_gain(real points [3], real level);
    real s = (level < 0.0) ? -level : level;
    real g;
    if (s > 1.0) s = 1.0;
    g = points[0] + s * (-3.0 * points[0] + 4.0 * points[1] - points[2])
        + s * s * (2.0 * points[0] - 4.0 * points[1] + 2.0 * points[2]);
    return (g < 1.0) ? 1.0 : g;
  endfunction

  // SC INTEGRATOR WITH FINITE GAIN
  // A delaying integrator of ratio k whose OTA has gain A moves its output to
  // p x + g in, with g = k / (1 + (1 + k) / A) and p = (1 + 1 / A) / (1 + (1 + k) / A).
  function automatic real integrate(real state, real drive, real k, real points [3]);
    real a = ota_gain(points, state + k * drive);
    real d = 1.0 + (1.0 + k) / a;
    return state * (1.0 + 1.0 / a) / d + drive * k / d;
  endfunction

  // SAMPLER TRACKING
  // Each side's switch lags its input by R Cs dv/dt. INP sits at level +u and INN at -u, so the
  // differential error takes the mean of R_P(u) and R_N(-u), and matched sides cancel the odd
  // part of R.
  function automatic real switch_r(real fit [5], real level);
    return fit[0] + level * (fit[1] + level * (fit[2] + level * (fit[3] + level * fit[4])));
  endfunction

  // FLICKER NOISE
  // Each source is white noise through a one-pole lowpass with its corner an octave below the
  // last one. Every source carries K ln 2, the power of one octave of K / f, so the sum has the
  // density K / f between its lowest and highest corners.
  function automatic real flicker_step();
    real sum = 0.0;
    for (int index = 0; index < SOURCES; index++) begin
      source[index] = pole[index] * source[index]
                      + $sqrt(flicker_k * $ln(2.0) * (1.0 - pole[index] * pole[index]))
                      * gauss(state_flicker);
      sum += source[index];
    end
    return sum;
  endfunction

  // DRAWS AT POWER-UP
  // Every stream starts when power-down is released, where the DAC units, the comparator
  // offsets and the flicker sources' starting states are drawn.
  always @(negedge pd) begin
    state_dither = scramble(SEED_DITHER);
    state_noise = scramble(SEED_NOISE);
    state_flicker = scramble(SEED_FLICKER);
    state_units = scramble(seed_units);
    state_comparators = scramble(seed_comparators);
    for (int index = 0; index < 3; index++) begin
      unit[index] = 1.0 + unit_sigma * gauss(state_units);
      threshold_offset[index] = offset[index] + offset_sigma * gauss(state_comparators);
    end
    for (int index = 0; index < SOURCES; index++) begin
      pole[index] = $exp(-TWO_PI / real'(64'd4 << index));  // corner at fs / 2^(index + 2)
      source[index] = $sqrt(flicker_k * $ln(2.0)) * gauss(state_flicker);
    end
    x1 = 0.0;
    x2 = 0.0;
  end

  // QUANTISER
  always_comb begin
    therm[0] = y > -STEP + threshold_offset[0];
    therm[1] = y > threshold_offset[1];
    therm[2] = y > STEP + threshold_offset[2];
  end

  // LOGIC
  darvox_logic logic_block (
    .clk(clk), .pd(pd), .therm(therm), .sel(sel), .chop(chop), .rsti(rsti), .dout(dout),
    .ready(ready)
  );

  // LOOP
  // The strobe falls before the rising clock edge, so y is taken from the held states, and the
  // DAC level of this clock follows SEL before the edge moves the pointer. The summing
  // capacitors take u through their own switches, so only int1 sees the sampler's error.
  // CHOP flips on the rising edge, and int1 retimes it to the fall of PH2, so in the coming PH2
  // int1 still integrates with the state before the one that CHOP holds at the strobe.
  always @(negedge clk) begin
    u_sampled = u - cs * u_slope * 0.5 * (switch_r(ron_p, u) + switch_r(ron_n, -u));
    y = u + a1 * x1 + a2 * x2 + dither_steps * STEP * (uniform(state_dither) - 0.5);
    chop_sign = chop ? 1.0 : -1.0;
  end

  always @(posedge clk) begin
    v = 0.0;
    for (int index = 0; index < 3; index++) v += (sel[index] ? unit[index] : -unit[index]) * dac_level / 3.0;
    flicker = flicker_step();
    ota1_error = chop_sign * (ota1_offset + flicker);
    if (rsti) begin
      x1 = x1_start;
      x2 = x2_start;
    end else begin
      x2_next = integrate(x2, x1, k2, gain2);
      x1_next = integrate(x1, u_sampled + noise_rms * gauss(state_noise) + ota1_error - v, k1, gain1);
      x1 = x1_next - settle1 * (x1_next - x1);
      x2 = x2_next;
    end
  end

  // STATE TRACE
  // With +trace, one line a clock from the first clock that integrates, in the loop bench's
  // order: clock, code, x1 and x2 after the clock's DAC charge, and the y that chose the code.
  bit trace = 1'b0;
  int trace_clock = 0;
  initial trace = $test$plusargs("trace");

  always @(posedge clk) begin
    if (trace && !pd && ready) begin
      #1;
      $display("state %0d %0d %.6f %.6f %.6f %0d", trace_clock, dout, x1, x2, y, chop_sign > 0.0);
      trace_clock++;
    end
  end

endmodule
