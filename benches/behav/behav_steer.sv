// ---------------------------------------------------------------------------
// behav_steer.sv  Behavioural steering and acquisition sequencer
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

// ---------------------------------------------------------------------------
// Gates private to steer
// ---------------------------------------------------------------------------

// Gates keep the inertial delay of a continuous assignment, so a runt
// shorter than one gate delay dies as it would in silicon and a latch hit
// by one settles instead of ringing.

module behav_steer_inv #(
  parameter real DELAY = 15.0
) (
  input  logic a,
  output logic y
);
  assign #(DELAY) y = ~a;
endmodule

module behav_steer_nand2 #(
  parameter real DELAY = 25.0
) (
  input  logic a,
  input  logic b,
  output logic y
);
  assign #(DELAY) y = ~(a & b);
endmodule

module behav_steer_nand3 #(
  parameter real DELAY = 35.0
) (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic y
);
  assign #(DELAY) y = ~(a & b & c);
endmodule

// ---------------------------------------------------------------------------
// Steering
// ---------------------------------------------------------------------------

// ref is a keyword in SystemVerilog, so that port is an escaped name.
module behav_steer #(
  parameter real T_INV    = 15.0,
  parameter real T_INVX   = 20.0,
  parameter real T_NAND2  = 25.0,
  parameter real T_NAND3  = 35.0,
  parameter real T_MERGE  = 25.0,
  parameter real T_GREF   = 25.0,
  parameter real CLK_TO_Q = 112.0
) (
  input  logic p_in,
  input  logic x,
  input  logic a,
  input  logic acquire,
  input  logic run,
  input  logic rst_n,
  output logic m,
  output logic \ref ,
  output logic fb,
  output logic pass,
  output logic first,
  output logic clear,
  output logic tdc_clk,
  output logic done
);

  logic p_inb, run_q, run_qb, acq1, acq2, acq3, acq2b, acq3b;
  logic req_b, admit, busy, busy_r, busy_b, done_b, done_r;
  logic taken, taken_r, fbset_b, en_line;
  logic gin_b, ref_b, tdce_b, tdc_en, tdc_b;
  logic src, src_r, m_b, passd_b, passd;
  logic rce_b, rc_en, xr_b, fb_b;
  logic en_b, en_ok, x_b, due, due_b;
  logic tie_high = 1'b1;

  // control sampled on the falling edge of p_in
  behav_steer_inv   #(T_INV)     u_pinv   (p_in, p_inb);
  behav_dflop       #(CLK_TO_Q)  u_runq   (run, p_inb, run_q);
  behav_dflop       #(CLK_TO_Q)  u_acq1   (acquire, p_inb, acq1);
  behav_dflop       #(CLK_TO_Q)  u_acq2   (acq1, p_inb, acq2);
  behav_dflop       #(CLK_TO_Q)  u_acq3   (acq2, p_inb, acq3);
  behav_steer_inv   #(T_INV)     u_acq2i  (acq2, acq2b);
  behav_steer_inv   #(T_INV)     u_acq3i  (acq3, acq3b);
  behav_steer_inv   #(T_INV)     u_runqi  (run_q, run_qb);

  // request and admission
  behav_steer_nand2 #(T_NAND2)   u_req    (acq1, acq2b, req_b);
  behav_steer_nand2 #(T_NAND2)   u_admit  (run_qb, req_b, admit);

  // busy latch
  behav_steer_nand2 #(T_NAND2)   u_busy   (req_b, busy_r, busy);
  behav_steer_nand3 #(T_NAND3)   u_busyr  (busy, done_b, rst_n, busy_r);
  behav_steer_inv   #(T_INV)     u_busyi  (busy, busy_b);
  behav_steer_inv   #(T_INV)     u_donei  (done, done_b);

  // taken latch
  behav_steer_nand2 #(T_NAND2)   u_taken  (tdc_b, taken_r, taken);
  behav_steer_nand3 #(T_NAND3)   u_takenr (taken, req_b, rst_n, taken_r);

  // done latch
  behav_steer_nand3 #(T_NAND3)   u_fbset  (fb, busy, taken, fbset_b);
  behav_steer_nand2 #(T_NAND2)   u_done   (fbset_b, done_r, done);
  behav_steer_nand3 #(T_NAND3)   u_doner  (done, req_b, rst_n, done_r);

  behav_steer_nand2 #(T_NAND2)   u_enl    (run_qb, busy_b, en_line);
  behav_steer_nand2 #(T_NAND2)   u_enr    (en_line, rst_n, en_b);
  behav_steer_inv   #(T_INV)     u_enri   (en_b, en_ok);

  // matched input and reference gates
  behav_steer_nand2 #(T_NAND2)   u_gin    (p_in, admit, gin_b);
  behav_steer_nand2 #(T_GREF)    u_gref   (p_in, tie_high, ref_b);
  behav_steer_inv   #(T_INVX)    u_ref    (ref_b, \ref );

  // TDC clock
  behav_steer_nand2 #(T_NAND2)   u_tdce   (acq2, acq3b, tdce_b);
  behav_steer_inv   #(T_INV)     u_tdcei  (tdce_b, tdc_en);
  behav_steer_nand2 #(T_NAND2)   u_gtdc   (p_in, tdc_en, tdc_b);
  behav_steer_inv   #(T_INVX)    u_tdc    (tdc_b, tdc_clk);

  // source latch
  behav_steer_nand2 #(T_NAND2)   u_src    (gin_b, src_r, src);
  behav_steer_nand2 #(T_NAND2)   u_srcr   (xr_b, src, src_r);

  // pass flop on the falling edge of m
  behav_steer_inv   #(T_INV)     u_mi     (m, m_b);
  behav_steer_nand2 #(T_NAND2)   u_pd     (src, en_ok, passd_b);
  behav_steer_inv   #(T_INV)     u_pdi    (passd_b, passd);
  behav_dflop       #(CLK_TO_Q)  u_pass   (passd, m_b, pass);

  // second pass due, as in analog/steer.sp: set as the recirculated pulse
  // leaves x, cleared as the feedback pulse leaves x, cleared in reset
  behav_steer_inv   #(T_INV)     u_xi     (x, x_b);
  always @(posedge x_b or negedge rst_n)
    if (!rst_n) due <= 1'b0;
    else        due <= #(CLK_TO_Q) rc_en;
  initial due = 1'b0;
  behav_steer_inv   #(T_INV)     u_duei   (due, due_b);

  // route by the due bit alone, and matched recirculation and feedback gates
  behav_steer_nand2 #(T_NAND2)   u_rce    (due_b, en_ok, rce_b);
  behav_steer_inv   #(T_INV)     u_rcei   (rce_b, rc_en);
  behav_steer_nand2 #(T_NAND2)   u_grc    (x, rc_en, xr_b);
  behav_steer_nand2 #(T_NAND2)   u_gfb    (x, rce_b, fb_b);
  behav_steer_inv   #(T_INVX)    u_fb     (fb_b, fb);

  // symmetric merge, equal delay from either input
  behav_steer_nand2 #(T_MERGE)   u_merge  (gin_b, xr_b, m);

  // first pass and the detector's cycle clear
  assign first = src;
  behav_steer_nand2 #(T_NAND2)   u_clear  (xr_b, tie_high, clear);

endmodule
