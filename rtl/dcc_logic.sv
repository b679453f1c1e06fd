// ---------------------------------------------------------------------------
// dcc_logic.sv  Corrector control logic, top level
// ---------------------------------------------------------------------------

// FIXED_DEFAULT is the pass at code 0 in fine steps, about 3.25 coarse
// steps at every corner because the whole pass is gate delay
module dcc_logic #(
  parameter int         ACQ_TIMEOUT   = 8,
  parameter logic [7:0] FIXED_DEFAULT = 8'd104
) (
  input  logic        clk_div4,
  input  logic        rst_n,
  input  logic        late,
  input  logic        seen,
  input  logic        done,
  input  logic [dcc_pkg::TDC_BITS-1:0] tdc,
  input  logic        bus_clk,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [7:0]  bus_wdata,
  output logic [7:0]  bus_rdata,
  output logic [15:0] coarse,
  output logic [15:0] fine,
  output logic        load,
  output logic        load_now,
  output logic        acquire,
  output logic        run,
  output logic        bias_en
);

  logic       logic_reset_n;
  logic       bus_reset_n;

  logic       cfg_enable;
  logic       cfg_standby;
  logic       cfg_hold;
  logic       cfg_manual;
  logic       relock_request;
  logic [3:0] manual_coarse;
  logic [4:0] manual_fine;
  logic [7:0] fixed;

  logic [3:0] coarse_code;
  logic [4:0] fine_code;
  logic [7:0] tdc_position;
  logic       locked;
  logic       cal_fail;
  logic       acquiring;
  logic       in_standby;
  logic       lock_lost_toggle;
  logic       clock_timeout;

  // Resets
  dcc_reset_sync u_logic_reset (
    .clk     (clk_div4),
    .rst_n   (rst_n),
    .reset_n (logic_reset_n)
  );

  dcc_reset_sync u_bus_reset (
    .clk     (bus_clk),
    .rst_n   (rst_n),
    .reset_n (bus_reset_n)
  );

  // Control
  dcc_control #(
    .ACQ_TIMEOUT (ACQ_TIMEOUT)
  ) u_control (
    .clk              (clk_div4),
    .reset_n          (logic_reset_n),
    .late             (late),
    .seen             (seen),
    .done             (done),
    .tdc              (tdc),
    .cfg_enable       (cfg_enable),
    .cfg_standby      (cfg_standby),
    .cfg_hold         (cfg_hold),
    .cfg_manual       (cfg_manual),
    .relock_request   (relock_request),
    .manual_coarse    (manual_coarse),
    .manual_fine      (manual_fine),
    .fixed            (fixed),
    .coarse           (coarse),
    .fine             (fine),
    .load             (load),
    .load_now         (load_now),
    .acquire          (acquire),
    .run              (run),
    .bias_en          (bias_en),
    .coarse_code      (coarse_code),
    .fine_code        (fine_code),
    .tdc_position     (tdc_position),
    .locked           (locked),
    .cal_fail         (cal_fail),
    .acquiring        (acquiring),
    .in_standby       (in_standby),
    .lock_lost_toggle (lock_lost_toggle)
  );

  // Registers
  dcc_regs #(
    .FIXED_DEFAULT (FIXED_DEFAULT)
  ) u_regs (
    .bus_clk          (bus_clk),
    .bus_reset_n      (bus_reset_n),
    .bus_write        (bus_write),
    .bus_addr         (bus_addr),
    .bus_wdata        (bus_wdata),
    .bus_rdata        (bus_rdata),
    .clock_timeout    (clock_timeout),
    .clk              (clk_div4),
    .reset_n          (logic_reset_n),
    .cfg_enable       (cfg_enable),
    .cfg_standby      (cfg_standby),
    .cfg_hold         (cfg_hold),
    .cfg_manual       (cfg_manual),
    .relock_request   (relock_request),
    .manual_coarse    (manual_coarse),
    .manual_fine      (manual_fine),
    .fixed            (fixed),
    .locked           (locked),
    .cal_fail         (cal_fail),
    .acquiring        (acquiring),
    .in_standby       (in_standby),
    .lock_lost_toggle (lock_lost_toggle),
    .coarse_code      (coarse_code),
    .fine_code        (fine_code),
    .tdc_position     (tdc_position)
  );

  // Clock monitor
  dcc_clock_monitor u_clock_monitor (
    .clk         (clk_div4),
    .reset_n     (logic_reset_n),
    .bus_clk     (bus_clk),
    .bus_reset_n (bus_reset_n),
    .timeout     (clock_timeout)
  );

endmodule
