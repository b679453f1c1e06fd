// ---------------------------------------------------------------------------
// behav_code_latch.sv  Behavioural code latch, loaded on strobe
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_code_latch #(
  parameter int  COARSE_UNITS = 32,
  parameter int  FINE_BITS    = 16,
  parameter real CLK_TO_Q     = 112.0
) (
  input  logic [COARSE_UNITS-1:0] coarse,
  input  logic [FINE_BITS-1:0]    fine,
  input  logic                    load,
  input  logic                    load_now,
  input  logic                    strobe,
  output logic [COARSE_UNITS-1:0] sel,
  output logic [FINE_BITS-1:0]    en
);

  initial begin
    sel = '0;
    en  = '0;
  end

  // both codes together on the strobe
  always @(posedge strobe)
    if (load) begin
      sel <= #(CLK_TO_Q) coarse;
      en  <= #(CLK_TO_Q) fine;
    end

  // at once while load_now is high, only with the line empty
  always @(load_now or coarse or fine)
    if (load_now) begin
      sel <= #(CLK_TO_Q) coarse;
      en  <= #(CLK_TO_Q) fine;
    end

endmodule
