// Self-checking testbench of the Darvox logic against a reference model.
`timescale 1ns / 1ps

module dwa_tb;

  localparam real PERIOD = 162.76;
  localparam int  CYCLES = 4000;
  localparam int  SEED_THERM = 20261;  // named seed of the code sequence

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [2:0] therm = 3'b000;
  logic [2:0] sel;
  logic       chop;
  logic       rsti;
  logic [1:0] dout;
  logic       ready;

  int failures = 0;
  int seed = SEED_THERM;
  int model_pointer = 0;
  int model_level;
  logic was_ready;
  int edges_since_release = 0;
  int ready_edge = -1;
  logic model_chop = 1'b0;
  realtime last_rise = 0.0;
  int chop_edges = 0;  // rising edges after a release at which CHOP was checked

  darvox_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic int popcount(input logic [2:0] code);
    return int'(code[0]) + int'(code[1]) + int'(code[2]);
  endfunction

  function automatic logic [2:0] expected_sel(input int pointer, input int level);
    logic [2:0] units = '0;
    for (int unit = 0; unit < 3; unit++)
      units[unit] = ((unit - pointer + 3) % 3) < level;
    return units;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 10) $display("FAIL at %0t: %s", $time, what);
  endtask

  // REFERENCE MODEL AND OUTPUT CHECKS AT EACH EDGE
  always @(posedge clk) begin
    last_rise = $realtime;
    if (!pd) begin
      model_level = popcount(therm);
      was_ready = ready;
      #1;
      edges_since_release++;
      if (dout !== model_level[1:0]) fail($sformatf("dout %0d, expected %0d", dout, model_level));
      if (ready_edge < 0 && ready === 1'b1) begin
        ready_edge = edges_since_release;
        if (chop !== 1'b0) fail($sformatf("chop %b at the READY edge, expected 0", chop));
      end
      if (was_ready === 1'b1) model_pointer = (model_pointer + model_level) % 3;
      else model_pointer = 0;
      // CHOP flips once at every rising edge after the release, starting from 0.
      model_chop = !model_chop;
      chop_edges++;
      if (chop !== model_chop) fail($sformatf("chop %b at edge %0d after release, expected %b", chop, edges_since_release, model_chop));
    end else begin
      #1;
      if (chop !== 1'b0) fail($sformatf("chop %b while pd is high", chop));
    end
  end

  // CHOP changes only at the start of PH1, just after a rising edge, or falls with pd.
  always @(chop) begin
    if (pd === 1'b1) begin
      if (chop !== 1'b0) fail($sformatf("chop went to %b while pd is high", chop));
    end else if ($realtime - last_rise > 1.0) begin
      fail($sformatf("chop changed to %b %0.2f ns after the rising edge", chop, $realtime - last_rise));
    end
  end

  always @(negedge clk) begin
    if (rsti !== !ready) fail("rsti is not the complement of ready");
    if (pd === 1'b1 && chop !== 1'b0) fail($sformatf("chop %b while pd is high", chop));
    if (pd === 1'b0 && edges_since_release > 0 && chop !== model_chop)
      fail($sformatf("chop %b in PH2, expected %b", chop, model_chop));
    if (!pd && sel !== expected_sel(model_pointer, popcount(therm)))
      fail($sformatf("sel %b, expected %b (pointer %0d, therm %b)", sel, expected_sel(model_pointer, popcount(therm)), model_pointer, therm));
  end

  // STIMULUS
  task automatic release_and_run(input int clocks);
    @(negedge clk);
    #13 pd = 1'b0;
    edges_since_release = 0;
    ready_edge = -1;
    model_pointer = 0;
    model_chop = 1'b0;
    if (chop !== 1'b0) fail($sformatf("chop %b at the release, expected 0", chop));
    repeat (clocks) begin
      @(negedge clk);
      #5 therm = 3'($urandom(seed) % 8);
      seed = seed + 1;
      #5;
    end
    if (ready_edge != 28) fail($sformatf("READY rose at edge %0d after release, expected 28", ready_edge));
  endtask

  initial begin
    #(3 * PERIOD);
    release_and_run(CYCLES / 2);

    // Power-down in the middle of a run clears everything at once.
    #(PERIOD / 5) pd = 1'b1;
    #1;
    if (ready !== 1'b0 || rsti !== 1'b1 || dout !== 2'd0 || chop !== 1'b0)
      fail("power-down did not reset the outputs");
    #(4 * PERIOD);
    release_and_run(CYCLES / 2);

    if (chop_edges != CYCLES) fail($sformatf("chop checked at %0d edges, expected %0d", chop_edges, CYCLES));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
