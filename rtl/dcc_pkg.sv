// ---------------------------------------------------------------------------
// dcc_pkg.sv  Shared types of the corrector logic
// ---------------------------------------------------------------------------

package dcc_pkg;

  typedef enum logic [2:0] {
    RESET   = 3'd0,
    ACQUIRE = 3'd1,
    SEARCH  = 3'd2,
    LOCKED  = 3'd3,
    STANDBY = 3'd4,
    FAIL    = 3'd5
  } state_t;

  // Acquisition phase, named for the action at the next clock
  typedef enum logic {
    ACQ_REQUEST = 1'b0,
    ACQ_WAIT    = 1'b1
  } acq_phase_t;

  // Codes: coarse 0..15, fine 0..31, delay code 32 c + f
  localparam int unsigned COARSE_TOP   = 15;
  localparam int unsigned DELAY_TOP    = 511;
  localparam int unsigned RELOCK_ABOVE = 4;
  localparam int unsigned KEPT_WINDOW  = 4;

  // TDC word: m, 16 forward and 16 return taps, la, lh, lb, x, xa and the
  // first-pass state
  localparam int unsigned TDC_BITS     = 39;

  // TDC tap timing in fine steps, as each flop sees the pulse against the
  // sampling edge (line bench, TDC case, mean of the three corners)
  localparam int          TDC_BASE      = 32;
  localparam int          TDC_M_TAP     = -18;
  localparam int          TDC_ENTRY     = -15;
  localparam int          TDC_TURN      = 17;
  localparam int          TDC_A_LATE    = 6;
  localparam int          TDC_LA_OFFSET = 13;
  localparam int          TDC_LH_STEP   = 18;
  localparam int          TDC_LB_STEP   = 35;
  localparam int          TDC_X_RETURN  = 39;
  localparam int unsigned XA_DELAY      = 16;
  // A pulse tap reads high this long after the pulse reached it, about the
  // pulse's width plus the flops' aperture
  localparam int unsigned PULSE_WIDTH   = 44;

  // Encoder bin, in fine steps of elapsed time, above which a relock
  // searches from 8
  localparam int unsigned WIDE_BIN     = 20;

  // Tracking: moves one way that end a lock, or restart a search before it
  localparam int unsigned LOCK_LOSS_MOVES = 3;
  localparam int unsigned LOSS_MOVES      = 6;
  localparam int unsigned END_HOLDS       = 4;

endpackage
