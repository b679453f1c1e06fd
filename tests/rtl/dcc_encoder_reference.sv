// ---------------------------------------------------------------------------
// dcc_encoder_reference.sv  Reference the encoder is proven equal to
// ---------------------------------------------------------------------------

module dcc_encoder_reference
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
  // leading edge entering m, each as its flop sees it against the sampling
  // edge, with BASE added so that none is negative. The taps, their buffers
  // and the TDC clock tree are gate delays and scale with the lattice, so the
  // segments are constants from the line bench's TDC case (typical and fast
  // corners within 2.5 steps), and only the pass FIXED + 32 c comes from the
  // register. At acquisition code c the forward tap j < c lies at ENTRY +
  // 16 j (the turning unit's own forward tap never fires, its sel being low),
  // the return tap j at ENTRY + TURN + 32 c - 16 j (A_LATE later on a), la
  // at LA_OFFSET + 32 c with lh and lb after it, x X_RETURN before the pass
  // ends and xa XA_DELAY after x. A copy that would lie past the m bit of
  // the next pass is ignored.
  localparam int LAST = TDC_BITS - 1;       // pass bit
  localparam int TAPS = TDC_BITS + 1;       // taps, then the m bit of the next pass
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

  logic [11:0] pass_length;
  logic [11:0] turn_at;

  assign pass_length = {4'd0, fixed} + {3'd0, acq_coarse, 5'd0};
  assign turn_at     = {3'd0, acq_coarse, 5'd0};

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
  logic [11:0] clears;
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
    position[0] = 12'(TDC_BASE + TDC_M_TAP);
    head[0]     = 1'b1;
    valid[0]    = 1'b1;
    for (int j = 0; j < 16; j++) begin
      valid[1 + j]     = (j < int'(acq_coarse));
      position[1 + j]  = 12'(TDC_BASE + TDC_ENTRY + 16 * j);
      high[1 + j]      = high[1 + j] && valid[1 + j];
      head[1 + j]      = 1'b1;
      valid[17 + j]    = (j <= int'(acq_coarse));
      position[17 + j] = 12'(TDC_BASE + TDC_ENTRY + TDC_TURN - 16 * j + (j == 0 ? TDC_A_LATE : 0))
                         + turn_at;
      high[17 + j]     = high[17 + j] && valid[17 + j];
    end
    position[LA]     = 12'(TDC_BASE + TDC_LA_OFFSET) + turn_at;
    position[LA + 1] = 12'(TDC_BASE + TDC_LA_OFFSET + TDC_LH_STEP) + turn_at;
    position[LA + 2] = 12'(TDC_BASE + TDC_LA_OFFSET + TDC_LB_STEP) + turn_at;
    position[X]      = pass_length + 12'(TDC_BASE - TDC_X_RETURN);
    position[X + 1]  = pass_length + 12'(TDC_BASE - TDC_X_RETURN + XA_DELAY);
    position[LAST]   = pass_length + 12'(TDC_BASE + TDC_M_TAP);
    for (int i = LA; i < LAST; i++) begin
      valid[i] = position[i] < position[LAST];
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
    // The bin after the last tap ends at the next pass's m bit, or on the
    // second pass where x clears, which also clears la, lh and lb
    next = second_pass ? position[X] + 12'(PULSE_WIDTH) : position[LAST];
    for (int i = 1; i < LAST; i++)
      if (valid[i] && position[i] > lead && position[i] < next) next = position[i];

    // A pulse tap behind the leading edge reads high until PULSE_WIDTH
    // after the pulse reached it, so where that instant falls inside the
    // bin its level splits the bin. This also splits the turning bin, two
    // half steps wide because the turning unit's own forward tap never
    // fires. la, lh and lb are latched, and behind a wrapped pulse only the
    // head taps belong to its pass.
    for (int i = 0; i < LAST; i++) begin
      clears = position[i] + 12'(PULSE_WIDTH);
      if (valid[i] && !(i >= LA && i < X) && !(wrap && !head[i])
          && position[i] < lead && lead < clears && clears < next) begin
        if (high[i]) next = clears;
        else         lead = clears;
      end
    end

    // Period estimate at the middle of that bin. A bin wider than WIDE_BIN
    // sends a relock back to the search step of 8.
    middle  = (lead + next) >> 1;
    wide    = (next - lead) > 12'(WIDE_BIN);
    elapsed = middle - 12'(TDC_BASE) + (second_pass ? pass_length : 12'd0);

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
