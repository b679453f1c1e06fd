// ---------------------------------------------------------------------------
// loop_logic.sv  dcc_logic wrapper for the transistor loop bench
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module loop_logic (
  input  logic        clk_div4,
  input  logic        rst_n,
  input  logic        late,
  input  logic        seen,
  input  logic        done,
  input  logic [6:0]  tdc_high,
  input  logic [31:0] tdc_low,
  output logic [15:0] coarse   = '0,
  output logic [15:0] fine     = '0,
  output logic        load     = 1'b0,
  output logic        load_now = 1'b0,
  output logic        acquire  = 1'b0,
  output logic        run      = 1'b0,
  output logic        bias_en  = 1'b0,
  output logic        locked   = 1'b0,
  output logic        relocked = 1'b0
);

  // The ngspice Icarus shim keeps 32 bits a port, so the TDC arrives in
  // two ports. Their bits are in the same order as tdc[38:0].
  logic [dcc_pkg::TDC_BITS-1:0] tdc;
  assign tdc = {tdc_high, tdc_low};

  logic [15:0] core_coarse;
  logic [15:0] core_fine;
  logic        core_load, core_load_now, core_acquire, core_run, core_bias_en;
  logic [7:0]  bus_rdata;
  logic        bus_clk   = 1'b0;
  logic        bus_write = 1'b0;
  logic [2:0]  bus_addr  = 3'd0;
  logic [7:0]  bus_wdata = 8'd0;

  // d_cosim sets every input to 0 before the processes start, so a reset
  // held low from time 0 gives no falling edge, and the analog divider gives
  // no clock while reset is low. The logic gets its own power-on edge: reset
  // released for the first picosecond, then asserted for one, then rst_n.
  logic [1:0] power_on = 2'b01;
  initial begin
    #1 power_on = 2'b10;
    #1 power_on = 2'b00;
  end
  wire reset_n = power_on[0] | (!power_on[1] && rst_n);

  dcc_logic u_logic (
    .clk_div4  (clk_div4),
    .rst_n     (reset_n),
    .late      (late),
    .seen      (seen),
    .done      (done),
    .tdc       (tdc),
    .bus_clk   (bus_clk),
    .bus_write (bus_write),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_rdata (bus_rdata),
    .coarse    (core_coarse),
    .fine      (core_fine),
    .load      (core_load),
    .load_now  (core_load_now),
    .acquire   (core_acquire),
    .run       (core_run),
    .bias_en   (core_bias_en)
  );

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------

  // Clock tree and flop as one transport delay, which the bench measures on
  // transistors at its corner and passes as +out_delay_ps (clk_div4 to the
  // flop's output, less the bridges). There is no default, so a bench that
  // does not measure it stops here.
  int out_delay_ps = -1;

  initial begin
    if (!$value$plusargs("out_delay_ps=%d", out_delay_ps) || out_delay_ps < 0)
      $fatal(1, "loop_logic: no +out_delay_ps, the logic path must be measured at the corner");
    $display("loop_logic: out_delay_ps %0d", out_delay_ps);
  end

  // Every output starts at 0, because d_cosim passes on changes only: an
  // output that starts at 1 and stays there reads as 0 on the analog side.
  always @(core_coarse)   coarse   <= #(out_delay_ps) core_coarse;
  always @(core_fine)     fine     <= #(out_delay_ps) core_fine;
  always @(core_load)     load     <= #(out_delay_ps) core_load;
  always @(core_load_now) load_now <= #(out_delay_ps) core_load_now;
  always @(core_acquire)  acquire  <= #(out_delay_ps) core_acquire;
  always @(core_run)      run      <= #(out_delay_ps) core_run;
  always @(core_bias_en)  bias_en  <= #(out_delay_ps) core_bias_en;

  // LOCKED as the status register's flag would see it, bench only
  always @(u_logic.u_control.locked) locked = u_logic.u_control.locked;

  // With +stop_relocked=N, relocked rises once LOCKED, after it has been
  // low, has held for N logic cycles, so that a bench can end its run there
  // (ngspice's stop when). 0 leaves it low. Edges while rst_n is low are
  // left out, because the divider can toggle as the supplies ramp.
  int stop_relocked = 0;
  int held          = 0;
  bit lost          = 1'b0;

  initial void'($value$plusargs("stop_relocked=%d", stop_relocked));

  always @(posedge clk_div4) begin
    #1;
    if (!rst_n) begin
      held = 0;
    end else if (!u_logic.u_control.locked) begin
      lost = 1'b1;
      held = 0;
    end else if (lost) begin
      held = held + 1;
    end
    if (stop_relocked > 0 && held >= stop_relocked) relocked = 1'b1;
  end

  // -------------------------------------------------------------------------
  // State trace, bench only
  // -------------------------------------------------------------------------

  // With +trace_logic=1 every logic cycle prints one record, for example
  //   loop_logic: cycle 12 state LOCKED locked 1 coarse 3 fine 17 load 0
  // taken 1 ps after the rising edge of clk_div4, so it shows the state and
  // codes that the edge has just registered. ngspice's progress output has
  // no newline and can precede a record on the same line of the log, so a
  // reader must find the record anywhere in a line.
  int trace_logic = 0;
  int cycle       = 0;

  initial void'($value$plusargs("trace_logic=%d", trace_logic));

  always @(posedge clk_div4) begin
    cycle <= cycle + 1;
    if (trace_logic != 0) begin
      #1;
      $display("loop_logic: cycle %0d state %s locked %0d coarse %0d fine %0d load %0d",
               cycle, u_logic.u_control.state.name(), u_logic.u_control.locked,
               u_logic.u_control.coarse_code, u_logic.u_control.fine_code, u_logic.u_control.load);
    end
  end

  // -------------------------------------------------------------------------
  // Register writes, bench only
  // -------------------------------------------------------------------------

  // +bus_write0=CYCLE:ADDR:DATA (then bus_write1 and so on, in time order)
  // writes DATA to ADDR on a bus clock edge bus_phase_ps after the rising
  // edge of clk_div4 that the trace numbers CYCLE. Just after a logic edge
  // is the worst phase for a request, because it waits almost a whole logic
  // cycle more in the synchroniser. The bus clock runs at 600 MHz, the
  // fastest the registers take, only from reset release for the bus reset
  // and while a write crosses into the logic clock, and stays low
  // otherwise, so that a run without writes gets no extra events.
  //
  // +preset_fixed=N puts N in FIXED as if it had been written before the
  // run, without the four logic cycles of a write.
  localparam int BUS_HALF_PS  = 833;
  localparam int BUS_RESET_PS = 100;
  localparam int WRITES_MAX  = 4;

  int bus_phase_ps = 50;
  int preset_fixed = -1;
  int writes       = 0;
  int write_cycle [WRITES_MAX];
  int write_addr  [WRITES_MAX];
  int write_data  [WRITES_MAX];

  task automatic bus_cycle();
    bus_clk = 1'b1;
    #(BUS_HALF_PS);
    bus_clk = 1'b0;
    #(BUS_HALF_PS);
  endtask

  initial begin
    string text;
    string name;

    void'($value$plusargs("bus_phase_ps=%d", bus_phase_ps));
    for (int i = 0; i < WRITES_MAX; i++) begin
      name = $sformatf("bus_write%0d=%%s", i);
      if (!$value$plusargs(name, text)) break;
      if ($sscanf(text, "%d:%d:%d", write_cycle[i], write_addr[i], write_data[i]) != 3)
        $fatal(1, "loop_logic: bus_write%0d=%s is not CYCLE:ADDR:DATA", i, text);
      if (i > 0 && write_cycle[i] <= write_cycle[i - 1])
        $fatal(1, "loop_logic: bus_write%0d at cycle %0d, not after the write before it", i, write_cycle[i]);
      writes = i + 1;
    end

    void'($value$plusargs("preset_fixed=%d", preset_fixed));

    if (writes > 0 || preset_fixed >= 0) begin
      // Two short bus cycles release the bus reset within the first logic
      // cycle, so that a write can come in cycle 1
      @(posedge rst_n);
      repeat (2) begin
        #(BUS_RESET_PS) bus_clk = 1'b1;
        #(BUS_RESET_PS) bus_clk = 1'b0;
      end

      // after the bus reset, which would load the reset value again
      if (preset_fixed >= 0) begin
        logic [21:0] transfer;
        transfer      = u_logic.u_regs.config_transfer;
        transfer[7:0] = 8'(preset_fixed);
        $display("loop_logic: preset fixed %0d", preset_fixed);
        force u_logic.u_regs.bus_fixed       = 8'(preset_fixed);
        force u_logic.u_regs.config_transfer = transfer;
        force u_logic.u_regs.config_logic    = transfer;
        #1;
        release u_logic.u_regs.bus_fixed;
        release u_logic.u_regs.config_transfer;
        release u_logic.u_regs.config_logic;
      end

      for (int i = 0; i < writes; i++) begin
        if (cycle >= write_cycle[i])
          $fatal(1, "loop_logic: bus_write%0d at cycle %0d, which has passed", i, write_cycle[i]);
        wait (cycle == write_cycle[i]);
        #1;
        bus_addr  = 3'(write_addr[i]);
        bus_wdata = 8'(write_data[i]);
        bus_write = 1'b1;
        #(bus_phase_ps - 1);
        $display("loop_logic: bus write cycle %0d addr %0d data %0d time_ps %0t",
                 write_cycle[i], write_addr[i], write_data[i], $time);
        bus_clk = 1'b1;
        #(BUS_HALF_PS);
        bus_clk   = 1'b0;
        bus_write = 1'b0;
        #(BUS_HALF_PS);

        // until the logic has taken it and the bus side has its acknowledge,
        // about three logic cycles, so writes must lie four cycles apart
        while (u_logic.u_regs.config_pending ||
               u_logic.u_regs.write_toggle != u_logic.u_regs.write_ack)
          bus_cycle();
      end
    end
  end

  // -------------------------------------------------------------------------
  // Preset codes, bench only
  // -------------------------------------------------------------------------

  // Plusargs come from the sim_args of the d_cosim model. A file named
  // loop_preset.txt in the run folder ("coarse fine step locked") is read
  // when no plusarg is given, for simulators that do not pass them on.
  // With locked set the logic starts in LOCKED, tracking, with no decision
  // held; otherwise it starts in SEARCH at the given step.
  int   preset_coarse = 0;
  int   preset_fine   = 16;
  int   preset_step   = 8;
  int   preset_locked = 0;
  logic preset        = 1'b0;

  initial begin
    int file;
    int count;

    if ($value$plusargs("preset_coarse=%d", preset_coarse)) preset = 1'b1;
    void'($value$plusargs("preset_fine=%d", preset_fine));
    void'($value$plusargs("preset_step=%d", preset_step));
    void'($value$plusargs("preset_locked=%d", preset_locked));
    if (preset_locked != 0) preset_step = 1;

    if (!preset) begin
      file = $fopen("loop_preset.txt", "r");
      if (file != 0) begin
        count = $fscanf(file, "%d %d %d %d", preset_coarse, preset_fine, preset_step, preset_locked);
        preset = (count >= 3);
        if (count < 4) preset_locked = 0;
        $fclose(file);
      end
    end

    if (preset) begin
      $display("loop_logic: preset coarse %0d fine %0d step %0d locked %0d",
               preset_coarse, preset_fine, preset_step, preset_locked);

      // Release the reset synchroniser at once and hold the state registers
      // through the first clock, so the acquisition never starts and the
      // transistor run spends no cycles waiting for the synchroniser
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
      force u_logic.u_control.coarse         = coarse_bus(preset_coarse);
      force u_logic.u_control.fine           = fine_bus(preset_fine);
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
      // The code latch powers up with any code, perhaps one with no turning
      // unit, and then no strobe would ever load the preset. load_now high
      // for the forced cycle loads it on its falling edge with the line empty.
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

  function automatic logic [15:0] coarse_bus(input int code);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) bits[i] = (i < code);
    return bits;
  endfunction

  function automatic logic [15:0] fine_bus(input int code);
    logic [15:0] bits;
    bits[15] = (code >= 16);
    for (int i = 0; i < 15; i++) bits[i] = (i < code % 16);
    return bits;
  endfunction

endmodule
