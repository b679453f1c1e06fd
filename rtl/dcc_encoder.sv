// ---------------------------------------------------------------------------
// dcc_encoder.sv  TDC pattern to period and coarse code
// ---------------------------------------------------------------------------

module dcc_encoder
  import dcc_pkg::*;
(
  input  logic [67:0] tdc,
  input  logic [4:0]  acq_coarse,
  input  logic [7:0]  fixed,
  output logic        found,
  output logic [10:0] elapsed,
  output logic [4:0]  coarse
);

  // Positions are in half-steps from the pulse entering m
  localparam logic [10:0] LOW_LIMIT = 11'd16;

  logic [10:0] turn;
  logic [10:0] pass_length;
  logic [10:0] tap_position;
  logic [10:0] lead_all;
  logic [10:0] lead_low;
  logic [10:0] position;
  logic [10:0] target;
  logic        second_pass;

  // Named taps
  logic        tap_m, tap_a, tap_x, tap_pass;
  logic [31:0] tap_forward;
  logic [31:0] tap_return;

  assign tap_m       = tdc[0];
  assign tap_forward = tdc[32:1];
  assign tap_return  = tdc[64:33];
  assign tap_a       = tdc[65];
  assign tap_x       = tdc[66];
  assign tap_pass    = tdc[67];

  always_comb begin
    turn        = {5'd0, acq_coarse, 1'b0} + 11'd1;
    pass_length = turn + {3'd0, fixed};
    found       = tap_m;
    lead_all    = '0;
    lead_low    = '0;

    // Lattice taps up to the turning unit
    for (int j = 0; j < 32; j++) begin
      if (j <= int'(acq_coarse)) begin
        if (tap_forward[j]) begin
          tap_position = 11'(j + 1);
          found        = 1'b1;
          if (tap_position > lead_all) lead_all = tap_position;
          if (tap_position < LOW_LIMIT && tap_position > lead_low) lead_low = tap_position;
        end
        if (tap_return[j]) begin
          tap_position = turn - 11'(j);
          found        = 1'b1;
          if (tap_position > lead_all) lead_all = tap_position;
          if (tap_position < LOW_LIMIT && tap_position > lead_low) lead_low = tap_position;
        end
      end
    end

    // a and x
    if (tap_a) begin
      found = 1'b1;
      if (turn > lead_all) lead_all = turn;
    end
    if (tap_x) begin
      found = 1'b1;
      if (pass_length - 11'd1 > lead_all) lead_all = pass_length - 11'd1;
    end

    // A pulse that straddles m has just begun a new pass, so its lead is
    // the furthest low position, not the tail left at a or x.
    position = tap_m ? lead_low : lead_all;

    // The pass bit only toggles on the falling edge at m, and no first
    // pass can still be this close to m one period (2 ns) after entry.
    second_pass = (position < LOW_LIMIT) || !tap_pass;
    elapsed     = position + (second_pass ? pass_length : 11'd0);

    // c = round((T/2 - F - 1) / 2) with T = elapsed
    if (elapsed > {2'd0, fixed, 1'b0})
      target = (elapsed - {2'd0, fixed, 1'b0}) >> 2;
    else
      target = '0;
    coarse = (target > 11'(COARSE_TOP)) ? 5'(COARSE_TOP) : 5'(target);
  end

endmodule
