// ---------------------------------------------------------------------------
// behav_pfd.sv  Behavioural phase detector with retimed decision
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

// ref is a keyword in SystemVerilog, so that port is an escaped name.
module behav_pfd #(
  parameter real T_SET    = 50.0,
  parameter real T_RESET  = 120.0,
  parameter real CLK_TO_Q = 112.0,
  parameter real T_SEEN   = 60.0,
  parameter real T_CLEAR  = 233.0
) (
  input  logic \ref ,
  input  logic fb,
  input  logic rst_n,
  input  logic retime,
  input  logic clear,
  input  logic clk_div4,
  output logic late,
  output logic seen,
  output logic up,
  output logic dn
);

  logic order;

  initial begin
    up    = 1'b0;
    dn    = 1'b0;
    order = 1'b0;
    late  = 1'b0;
    seen  = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Reset flops
  // ---------------------------------------------------------------------------

  always @(posedge \ref ) if (rst_n) up <= #(T_SET) 1'b1;
  always @(posedge fb)    if (rst_n) dn <= #(T_SET) 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(T_RESET) 1'b0;
      dn <= #(T_RESET) 1'b0;
    end

  // Once a cycle, as the recirculated pulse enters m, a flop left set by a
  // pulse with no partner is dropped.
  always @(posedge clear)
    if (!(up && dn)) begin
      up <= #(T_SET) 1'b0;
      dn <= #(T_SET) 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Order latch
  // ---------------------------------------------------------------------------

  // The first of up and dn wins. A ref with no fb leaves up alone, so it
  // reads as late.
  always @(posedge up) if (!dn) order = 1'b1;
  always @(posedge dn) if (!up) order = 1'b0;

  // retimed on the falling edge of the toggle flop
  always @(negedge retime) if (rst_n) late <= #(CLK_TO_Q) order;

  // ---------------------------------------------------------------------------
  // Feedback seen
  // ---------------------------------------------------------------------------

  always @(posedge fb) if (rst_n && !clk_div4) seen <= #(T_SEEN) 1'b1;
  always @(posedge clk_div4) seen <= #(T_CLEAR) 1'b0;

  // external reset
  always @(negedge rst_n) begin
    up    <= 1'b0;
    dn    <= 1'b0;
    order  = 1'b0;
    late  <= 1'b0;
    seen  <= 1'b0;
  end

endmodule
