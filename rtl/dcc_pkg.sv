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

  localparam int unsigned COARSE_ACQUIRE = 31;
  localparam int unsigned COARSE_RETRY   = 23;
  localparam int unsigned COARSE_TOP     = 30;
  localparam int unsigned FINE_TOP       = 16;
  localparam int unsigned FINE_START     = 8;

endpackage
