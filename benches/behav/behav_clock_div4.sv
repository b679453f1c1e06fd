// ---------------------------------------------------------------------------
// behav_clock_div4.sv  Behavioural divide-by-four of the input clock
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_clock_div4 #(
  parameter real CLK_TO_Q = 112.0
) (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_div4
);

  logic half = 1'b0;

  initial clk_div4 = 1'b0;

  // two toggle flops in ripple
  always @(posedge clk_in or negedge rst_n)
    if (!rst_n) half <= 1'b0;
    else        half <= #(CLK_TO_Q) ~half;

  always @(posedge half or negedge rst_n)
    if (!rst_n) clk_div4 <= 1'b0;
    else        clk_div4 <= #(CLK_TO_Q) ~clk_div4;

endmodule
