// Reset test of the Darvox logic: every flip-flop starts unknown and pd is high from time zero.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 162.76;

  logic       clk;
  logic       pd;
  logic [2:0] therm;
  logic [2:0] sel;
  logic       chop;
  logic       rsti;
  logic [1:0] dout;
  logic       ready;

  int unknown_outputs = 0;
  int samples = 0;

  darvox_logic dut (.*);

  // Icarus 13 returned true from $isunknown on known vectors, so an XOR reduction is used.
  task automatic look;
    samples++;
    if ((^{sel, chop, rsti, dout, ready}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("unknown at %0t: sel %b chop %b rsti %b dout %b ready %b", $time, sel, chop, rsti, dout, ready);
    end
  endtask

  initial begin
    pd = 1'b1;
    clk = 1'b0;
    therm = 3'b000;

    // Power-down with the clock stopped, as the phases block holds it
    repeat (8) begin
      #(PERIOD / 3) therm = therm + 3'd1;
      #1 look();
    end

    // Release, then wake-up and conversion
    #7 pd = 1'b0;
    repeat (60) begin
      #(PERIOD / 2) clk = 1'b1;
      #1 look();
      #(PERIOD / 4) therm = therm + 3'd3;
      #1 look();
      #(PERIOD / 4 - 2) clk = 1'b0;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
