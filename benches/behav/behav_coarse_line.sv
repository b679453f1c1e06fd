// ---------------------------------------------------------------------------
// behav_coarse_line.sv  Behavioural NAND lattice with its TDC
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module behav_coarse_line #(
  parameter real HALF_STEP = 52.5,
  parameter real MIN_WIDTH = 52.5,
  parameter real CLK_TO_Q  = 112.0
) (
  input  logic        m,
  input  logic        x,
  input  logic        pass,
  input  logic        tdc_clk,
  input  logic [31:0] sel,
  output logic        a,
  output logic        b,
  output logic [67:0] tdc
);

  localparam int  HISTORY = 16;
  localparam real NEVER   = 1.0e30;

  // ---------------------------------------------------------------------------
  // Turning unit
  // ---------------------------------------------------------------------------

  function automatic int turning_unit(input logic [31:0] bits);
    for (int i = 0; i < 31; i++)
      if (!bits[i]) return i;
    return 31;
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

  // (4c+2) NAND delays from m to a, and one step more to b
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
    lattice_delay     = (2 * code_used[newest] + 1) * HALF_STEP;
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

  // forward tap of unit j after j+1 half steps, return tap back from the turn
  function automatic logic tap_high(input int unit, input bit back);
    real now;
    real offset;
    now = $realtime;
    for (int k = 0; k < HISTORY; k++) begin
      offset = back ? (2 * code_used[k] + 1 - unit) * HALF_STEP
                    : (unit + 1) * HALF_STEP;
      if (unit <= code_used[k] && kept(k) &&
          now >= rise_time[k] + offset && now < fall_time[k] + offset)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  always @(posedge tdc_clk) begin
    logic [67:0] sample;
    sample[0] = m;
    for (int j = 0; j < 32; j++) begin
      sample[1 + j]  = tap_high(j, 1'b0);
      sample[33 + j] = tap_high(j, 1'b1);
    end
    sample[65] = a;
    sample[66] = x;
    sample[67] = pass;
    tdc <= #(CLK_TO_Q) sample;
  end

endmodule
