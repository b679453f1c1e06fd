// ---------------------------------------------------------------------------
// behav_dflop.sv  Behavioural D flip-flop, rising edge
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_dflop #(
  parameter real CLK_TO_Q = 112.0
) (
  input  logic d,
  input  logic clk,
  output logic q
);

  // The transistor flop has no reset, so power-up is taken as 0 here.
  initial q = 1'b0;

  always @(posedge clk) q <= #(CLK_TO_Q) d;

endmodule
