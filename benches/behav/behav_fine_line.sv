// ---------------------------------------------------------------------------
// behav_fine_line.sv  Behavioural interpolator after the lattice
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_fine_line #(
  parameter int  COARSE_UNITS = 32,
  parameter int  FINE_CODES   = 16,
  parameter int  FINE_BITS    = 16,
  parameter bit  PAIR_BIT     = 1'b0,
  parameter real STEP         = 105.0,
  parameter real INTRINSIC    = 297.5
) (
  input  logic                    a,
  input  logic [COARSE_UNITS-1:0] sel,
  input  logic [FINE_BITS-1:0]    en,
  input  logic                    vbp,
  input  logic                    vbn,
  output logic                    x
);

  // ---------------------------------------------------------------------------
  // Delay table
  // ---------------------------------------------------------------------------

  // a to x at every code, from the line measured at the corner when the run
  // asks for its table (+line, behav_line.txt in the run folder), else a linear step over the coarse step.
  real a_to_x [COARSE_UNITS][FINE_CODES + 1];

  initial begin
    string  path;
    string  key;
    int     file, count, coarse, fine;
    real    value;

    for (int c = 0; c < COARSE_UNITS; c++)
      for (int f = 0; f <= FINE_CODES; f++)
        a_to_x[c][f] = INTRINSIC + f * STEP / FINE_CODES;
    if ($test$plusargs("line")) begin
      path = "behav_line.txt";
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "behav_fine_line: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %d %d %f\n", key, coarse, fine, value);
        if (count == 4 && key == "a_to_x" && coarse >= 0 && coarse < COARSE_UNITS &&
            fine >= 0 && fine <= FINE_CODES)
          a_to_x[coarse][fine] = value;
      end
      $fclose(file);
    end
  end

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  function automatic int fine_code(input logic [FINE_BITS-1:0] bits);
    if (PAIR_BIT) return FINE_BITS * bits[FINE_BITS-1] + $countones(bits[FINE_BITS-2:0]);
    return $countones(bits);
  endfunction

  function automatic int coarse_code(input logic [COARSE_UNITS-1:0] bits);
    for (int i = 0; i < COARSE_UNITS - 1; i++)
      if (!bits[i]) return i;
    return COARSE_UNITS - 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Edges
  // ---------------------------------------------------------------------------

  logic biased;
  real  delay;

  initial begin
    x     = 1'b0;
    delay = INTRINSIC;
  end

  // starved inverters conduct only with both bias lines on
  assign biased = vbn & ~vbp;

  // The delay is held from the rising edge, so a code loaded mid-pulse
  // keeps the pulse whole.
  always @(posedge a) begin
    delay = a_to_x[coarse_code(sel)][fine_code(en)];
    if (biased) x <= #(delay) 1'b1;
  end

  always @(negedge a) x <= #(delay) 1'b0;

endmodule
