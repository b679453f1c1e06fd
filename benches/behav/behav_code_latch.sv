// ---------------------------------------------------------------------------
// behav_code_latch.sv  Behavioural code latch with its own load strobe
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_code_latch #(
  parameter int  COARSE_UNITS = 16,
  parameter int  FINE_BITS    = 16,
  parameter real CLK_TO_Q     = 112.0
) (
  input  logic [COARSE_UNITS-1:0] coarse,
  input  logic [FINE_BITS-1:0]    fine,
  input  logic                    load,
  input  logic                    load_now,
  input  logic                    a,
  input  logic                    x,
  input  logic                    first,
  output logic [COARSE_UNITS-1:0] sel,
  output logic [FINE_BITS-1:0]    en
);

  logic load_seen = 1'b0;
  logic taking    = 1'b0;
  logic loaded    = 1'b0;

  initial begin
    sel = '0;
    en  = '0;
  end

  // load taken as an input pulse enters m; a low load rearms the latch
  always @(posedge first) begin
    load_seen = load;
    if (!load) loaded = 1'b0;
  end

  // One load a load pulse: sel as the first pass leaves a, en as it
  // reaches x, while both lines are free of the pulse.
  always @(negedge a)
    if (first && load_seen && !loaded) begin
      sel   <= #(CLK_TO_Q) coarse;
      taking = 1'b1;
    end

  always @(posedge x)
    if (first && taking) begin
      en    <= #(CLK_TO_Q) fine;
      taking = 1'b0;
      loaded = 1'b1;
    end

  // at once while load_now is high, only with the line empty
  always @(load_now or coarse or fine)
    if (load_now) begin
      sel <= #(CLK_TO_Q) coarse;
      en  <= #(CLK_TO_Q) fine;
    end

endmodule
