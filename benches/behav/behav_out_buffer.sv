// ---------------------------------------------------------------------------
// behav_out_buffer.sv  Behavioural output buffer into the load
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_out_buffer #(
  parameter real RISE_DELAY = 144.0,
  parameter real FALL_DELAY = 145.5
) (
  input  logic q,
  output logic clk_out
);

  initial clk_out = 1'b0;

  always @(posedge q) clk_out <= #(RISE_DELAY) 1'b1;
  always @(negedge q) clk_out <= #(FALL_DELAY) 1'b0;

endmodule
