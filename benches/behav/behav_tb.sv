// ---------------------------------------------------------------------------
// behav_tb.sv  Closed loop of the behavioural core and dcc_logic
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_tb #(
  parameter int COARSE_UNITS = 16,
  parameter int FINE_BITS    = 16,
  parameter int TDC_BITS     = 39
);

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam real STEP          = 105.0;
  localparam real FINE_STEP     = STEP / 32.0;
  // two fine steps, plus the 1 ps to which the models round every edge
  localparam real LOCK_ERROR    = 2.0 * FINE_STEP + 1.0;
  localparam int  LOCK_HOLD     = 16;
  localparam int  LOCK_LIMIT    = 64;
  localparam real DUTY_LIMIT    = 2.0;
  localparam int  RESET_CYCLES  = 20;
  localparam real BUS_HALF      = 5000.0;

  // Logic outputs change 1.0 ns after the input edge at the latest, less
  // the divider's two flops.
  localparam real OUTPUT_DELAY  = 1000.0 - 2.0 * 112.0;

  // ---------------------------------------------------------------------------
  // Nets
  // ---------------------------------------------------------------------------

  logic        clk_in   = 1'b0;
  logic        rst_n    = 1'b1;
  logic        bus_clk  = 1'b0;
  logic        clk_out, clk_div4, late, seen, done;
  logic [TDC_BITS-1:0] tdc;
  logic [7:0]  bus_rdata;

  logic [COARSE_UNITS-1:0] coarse,   coarse_d   = '0;
  logic [FINE_BITS-1:0]    fine,     fine_d     = '0;
  logic        load,     load_d     = 1'b0;
  logic        load_now, load_now_d = 1'b0;
  logic        acquire,  acquire_d  = 1'b0;
  logic        run,      run_d      = 1'b0;
  logic        bias_en,  bias_en_d  = 1'b0;

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  real period    = 2500.0;
  real high_time = 625.0;
  real edge_time = 0.0;

  // Edges are placed on absolute times, so rounding to 1 ps never accumulates.
  initial forever begin
    clk_in = 1'b1;
    #(edge_time + high_time - $realtime);
    clk_in = 1'b0;
    edge_time = edge_time + period;
    #(edge_time - $realtime);
  end

  always #(BUS_HALF) bus_clk = ~bus_clk;

  // ---------------------------------------------------------------------------
  // Core and logic
  // ---------------------------------------------------------------------------

  behav_core u_core (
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
    .bus_addr  (3'd0),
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

  // logic outputs through the clock tree and kit buffers
  always @(coarse)   coarse_d   <= #(OUTPUT_DELAY) coarse;
  always @(fine)     fine_d     <= #(OUTPUT_DELAY) fine;
  always @(load)     load_d     <= #(OUTPUT_DELAY) load;
  always @(load_now) load_now_d <= #(OUTPUT_DELAY) load_now;
  always @(acquire)  acquire_d  <= #(OUTPUT_DELAY) acquire;
  always @(run)      run_d      <= #(OUTPUT_DELAY) run;
  always @(bias_en)  bias_en_d  <= #(OUTPUT_DELAY) bias_en;

  // ---------------------------------------------------------------------------
  // Phase error between ref and fb
  // ---------------------------------------------------------------------------

  int  cycle;
  int  hold_count;
  int  lock_cycle;
  bit  verbose;
  real last_ref = -1.0e9;
  real last_fb  = -1.0e9;
  real phase_error;

  always @(posedge clk_in) if (rst_n) cycle++;

  always @(posedge u_core.fb) last_fb = $realtime;

  // Each ref is judged half a period later, against the fb nearest to it.
  always @(posedge u_core.ref_pulse) begin
    real ref_time;
    int  ref_cycle;
    ref_time  = $realtime;
    ref_cycle = cycle;
    last_ref  = ref_time;
    #(period / 2.0);
    if (rst_n) begin
      if (last_fb > ref_time - period / 2.0)
        phase_error = last_fb - ref_time;
      else
        phase_error = 1.0e9;

      if (phase_error <= LOCK_ERROR && phase_error >= -LOCK_ERROR) begin
        hold_count++;
        if (hold_count == LOCK_HOLD && lock_cycle < 0)
          lock_cycle = ref_cycle - LOCK_HOLD + 1;
      end else
        hold_count = 0;

      if (verbose)
        $display("  cycle %4d  error %10.1f ps  coarse %2d  fine %2d  late %b  seen %b",
                 ref_cycle, phase_error, $countones(coarse), $countones(fine), late, seen);
    end
  end

  // ---------------------------------------------------------------------------
  // Output duty cycle
  // ---------------------------------------------------------------------------

  real rise_times [$];
  real fall_times [$];

  always @(posedge clk_out) if (rst_n) rise_times.push_back($realtime);
  always @(negedge clk_out) if (rst_n) fall_times.push_back($realtime);

  // high time over period, from the last 16 whole cycles
  function automatic real duty_last(input int count);
    real high_sum;
    int  first;
    int  last;
    high_sum = 0.0;
    last     = rise_times.size() - 2;
    first    = last - count + 1;
    if (first < 0) return -1.0;
    for (int k = first; k <= last; k++)
      foreach (fall_times[f])
        if (fall_times[f] > rise_times[k] && fall_times[f] < rise_times[k + 1]) begin
          high_sum += fall_times[f] - rise_times[k];
          break;
        end
    return 100.0 * high_sum / (rise_times[last + 1] - rise_times[first]);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  real freq_list [3] = '{300.0, 400.0, 500.0};
  real duty_list [2] = '{25.0, 75.0};
  int  passed = 0;
  int  failed = 0;
  int  cycles = 160;

  task automatic run_case(input real freq_mhz, input real duty_pct);
    real duty;
    bit  ok;

    rst_n      = 1'b0;
    period     = 1.0e6 / freq_mhz;
    high_time  = period * duty_pct / 100.0;
    repeat (RESET_CYCLES) @(posedge clk_in);

    cycle      = 0;
    hold_count = 0;
    lock_cycle = -1;
    rise_times.delete();
    fall_times.delete();
    rst_n = 1'b1;
    repeat (cycles) @(posedge clk_in);

    duty = duty_last(LOCK_HOLD);
    ok   = lock_cycle >= 0 && lock_cycle <= LOCK_LIMIT &&
           duty >= 50.0 - DUTY_LIMIT && duty <= 50.0 + DUTY_LIMIT;
    if (ok) passed++;
    else    failed++;

    $display("%3.0f MHz  %2.0f%%  locked %0d  lock_cycle %3d  duty_pct %6.2f  coarse %2d  fine %2d  %s",
             freq_mhz, duty_pct, lock_cycle >= 0, lock_cycle, duty,
             $countones(coarse), $countones(fine), ok ? "PASS" : "FAIL");
  endtask

  initial begin
    real freq_mhz;
    real duty_pct;

    verbose = $test$plusargs("verbose");
    void'($value$plusargs("cycles=%d", cycles));

    if ($value$plusargs("freq_mhz=%f", freq_mhz)) begin
      if (!$value$plusargs("duty_pct=%f", duty_pct)) duty_pct = 50.0;
      run_case(freq_mhz, duty_pct);
    end else begin
      foreach (freq_list[f])
        foreach (duty_list[d])
          run_case(freq_list[f], duty_list[d]);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
