// ---------------------------------------------------------------------------
// behav_toggle_flop.sv  Behavioural output flop clocked by m
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_toggle_flop #(
  parameter real RISE_DELAY = 112.0,
  parameter real FALL_DELAY = 112.0
) (
  input  logic m,
  input  logic pass,
  input  logic rst_n,
  output logic q
);

  initial q = 1'b0;

  // set by the input pulse (pass low), reset by the recirculated one
  always @(posedge m)
    if (rst_n) begin
      if (!pass) q <= #(RISE_DELAY) 1'b1;
      else       q <= #(FALL_DELAY) 1'b0;
    end

  always @(negedge rst_n) q <= #(FALL_DELAY) 1'b0;

endmodule
