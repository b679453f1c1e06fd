// ---------------------------------------------------------------------------
// tb_reset.sv  Unknown-output check of dcc_logic around reset
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_reset;

  localparam time LOGIC_PERIOD = 10000;
  localparam time BUS_PERIOD   = 17000;

  logic        clk_div4  = 1'b0;
  logic        bus_clk   = 1'b0;
  logic        rst_n;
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

  int passed = 0;
  int failed = 0;
  logic in_reset;

  dcc_logic dut (.*);

  always #(LOGIC_PERIOD / 2) clk_div4 = !clk_div4;
  always #(BUS_PERIOD / 2)   bus_clk  = !bus_clk;

  // Outputs as one vector
  logic [44:0] outputs;
  assign outputs = {bus_rdata, coarse, fine, load, load_now, acquire, run, bias_en};

  task automatic check(input string where);
    if ($isunknown(outputs)) begin
      failed++;
      $display("FAIL %s t=%0t unknown bits %b", where, $time, outputs);
    end else begin
      passed++;
    end
  endtask

  task automatic check_reset_values();
    if ({coarse, fine, load, load_now, acquire, run} !== '0 || bias_en !== 1'b1) begin
      failed++;
      $display("FAIL reset values t=%0t coarse=%h fine=%h load=%b load_now=%b acquire=%b run=%b bias_en=%b",
               $time, coarse, fine, load, load_now, acquire, run, bias_en);
    end else begin
      passed++;
    end
  endtask

  // Every edge of either clock
  logic checking = 1'b0;
  always @(posedge clk_div4 or negedge clk_div4) if (checking) begin
    #1 check("logic clock");
    if (in_reset) check_reset_values();
  end
  always @(posedge bus_clk or negedge bus_clk) if (checking) #1 check("bus clock");

  // Every read address
  always @(posedge bus_clk) bus_addr <= bus_addr + 3'd1;

  initial begin
    in_reset = 1'b1;
    rst_n    = 1'b1;
    #1000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    check("assertion");

    // Held reset
    repeat (6) @(posedge clk_div4);
    #3000 rst_n = 1'b1;
    in_reset = 1'b0;
    repeat (40) @(posedge clk_div4);

    // Reset in mid-run, away from any clock edge
    #2345 rst_n = 1'b0;
    in_reset = 1'b1;
    #10 check("mid-run assertion");
    check_reset_values();
    repeat (4) @(posedge clk_div4);
    #4321 rst_n = 1'b1;
    in_reset = 1'b0;
    repeat (40) @(posedge clk_div4);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
