// ---------------------------------------------------------------------------
// behav_fine_line.sv  Behavioural interpolator between a and b
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_fine_line #(
  parameter real INTRINSIC = 297.5
) (
  input  logic        a,
  input  logic        b,
  input  logic [15:0] en,
  input  logic        vbp,
  input  logic        vbn,
  output logic        x
);

  real a_rise;
  real a_fall;
  int  weight;
  logic biased;

  initial begin
    x      = 1'b0;
    a_rise = 0.0;
    a_fall = 0.0;
    weight = 0;
  end

  // starved inverters conduct only with both bias lines on
  assign biased = vbn & ~vbp;

  always @(posedge a) a_rise = $realtime;
  always @(negedge a) a_fall = $realtime;

  // Code k places the edge k/16 of the way from a to b. The weight is held
  // from the rising edge, so a code loaded mid-pulse keeps the pulse whole.
  always @(posedge b) begin
    weight = $countones(en);
    if (biased)
      x <= #(a_rise + INTRINSIC + weight * ($realtime - a_rise) / 16.0 - $realtime) 1'b1;
  end

  always @(negedge b) begin
    x <= #(a_fall + INTRINSIC + weight * ($realtime - a_fall) / 16.0 - $realtime) 1'b0;
  end

endmodule
