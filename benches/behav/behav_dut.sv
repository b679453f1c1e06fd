// ---------------------------------------------------------------------------
// behav_dut.sv  Behavioural core and logic for the d_cosim deck
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_dut #(
  parameter real BUS_HALF     = 5000.0,
  parameter real OUTPUT_DELAY = 1000.0 - 2.0 * 112.0
) (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_out,
  output logic locked
);

  logic        bus_clk = 1'b0;
  logic        clk_div4, late, seen, done;
  logic [67:0] tdc;
  logic [7:0]  bus_rdata;

  logic [31:0] coarse,   coarse_d   = '0;
  logic [15:0] fine,     fine_d     = '0;
  logic        load,     load_d     = 1'b0;
  logic        load_now, load_now_d = 1'b0;
  logic        acquire,  acquire_d  = 1'b0;
  logic        run,      run_d      = 1'b0;
  logic        bias_en,  bias_en_d  = 1'b0;

  // bus clock for the status register
  always #(BUS_HALF) bus_clk = ~bus_clk;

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

  // STATUS is held on the bus, so bus_rdata[0] is the locked flag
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

  assign locked = bus_rdata[0];

  // logic outputs through the clock tree and kit buffers
  always @(coarse)   coarse_d   <= #(OUTPUT_DELAY) coarse;
  always @(fine)     fine_d     <= #(OUTPUT_DELAY) fine;
  always @(load)     load_d     <= #(OUTPUT_DELAY) load;
  always @(load_now) load_now_d <= #(OUTPUT_DELAY) load_now;
  always @(acquire)  acquire_d  <= #(OUTPUT_DELAY) acquire;
  always @(run)      run_d      <= #(OUTPUT_DELAY) run;
  always @(bias_en)  bias_en_d  <= #(OUTPUT_DELAY) bias_en;

endmodule
