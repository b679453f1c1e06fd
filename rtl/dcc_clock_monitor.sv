// ---------------------------------------------------------------------------
// dcc_clock_monitor.sv  Stopped logic clock detector on the bus clock
// ---------------------------------------------------------------------------

module dcc_clock_monitor #(
  parameter int TIMEOUT = 192
) (
  input  logic clk,
  input  logic reset_n,
  input  logic bus_clk,
  input  logic bus_reset_n,
  output logic timeout
);

  // The heartbeat toggles every 8 logic cycles rather than following
  // clk_div4 itself, so a bus clock slower than clk_div4 cannot alias it.
  // It needs a bus clock from about 32 MHz to 600 MHz at 300 to 500 MHz in.
  logic [2:0] beat_count;
  logic       heartbeat;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      beat_count <= '0;
      heartbeat  <= 1'b0;
    end else begin
      beat_count <= beat_count + 3'd1;
      if (beat_count == 3'd7) heartbeat <= !heartbeat;
    end
  end

  // The slowest toggle interval is 8 logic cycles at 300 MHz (106.7 ns), or
  // 64 bus cycles at 600 MHz. The time-out is set to three such intervals so
  // that twice the interval plus the synchroniser's jitter never reaches it.
  logic       heartbeat_sync;
  logic       heartbeat_previous;
  logic [7:0] idle_count;

  dcc_sync u_heartbeat_sync (
    .clk     (bus_clk),
    .reset_n (bus_reset_n),
    .d       (heartbeat),
    .q       (heartbeat_sync)
  );

  always_ff @(posedge bus_clk or negedge bus_reset_n) begin
    if (!bus_reset_n) begin
      heartbeat_previous <= 1'b0;
      idle_count         <= '0;
      timeout            <= 1'b0;
    end else begin
      heartbeat_previous <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_previous)
        idle_count <= '0;
      else if (idle_count != 8'(TIMEOUT))
        idle_count <= idle_count + 8'd1;
      timeout <= (idle_count == 8'(TIMEOUT));
    end
  end

endmodule
