// ---------------------------------------------------------------------------
// behav_core.sv  Behavioural clock path, wired as dcc_core
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_core #(
  parameter real STEP     = 105.0,
  parameter real PASS_MIN = 400.0
) (
  input  logic        clk_in,
  input  logic        rst_n,
  input  logic        bias_en,
  input  logic        run,
  input  logic        acquire,
  input  logic        load,
  input  logic        load_now,
  input  logic [31:0] coarse,
  input  logic [15:0] fine,
  output logic        clk_out,
  output logic        clk_div4,
  output logic        late,
  output logic        seen,
  output logic        done,
  output logic [67:0] tdc
);

  // ---------------------------------------------------------------------------
  // Delays, typical corner
  // ---------------------------------------------------------------------------

  // Gate delays are fitted to steer_tb (p_in to m 135 ps, x to m 137 ps,
  // p_in to ref 88 ps, x to fb 86 ps). T_INV and T_NAND3 are off the
  // timing path and estimated.
  localparam real HALF_STEP = STEP / 2.0;
  localparam real T_INV     = 25.0;
  localparam real T_INVX    = 37.0;
  localparam real T_NAND2   = 50.0;
  localparam real T_NAND3   = 60.0;
  localparam real T_MERGE   = 86.0;
  localparam real CLK_TO_Q  = 112.0;

  // The interpolator takes what is left of the pass at code 0 after the
  // recirculation gate, the merge and one turn of the lattice.
  localparam real FINE_INTRINSIC = PASS_MIN - T_NAND2 - T_MERGE - HALF_STEP;

  // ---------------------------------------------------------------------------
  // Nets
  // ---------------------------------------------------------------------------

  logic        p_in, x, a, b, m, ref_pulse, fb, pass, strobe, tdc_clk, q;
  logic        vbp, vbn, up, dn;
  logic [31:0] sel;
  logic [15:0] en;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  // pulse source and steering
  behav_pulse_gen u_pulse (
    .clk_in (clk_in),
    .p_in   (p_in)
  );

  behav_steer #(
    .T_INV    (T_INV),
    .T_INVX   (T_INVX),
    .T_NAND2  (T_NAND2),
    .T_NAND3  (T_NAND3),
    .T_MERGE  (T_MERGE),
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
    .strobe  (strobe),
    .tdc_clk (tdc_clk),
    .done    (done)
  );

  // coarse lattice with its TDC
  behav_coarse_line #(
    .HALF_STEP (HALF_STEP),
    .CLK_TO_Q  (CLK_TO_Q)
  ) u_coarse (
    .m       (m),
    .x       (x),
    .pass    (pass),
    .tdc_clk (tdc_clk),
    .sel     (sel),
    .a       (a),
    .b       (b),
    .tdc     (tdc)
  );

  // codes, loaded together on the strobe
  behav_code_latch #(
    .CLK_TO_Q (CLK_TO_Q)
  ) u_latch (
    .coarse   (coarse),
    .fine     (fine),
    .load     (load),
    .load_now (load_now),
    .strobe   (strobe),
    .sel      (sel),
    .en       (en)
  );

  // interpolator and its bias
  behav_fine_line #(
    .INTRINSIC (FINE_INTRINSIC)
  ) u_fine (
    .a   (a),
    .b   (b),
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
    .clk_div4 (clk_div4),
    .late     (late),
    .seen     (seen),
    .up       (up),
    .dn       (dn)
  );

  behav_toggle_flop #(
    .CLK_TO_Q (CLK_TO_Q)
  ) u_toggle (
    .m     (m),
    .pass  (pass),
    .rst_n (rst_n),
    .q     (q)
  );

  behav_out_buffer u_out (
    .q       (q),
    .clk_out (clk_out)
  );

  behav_clock_div4 #(
    .CLK_TO_Q (CLK_TO_Q)
  ) u_div (
    .clk_in   (clk_in),
    .rst_n    (rst_n),
    .clk_div4 (clk_div4)
  );

endmodule
