// ---------------------------------------------------------------------------
// dcc_regs.sv  Bus register block and clock-domain crossings
// ---------------------------------------------------------------------------

module dcc_regs #(
  parameter logic [7:0] FIXED_DEFAULT = 8'd104
) (
  input  logic       bus_clk,
  input  logic       bus_reset_n,
  input  logic       bus_write,
  input  logic [2:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  input  logic       clock_timeout,

  input  logic       clk,
  input  logic       reset_n,
  output logic       cfg_enable,
  output logic       cfg_standby,
  output logic       cfg_hold,
  output logic       cfg_manual,
  output logic       relock_request,
  output logic [3:0] manual_coarse,
  output logic [4:0] manual_fine,
  output logic [7:0] fixed,

  input  logic       locked,
  input  logic       cal_fail,
  input  logic       acquiring,
  input  logic       in_standby,
  input  logic       lock_lost_toggle,
  input  logic [3:0] coarse_code,
  input  logic [4:0] fine_code,
  input  logic [7:0] tdc_position
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_COARSE = 3'd2;
  localparam logic [2:0] ADDR_FINE   = 3'd3;
  localparam logic [2:0] ADDR_TDC    = 3'd4;
  localparam logic [2:0] ADDR_FIXED  = 3'd5;

  localparam int CONFIG_BITS = 22;
  localparam int STATUS_BITS = 17;

  // -------------------------------------------------------------------------
  // Bus-side registers
  // -------------------------------------------------------------------------

  logic       ctrl_enable, ctrl_standby, ctrl_relock, ctrl_hold, ctrl_manual;
  logic [3:0] bus_manual_coarse;
  logic [4:0] bus_manual_fine;
  logic [7:0] bus_fixed;
  logic       lock_lost_sticky;
  logic       clock_lost;
  logic [3:0] status_coarse;
  logic [4:0] status_fine;
  logic [7:0] status_tdc;

  logic       write_ctrl, write_status, write_config;
  logic       config_pending;
  logic       write_toggle;
  logic       write_ack;
  logic       launch;
  logic [CONFIG_BITS-1:0] config_next;
  logic [CONFIG_BITS-1:0] config_transfer;

  logic       flag_locked, flag_cal_fail, flag_acquiring, flag_standby, flag_lost;
  logic       lost_previous;

  logic       snap_toggle_sync;
  logic       snap_seen;
  logic [STATUS_BITS-1:0] snap_data;

  assign write_ctrl   = bus_write && bus_addr == ADDR_CTRL;
  assign write_status = bus_write && bus_addr == ADDR_STATUS;
  assign write_config = bus_write && (bus_addr == ADDR_CTRL || bus_addr == ADDR_COARSE ||
                                      bus_addr == ADDR_FINE || bus_addr == ADDR_FIXED);

  logic [4:0] wdata_ctrl;
  logic [4:0] wdata_code;

  assign wdata_ctrl = {bus_wdata[0], bus_wdata[1], bus_wdata[2], bus_wdata[3], bus_wdata[4]};
  assign wdata_code = bus_wdata[4:0];

  // Values after this cycle's write, so a write can launch at once
  always_comb begin
    config_next = {ctrl_enable, ctrl_standby, ctrl_relock, ctrl_hold, ctrl_manual,
                   bus_manual_coarse, bus_manual_fine, bus_fixed};
    if (bus_write) begin
      case (bus_addr)
        ADDR_CTRL:   config_next[21:17] = wdata_ctrl;
        ADDR_COARSE: config_next[16:13] = 4'(wdata_code);
        ADDR_FINE:   config_next[12:8]  = wdata_code;
        ADDR_FIXED:  config_next[7:0]   = bus_wdata;
        default: ;
      endcase
    end
  end

  assign launch = (config_pending || write_config) && (write_toggle == write_ack);

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      {ctrl_enable, ctrl_standby, ctrl_relock, ctrl_hold, ctrl_manual} <= 5'b10000;
      bus_manual_coarse <= '0;
      bus_manual_fine   <= '0;
      bus_fixed         <= FIXED_DEFAULT;
      config_pending    <= 1'b0;
      write_toggle      <= 1'b0;
      config_transfer   <= {5'b10000, 4'd0, 5'd0, FIXED_DEFAULT};
      lock_lost_sticky  <= 1'b0;
      clock_lost        <= 1'b0;
      lost_previous     <= 1'b0;
    end else begin
      {ctrl_enable, ctrl_standby, ctrl_relock, ctrl_hold, ctrl_manual,
       bus_manual_coarse, bus_manual_fine, bus_fixed} <= config_next;

      // Relock is a command, so it clears once it has been sent
      if (launch) begin
        config_transfer <= config_next;
        write_toggle    <= !write_toggle;
        config_pending  <= 1'b0;
        ctrl_relock     <= 1'b0;
      end else if (write_config) begin
        config_pending  <= 1'b1;
      end

      lost_previous <= flag_lost;
      if (flag_lost != lost_previous)
        lock_lost_sticky <= 1'b1;
      else if (write_status && bus_wdata[1])
        lock_lost_sticky <= 1'b0;

      // Sticky until a 1 is written, and set again while the clock stays away
      if (clock_timeout)
        clock_lost <= 1'b1;
      else if (write_status && bus_wdata[3])
        clock_lost <= 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // Write handshake into the logic clock
  // -------------------------------------------------------------------------

  logic write_toggle_sync;
  logic write_seen;
  logic [CONFIG_BITS-1:0] config_logic;

  dcc_sync u_write_sync (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (write_toggle),
    .q       (write_toggle_sync)
  );

  dcc_sync u_ack_sync (
    .clk     (bus_clk),
    .reset_n (bus_reset_n),
    .d       (write_seen),
    .q       (write_ack)
  );

  // config_transfer has been stable since the toggle was launched, so the
  // logic uses it in the cycle the toggle arrives rather than one later.
  // This keeps the standby exit to two synchroniser cycles.
  logic                   write_arrived;
  logic [CONFIG_BITS-1:0] config_in_use;

  assign write_arrived = write_toggle_sync != write_seen;
  assign config_in_use = write_arrived ? config_transfer : config_logic;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      write_seen   <= 1'b0;
      config_logic <= {5'b10000, 4'd0, 5'd0, FIXED_DEFAULT};
    end else if (write_arrived) begin
      write_seen   <= write_toggle_sync;
      config_logic <= config_transfer;
    end
  end

  assign {cfg_enable, cfg_standby} = config_in_use[21:20];
  assign relock_request            = write_arrived && config_transfer[19];
  assign {cfg_hold, cfg_manual}    = config_in_use[18:17];
  assign manual_coarse             = config_in_use[16:13];
  assign manual_fine               = config_in_use[12:8];
  assign fixed                     = config_in_use[7:0];

  // -------------------------------------------------------------------------
  // Status into the bus clock
  // -------------------------------------------------------------------------

  dcc_sync #(.WIDTH(5)) u_flag_sync (
    .clk     (bus_clk),
    .reset_n (bus_reset_n),
    .d       ({locked, cal_fail, acquiring, in_standby, lock_lost_toggle}),
    .q       ({flag_locked, flag_cal_fail, flag_acquiring, flag_standby, flag_lost})
  );

  // Codes cross as a snapshot held stable for the whole handshake
  logic snap_toggle;
  logic snap_ack;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      snap_toggle <= 1'b0;
      snap_data   <= '0;
    end else if (snap_toggle == snap_ack) begin
      snap_toggle <= !snap_toggle;
      snap_data   <= {coarse_code, fine_code, tdc_position};
    end
  end

  dcc_sync u_snap_sync (
    .clk     (bus_clk),
    .reset_n (bus_reset_n),
    .d       (snap_toggle),
    .q       (snap_toggle_sync)
  );

  dcc_sync u_snap_ack_sync (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (snap_seen),
    .q       (snap_ack)
  );

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      snap_seen     <= 1'b0;
      status_coarse <= '0;
      status_fine   <= '0;
      status_tdc    <= '0;
    end else if (snap_toggle_sync != snap_seen) begin
      snap_seen <= snap_toggle_sync;
      {status_coarse, status_fine, status_tdc} <= snap_data;
    end
  end

  // -------------------------------------------------------------------------
  // Read
  // -------------------------------------------------------------------------

  always_comb begin
    case (bus_addr)
      ADDR_CTRL:   bus_rdata = {3'd0, ctrl_manual, ctrl_hold, ctrl_relock, ctrl_standby, ctrl_enable};
      ADDR_STATUS: bus_rdata = {2'd0, flag_standby, flag_acquiring, clock_lost,
                                flag_cal_fail, lock_lost_sticky, flag_locked};
      ADDR_COARSE: bus_rdata = {4'd0, status_coarse};
      ADDR_FINE:   bus_rdata = {3'd0, status_fine};
      ADDR_TDC:    bus_rdata = status_tdc;
      ADDR_FIXED:  bus_rdata = bus_fixed;
      default:     bus_rdata = '0;
    endcase
  end

endmodule
