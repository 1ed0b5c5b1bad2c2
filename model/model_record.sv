// Drives the loop model with a coherent sine or a DC input and writes what it measured.
`timescale 1ns / 1ns

module model_record;

  localparam int SETTLE = 2048;
  localparam real TWO_PI = 6.283185307179586;
  localparam real CLOCK_HZ = 6.144e6;

  // CONDITIONS
  real    amplitude_dbfs = -2.0;
  int     tone_bin = 81;
  int     points = 65536;
  real    dc_fs = 0.0;
  int     dc_clocks = 0;            // a DC run when set: the mean code over this many clocks
  string  path = "codes.txt";

  // LOOP PARAMETERS
  real    a1 = 1.7;
  real    a2 = 0.8;
  real    k1 = 1.0;
  real    k2 = 1.0;
  real    gain1 [3] = '{1e9, 1e9, 1e9};
  real    gain2 [3] = '{1e9, 1e9, 1e9};
  real    settle1 = 0.0;
  real    offset [3] = '{0.0, 0.0, 0.0};
  real    offset_sigma = 0.0;
  real    ron_p [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real    ron_n [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real    cs = 4.5e-12;
  real    noise_rms = 0.0;
  real    ota1_offset = 0.0;
  real    flicker_k = 0.0;
  real    unit_sigma = 0.0;
  real    dac_level = 1.0;
  real    x1_start = 0.0;
  real    x2_start = 0.0;
  real    dither_steps = 0.05;
  longint seed_units = 64'h5EED_0DAC_0000_0003;
  longint seed_comparators = 64'h5EED_C0FF_0000_0005;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  real        u = 0.0;
  real        u_slope = 0.0;
  logic [1:0] dout;
  logic       ready;
  real        x1, x2, y;
  real        flicker, ota1_error;
  real        x1_peak = 0.0, x2_peak = 0.0, y_peak = 0.0;
  real        amplitude;
  real        code_sum = 0.0;
  int         file;
  int         flicker_file = 0;
  string      flicker_path;

  darvox_model loop_model (
    .clk(clk), .pd(pd), .u(u), .u_slope(u_slope), .a1(a1), .a2(a2), .k1(k1), .k2(k2),
    .gain1(gain1), .gain2(gain2), .settle1(settle1), .offset(offset), .offset_sigma(offset_sigma),
    .ron_p(ron_p), .ron_n(ron_n), .cs(cs), .dither_steps(dither_steps), .noise_rms(noise_rms),
    .ota1_offset(ota1_offset), .flicker_k(flicker_k), .unit_sigma(unit_sigma),
    .dac_level(dac_level), .x1_start(x1_start), .x2_start(x2_start),
    .seed_units(seed_units), .seed_comparators(seed_comparators),
    .dout(dout), .ready(ready), .x1(x1), .x2(x2), .y(y), .flicker(flicker), .ota1_error(ota1_error)
  );

  function automatic real peak(real held, real value);
    return (value > held) ? value : ((-value > held) ? -value : held);
  endfunction

  // PLUSARGS
  // Each value is returned, never passed by reference, and kept unless its plusarg is given,
  // because the simulator (version 5.046) writes zero into an array element whose plusarg is
  // absent, and garbles a reference to one.
  function automatic real take(string name, real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) return given;
    return value;
  endfunction

  function automatic longint take_seed(string name, longint value);
    longint given;
    if ($value$plusargs({name, "=%h"}, given)) return given;
    return value;
  endfunction

  always #5 clk = ~clk;

  initial begin
    amplitude_dbfs = take("amplitude_dbfs", amplitude_dbfs);
    void'($value$plusargs("points=%d", points));
    dc_fs = take("dc_fs", dc_fs);
    void'($value$plusargs("dc_clocks=%d", dc_clocks));
    void'($value$plusargs("record=%s", path));
    a1 = take("a1", a1);
    a2 = take("a2", a2);
    k1 = take("k1", k1);
    k2 = take("k2", k2);
    for (int index = 0; index < 3; index++) begin
      gain1[index] = take($sformatf("gain1_%0d", index), gain1[index]);
      gain2[index] = take($sformatf("gain2_%0d", index), gain2[index]);
      offset[index] = take($sformatf("offset%0d", index), offset[index]);
    end
    offset_sigma = take("offset_sigma", offset_sigma);
    settle1 = take("settle1", settle1);
    for (int index = 0; index < 5; index++) begin
      ron_p[index] = take($sformatf("ronp%0d", index), ron_p[index]);
      ron_n[index] = take($sformatf("ronn%0d", index), ron_n[index]);
    end
    cs = take("cs", cs);
    noise_rms = take("noise_rms", noise_rms);
    ota1_offset = take("ota1_offset", ota1_offset);
    flicker_k = take("flicker_k", flicker_k);
    unit_sigma = take("unit_sigma", unit_sigma);
    dither_steps = take("dither_steps", dither_steps);
    dac_level = take("dac_level", dac_level);
    x1_start = take("x1_start", x1_start);
    x2_start = take("x2_start", x2_start);
    seed_units = take_seed("seed_units", seed_units);
    seed_comparators = take_seed("seed_comparators", seed_comparators);
    if ($value$plusargs("flicker_record=%s", flicker_path)) begin
      flicker_file = $fopen(flicker_path, "w");
      if (flicker_file == 0) $fatal(1, "cannot write %s", flicker_path);
    end

    // FROM POWER-DOWN TO READY
    #12 pd = 1'b0;
    wait (ready);
    for (int index = 0; index < 3; index++) begin
      $display("comparator_offset%0d_fs = %f", index, loop_model.threshold_offset[index]);
      $display("dac_unit%0d = %f", index, loop_model.unit[index]);
    end

    if (dc_clocks > 0) begin

      // DC RUN
      // READY rises on the edge that releases the reset, so the next edge registers the code of
      // the first strobe after it, which is clock 0 of the loop bench.
      u = dc_fs;
      for (int index = 0; index < dc_clocks; index++) begin
        @(posedge clk);
        #1;
        code_sum += (2.0 * dout - 3.0) / 3.0;
        if (flicker_file != 0) $fwrite(flicker_file, "%.9e %.9e\n", flicker, ota1_error);
        x1_peak = peak(x1_peak, x1);
        x2_peak = peak(x2_peak, x2);
        y_peak = peak(y_peak, y);
      end
      // The state trace of the last counted clock prints in the same step, so the run ends half
      // a clock later to keep that line.
      @(negedge clk);
      $display("mean_fs = %.9f", code_sum / dc_clocks);
      if (flicker_file != 0) $fclose(flicker_file);

    end else begin

      // SINE RECORD
      // Each code is written one clock after its input sample is applied.
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "cannot write %s", path);
      amplitude = $pow(10.0, amplitude_dbfs / 20.0);
      for (int index = 0; index <= SETTLE + points; index++) begin
        @(posedge clk);
        #1;
        if (index > SETTLE) begin
          $fwrite(file, "%0d\n", dout);
          x1_peak = peak(x1_peak, x1);
          x2_peak = peak(x2_peak, x2);
          y_peak = peak(y_peak, y);
        end
        u = amplitude * $sin(TWO_PI * tone_bin * (index - SETTLE) / points);
        u_slope = amplitude * TWO_PI * tone_bin * CLOCK_HZ / points
                  * $cos(TWO_PI * tone_bin * (index - SETTLE) / points);
      end
      $fclose(file);
    end

    $display("x1_peak_fs = %f", x1_peak);
    $display("x2_peak_fs = %f", x2_peak);
    $display("y_peak_fs = %f", y_peak);
    $finish;
  end

endmodule
