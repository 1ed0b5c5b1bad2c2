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
  real    ron_p [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real    ron_n [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real    cs = 4.5e-12;
  real    noise_rms = 0.0;
  real    unit_sigma = 0.0;
  real    dither_steps = 0.05;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  real        u = 0.0;
  real        u_slope = 0.0;
  logic [1:0] dout;
  logic       ready;
  real        x1, x2, y;
  real        x1_peak = 0.0, x2_peak = 0.0, y_peak = 0.0;
  real        amplitude;
  real        code_sum = 0.0;
  int         file;

  darvox_model loop_model (
    .clk(clk), .pd(pd), .u(u), .u_slope(u_slope), .a1(a1), .a2(a2), .k1(k1), .k2(k2),
    .gain1(gain1), .gain2(gain2), .settle1(settle1), .offset(offset), .ron_p(ron_p), .ron_n(ron_n),
    .cs(cs),
    .dither_steps(dither_steps), .noise_rms(noise_rms), .unit_sigma(unit_sigma),
    .dout(dout), .ready(ready), .x1(x1), .x2(x2), .y(y)
  );

  function automatic real peak(real held, real value);
    return (value > held) ? value : ((-value > held) ? -value : held);
  endfunction

  always #5 clk = ~clk;

  initial begin
    void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("dc_fs=%f", dc_fs));
    void'($value$plusargs("dc_clocks=%d", dc_clocks));
    void'($value$plusargs("record=%s", path));
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("a2=%f", a2));
    void'($value$plusargs("k1=%f", k1));
    void'($value$plusargs("k2=%f", k2));
    for (int index = 0; index < 3; index++) begin
      void'($value$plusargs($sformatf("gain1_%0d=%%f", index), gain1[index]));
      void'($value$plusargs($sformatf("gain2_%0d=%%f", index), gain2[index]));
      void'($value$plusargs($sformatf("offset%0d=%%f", index), offset[index]));
    end
    void'($value$plusargs("settle1=%f", settle1));
    for (int index = 0; index < 5; index++) begin
      void'($value$plusargs($sformatf("ronp%0d=%%f", index), ron_p[index]));
      void'($value$plusargs($sformatf("ronn%0d=%%f", index), ron_n[index]));
    end
    void'($value$plusargs("cs=%f", cs));
    void'($value$plusargs("noise_rms=%f", noise_rms));
    void'($value$plusargs("unit_sigma=%f", unit_sigma));
    void'($value$plusargs("dither_steps=%f", dither_steps));

    // FROM POWER-DOWN TO READY
    #12 pd = 1'b0;
    wait (ready);

    if (dc_clocks > 0) begin

      // DC RUN
      // The first code counted is the one registered a clock after READY, as in the loop bench.
      u = dc_fs;
      @(posedge clk);
      for (int index = 0; index < dc_clocks; index++) begin
        @(posedge clk);
        #1;
        code_sum += (2.0 * dout - 3.0) / 3.0;
        x1_peak = peak(x1_peak, x1);
        x2_peak = peak(x2_peak, x2);
        y_peak = peak(y_peak, y);
      end
      $display("mean_fs = %.9f", code_sum / dc_clocks);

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
