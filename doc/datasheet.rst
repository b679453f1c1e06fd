.. ---------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the delay-recycled duty-cycle corrector
.. ---------------------------------------------------------------------------

=========================================
marten-edge delay-recycled duty corrector
=========================================

1 Description
=============

marten-edge restores a 50 % duty cycle on a 300 to 500 MHz clock of 25 to
75 % duty, in IHP SG13G2 at 1.2 V. A pulse is made at each rising input edge
and sent twice round one delay line. The output is set when the pulse enters
the line and reset when it enters again, so its high time is one pass. The
logic tunes the line until two passes equal one input period, comparing the
pulse leaving its second pass with the next input pulse.

The line is a coarse NAND lattice of 32 units with an embedded TDC, followed
by an interpolating fine line that splits a coarse step into 16. The logic
runs at the input clock divided by four and sets the initial coarse code from
the TDC, then searches and tracks the fine code.

2 Blocks
========

Every block that runs at the clock rate is a hand-written SPICE subcircuit in
analog/. The table below gives each block's devices and its first figures.
Each figure names the testbench in benches/blocks/ and the corner that made
it, on the schematic with junction areas and estimated wire loads. The
corners are typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast
(ff, 1.26 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 16 10 50 24

   * - Block
     - Devices
     - Figure (typical / slow / fast)
     - Testbench
   * - pulse_gen
     - 34
     - width 214 / 301 / 155 ps at 25 % duty and 500 MHz; clk_in to p_in
       139 / 192 / 106 ps
     - pulse_gen_tb
   * - steer
     - 220 with its five dflops
     - loop delay with a 32-buffer stand-in line 2.17 ns, fb against ref
       matched within the 2L - T error (typical); exactly two pulses at m
       for one acquisition
     - steer_tb
   * - lattice_unit
     - 28
     - step of a passing unit 169 / 236 / 124 ps; turn 115 / 157 / 84 ps
       (mean of both edges); 15.5 / 14.0 / 17.9 mV at any node when sel is
       changed at idle
     - lattice_unit_tb
   * - coarse_line
     - 2166 with 68 TDC flops
     - pass m to a at code 0 132 / 174 / 97 ps; coarse step 168 ps
       (typical), 123 ps (fast); in this testbench the pulse is lost beyond
       about 12 units at the slow corner, while the line bench at the slow
       corner passed code 31 (8.24 ns), so the loss depends on the drive and
       is not settled yet
     - coarse_line_tb
   * - dflop
     - 18
     - setup 56 / 80 / 39 ps; clock to q 112 / 159 / 81 ps
     - dflop_tb
   * - code_latch
     - 878 with 48 flops
     - strobe to sel 335 ps (typical), 257 ps (fast); the strobe does not
       clock the flops at the slow corner
     - code_latch_tb
   * - fine_line
     - 158
     - split 10.6 / 10.2 / 11.3, monotonic at every corner, fixed delay a to
       x at code 0 231 / 325 / 167 ps
     - fine_line_tb
   * - bias_ref
     - 10 and one rppd
     - vbn 0.900 / 0.919 / 0.882 V, 30 / 19 / 45 uA, start-up 71 / 93 / 58 ns
     - bias_ref_tb
   * - pfd
     - 134
     - offset 0 / 1 / 0 ps; seen cleared 233 / 331 / 168 ps after clk_div4
       rises
     - pfd_tb
   * - toggle_flop
     - 28
     - clock to q 168 / 232 / 126 ps; rise and fall differ by
       0.08 / 1.37 / 1.17 ps
     - toggle_flop_tb
   * - out_buffer
     - 4
     - into 300 fF and a wire: rise and fall delays differ by
       -1.4 / +2.6 / -1.7 ps
     - out_buffer_tb
   * - clock_div4
     - 66
     - divides by 4 at 500 MHz and 25 % duty; input to output
       180 / 250 / 135 ps
     - clock_div4_tb

3 Closed loop
=============

The loop bench runs the whole clock path on transistors with the logic in
ngspice's d_cosim, from preset codes three fine steps long of lock, for 24
input cycles at 30 % input duty. The table below gives its figures from one
sign-off run (schematic, every corner). A dash marks a run that stopped
before its figures were taken.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - typical 300
     - typical 500
     - slow 300
     - slow 500
     - fast 300
     - fast 500
   * - locked
     - 1
     - 1
     - \-
     - 0
     - 0
     - 1
   * - duty (%)
     - 49.71
     - 49.64
     - \-
     - 49.02
     - 48.22
     - 49.59
   * - wander (ps)
     - 17.4
     - 24.1
     - \-
     - 42.5
     - 43.4
     - 16.3
   * - insertion (ns)
     - 0.620
     - 0.619
     - \-
     - 0.886
     - 0.450
     - 0.449
   * - power (mW)
     - 1.27
     - 1.72
     - \-
     - 1.44
     - 1.63
     - 2.22

The coarse step measured by the bench's own line calibration is 177 ps at
the typical corner, 243 ps at the slow corner and 139 ps at the fast corner.
The fine interpolation is not linear. At the typical corner fine codes
0 to 4 cover 7 % of a coarse step and codes 12 to 16 cover 38 %, so the
largest fine step is about 17 ps.

4 Design notes
==============

The lattice unit differs from the plan. A unit of the usual three NAND gates
alternates its idle levels from unit to unit, so a code change at idle can
launch a pulse. Each unit here is non-inverting both ways
(fo = fi and sel, ro = fi when turning, ri when passing), so every node of the
line idles low whatever the code and a code change at idle moves no node. It
costs four NAND delays a step instead of two, which is why the coarse step is
about 170 ps at the typical corner.

The fine line differs from the plan too. Two banks of tri-state inverters
into one node fight, and slowing their input edges cannot keep a pulse that is
only about 1.3 coarse steps wide. The fine line is made of 32 current-starved
pull-down units (16 on a, 16 on b, selected by the fine code) into a node that
one shared pmos recharges once the pulse is over. Nothing fights, so the delay
follows the charge drawn and the steps are in order with fast input edges. A
NOR of the node and its delayed complement gives x a fixed width.

5 Logic
=======

The logic (rtl/, top dcc_logic) runs on clk_div4 with an asynchronous
active-low reset that is released synchronously. Its states are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - State
     - Behaviour
   * - RESET
     - run low; leaves on the first clock after reset is released.
   * - ACQUIRE
     - loads coarse 31 with load_now, raises acquire for one cycle and waits
       for done for up to eight cycles. A failed acquisition repeats once at
       coarse 23, and a second failure enters FAIL.
   * - SEARCH
     - loads the encoded coarse code with fine 8, raises run and searches
       with steps 8, 4, 2, 1, carrying into the coarse code at either end.
   * - LOCKED
     - tracks by one fine step a decision. Four decisions in one direction
       set lock_lost and restart the search with a step of 4.
   * - STANDBY
     - run low, codes kept, bias on. Leaving runs one acquisition and
       searches from a step of 4.
   * - FAIL
     - codes kept, run low, cal_fail set; acquisition is retried every 64
       cycles.

A logic cycle in which no feedback pulse was seen drops run for one cycle, so
a line latched high is cleared.

The encoder takes the leading edge of the pulse in the TDC, in half-steps from
the line input (m 0, forward tap j at j + 1, return tap j at 2C + 1 - j, a at
2C + 1, x at 2C + F, with C the acquisition code and F the FIXED register). A
pulse found below position 16 is in its second pass whatever the latched pass
bit says. The coarse code is floor((e - 2F) / 4), clamped to 0 to 30.

The registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Address
     - Name
     - Fields
   * - 0
     - CTRL
     - enable (reset 1), standby, relock, hold, manual
   * - 1
     - STATUS
     - locked, lock_lost (sticky, write 1 to clear), cal_fail, clock_lost,
       acquiring, standby
   * - 2
     - COARSE
     - code in use; manual code when written
   * - 3
     - FINE
     - code in use; manual code when written
   * - 4
     - TDC
     - elapsed position of the last acquisition
   * - 5
     - FIXED
     - fixed part of a pass in half-steps (reset 6)
