// ---------------------------------------------------------------------------
// behav_coarse_line.sv  Behavioural NAND lattice with its TDC
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_coarse_line #(
  parameter int  COARSE_UNITS = 16,
  parameter int  TDC_BITS     = 39,
  parameter real HALF_STEP    = 52.5,
  parameter real MIN_WIDTH    = 52.5,
  parameter real CLK_TO_Q     = 112.0
) (
  input  logic                    m,
  input  logic                    x,
  input  logic                    pass,
  input  logic                    first,
  input  logic                    tdc_clk,
  input  logic [COARSE_UNITS-1:0] sel,
  output logic                    a,
  output logic                    b,
  output logic [TDC_BITS-1:0]     tdc
);

  localparam int  HISTORY = 16;
  localparam real NEVER   = 1.0e30;

  // Bits after the taps: the fine line's latched edges la, lh and lb, then
  // x and its copy xa, then the first-pass state.
  localparam int  LA_BIT    = 1 + 2 * COARSE_UNITS;
  localparam int  EDGE_BITS = 3;
  localparam int  X_BIT     = LA_BIT + EDGE_BITS;
  localparam real XA_DELAY  = 19.0 / 16.0 * HALF_STEP;

  initial
    if (TDC_BITS != X_BIT + 3)
      $fatal(1, "behav_coarse_line: %0d TDC bits, the word needs %0d", TDC_BITS, X_BIT + 3);

  // ---------------------------------------------------------------------------
  // Delay table
  // ---------------------------------------------------------------------------

  // m to a at each coarse code, from the line measured at the corner when
  // the run asks for its table (+line, behav_line.txt in the run folder), else (2c+1) half steps.
  real m_to_a [COARSE_UNITS];

  initial begin
    string  path;
    string  key;
    int     file, count, coarse, fine;
    real    value;

    for (int c = 0; c < COARSE_UNITS; c++) m_to_a[c] = (2 * c + 1) * HALF_STEP;
    if ($test$plusargs("line")) begin
      path = "behav_line.txt";
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "behav_coarse_line: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %d %d %f\n", key, coarse, fine, value);
        if (count == 4 && key == "m_to_a" && coarse >= 0 && coarse < COARSE_UNITS)
          m_to_a[coarse] = value;
      end
      $fclose(file);
    end
  end

  // ---------------------------------------------------------------------------
  // Turning unit
  // ---------------------------------------------------------------------------

  function automatic int turning_unit(input logic [COARSE_UNITS-1:0] bits);
    for (int i = 0; i < COARSE_UNITS - 1; i++)
      if (!bits[i]) return i;
    return COARSE_UNITS - 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Pulses at m
  // ---------------------------------------------------------------------------

  // Each pulse keeps the code it met on entry, for its whole pass and for
  // the TDC, so both of its edges see the same path.
  real rise_time [HISTORY];
  real fall_time [HISTORY];
  int  code_used [HISTORY];
  int  newest;
  real lattice_delay;

  initial begin
    a      = 1'b0;
    b      = 1'b0;
    tdc    = '0;
    newest = 0;
    for (int k = 0; k < HISTORY; k++) begin
      rise_time[k] = -NEVER;
      fall_time[k] = -NEVER;
      code_used[k] = 0;
    end
  end

  // A runt narrower than MIN_WIDTH dies in the first NAND rows. The check
  // is made when its edge would leave, which is never before MIN_WIDTH.
  function automatic logic kept(input int slot);
    return fall_time[slot] - rise_time[slot] >= MIN_WIDTH;
  endfunction

  task automatic leave(input int slot, input real delay, input logic level);
    #(delay);
    if (kept(slot)) a = level;
    #(2.0 * HALF_STEP);
    if (kept(slot)) b = level;
  endtask

  always @(posedge m) begin
    newest            = (newest + 1) % HISTORY;
    code_used[newest] = turning_unit(sel);
    rise_time[newest] = $realtime;
    fall_time[newest] = NEVER;
    lattice_delay     = m_to_a[code_used[newest]];
    fork
      leave(newest, lattice_delay, 1'b1);
    join_none
  end

  always @(negedge m) begin
    fall_time[newest] = $realtime;
    fork
      leave(newest, lattice_delay, 1'b0);
    join_none
  end

  // ---------------------------------------------------------------------------
  // TDC
  // ---------------------------------------------------------------------------

  // forward tap of unit j after j+1 half steps (none at the turning unit,
  // whose sel is low), return tap back from the turn
  function automatic logic tap_high(input int unit, input bit back);
    real now;
    real offset;
    now = $realtime;
    for (int k = 0; k < HISTORY; k++) begin
      offset = back ? (2 * code_used[k] + 1 - unit) * HALF_STEP
                    : (unit + 1) * HALF_STEP;
      if ((back ? unit <= code_used[k] : unit < code_used[k]) && kept(k) &&
          now >= rise_time[k] + offset && now < fall_time[k] + offset)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  // latched edge at a plus a fraction of a step, held until x falls
  function automatic logic edge_high(input int index);
    real now;
    real offset;
    now    = $realtime;
    offset = m_to_a[code_used[newest]] + index * HALF_STEP;
    return kept(newest) && now >= rise_time[newest] + offset && (x || !pass);
  endfunction

  // x's copy, XA_DELAY later
  logic x_late = 1'b0;
  always @(x) x_late <= #(XA_DELAY) x;

  always @(posedge tdc_clk) begin
    logic [TDC_BITS-1:0] sample;
    sample[0] = m;
    for (int j = 0; j < COARSE_UNITS; j++) begin
      sample[1 + j]                = tap_high(j, 1'b0);
      sample[1 + COARSE_UNITS + j] = tap_high(j, 1'b1);
    end
    for (int k = 0; k < EDGE_BITS; k++) sample[LA_BIT + k] = edge_high(k);
    sample[X_BIT]        = x;
    sample[X_BIT + 1]    = x_late;
    sample[TDC_BITS - 1] = first;
    tdc <= #(CLK_TO_Q) sample;
  end

endmodule
