// ---------------------------------------------------------------------------
// dcc_encoder.sv  TDC word to period and starting delay code
// ---------------------------------------------------------------------------

module dcc_encoder
  import dcc_pkg::*;
(
  input  logic [TDC_BITS-1:0] tdc,
  input  logic [3:0]          acq_coarse,
  input  logic [7:0]          fixed,
  output logic                found,
  output logic                wide,
  output logic [11:0]         elapsed,
  output logic [3:0]          coarse,
  output logic [4:0]          fine
);

  // Positions are in fine steps (1/32 of a coarse step) from the pulse's
  // leading edge entering m, with FIXED the pass at code 0. A lattice unit
  // adds half a step out and half a step back, so at acquisition code c the
  // forward tap j < c lies at ENTRY + 16 j (the turning unit's own forward
  // tap never fires, its sel being low), the return tap j at ENTRY + TURN +
  // 16 (2 c - j), la at A0 + 32 c, and lh and lb 16 and 32 after it. x lies
  // a return of X_RETURN before the pass ends at FIXED + 32 c, and xa
  // XA_DELAY after x. The fixed segments are fractions of FIXED, because
  // each is gate delay and scales with it: A0 (m to a) a quarter and
  // X_RETURN five sixteenths, near the split measured in the first loop
  // (0.237 and 0.321 of the pass), with ENTRY and TURN a quarter and a half
  // of A0. A copy that would lie past the pass's end is ignored.
  localparam int LAST = TDC_BITS - 1;       // pass bit
  localparam int TAPS = TDC_BITS + 1;       // taps, then the pulse back at m
  localparam int LA   = 1 + 2 * 16;
  localparam int X    = LA + 3;

  logic        tap_m;
  logic [15:0] tap_forward;
  logic [4:0]  tap_tail;
  logic        tap_pass;

  assign tap_m       = tdc[0];
  assign tap_forward = tdc[16:1];
  assign tap_tail    = tdc[LAST-1:LA];
  assign tap_pass    = tdc[LAST];

  logic [11:0] entry, turn, a_offset, x_return;
  logic [11:0] pass_length;

  assign entry       = {8'd0, fixed[7:4]};
  assign turn        = {7'd0, fixed[7:3]};
  assign a_offset    = {6'd0, fixed[7:2]};
  assign x_return    = {6'd0, fixed[7:2]} + {8'd0, fixed[7:4]};
  assign pass_length = {4'd0, fixed} + {3'd0, acq_coarse, 5'd0};

  logic [11:0] position [TAPS];
  logic        high     [TAPS];
  logic        head     [TAPS];
  logic        valid    [TAPS];

  logic        head_seen;
  logic        wrap;
  logic        second_pass;
  logic [11:0] lead;
  logic [11:0] next;
  logic [11:0] middle;
  logic signed [12:0] target;

  always_comb begin
    // Tap list: m, forward, return, la, lh, lb, x, xa, and m of the next
    // pass
    for (int i = 0; i < TAPS; i++) begin
      position[i] = '0;
      high[i]     = (i < LAST) ? tdc[i] : 1'b0;
      head[i]     = 1'b0;
      valid[i]    = 1'b0;
    end
    position[0] = '0;
    head[0]     = 1'b1;
    valid[0]    = 1'b1;
    for (int j = 0; j < 16; j++) begin
      valid[1 + j]     = (j < int'(acq_coarse));
      position[1 + j]  = entry + 12'(16 * j);
      high[1 + j]      = high[1 + j] && valid[1 + j];
      head[1 + j]      = 1'b1;
      valid[17 + j]    = (j <= int'(acq_coarse));
      position[17 + j] = entry + turn + {3'd0, acq_coarse, 5'd0} - 12'(16 * j);
      high[17 + j]     = high[17 + j] && valid[17 + j];
    end
    for (int k = 0; k < 3; k++)
      position[LA + k] = a_offset + {3'd0, acq_coarse, 5'd0} + 12'(16 * k);
    position[X]     = pass_length - x_return;
    position[X + 1] = pass_length - x_return + 12'(XA_DELAY);
    position[LAST] = pass_length;
    for (int i = LA; i < LAST; i++) begin
      valid[i] = position[i] < pass_length;
      high[i]  = high[i] && valid[i];
    end
    valid[LAST] = 1'b1;

    found = 1'b0;
    for (int i = 0; i < LAST; i++) found |= high[i];

    // The tail stays high until the precharge after x, or until x's delayed
    // copy clears, so a pulse back at the head of the line can still show
    // its tail at the far end. Its lead is then the furthest head tap, and
    // it is on its second pass, which the first-pass state also says once
    // the pulse has entered m again.
    head_seen   = tap_m || (|tap_forward);
    wrap        = tap_m || (head_seen && (|tap_tail));
    second_pass = wrap || !tap_pass;

    // Leading edge lies between the furthest tap reached and the next one
    lead = '0;
    for (int i = 0; i < LAST; i++)
      if (high[i] && (head[i] || !wrap) && position[i] > lead) lead = position[i];
    next = pass_length;
    for (int i = 1; i < TAPS - 1; i++)
      if (valid[i] && position[i] > lead && position[i] < next) next = position[i];

    // Period estimate at the middle of that bin. A bin wider than WIDE_BIN
    // sends a relock back to the search step of 8.
    middle  = (lead + next) >> 1;
    wide    = (next - lead) > 12'(WIDE_BIN);
    elapsed = middle + (second_pass ? pass_length : 12'd0);

    // Lock wants 2 (FIXED + D) = T, so D = T / 2 - FIXED. The coarse code
    // and the fine start are the quotient and remainder of D by 32.
    target = $signed({1'b0, elapsed >> 1}) - $signed({5'd0, fixed});
    if (target < 0)
      {coarse, fine} = '0;
    else if (target > 13'sd511)
      {coarse, fine} = 9'(DELAY_TOP);
    else
      {coarse, fine} = 9'(target);
  end

endmodule
