// ---------------------------------------------------------------------------
// behav_core.sv  Behavioural clock path, wired as dcc_core
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_core #(
  parameter int  COARSE_UNITS = 16,
  parameter int  FINE_CODES   = 32,
  parameter int  FINE_BITS    = 16,
  parameter int  TDC_BITS     = 39,
  parameter bit  PAIR_BIT     = 1'b1,
  parameter real STEP         = 105.0,
  parameter real PASS_MIN     = 400.0,

  // Gate delays, fitted to steer_tb at the typical corner unless the bench
  // sets them from the line measured at its corner. T_INV and T_NAND3 are
  // off the timing path.
  parameter real T_INV        = 25.0,
  parameter real T_INVX       = 37.0,
  parameter real T_NAND2      = 50.0,
  parameter real T_NAND3      = 60.0,
  parameter real T_MERGE      = 86.0,
  parameter real T_GREF       = 50.0,
  parameter real CLK_TO_Q     = 112.0,
  parameter real PULSE_DELAY  = 139.0,
  parameter real PULSE_WIDTH  = 214.0,
  parameter real Q_RISE       = 112.0,
  parameter real Q_FALL       = 112.0,
  parameter real OUT_RISE     = 144.0,
  parameter real OUT_FALL     = 145.5,
  parameter real DIV_DELAY    = 112.0
) (
  input  logic                    clk_in,
  input  logic                    rst_n,
  input  logic                    bias_en,
  input  logic                    run,
  input  logic                    acquire,
  input  logic                    load,
  input  logic                    load_now,
  input  logic [COARSE_UNITS-1:0] coarse,
  input  logic [FINE_BITS-1:0]    fine,
  output logic                    clk_out,
  output logic                    clk_div4,
  output logic                    late,
  output logic                    seen,
  output logic                    done,
  output logic [TDC_BITS-1:0]     tdc
);

  localparam real HALF_STEP = STEP / 2.0;

  // The interpolator takes what is left of the pass at code 0 after the
  // recirculation gate, the merge and one turn of the lattice.
  localparam real FINE_INTRINSIC = PASS_MIN - T_NAND2 - T_MERGE - HALF_STEP;

  // ---------------------------------------------------------------------------
  // Nets
  // ---------------------------------------------------------------------------

  logic                    p_in, x, a, b, m, ref_pulse, fb, pass, first, clear, tdc_clk, q;
  logic                    vbp, vbn, up, dn;
  logic [COARSE_UNITS-1:0] sel;
  logic [FINE_BITS-1:0]    en;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  // pulse source and steering
  behav_pulse_gen #(
    .DELAY (PULSE_DELAY),
    .WIDTH (PULSE_WIDTH)
  ) u_pulse (
    .clk_in (clk_in),
    .p_in   (p_in)
  );

  behav_steer #(
    .T_INV    (T_INV),
    .T_INVX   (T_INVX),
    .T_NAND2  (T_NAND2),
    .T_NAND3  (T_NAND3),
    .T_MERGE  (T_MERGE),
    .T_GREF   (T_GREF),
    .CLK_TO_Q (CLK_TO_Q)
  ) u_steer (
    .p_in    (p_in),
    .x       (x),
    .a       (a),
    .acquire (acquire),
    .run     (run),
    .rst_n   (rst_n),
    .m       (m),
    .\ref    (ref_pulse),
    .fb      (fb),
    .pass    (pass),
    .first   (first),
    .clear   (clear),
    .tdc_clk (tdc_clk),
    .done    (done)
  );

  // coarse lattice with its TDC
  behav_coarse_line #(
    .COARSE_UNITS (COARSE_UNITS),
    .TDC_BITS     (TDC_BITS),
    .HALF_STEP    (HALF_STEP),
    .CLK_TO_Q     (CLK_TO_Q)
  ) u_coarse (
    .m       (m),
    .x       (x),
    .pass    (pass),
    .first   (first),
    .tdc_clk (tdc_clk),
    .sel     (sel),
    .a       (a),
    .b       (b),
    .tdc     (tdc)
  );

  // codes, loaded together by the first pass
  behav_code_latch #(
    .COARSE_UNITS (COARSE_UNITS),
    .FINE_BITS    (FINE_BITS),
    .CLK_TO_Q     (CLK_TO_Q)
  ) u_latch (
    .coarse   (coarse),
    .fine     (fine),
    .load     (load),
    .load_now (load_now),
    .a        (a),
    .x        (x),
    .first    (first),
    .sel      (sel),
    .en       (en)
  );

  // interpolator and its bias
  behav_fine_line #(
    .COARSE_UNITS (COARSE_UNITS),
    .FINE_CODES   (FINE_CODES),
    .FINE_BITS    (FINE_BITS),
    .PAIR_BIT     (PAIR_BIT),
    .STEP         (STEP),
    .INTRINSIC    (FINE_INTRINSIC)
  ) u_fine (
    .a   (a),
    .sel (sel),
    .en  (en),
    .vbp (vbp),
    .vbn (vbn),
    .x   (x)
  );

  behav_bias_ref u_bias (
    .en  (bias_en),
    .vbp (vbp),
    .vbn (vbn)
  );

  // detector, output and divider
  behav_pfd u_pfd (
    .\ref     (ref_pulse),
    .fb       (fb),
    .rst_n    (rst_n),
    .retime   (q),
    .clear    (clear),
    .clk_div4 (clk_div4),
    .late     (late),
    .seen     (seen),
    .up       (up),
    .dn       (dn)
  );

  behav_toggle_flop #(
    .RISE_DELAY (Q_RISE),
    .FALL_DELAY (Q_FALL)
  ) u_toggle (
    .m     (m),
    .pass  (pass),
    .rst_n (rst_n),
    .q     (q)
  );

  behav_out_buffer #(
    .RISE_DELAY (OUT_RISE),
    .FALL_DELAY (OUT_FALL)
  ) u_out (
    .q       (q),
    .clk_out (clk_out)
  );

  behav_clock_div4 #(
    .CLK_TO_Q (DIV_DELAY)
  ) u_div (
    .clk_in   (clk_in),
    .rst_n    (rst_n),
    .clk_div4 (clk_div4)
  );

endmodule
