// ---------------------------------------------------------------------------
// behav_toggle_flop.sv  Behavioural output flop clocked by m
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_toggle_flop #(
  parameter real CLK_TO_Q = 112.0
) (
  input  logic m,
  input  logic pass,
  input  logic rst_n,
  output logic q
);

  initial q = 1'b0;

  // set by the input pulse (pass low), reset by the recirculated one
  always @(posedge m)
    if (rst_n) q <= #(CLK_TO_Q) ~pass;

  always @(negedge rst_n) q <= #(CLK_TO_Q) 1'b0;

endmodule
