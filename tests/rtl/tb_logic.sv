// ---------------------------------------------------------------------------
// tb_logic.sv  dcc_logic against a behavioural delay-line model
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_logic;

  // -------------------------------------------------------------------------
  // Model settings
  // -------------------------------------------------------------------------

  localparam int ACQ_TIMEOUT   = 8;
  localparam int FAIL_RETRY    = 64;
  localparam int LOCK_BUDGET   = 16;
  localparam int RELOCK_BUDGET = 8;
  localparam int STROBE_DELAY  = 500;
  localparam int BUS_PERIOD    = 20000;
  localparam int CLOCK_TIMEOUT = 192;

  int  period     = 3333;
  real pass_zero  = 570.0;
  real coarse_ps  = 177.0;

  // Fault modes
  logic no_pulse  = 1'b0;
  logic no_done   = 1'b0;
  logic no_seen   = 1'b0;
  logic stopped   = 1'b0;

  // -------------------------------------------------------------------------
  // Device
  // -------------------------------------------------------------------------

  logic        clk_in    = 1'b0;
  logic        clk_div4  = 1'b0;
  logic        bus_clk   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        late      = 1'b0;
  logic        seen      = 1'b0;
  logic        done      = 1'b0;
  logic [dcc_pkg::TDC_BITS-1:0] tdc = '0;
  logic        bus_write = 1'b0;
  logic [2:0]  bus_addr  = '0;
  logic [7:0]  bus_wdata = '0;

  logic [7:0]  bus_rdata;
  logic [15:0] coarse;
  logic [15:0] fine;
  logic        load, load_now, acquire, run, bias_en;

  dcc_logic #(.ACQ_TIMEOUT(ACQ_TIMEOUT)) dut (.*);

  // -------------------------------------------------------------------------
  // Clocks
  // -------------------------------------------------------------------------

  always begin
    wait (!stopped);
    clk_in = 1'b1;
    #(period / 2);
    clk_in = 1'b0;
    #(period - period / 2);
  end

  logic divider = 1'b0;
  always @(posedge clk_in) begin
    divider <= !divider;
    if (divider) clk_div4 <= !clk_div4;
  end

  always #(BUS_PERIOD / 2) bus_clk = !bus_clk;

  int cycle = 0;
  always @(posedge clk_div4) cycle <= cycle + 1;

  // -------------------------------------------------------------------------
  // Line model
  // -------------------------------------------------------------------------

  int applied_coarse = 0;
  int applied_fine   = 0;

  function automatic int ones(input logic [15:0] bits);
    int n = 0;
    for (int i = 0; i < 16; i++) n += bits[i];
    return n;
  endfunction

  function automatic int coarse_of(input logic [15:0] bits);
    return ones(bits);
  endfunction

  function automatic int fine_of(input logic [15:0] bits);
    return 16 * bits[15] + ones({1'b0, bits[14:0]});
  endfunction

  function automatic real pass_ps(input int c, input int f);
    return pass_zero + c * coarse_ps + f * coarse_ps / 32.0;
  endfunction

  // A node is high from arrival for the first pass's width on that pass,
  // and for the second pass's width (x's pulse) one loop later
  function automatic logic hit(input real ts, input real arrival, input real first_width,
                               input real second_width, input real loop);
    return (ts >= arrival && ts < arrival + first_width) ||
           (ts >= arrival + loop && ts < arrival + loop + second_width);
  endfunction

  // la, lh and lb are latched until x's pulse has passed
  function automatic logic held(input real ts, input real arrival, input real leave, input real loop);
    return (ts >= arrival && ts < leave) || (ts >= arrival + loop && ts < leave + loop);
  endfunction

  // TDC sampled one input period after the admitted pulse entered m, each
  // node where its flop sees it (the model plant's timing in fine steps)
  function automatic logic [dcc_pkg::TDC_BITS-1:0] tdc_pattern(input real ts, input int c, input int f);
    logic [dcc_pkg::TDC_BITS-1:0] bits;
    real step, loop, width, width_x, back, la, x, clear;
    step    = coarse_ps / 32.0;
    width   = 1.3 * coarse_ps;
    width_x = 1.4 * coarse_ps;
    loop    = pass_ps(c, f);
    la      = (12.7 + 32 * c) * step;
    x       = loop - 39.3 * step;
    clear   = x + width_x;
    bits    = '0;
    bits[0] = hit(ts, -17.6 * step, width, width_x, loop);
    for (int j = 0; j < 16; j++) begin
      if (j < c)
        bits[1 + j] = hit(ts, (-14.5 + 16 * j) * step, width, width_x, loop);
      if (j <= c) begin
        back = (2.2 + 32 * c - 16 * j + (j == 0 ? 6.2 : 0.0)) * step;
        bits[17 + j] = hit(ts, back, width, width_x, loop);
      end
    end
    bits[33] = held(ts, la, clear, loop);
    bits[34] = held(ts, la + 17.8 * step, clear, loop);
    bits[35] = held(ts, la + 35.1 * step, clear, loop);
    bits[36] = held(ts, x, clear, loop);
    bits[37] = held(ts, x + 16.5 * step, clear + 16.5 * step, loop);
    bits[38] = (ts >= 0.0) && (ts < loop);
    return bits;
  endfunction

  // code_latch: load_now at once, load on each strobe while running
  always @(posedge clk_in) begin
    #(STROBE_DELAY);
    if (load_now || (load && run)) begin
      applied_coarse = coarse_of(coarse);
      applied_fine   = fine_of(fine);
    end
  end

  // pfd: late retimed half a period after the reference
  always @(posedge clk_in) begin
    #(period / 2);
    if (run) late = 2.0 * pass_ps(applied_coarse, applied_fine) > period;
  end

  // pfd: seen set by feedback while clk_div4 is low
  always @(posedge clk_in) begin
    #100;
    if (!clk_div4 && run && !no_seen) seen = 1'b1;
  end
  always @(posedge clk_div4) #100 seen = 1'b0;

  // steer: admit the next pulse, clock the TDC a period later, then done
  int acquisitions = 0;
  int acquired_coarse [$];
  bit acquired_wide [$];
  always @(posedge acquire) begin
    real loop;
    int  c, k;
    acquisitions++;
    @(posedge clk_in);
    done = 1'b0;
    c    = applied_coarse;
    k    = applied_fine;
    acquired_coarse.push_back(c);
    loop = pass_ps(c, k);
    #(period);
    tdc = no_pulse ? '0 : tdc_pattern(real'(period), c, k);
    if (2.0 * loop > period) #(2.0 * loop - period);
    #100;
    acquired_wide.push_back(dut.u_control.wide);
    if (!no_done) done = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Scoreboard
  // -------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input logic ok, input string name);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t=%0t cycle=%0d)", name, $time, cycle);
    end
  endtask

  function automatic logic is_thermometer(input logic [15:0] bits);
    return ((bits + 16'd1) & bits) == 16'd0;
  endfunction

  function automatic logic is_step(input int move);
    int size;
    size = (move < 0) ? -move : move;
    return size == 1 || size == 2 || size == 4 || size == 8;
  endfunction

  // Code moves while searching and tracking
  int  out_delay;
  int  previous_delay = 0;
  int  previous_coarse = 0;
  int  moves [$];
  int  carries = 0;
  int  bad_moves = 0;
  int  bad_codes = 0;
  int  lock_cycle = -1;
  int  good_since = -1;
  int  run_low_streak = 0;
  int  run_low_max = 0;
  int  run_drops = 0;

  function automatic string move_list();
    string text;
    int    value;
    text = "";
    for (int i = 0; i < moves.size(); i++) begin
      value = moves[i];
      text  = {text, $sformatf("%0d ", value)};
    end
    return text;
  endfunction

  always @(posedge clk_div4) begin
    #1;
    if (!is_thermometer(coarse) || coarse[15] || !is_thermometer({1'b0, fine[14:0]}))
      bad_codes++;
    out_delay = 32 * coarse_of(coarse) + fine_of(fine);
    if (!load_now && out_delay != previous_delay) begin
      moves.push_back(out_delay - previous_delay);
      if (!is_step(out_delay - previous_delay) || !load) bad_moves++;
      if (coarse_of(coarse) != previous_coarse) carries++;
    end
    if (load && !load_now && out_delay == previous_delay) bad_moves++;
    previous_delay  = out_delay;
    previous_coarse = coarse_of(coarse);

    // Pass error within two fine steps
    if ($abs(pass_ps(applied_coarse, applied_fine) - period / 2.0) <= coarse_ps / 16.0 && run) begin
      if (good_since < 0) good_since = cycle;
    end else begin
      good_since = -1;
    end

    if (!run && (dut.u_control.state == dcc_pkg::SEARCH || dut.u_control.state == dcc_pkg::LOCKED)) begin
      run_low_streak++;
      if (run_low_streak > run_low_max) run_low_max = run_low_streak;
    end else begin
      if (run_low_streak > 0) run_drops++;
      run_low_streak = 0;
    end
  end

  // -------------------------------------------------------------------------
  // Bus
  // -------------------------------------------------------------------------

  task automatic bus_write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(posedge bus_clk);
    #1;
    bus_write = 1'b1;
    bus_addr  = addr;
    bus_wdata = data;
    @(posedge bus_clk);
    #1;
    bus_write = 1'b0;
  endtask

  task automatic bus_read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge bus_clk);
    bus_addr = addr;
    #1;
    data = bus_rdata;
  endtask

  // -------------------------------------------------------------------------
  // Scenario helpers
  // -------------------------------------------------------------------------

  int release_cycle;

  task automatic restart(input int new_period, input real new_pass_zero, input real new_coarse_ps);
    rst_n     = 1'b0;
    period    = new_period;
    pass_zero = new_pass_zero;
    coarse_ps = new_coarse_ps;
    no_pulse  = 1'b0;
    no_done   = 1'b0;
    no_seen   = 1'b0;
    late      = 1'b0;
    done      = 1'b0;
    tdc       = '0;
    applied_coarse = 0;
    applied_fine   = 0;
    acquired_coarse.delete();
    acquired_wide.delete();
    acquisitions = 0;
    repeat (3) @(posedge clk_div4);
    @(negedge clk_div4);
    rst_n = 1'b1;
    release_cycle = cycle;
    clear_log();
  endtask

  task automatic clear_log();
    moves.delete();
    carries     = 0;
    bad_moves   = 0;
    bad_codes   = 0;
    good_since  = -1;
    run_drops   = 0;
    run_low_max = 0;
  endtask

  // Logic cycles from a start cycle to a pass error that stays within two
  // fine steps for the next 24 cycles
  task automatic measure_lock(input int from, output int cycles, output int locked_after);
    int locked_at;
    locked_at = -1;
    cycles    = -1;
    while (cycle < from + 40) begin
      @(posedge clk_div4);
      #2;
      if (dut.u_control.locked && locked_at < 0) locked_at = cycle;
    end
    if (good_since >= 0 && cycle - good_since >= 24) cycles = good_since - from;
    locked_after = (locked_at < 0) ? -1 : locked_at - from;
  endtask

  function automatic logic settled();
    return $abs(pass_ps(applied_coarse, applied_fine) - period / 2.0) <= coarse_ps / 16.0;
  endfunction

  // -------------------------------------------------------------------------
  // Scenarios
  // -------------------------------------------------------------------------

  task automatic lock_from_reset(input int new_period, input real zero, input real step, input string name);
    int cycles, locked_after;
    restart(new_period, zero, step);
    measure_lock(release_cycle, cycles, locked_after);
    $display("INFO %s: pass error within two fine steps after %0d cycles, LOCKED after %0d, code %0d/%0d",
             name, cycles, locked_after, applied_coarse, applied_fine);
    check(cycles >= 0 && cycles <= LOCK_BUDGET, {name, " lock within 16 cycles of reset release"});
    check(locked_after >= 0, {name, " LOCKED declared"});
    check(bad_moves == 0 && bad_codes == 0, {name, " code moves, load and code buses"});
    check(acquired_coarse.size() == 1 && acquired_coarse[0] == 15, {name, " acquired at coarse 15"});
  endtask

  task automatic carry_across_boundary();
    int cycles, locked_after;
    // Lock code on a coarse boundary, (3, 31) and (4, 0)
    restart(2553, 570.0, 177.0);
    measure_lock(release_cycle, cycles, locked_after);
    repeat (16) @(posedge clk_div4);
    #2;
    $display("INFO carry: %0d carries, moves %s, lock after %0d, code %0d/%0d",
             carries, move_list(), cycles, applied_coarse, applied_fine);
    check(carries >= 1, "carry seen");
    check(bad_moves == 0 && bad_codes == 0, "carry moves coarse and fine on one edge");
    check(cycles >= 0 && cycles <= LOCK_BUDGET, "carry lock within budget");
    check(dut.u_control.locked, "carry: LOCKED held");
  endtask

  task automatic loss_of_lock();
    int cycles, locked_after;
    int first_eight, ones;
    logic [7:0] status;
    restart(2500, 570.0, 177.0);
    measure_lock(release_cycle, cycles, locked_after);
    check(dut.u_control.locked, "loss: locked before step");
    bus_read_reg(3'd1, status);
    check(status[0] && !status[1], "loss: STATUS locked, no lock_lost");

    // 5% frequency step up: two moves down with a held decision between
    // them (the last move before the step may be one), then a step of 8
    clear_log();
    period = 2381;
    repeat (40) @(posedge clk_div4);
    #2;
    $display("INFO loss: moves after the step %s, code %0d/%0d", move_list(), applied_coarse, applied_fine);
    first_eight = -1;
    for (int i = 0; i < moves.size() && first_eight < 0; i++)
      if (moves[i] == -8) first_eight = i;
    ones = 0;
    for (int i = 0; i < first_eight; i++)
      if (moves[i] == -1) ones++;
    check(first_eight >= 1 && first_eight <= 2 && ones == first_eight, "loss: tracking steps then a step of 8");
    check(dut.u_control.locked, "loss: locked again");
    check(settled(), "loss: pass error within two fine steps after relock");
    bus_read_reg(3'd1, status);
    check(status[1] && status[0], "loss: lock_lost sticky and locked");
    bus_write_reg(3'd1, 8'h02);
    bus_read_reg(3'd1, status);
    check(!status[1], "loss: lock_lost cleared by writing 1");
  endtask

  task automatic calibration_failure();
    int fail_edge, retry_edge;
    logic [7:0] status;
    restart(3333, 570.0, 177.0);
    no_pulse = 1'b1;
    wait (acquisitions == 2);
    @(posedge done);
    @(posedge clk_div4);
    #2;
    fail_edge = cycle;
    check(dut.u_control.state == dcc_pkg::FAIL, "no pulse: FAIL after two acquisitions");
    check(acquired_coarse.size() == 2 && acquired_coarse[0] == 15 && acquired_coarse[1] == 15,
          "no pulse: both acquisitions at the top code");
    check(!run && !load, "no pulse: run and load low in FAIL");
    repeat (4) @(posedge clk_div4);
    bus_read_reg(3'd1, status);
    check(status[2], "no pulse: STATUS cal_fail");
    bus_read_reg(3'd4, status);
    check(status == 8'd0, "no pulse: TDC register reads 0");
    @(posedge load_now);
    retry_edge = cycle;
    $display("INFO no pulse: retry %0d cycles after FAIL", retry_edge - fail_edge);
    check(retry_edge - fail_edge == FAIL_RETRY, "no pulse: retry after 64 cycles");
    check(coarse_of(coarse) == 15 && fine == '0, "no pulse: retry at coarse 15");
    while (acquired_coarse.size() < 3) @(posedge clk_div4);
    check(acquired_coarse[2] == 15, "no pulse: retry acquires at the top code");
  endtask

  task automatic acquisition_timeout();
    int acquire_edge, retry_edge;
    restart(3333, 570.0, 177.0);
    no_done = 1'b1;
    @(posedge acquire);
    acquire_edge = cycle;
    @(posedge load_now);
    retry_edge = cycle;
    $display("INFO timeout: retry load %0d cycles after acquire", retry_edge - acquire_edge);
    check(retry_edge - acquire_edge == ACQ_TIMEOUT, "timeout: retry after ACQ_TIMEOUT cycles");
    check(coarse_of(coarse) == 15, "timeout: retry at coarse 15");
    @(posedge acquire);
    acquire_edge = cycle;
    repeat (ACQ_TIMEOUT) @(posedge clk_div4);
    #2;
    check(dut.u_control.state == dcc_pkg::FAIL && dut.u_control.cal_fail, "timeout: FAIL after second timeout");
  endtask

  task automatic missing_feedback();
    int cycles, locked_after;
    int before_coarse, before_fine;
    restart(2500, 570.0, 177.0);
    measure_lock(release_cycle, cycles, locked_after);
    before_coarse = coarse_of(coarse);
    before_fine   = fine_of(fine);
    clear_log();
    no_seen = 1'b1;
    repeat (12) @(posedge clk_div4);
    #2;
    $display("INFO missing feedback: %0d run drops, longest %0d cycle", run_drops, run_low_max);
    check(run_drops >= 5 && run_low_max == 1, "seen 0: run dropped for one cycle at a time");
    check(coarse_of(coarse) == before_coarse && fine_of(fine) == before_fine, "seen 0: code held");
    no_seen = 1'b0;
    repeat (8) @(posedge clk_div4);
    #2;
    check(run && dut.u_control.locked, "seen 0: running and locked after feedback returns");
  endtask

  task automatic pulse_back_at_m();
    int target;
    logic [7:0] value;
    // Fast corner at 393 MHz: the sample finds the pulse back at m with the
    // first-pass state clear and the latched edges of its first pass high
    restart(2545, 450.0, 139.0);
    wait (acquisitions == 1);
    @(posedge done);
    #2;
    check(tdc[0] && !tdc[38] && tdc[33], "near m: m and la high, first-pass state clear");
    @(posedge clk_div4);
    #2;
    target = int'((period / 2.0 - pass_zero) / (coarse_ps / 32.0));
    $display("INFO near m: start %0d/%0d, target %0d", coarse_of(coarse), fine_of(fine), target);
    check($abs(32 * coarse_of(coarse) + fine_of(fine) - target) <= 8, "near m: read as second pass");
    repeat (20) @(posedge clk_div4);
    bus_read_reg(3'd4, value);
    check(value == dut.u_control.tdc_position && value != 0, "near m: TDC register");
    check(dut.u_control.locked, "near m: locks");
  endtask

  task automatic standby_exit();
    int cycles, locked_after, exit_cycle, step;
    int kept_coarse, kept_fine;
    logic [7:0] status;
    restart(2500, 570.0, 177.0);
    measure_lock(release_cycle, cycles, locked_after);

    bus_write_reg(3'd0, 8'h03);
    repeat (4) @(posedge clk_div4);
    #2;
    kept_coarse = coarse_of(coarse);
    kept_fine   = fine_of(fine);
    check(!run && !load && bias_en, "standby: run low, bias on");
    repeat (20) @(posedge clk_div4);
    #2;
    check(coarse_of(coarse) == kept_coarse && fine_of(fine) == kept_fine && !run, "standby: codes kept");
    bus_read_reg(3'd1, status);
    check(status[5] && !status[0], "standby: STATUS standby");

    clear_log();
    bus_write_reg(3'd0, 8'h01);
    exit_cycle = cycle;
    measure_lock(exit_cycle, cycles, locked_after);
    $display("INFO standby exit: kept %0d/%0d, moves %s, relock after %0d, LOCKED after %0d",
             kept_coarse, kept_fine, move_list(), cycles, locked_after);
    check(acquired_coarse.size() == 2 && acquired_coarse[1] == kept_coarse + 4,
          "standby: one acquisition on exit, four codes above the kept code");
    // The turning unit's own forward tap never fires, so a pulse in that
    // unit lies in a bin of about a whole step, which the encoder flags as
    // wide, and the search then keeps its step of 8.
    step = (acquired_wide.size() == 2 && acquired_wide[1]) ? 8 : 4;
    $display("INFO standby exit: encoder bin %s", step == 8 ? "wide" : "narrow");
    check(moves.size() > 0 && (moves[0] == step || moves[0] == -step),
          "standby: unchanged coarse searches from 4, or from 8 after a wide bin");
    check(cycles >= 0 && cycles <= RELOCK_BUDGET, "standby: relock within 8 cycles");
    check(locked_after >= 0, "standby: LOCKED again");
  endtask

  task automatic disabled_keeps_codes();
    int kept;
    restart(2500, 570.0, 177.0);
    repeat (30) @(posedge clk_div4);
    bus_write_reg(3'd0, 8'h00);
    repeat (4) @(posedge clk_div4);
    #2;
    kept = 32 * coarse_of(coarse) + fine_of(fine);
    repeat (20) @(posedge clk_div4);
    #2;
    check(32 * coarse_of(coarse) + fine_of(fine) == kept && !run && !bias_en, "disabled: codes kept, run and bias off");
    bus_write_reg(3'd0, 8'h03);
    repeat (10) @(posedge clk_div4);
    bus_write_reg(3'd0, 8'h01);
    while (acquired_coarse.size() < 2) @(posedge clk_div4);
    check(acquired_coarse[1] == 15, "disabled: standby from RESET acquires from the top");
  endtask

  task automatic range_end();
    // 2L at code 0 is 1140 ps, longer than this period, so the code runs
    // down to coarse 0 fine 0 and holds there
    restart(1000, 570.0, 177.0);
    wait (dut.u_control.state == dcc_pkg::FAIL);
    #2;
    check(coarse_of(coarse) == 0 && fine == '0, "range end: FAIL held at coarse 0 fine 0");
    check(dut.u_control.cal_fail && !run, "range end: cal_fail set and run low");
  endtask

  task automatic manual_and_hold();
    int cycles, locked_after, held_coarse, held_fine;
    logic [7:0] value;
    restart(2500, 570.0, 177.0);
    measure_lock(release_cycle, cycles, locked_after);

    bus_write_reg(3'd2, 8'd8);
    bus_write_reg(3'd3, 8'd20);
    bus_write_reg(3'd0, 8'h11);
    repeat (30) @(posedge clk_div4);
    #2;
    check(applied_coarse == 8 && applied_fine == 20, "manual: code applied");
    bus_read_reg(3'd2, value);
    check(value == 8'd8, "manual: COARSE reads the manual code");
    bus_read_reg(3'd3, value);
    check(value == 8'd20, "manual: FINE reads the manual code");

    clear_log();
    bus_write_reg(3'd0, 8'h01);
    while (acquired_coarse.size() < 2) @(posedge clk_div4);
    check(acquired_coarse[1] == 15, "manual: release acquires from the top");
    repeat (30) @(posedge clk_div4);
    #2;
    check(settled(), "manual: relocked after release");

    bus_write_reg(3'd0, 8'h09);
    repeat (4) @(posedge clk_div4);
    held_coarse = applied_coarse;
    held_fine   = applied_fine;
    period = 2400;
    repeat (10) @(posedge clk_div4);
    #2;
    check(applied_coarse == held_coarse && applied_fine == held_fine && run, "hold: code frozen, running");
    bus_write_reg(3'd0, 8'h01);
  endtask

  task automatic clock_monitor();
    logic [7:0] status;
    restart(3333, 570.0, 177.0);
    repeat (40) @(posedge clk_div4);
    bus_read_reg(3'd1, status);
    check(!status[3], "clock monitor: no clock_lost while running");
    stopped = 1'b1;
    repeat (CLOCK_TIMEOUT + 8) @(posedge bus_clk);
    bus_read_reg(3'd1, status);
    check(status[3], "clock monitor: clock_lost after the input stops");
    stopped = 1'b0;
    repeat (20) @(posedge clk_div4);
    bus_read_reg(3'd1, status);
    check(status[3], "clock monitor: clock_lost sticky when the clock returns");
    bus_write_reg(3'd1, 8'h08);
    bus_read_reg(3'd1, status);
    check(!status[3], "clock monitor: clock_lost cleared by writing 1");
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  initial begin
    lock_from_reset(3333, 800.0, 243.0, "lock slow 300 MHz");
    lock_from_reset(2000, 800.0, 243.0, "lock slow 500 MHz");
    lock_from_reset(3333, 570.0, 177.0, "lock typical 300 MHz");
    lock_from_reset(2000, 570.0, 177.0, "lock typical 500 MHz");
    lock_from_reset(3333, 450.0, 139.0, "lock fast 300 MHz");
    lock_from_reset(2000, 450.0, 139.0, "lock fast 500 MHz");
    carry_across_boundary();
    loss_of_lock();
    calibration_failure();
    acquisition_timeout();
    missing_feedback();
    pulse_back_at_m();
    standby_exit();
    disabled_keeps_codes();
    range_end();
    manual_and_hold();
    clock_monitor();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic test failed");
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "logic test hung");
  end

endmodule
