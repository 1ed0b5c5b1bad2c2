// DWA pointer, chopper toggle, wake-up sequencer and output register of the Darvox modulator.
`timescale 1ns / 1ns

module darvox_logic (
  input  logic       clk,
  input  logic       pd,
  input  logic [2:0] therm,   // quantiser thermometer code, held from the strobe
  output logic [2:0] sel,     // DAC units driven to VREFP in the coming PH2
  output logic       chop,    // OTA1 chopper state, flips on every clock
  output logic       rsti,
  output logic [1:0] dout,
  output logic       ready
);

  localparam logic [4:0] WAKE_LAST = 5'd25;  // 26 counted clocks after the synchroniser

  logic [1:0] sync;
  logic [4:0] count;
  logic [1:0] pointer;
  logic [1:0] level;
  logic [1:0] start;
  logic [2:0] mask;

  // WAKE-UP SEQUENCER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync  <= 2'b00;
      count <= '0;
      ready <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && !ready) begin
        if (count == WAKE_LAST) ready <= 1'b1;
        count <= count + 5'd1;
      end
    end
  end

  assign rsti = !ready;

  // CHOPPER
  // Free-running from the PD release, so CHOP is low at READY (28 edges) and flips at the start
  // of every PH1, never in PH2.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) chop <= 1'b0;
    else    chop <= !chop;
  end

  // DATA-WEIGHTED AVERAGING
  assign level = {1'b0, therm[0]} + {1'b0, therm[1]} + {1'b0, therm[2]};
  assign start = (pointer == 2'd3) ? 2'd0 : pointer;  // unused code 3 acts as 0

  assign mask = (level == 2'd0) ? 3'b000 :
                (level == 2'd1) ? 3'b001 :
                (level == 2'd2) ? 3'b011 : 3'b111;

  assign sel = (start == 2'd1) ? {mask[1:0], mask[2]} :
               (start == 2'd2) ? {mask[0], mask[2:1]} : mask;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pointer <= 2'd0;
      dout    <= 2'd0;
    end else begin
      dout <= level;
      if (!ready) pointer <= 2'd0;
      else if ({1'b0, start} + {1'b0, level} >= 3'd3) pointer <= start + level - 2'd3;
      else pointer <= start + level;
    end
  end

endmodule
