// ---------------------------------------------------------------------------
// behav_dut.sv  Behavioural core and logic for the d_cosim deck
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_dut #(
  parameter int  COARSE_UNITS = 16,
  parameter int  FINE_CODES   = 32,
  parameter int  FINE_TOP     = 31,
  parameter int  FINE_BITS    = 16,
  parameter int  TDC_BITS     = 39,
  parameter bit  PAIR_BIT     = 1'b1,
  parameter int  SEARCH_STEP  = 8,
  parameter real BUS_HALF     = 5000.0,
  parameter real OUTPUT_DELAY = 1000.0 - 2.0 * 112.0,

  // clock path, set by the loop bench from the line measured at its corner
  parameter real T_INVX       = 37.0,
  parameter real T_NAND2      = 50.0,
  parameter real T_MERGE      = 86.0,
  parameter real T_GREF       = 50.0,
  parameter real PULSE_DELAY  = 139.0,
  parameter real PULSE_WIDTH  = 214.0,
  parameter real Q_RISE       = 112.0,
  parameter real Q_FALL       = 112.0,
  parameter real OUT_RISE     = 144.0,
  parameter real OUT_FALL     = 145.5,
  parameter real DIV_DELAY    = 112.0,
  parameter real STEP         = 105.0
) (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_out,
  output logic locked
);

  logic                bus_clk = 1'b0;
  logic                clk_div4, late, seen, done;
  logic [TDC_BITS-1:0] tdc;
  logic [7:0]          bus_rdata;

  logic [COARSE_UNITS-1:0] coarse,   coarse_d   = '0;
  logic [FINE_BITS-1:0]    fine,     fine_d     = '0;
  logic                    load,     load_d     = 1'b0;
  logic                    load_now, load_now_d = 1'b0;
  logic                    acquire,  acquire_d  = 1'b0;
  logic                    run,      run_d      = 1'b0;
  logic                    bias_en,  bias_en_d  = 1'b0;

  // bus clock for the status register
  always #(BUS_HALF) bus_clk = ~bus_clk;

  behav_core #(
    .COARSE_UNITS (COARSE_UNITS),
    .FINE_CODES   (FINE_CODES),
    .FINE_BITS    (FINE_BITS),
    .TDC_BITS     (TDC_BITS),
    .PAIR_BIT     (PAIR_BIT),
    .STEP         (STEP),
    .T_INVX       (T_INVX),
    .T_NAND2      (T_NAND2),
    .T_MERGE      (T_MERGE),
    .T_GREF       (T_GREF),
    .PULSE_DELAY  (PULSE_DELAY),
    .PULSE_WIDTH  (PULSE_WIDTH),
    .Q_RISE       (Q_RISE),
    .Q_FALL       (Q_FALL),
    .OUT_RISE     (OUT_RISE),
    .OUT_FALL     (OUT_FALL),
    .DIV_DELAY    (DIV_DELAY)
  ) u_core (
    .clk_in   (clk_in),
    .rst_n    (rst_n),
    .bias_en  (bias_en_d),
    .run      (run_d),
    .acquire  (acquire_d),
    .load     (load_d),
    .load_now (load_now_d),
    .coarse   (coarse_d),
    .fine     (fine_d),
    .clk_out  (clk_out),
    .clk_div4 (clk_div4),
    .late     (late),
    .seen     (seen),
    .done     (done),
    .tdc      (tdc)
  );

  dcc_logic u_logic (
    .clk_div4  (clk_div4),
    .rst_n     (rst_n),
    .late      (late),
    .seen      (seen),
    .done      (done),
    .tdc       (tdc),
    .bus_clk   (bus_clk),
    .bus_write (1'b0),
    .bus_addr  (3'd1),
    .bus_wdata (8'd0),
    .bus_rdata (bus_rdata),
    .coarse    (coarse),
    .fine      (fine),
    .load      (load),
    .load_now  (load_now),
    .acquire   (acquire),
    .run       (run),
    .bias_en   (bias_en)
  );

  assign locked = u_logic.u_control.locked;

  // logic outputs through the clock tree and kit buffers
  always @(coarse)   coarse_d   <= #(OUTPUT_DELAY) coarse;
  always @(fine)     fine_d     <= #(OUTPUT_DELAY) fine;
  always @(load)     load_d     <= #(OUTPUT_DELAY) load;
  always @(load_now) load_now_d <= #(OUTPUT_DELAY) load_now;
  always @(acquire)  acquire_d  <= #(OUTPUT_DELAY) acquire;
  always @(run)      run_d      <= #(OUTPUT_DELAY) run;
  always @(bias_en)  bias_en_d  <= #(OUTPUT_DELAY) bias_en;

  // ---------------------------------------------------------------------------
  // Event record (+events, behav_events.txt in the run folder)
  // ---------------------------------------------------------------------------

  // Edges at ref, fb and the output, and the logic's state at each of its
  // clock edges, for the bench's own measurement.
  int events = 0;

  initial begin
    if ($test$plusargs("events")) begin
      events = $fopen("behav_events.txt", "w");
      if (events == 0) $fatal(1, "behav_dut: cannot open behav_events.txt");
    end
  end

  always @(posedge u_core.ref_pulse) if (events) $fdisplay(events, "ref %0.3f", $realtime);
  always @(posedge u_core.fb)        if (events) $fdisplay(events, "fb %0.3f", $realtime);
  always @(posedge clk_out)          if (events) $fdisplay(events, "out_rise %0.3f", $realtime);
  always @(negedge clk_out)          if (events) $fdisplay(events, "out_fall %0.3f", $realtime);
  always @(posedge clk_in)           if (events) $fdisplay(events, "in_rise %0.3f", $realtime);

  always @(posedge clk_div4)
    if (events)
      $fdisplay(events, "logic %0.3f state %0d coarse %0d fine %0d locked %0d late %0d",
                $realtime, u_logic.u_control.state, u_logic.u_control.coarse_code,
                u_logic.u_control.fine_code, u_logic.u_control.locked, late);

  // ---------------------------------------------------------------------------
  // Preset codes (+preset_coarse=C +preset_fine=F), bench only
  // ---------------------------------------------------------------------------

  // The same registers as the transistor bench's wrapper sets, forced
  // through the first logic cycle after reset: the search starts at the
  // preset code with its first step (or in LOCKED with +preset_locked=1),
  // and load_now places the code while the line is empty.
  int   preset_coarse = 0;
  int   preset_fine   = 0;
  int   preset_step   = SEARCH_STEP;
  int   preset_locked = 0;

  initial begin
    if ($value$plusargs("preset_coarse=%d", preset_coarse)) begin
      void'($value$plusargs("preset_fine=%d", preset_fine));
      void'($value$plusargs("preset_step=%d", preset_step));
      void'($value$plusargs("preset_locked=%d", preset_locked));
      if (preset_locked != 0) preset_step = 1;
      // d_cosim raises rst_n from its initial 0 at time zero, so the preset
      // waits for the end of a real reset
      @(negedge rst_n);
      @(posedge rst_n);
      #1;
      force u_logic.u_logic_reset.stage      = 1'b1;
      force u_logic.u_logic_reset.reset_n    = 1'b1;
      force u_logic.u_control.state          = preset_locked ? dcc_pkg::LOCKED : dcc_pkg::SEARCH;
      force u_logic.u_control.step           = 4'(preset_step);
      force u_logic.u_control.tracking       = (preset_step == 1);
      force u_logic.u_control.hold           = 1'b0;
      force u_logic.u_control.paced          = 1'b0;
      force u_logic.u_control.have_direction = 1'b0;
      force u_logic.u_control.reversals      = preset_locked ? 2'd2 : 2'd0;
      force u_logic.u_control.run_length     = 3'd0;
      force u_logic.u_control.end_count      = 3'd0;
      force u_logic.u_control.manual_active  = 1'b0;
      force u_logic.u_control.coarse_code    = 4'(preset_coarse);
      force u_logic.u_control.fine_code      = 5'(preset_fine);
      force u_logic.u_control.coarse         = coarse_bits(preset_coarse);
      force u_logic.u_control.fine           = fine_bits(preset_fine);
      force u_logic.u_control.run            = 1'b1;
      force u_logic.u_control.load           = 1'b0;
      force u_logic.u_control.load_now       = 1'b1;
      force u_logic.u_control.acquire        = 1'b0;
      force u_logic.u_control.locked         = (preset_locked != 0);
      force u_logic.u_control.acquiring      = 1'b0;
      force u_logic.u_control.in_standby     = 1'b0;
      force u_logic.u_control.cal_fail       = 1'b0;
      @(posedge clk_div4);
      #1;
      force u_logic.u_control.load_now       = 1'b0;
      #1;
      release u_logic.u_logic_reset.stage;
      release u_logic.u_logic_reset.reset_n;
      release u_logic.u_control.state;
      release u_logic.u_control.step;
      release u_logic.u_control.tracking;
      release u_logic.u_control.hold;
      release u_logic.u_control.paced;
      release u_logic.u_control.have_direction;
      release u_logic.u_control.reversals;
      release u_logic.u_control.run_length;
      release u_logic.u_control.end_count;
      release u_logic.u_control.manual_active;
      release u_logic.u_control.coarse_code;
      release u_logic.u_control.fine_code;
      release u_logic.u_control.coarse;
      release u_logic.u_control.fine;
      release u_logic.u_control.run;
      release u_logic.u_control.load;
      release u_logic.u_control.load_now;
      release u_logic.u_control.acquire;
      release u_logic.u_control.locked;
      release u_logic.u_control.acquiring;
      release u_logic.u_control.in_standby;
      release u_logic.u_control.cal_fail;
    end
  end

  function automatic logic [COARSE_UNITS-1:0] coarse_bits(input int code);
    logic [COARSE_UNITS-1:0] bits;
    for (int i = 0; i < COARSE_UNITS; i++) bits[i] = (i < code);
    return bits;
  endfunction

  function automatic logic [FINE_BITS-1:0] fine_bits(input int code);
    logic [FINE_BITS-1:0] bits;
    if (PAIR_BIT) begin
      for (int i = 0; i < FINE_BITS - 1; i++) bits[i] = (i < code % FINE_BITS);
      bits[FINE_BITS-1] = (code >= FINE_BITS);
    end else
      for (int i = 0; i < FINE_BITS; i++) bits[i] = (i < code);
    return bits;
  endfunction

endmodule
