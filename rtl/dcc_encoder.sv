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
  //
  // acq_coarse and fixed settle early in the logic cycle, but tdc only one
  // input period before the sampling edge. Every position, and the order of
  // every two taps, is therefore worked out from acq_coarse and fixed alone,
  // and the TDC word only selects among them through AND-OR terms whose
  // depth does not grow with the taps, ahead of two sums.
  localparam int LAST = TDC_BITS - 1;       // pass bit, and m of the next pass
  localparam int TAPS = LAST;               // taps that can fire
  localparam int HEAD = 16;                 // m and the forward taps
  localparam int LA   = 1 + 2 * 16;
  localparam int X    = LA + 3;
  localparam int XA   = X + 1;

  // -------------------------------------------------------------------------
  // Tap order
  // -------------------------------------------------------------------------

  // Position kinds: a constant, plus 32 c, plus the pass
  localparam int FIXED_KIND  = 0;
  localparam int COARSE_KIND = 1;
  localparam int PASS_KIND   = 2;

  // Tap list: m, forward, return, la, lh, lb, x, xa, and m of the next pass
  function automatic int kind(input int i);
    if (i <= HEAD)  return FIXED_KIND;
    else if (i < X) return COARSE_KIND;
    else            return PASS_KIND;
  endfunction

  function automatic int offset(input int i);
    if (i == 0)           return TDC_BASE + TDC_M_TAP;
    else if (i <= HEAD)   return TDC_BASE + TDC_ENTRY + 16 * (i - 1);
    else if (i < LA)      return TDC_BASE + TDC_ENTRY + TDC_TURN - 16 * (i - 17)
                                 + (i == 17 ? TDC_A_LATE : 0);
    else if (i == LA)     return TDC_BASE + TDC_LA_OFFSET;
    else if (i == LA + 1) return TDC_BASE + TDC_LA_OFFSET + TDC_LH_STEP;
    else if (i == LA + 2) return TDC_BASE + TDC_LA_OFFSET + TDC_LB_STEP;
    else if (i == X)      return TDC_BASE - TDC_X_RETURN;
    else if (i == XA)     return TDC_BASE - TDC_X_RETURN + XA_DELAY;
    else                  return TDC_BASE + TDC_M_TAP;
  endfunction

  // Kinds and offsets as tables, worked out at elaboration, so that the
  // loops below index constants rather than call the functions above
  function automatic logic [2*(TAPS+1)-1:0] kind_table();
    logic [2*(TAPS+1)-1:0] bits;
    for (int i = 0; i <= TAPS; i++) bits[2 * i +: 2] = 2'(kind(i));
    return bits;
  endfunction

  function automatic logic [14*(TAPS+1)-1:0] offset_table();
    logic [14*(TAPS+1)-1:0] bits;
    for (int i = 0; i <= TAPS; i++) bits[14 * i +: 14] = 14'(offset(i));
    return bits;
  endfunction

  localparam logic [2*(TAPS+1)-1:0]  KINDS   = kind_table();
  localparam logic [14*(TAPS+1)-1:0] OFFSETS = offset_table();
  localparam logic signed [13:0]     PULSE_GAP = 14'(PULSE_WIDTH);

  // Head taps (m and the forward taps), return taps, and the rest
  localparam logic [TAPS-1:0] HEAD_TAPS   = TAPS'((64'd1 << (HEAD + 1)) - 1);
  localparam logic [TAPS-1:0] TAIL_TAPS   = ~HEAD_TAPS;
  localparam logic [TAPS-1:0] RETURN_TAPS = TAPS'(((64'd1 << LA) - 1) & ~((64'd1 << (HEAD + 1)) - 1));

  logic [11:0] pass_length;
  logic [11:0] turn_at;

  assign pass_length = {4'd0, fixed} + {3'd0, acq_coarse, 5'd0};
  assign turn_at     = {3'd0, acq_coarse, 5'd0};

  logic [11:0] position [TAPS];
  logic [11:0] clears   [TAPS];
  logic [11:0] pass_end;
  logic [11:0] x_clears;
  logic [TAPS-1:0] valid;

  // ahead: i at or past k; covers: i at or past where k clears;
  // reaches: i clears at or past k. These compare true positions, which
  // the 12-bit ones match only on valid taps, so every use is masked by
  // valid. behind is ahead turned over (behind[k][i] = ahead[i][k]); beats
  // and precedes say which of two taps the leading edge and the next tap
  // take when both are high, later or earlier in the list on a tie.
  logic [TAPS:0]   ahead    [TAPS+1];
  logic [TAPS:0]   covers   [TAPS+1];
  logic [TAPS:0]   reaches  [TAPS+1];
  logic [TAPS-1:0] behind   [TAPS];
  logic [TAPS-1:0] beats    [TAPS];
  logic [TAPS-1:0] precedes [TAPS];
  logic [TAPS-1:0] past_next_m;
  logic [TAPS-1:0] past_x_clear;

  always_comb begin
    logic signed [13:0] rise  [3];
    logic signed [13:0] place [TAPS+1];
    logic signed [13:0] gap;

    // True position of each tap: its kind's rise (0, 32 c or the pass, all
    // below 4096) and its constant offset
    rise[FIXED_KIND]  = 14'sd0;
    rise[COARSE_KIND] = $signed({2'd0, turn_at});
    rise[PASS_KIND]   = $signed({2'd0, pass_length});
    for (int i = 0; i <= TAPS; i++)
      place[i] = rise[KINDS[2 * i +: 2]] + $signed(OFFSETS[14 * i +: 14]);

    for (int i = 0; i <= TAPS; i++)
      for (int k = 0; k <= TAPS; k++) begin
        gap = place[i] - place[k];
        ahead[i][k]   = gap >= 14'sd0;
        covers[i][k]  = gap >= PULSE_GAP;
        reaches[i][k] = gap >= -PULSE_GAP;
        if (i < TAPS && k == LAST) past_next_m[i]  = gap >= 14'sd0;
        if (i < TAPS && k == X)    past_x_clear[i] = gap >= PULSE_GAP;
      end

    for (int i = 0; i < TAPS; i++)
      for (int k = 0; k < TAPS; k++) begin
        behind[k][i]   = ahead[i][k];
        beats[i][k]    = k != i && (k > i ? ahead[k][i] : !ahead[i][k]);
        precedes[i][k] = k != i && (k < i ? ahead[i][k] : !ahead[k][i]);
      end

    for (int i = 0; i < TAPS; i++)
      position[i] = 12'(offset(i)) + (kind(i) == COARSE_KIND ? turn_at :
                                      kind(i) == PASS_KIND   ? pass_length : 12'd0);
    for (int i = 0; i < TAPS; i++) clears[i] = position[i] + 12'(PULSE_WIDTH);
    pass_end = pass_length + 12'(TDC_BASE + TDC_M_TAP);
    x_clears = clears[X];

    // x wraps below zero on the shortest passes and then lies past the
    // next pass's m
    valid[0] = 1'b1;
    for (int j = 0; j < 16; j++) begin
      valid[1 + j]  = j < int'(acq_coarse);
      valid[17 + j] = j <= int'(acq_coarse);
    end
    for (int i = LA; i < TAPS; i++)
      valid[i] = !past_next_m[i] && (i != X || pass_length >= 12'(-offset(X)));
  end

  // -------------------------------------------------------------------------
  // TDC word
  // -------------------------------------------------------------------------

  logic            tap_m;
  logic [15:0]     tap_forward;
  logic [4:0]      tap_tail;
  logic            tap_pass;
  logic [TAPS-1:0] high;
  logic            head_seen;
  logic            wrap;
  logic            second_pass;

  assign tap_m       = tdc[0];
  assign tap_forward = tdc[HEAD:1];
  assign tap_tail    = tdc[LAST-1:LA];
  assign tap_pass    = tdc[LAST];

  // The tail stays high until the precharge after x, or until x's delayed
  // copy clears, so a pulse back at the head of the line can still show
  // its tail at the far end. Its leading edge is then the furthest head tap, and
  // it is on its second pass, which the first-pass state also says once
  // the pulse has entered m again.
  assign high        = tdc[TAPS-1:0] & valid;
  assign found       = |high;
  assign head_seen   = tap_m || (|tap_forward);
  assign wrap        = tap_m || (head_seen && (|tap_tail));
  assign second_pass = wrap || !tap_pass;

  // -------------------------------------------------------------------------
  // Leading edge
  // -------------------------------------------------------------------------

  // Leading edge lies between the furthest tap reached and the next one.
  // wrap drops every tap but the head taps, so it comes in last.
  logic [TAPS-1:0] lead_pick;
  logic [TAPS-1:0] reached;

  always_comb begin
    // On a tie the tap later in the list is picked
    for (int i = 0; i < TAPS; i++)
      lead_pick[i] = high[i] && !(|(high & beats[i] & HEAD_TAPS))
                     && (wrap ? i <= HEAD : !(|(high & beats[i] & TAIL_TAPS)));

    // Leading edge at or past k
    for (int k = 0; k < TAPS; k++)
      reached[k] = position[k] == '0 || (|(high & behind[k] & HEAD_TAPS))
                   || (!wrap && (|(high & behind[k] & TAIL_TAPS)));
  end

  // -------------------------------------------------------------------------
  // Bin end
  // -------------------------------------------------------------------------

  // The bin after the last tap ends at the next pass's m bit, or on the
  // second pass where x clears, which also clears la, lh and lb
  logic [TAPS-1:0] beyond;
  logic [TAPS-1:0] next_pick;
  logic [11:0]     next_tap;

  always_comb begin
    beyond = valid & ~reached & ~TAPS'(1);

    // Nearest valid tap past the leading edge, the earlier in the list on a tie
    next_tap = '0;
    next_pick[0] = 1'b0;
    for (int j = 1; j < TAPS; j++) begin
      next_pick[j] = beyond[j] && (second_pass ? !past_x_clear[j] : !past_next_m[j])
                     && !(|(beyond & precedes[j]));
      if (next_pick[j]) next_tap |= position[j];
    end
    if (!(|next_pick)) next_tap = second_pass ? x_clears : pass_end;
  end

  // -------------------------------------------------------------------------
  // Splits
  // -------------------------------------------------------------------------

  // A pulse tap behind the leading edge reads high until PULSE_WIDTH
  // after the pulse reached it, so where that instant falls inside the
  // bin its level splits the bin. This also splits the turning bin, two
  // half steps wide because the turning unit's own forward tap never
  // fires. la, lh and lb are latched, and behind a wrapped pulse only the
  // head taps belong to its pass.
  //
  // The taps are taken in list order and each split moves one end of the
  // bin, so where the levels disagree the order decides. A tap can split
  // only if it lies less than PULSE_WIDTH behind the leading edge (its window), and
  // a tap level with the leading edge only once the low end has moved. The head
  // taps come in rising order, so lows split until the first high. The
  // return taps come in falling order, so highs split until the first low.
  // x and xa come last. The splits are worked out for every tap as the
  // leading-edge tap at once, and lead_pick selects one set.

  // Pairs that can meet for some c, with x and xa anywhere: k can split
  // behind leading-edge tap i (SPLITS), or k can lie above i within PULSE_WIDTH (NEAR)
  function automatic logic tap_live(input int i, input int c);
    if (i == 0)         return 1'b1;
    else if (i <= HEAD) return i - 1 < c;
    else if (i < LA)    return i - 17 <= c;
    else                return 1'b1;
  endfunction

  function automatic logic [TAPS*TAPS-1:0] meet_table(input logic near);
    logic [TAPS*TAPS-1:0] table_bits;
    int                   from;
    int                   to;
    table_bits = '0;
    for (int i = 0; i < TAPS; i++)
      for (int k = 0; k < TAPS; k++) begin
        if (near ? (k == 0 || k == i) : (k >= LA && k < X))
          continue;
        if ((!near && k == i) || kind(i) == PASS_KIND || kind(k) == PASS_KIND) begin
          table_bits[i * TAPS + k] = 1'b1;
          continue;
        end
        for (int c = 0; c < 16; c++) begin
          from = offset(i) + (kind(i) == COARSE_KIND ? 32 * c : 0);
          to   = offset(k) + (kind(k) == COARSE_KIND ? 32 * c : 0);
          if (tap_live(i, c) && tap_live(k, c) &&
              (near ? to > from && to <= from + PULSE_WIDTH
                    : to <= from && to + PULSE_WIDTH > from))
            table_bits[i * TAPS + k] = 1'b1;
        end
      end
    return table_bits;
  endfunction

  localparam logic [TAPS*TAPS-1:0] SPLITS = meet_table(1'b0);
  localparam logic [TAPS*TAPS-1:0] NEAR   = meet_table(1'b1);

  // Per leading-edge tap: any split of each kind, and the last one
  wire [TAPS-1:0]      low_split;
  wire [TAPS-1:0]      high_split;
  wire [TAPS*TAPS-1:0] last_low;
  wire [TAPS*TAPS-1:0] last_high;

  for (genvar i = 0; i < TAPS; i++) begin : g_lead
    localparam logic [TAPS-1:0] SPLIT_ROW = SPLITS[i * TAPS +: TAPS];

    logic [TAPS:0]   blockers;
    logic [TAPS-1:0] lows;
    logic [TAPS-1:0] highs;
    logic [TAPS-1:0] lows_last;
    logic [TAPS-1:0] highs_last;
    logic [TAPS-1:0] window_first;
    logic [TAPS-1:0] window_second;
    logic [TAPS-1:0] window;
    logic [TAPS-1:0] over_lead;
    logic [TAPS-1:0] under_next;
    logic            blocked;
    logic            lower_seen;
    logic            raised;
    logic            stopped;
    logic            splits;
    logic            x_split;
    logic            xa_split;

    // Window on either pass, closed by a tap above the leading edge that k's
    // clearing would pass. These blocks use always @* because Icarus warns
    // on each constant select in an always_comb, hundreds of lines here.
    assign blockers = {1'b0, valid} & ~ahead[i] & {1'b0, NEAR[i * TAPS +: TAPS]};

    always @*
      for (int k = 0; k < TAPS; k++)
        if (SPLIT_ROW[k]) begin
          window_first[k]  = valid[k] && ahead[i][k] && !covers[i][k] && !reaches[k][LAST]
                             && !(|(blockers & reaches[k]));
          window_second[k] = valid[k] && ahead[i][k] && !covers[i][k] && !ahead[k][X]
                             && !(|(blockers & reaches[k]));
        end else begin
          window_first[k]  = 1'b0;
          window_second[k] = 1'b0;
        end

    // The taps' loops below are written as operations on whole rows where
    // no tap waits on the one before, so that the logic bench's simulator
    // runs each block in a few dozen steps
    always @* begin
      window = (second_pass ? window_second : window_first) & (wrap ? HEAD_TAPS : '1);

      lows    = '0;
      highs   = '0;
      over_lead  = '1;
      under_next = '1;

      // head taps
      blocked    = 1'b0;
      lower_seen = 1'b0;
      for (int k = 0; k <= HEAD; k++)
        if (SPLIT_ROW[k]) begin
          if (window[k] && !blocked && (!ahead[k][i] || lower_seen)) begin
            lows[k]  = !high[k];
            highs[k] = high[k];
          end
          blocked    |= window[k] && !ahead[k][i] && high[k];
          lower_seen |= window[k] && !ahead[k][i];
        end
      raised = |lows;

      // return taps
      for (int t = HEAD + 1; t < TAPS; t++)
        if (SPLIT_ROW[t]) begin
          over_lead[t]  = !(|(lows & SPLIT_ROW & HEAD_TAPS & behind[t]));
          under_next[t] = !(|(highs & SPLIT_ROW & HEAD_TAPS & ahead[t][TAPS-1:0]));
        end

      stopped = 1'b0;
      for (int t = HEAD + 1; t < LA; t++)
        if (SPLIT_ROW[t]) begin
          splits = window[t] && over_lead[t] && under_next[t] && (!ahead[t][i] || raised);
          if (splits && !stopped) begin
            lows[t]  = !high[t];
            highs[t] = high[t];
          end
          stopped |= splits && !high[t];
        end
      raised = |lows;

      // x and xa
      for (int t = X; t < TAPS; t++) begin
        over_lead[t]  &= !(|(lows & SPLIT_ROW & RETURN_TAPS & behind[t]));
        under_next[t] &= !(|(highs & SPLIT_ROW & RETURN_TAPS & ahead[t][TAPS-1:0]));
      end

      x_split = window[X] && over_lead[X] && under_next[X] && (!ahead[X][i] || raised);
      if (x_split) xa_split = !high[X] && window[XA] && under_next[XA];
      else         xa_split = window[XA] && over_lead[XA] && under_next[XA]
                              && (!ahead[XA][i] || raised);
      lows[X]   = x_split && !high[X];
      highs[X]  = x_split && high[X];
      lows[XA]  = xa_split && !high[XA];
      highs[XA] = xa_split && high[XA];

      // The last split of each kind sets its end of the bin: no split of
      // that kind above it, each tap's test one OR of the bits above
      for (int k = 0; k < TAPS; k++) begin
        lows_last[k]  = lows[k] && !(|(lows >> (k + 1)));
        highs_last[k] = highs[k] && !(|(highs >> (k + 1)));
      end
    end

    // Each leading-edge tap's block writes its own signals only, so that no block wakes
    // another in simulation
    assign low_split[i]                = |lows;
    assign high_split[i]               = |highs;
    assign last_low[i * TAPS +: TAPS]  = lows_last;
    assign last_high[i * TAPS +: TAPS] = highs_last;
  end

  // -------------------------------------------------------------------------
  // Bin and code
  // -------------------------------------------------------------------------

  // Bin of the picked leading-edge tap: its last low split or the leading
  // edge itself, and its last high split or the next tap. Each bin end is
  // one AND-OR: tap k's clearing is taken where the picked leading-edge tap
  // has k as its last split, so the columns of the last splits (tap k's
  // bit for every leading-edge tap) are read against lead_pick as a whole.
  wire [TAPS-1:0] low_column  [TAPS];
  wire [TAPS-1:0] high_column [TAPS];

  for (genvar k = 0; k < TAPS; k++) begin : g_column
    for (genvar i = 0; i < TAPS; i++) begin : g_row
      assign low_column[k][i]  = last_low[i * TAPS + k];
      assign high_column[k][i] = last_high[i * TAPS + k];
    end
  end

  logic [11:0] lead;
  logic [11:0] next;

  always_comb begin
    lead = '0;
    next = (|(lead_pick & high_split)) ? 12'd0 : next_tap;
    for (int i = 0; i < TAPS; i++)
      if (lead_pick[i] && !low_split[i]) lead |= position[i];
    for (int k = 0; k < TAPS; k++) begin
      if (|(lead_pick & low_column[k]))  lead |= clears[k];
      if (|(lead_pick & high_column[k])) next |= clears[k];
    end
  end

  // Period estimate at the middle of that bin. A bin wider than WIDE_BIN
  // sends a relock back to the search step of 8.
  //
  // Lock wants 2 (FIXED + D) = T, so D = T / 2 - FIXED. The coarse code
  // and the fine start are the quotient and remainder of D by 32. The
  // halvings and offsets are folded into two sums of the bin ends, taken
  // side by side: twice elapsed, and four times D, which holds while
  // elapsed has not wrapped below zero. The sums are written out as a
  // carry-save stage and a prefix adder, because synthesis would otherwise
  // put ripple carries on the tdc path.
  function automatic logic [13:0] prefix_sum(input logic [13:0] a, input logic [13:0] b,
                                             input logic carry_in);
    logic [13:0] generate_bits;
    logic [13:0] propagate_bits;
    logic [13:0] next_generate;
    logic [13:0] next_propagate;
    logic [13:0] carries;
    generate_bits  = a & b;
    propagate_bits = a ^ b;
    for (int span = 1; span < 14; span *= 2) begin
      for (int i = 0; i < 14; i++)
        if (i >= span) begin
          next_generate[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i - span]);
          next_propagate[i] = propagate_bits[i] & propagate_bits[i - span];
        end else begin
          next_generate[i]  = generate_bits[i];
          next_propagate[i] = propagate_bits[i];
        end
      generate_bits  = next_generate;
      propagate_bits = next_propagate;
    end
    carries = {generate_bits[12:0] | (propagate_bits[12:0] & {13{carry_in}}), carry_in};
    return a ^ b ^ carries;
  endfunction

  function automatic logic [13:0] sum_of_three(input logic [13:0] a, input logic [13:0] b,
                                               input logic [13:0] c);
    logic [13:0] carries;
    carries = {(a[12:0] & b[12:0]) | (a[12:0] & c[12:0]) | (b[12:0] & c[12:0]), 1'b0};
    return prefix_sum(a ^ b ^ c, carries, 1'b0);
  endfunction

  logic [13:0] first_offset;
  logic [13:0] second_offset;
  logic [13:0] twice_offset;
  logic [13:0] delay_offset;
  logic [13:0] twice_elapsed;
  logic [13:0] four_delay;
  logic [13:0] width;
  logic        delay_top;
  logic        delay_low;

  assign first_offset  = -14'sd64;
  assign second_offset = {1'b0, pass_length, 1'b0} - 14'd64;
  assign twice_offset  = second_pass ? second_offset : first_offset;
  assign delay_offset  = second_pass ? second_offset - {4'd0, fixed, 2'd0}
                                     : first_offset - {4'd0, fixed, 2'd0};

  assign twice_elapsed = sum_of_three({2'd0, lead}, {2'd0, next}, twice_offset);
  assign four_delay    = sum_of_three({2'd0, lead}, {2'd0, next}, delay_offset);
  assign width         = prefix_sum({2'd0, next}, {2'd3, ~lead}, 1'b1);

  assign wide    = width[11:0] > 12'(WIDE_BIN);
  assign elapsed = twice_elapsed[12:1];

  assign delay_top = twice_elapsed[13] || (!four_delay[13] && four_delay[12:11] != 2'd0);
  assign delay_low = four_delay[13];

  assign {coarse, fine} = delay_top ? 9'(DELAY_TOP) :
                          delay_low ? 9'd0          : four_delay[10:2];

endmodule
