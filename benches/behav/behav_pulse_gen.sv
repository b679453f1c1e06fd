// ---------------------------------------------------------------------------
// behav_pulse_gen.sv  Behavioural rising-edge pulse generator
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_pulse_gen #(
  parameter real DELAY = 139.0,
  parameter real WIDTH = 214.0
) (
  input  logic clk_in,
  output logic p_in
);

  logic clk_buf  = 1'b0;
  logic clk_late = 1'b0;

  // buffered clock and its copy through the width chain
  always @(posedge clk_in) clk_buf <= #(DELAY) 1'b1;
  always @(negedge clk_in) clk_buf <= #(DELAY) 1'b0;

  always @(posedge clk_in) clk_late <= #(DELAY + WIDTH) 1'b1;
  always @(negedge clk_in) clk_late <= #(DELAY + WIDTH) 1'b0;

  // A high time shorter than the chain ends the pulse early, as the NAND does.
  assign p_in = clk_buf & ~clk_late;

endmodule
