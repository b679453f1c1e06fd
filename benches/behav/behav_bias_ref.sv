// ---------------------------------------------------------------------------
// behav_bias_ref.sv  Behavioural bias of the interpolator
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_bias_ref (
  input  logic en,
  output logic vbp,
  output logic vbn
);

  // bias present as logic levels: vbn high, vbp low
  assign vbn = en;
  assign vbp = ~en;

endmodule
