// Drives the loop model with a coherent sine and writes one output code a line.
`timescale 1ns / 1ns

module model_record;

  localparam int POINTS = 65536;
  localparam int SETTLE = 2048;

  real    amplitude_dbfs = -2.0;
  int     tone_bin = 81;
  real    a1 = 1.7;
  real    a2 = 0.8;
  real    noise_rms = 0.0;
  real    unit_sigma = 0.0;
  real    dither_steps = 0.05;
  string  path = "codes.txt";

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  real        u = 0.0;
  logic [1:0] dout;
  logic       ready;
  real        x1, x2, y;
  real        x1_peak = 0.0, x2_peak = 0.0, y_peak = 0.0;
  int         file;

  darvox_model loop_model (
    .clk(clk), .pd(pd), .u(u), .a1(a1), .a2(a2), .k1(1.0), .k2(1.0),
    .dither_steps(dither_steps), .noise_rms(noise_rms), .unit_sigma(unit_sigma),
    .dout(dout), .ready(ready), .x1(x1), .x2(x2), .y(y)
  );

  function automatic real peak(real held, real value);
    return (value > held) ? value : ((-value > held) ? -value : held);
  endfunction

  always #5 clk = ~clk;

  initial begin
    void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("a2=%f", a2));
    void'($value$plusargs("noise_rms=%f", noise_rms));
    void'($value$plusargs("unit_sigma=%f", unit_sigma));
    void'($value$plusargs("dither_steps=%f", dither_steps));
    void'($value$plusargs("record=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    #12 pd = 1'b0;
    wait (ready);

    // RECORD
    // Each code is written one clock after its input sample is applied.
    for (int index = 0; index <= SETTLE + POINTS; index++) begin
      @(posedge clk);
      #1;
      if (index > SETTLE) begin
        $fwrite(file, "%0d\n", dout);
        x1_peak = peak(x1_peak, x1);
        x2_peak = peak(x2_peak, x2);
        y_peak = peak(y_peak, y);
      end
      u = $pow(10.0, amplitude_dbfs / 20.0) * $sin(6.283185307179586 * tone_bin * (index - SETTLE) / POINTS);
    end
    $fclose(file);
    $display("x1_peak_fs = %f", x1_peak);
    $display("x2_peak_fs = %f", x2_peak);
    $display("y_peak_fs = %f", y_peak);
    $finish;
  end

endmodule
