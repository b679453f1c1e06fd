// ---------------------------------------------------------------------------
// dcc_reset_sync.sv  Asynchronous assert, synchronous release reset
// ---------------------------------------------------------------------------

module dcc_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
