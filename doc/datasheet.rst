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

The line is a coarse NAND lattice of 16 units with an embedded TDC, followed
by a current-starved tri-state interpolator over half a coarse step, with
32 fine codes a coarse step. The logic runs at the input clock divided by
four. It sets the coarse code and a fine start from the TDC, then searches
and tracks the fine code.

2 Blocks
========

Every block that runs at the clock rate is a hand-written SPICE subcircuit in
analog/. The table below gives each block's devices and its figures. Each
figure names the testbench in benches/blocks/ that made it, run by
``signoff sim benches/blocks/blocks.toml BENCH --corner NAME`` on the
schematic with junction areas and estimated wire loads. The corners are
typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast
(ff, 1.26 V, -40 C, bcs passives).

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
       139 / 192 / 106 ps (first closed loop, unchanged block)
     - pulse_gen_tb
   * - steer
     - 270 with its dflops
     - first rises with m within 1.2 ps; clear 260 / 345 / 201 ps wide;
       seven of seven second passes due after the next input pulse sent to
       fb (route by the due bit alone); pass at 2L = T 1014.2 / 1019.7 /
       1010.3 ps
     - steer_tb
   * - lattice_unit
     - 28
     - step of a passing unit 169 / 236 / 124 ps (first closed loop,
       unchanged block)
     - lattice_unit_tb
   * - coarse_line
     - 1009 with 39 tdc_flops
     - m to a at code 0 144 / 201 / 105 ps, at code 15 2668 / 3739 /
       1953 ps; coarse step 168 / 236 / 123 ps; m to b at code 15 at the
       fast corner 2096 ps; h and b 26 to 31 / 35 to 42 / 18 to 22 ps past
       a half and a whole step from a's crossing, where the fine line's
       latches need them; narrowest overlap of neighbouring TDC taps 19.9 /
       28.8 / 13.4 ps
     - coarse_line_tb
   * - tdc_flop
     - 13
     - setup plus clock to q 170 / 242 / 123 ps; holds both values over
       30 ns at 125 C
     - tdc_flop_tb
   * - code_latch
     - 504 with 35 code_bits
     - loads exactly once in 40 / 39 / 40 of 40 cases over 2L - T from
       -0.6 to +0.6 ns; at the slow corner and 500 MHz with 2L - T of +0.3
       and +0.6 ns the loads come a period late; sel settles after the next
       pass reaches its unit (worst -135 / -1320 / -93 ps) and the fine
       enables after the next pass reaches the fine line (worst -161 / -294
       / +5 ps), with a and x placed by the first loop's timing (open);
       load_now to code 487 / 678 / 359 ps
     - code_latch_tb
   * - fine_line
     - 189, one rppd, one MIM
     - largest step 6.53 / 10.96 / 4.85 ps against the lattice's step;
       split 25.7 / 21.5 / 25.4; monotonic; a to x at code 0 0.304 / 0.454 /
       0.213 ns with code_latch's and the replicas' loads on a; ramp 1.93 /
       2.13 / 1.77 times the first pair's span; x 212 / 297 / 158 ps wide;
       ready for the next edge 0.267 / 0.373 / 0.198 ns after x
     - fine_line_tb
   * - bias_ref
     - 45 and 11 rppd, one rhigh
     - vbn 0.900 / 0.919 / 0.882 V; vbn and vbp within 1 % in 6.5 / 8.7 /
       5.1 ns after enable; 30.6 / 19.3 / 45.4 uA settled, 442 / 285 /
       659 uA on average over the start-up boost
     - bias_ref_tb
   * - pfd
     - 144
     - offset -0.05 / 0.89 / 0.02 ps with steer's drivers; steering-gate
       error 6.9 / 11.0 / 5.0 ps (open, 4 ps budgeted)
     - pfd_tb
   * - toggle_flop
     - 28
     - rise and fall differ by 0.08 / 1.37 / 1.17 ps (first closed loop,
       unchanged block)
     - toggle_flop_tb
   * - out_buffer
     - 4
     - rise and fall delays differ by -1.4 / +2.6 / -1.7 ps (first closed
       loop, unchanged block)
     - out_buffer_tb
   * - clock_div4
     - 66
     - input to output 180 / 250 / 135 ps (first closed loop, unchanged
       block)
     - clock_div4_tb

The block testbenches were run once at the crossings of the ranges,
outside CI (``make crossings JOBS=6``: slow devices at 1.14 V and -40 C, fast
devices at 1.14 V and 125 C, ss devices with bcs passives at 125 C and ff
devices with wcs passives at -40 C; every result is in
build/crossings/results.md of that run, and the figures below are read from
it). All 28 runs but two ran; pfd_tb and steer_tb found no operating point
at the slow and cold crossing because they held their supply at full voltage
from time 0, and with the supply ramped from 0 V, as the core's benches do,
both ran there (pfd offset 2.9 ps, gate error 9.56 ps, one wrong decision
after a lost pulse; steer 20 running pulses at m, 7 due passes sent to fb, 2
acquisition pulses, no pass state in reset). Both were run again with the
ramp at the other three crossings: pfd_tb's offset and gate error moved by
at most 0.02 ps, steer_tb's counts are the same, and at the typical corner
steer_tb gives the same clear width (260.0 ps) and pass (1014.2 ps) as
before and pfd_tb an offset of -0.055 ps and a gate error of 6.86 ps
(-0.05 and 6.9 before); the table gives the ramped runs for pfd_tb.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - Figure
     - slow, cold
     - fast, hot, 1.14 V
     - ss, bcs
     - ff, wcs
   * - fine_line_tb: a to x at code 0 (ns), monotonic
     - 0.423, 1
     - 0.285, 1
     - 0.453, 1
     - 0.213, 1
   * - fine_line_tb: largest step inside the 32 codes, pair switch (ps)
     - 9.37
     - 9.69
     - 9.36
     - 4.86
   * - fine_line_tb: carry step against the testbench's coarse step (ps)
     - 16.59
     - 82.69 (see below)
     - 11.01
     - 2.67
   * - bias_ref_tb: vbn, vbp settled after enable (ns); boost current (mA)
     - 6.5, 7.7; 0.36
     - 5.2, 6.7; 0.40
     - 6.3, 8.2; 0.30
     - 4.6, 5.5; 0.61
   * - tdc_flop_tb: setup plus clock to q (ps)
     - 236.4
     - 154.6
     - 242.1
     - 122.6
   * - coarse_line_tb: coarse step (ps), narrowest TDC tap overlap (ps)
     - 228.5, 23.8
     - 157.0, 15.5
     - 235.8, 28.8
     - 123.2, 13.4
   * - pfd_tb: offset (ps), steering-gate error (ps)
     - 2.9, 9.56
     - 0.005, 6.26
     - -0.08, 9.34
     - -0.005, 5.01
   * - code_latch_tb: cases loaded exactly once (of 40)
     - 40
     - 40
     - 39
     - 40

The fine line's testbench places h and b by the sign-off corner that its
supply names, so at 1.14 V it takes the slow corner's 236 ps coarse step. At
the fast and hot crossing, whose lattice step is 157 ps, its carry step of
82.7 ps is that mismatch and not a step of the line; at the slow and cold
crossing the 7.5 ps between 236 ps and the lattice's own 228.5 ps is part of
its 16.6 ps. Inside the 32 codes every crossing stays within 9.7 ps and
monotonic. The crossings show no block that stops working. They repeat the
open rows of the corners: the fine line's a to x at code 0 (0.42 to 0.45 ns
against 0.31, finding G2), the steering gates (5 to 9.6 ps against 4), the
bias boost's current (0.30 to 0.61 mA against 150 uA), and the code
latch's late loads with the testbench's first-loop timing (one case of 40 at
ss with bcs passives, as at the slow corner). The detector's offset reaches
2.9 ps at the slow and cold crossing, within its budget of 3 ps.

3 Closed loop
=============

The loop bench takes the specification's two-run form at every corner. It
measures the line at the corner in the same run (four codes, open loop,
transistors), runs a settling run with behavioural blocks fitted to that line
and the logic in d_cosim from preset codes at least twice the lock bound away
(a long and a short start), and then runs ten input cycles on transistors
alone, started in lock a few fine steps off with the logic acting. Locked
means the logic's own LOCKED flag with the pass error within bound over four
decisions after lock and no restart, and, on transistors, one output pulse an
input cycle and a first correction of the right sign. Duty, wander,
insertion and power come from the transistor cycles. The table below gives
the figures of the sign-off run of .ci/run on a clean clone (SIGNOFF OPEN,
3454 s on eight cores, 231.6 core-minutes; schematic, 30 % input duty). The
transistor cycles and the line measurement run at trtol 3 (section 7).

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
     - 1
     - 1
     - 1
     - 1
   * - missing output pulses
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - duty (%)
     - 50.38
     - 51.08
     - 50.25
     - 51.55
     - 49.89
     - 50.42
   * - wander (ps)
     - 5.09
     - 2.39
     - 6.17
     - 7.96
     - 7.08
     - 3.82
   * - insertion (ns)
     - 0.646
     - 0.646
     - 0.917
     - 0.911
     - 0.470
     - 0.469
   * - power (mW)
     - 1.74
     - 2.44
     - 1.36
     - 1.77
     - 2.16
     - 3.22

The loop locks at all six points on transistors. The ten transistor cycles
start four fine codes long, so the duty above carries that start: fb - ref
before the first move is 54.9 / 53.4 ps (typical, 300 / 500 MHz), 50.5 /
75.1 ps (slow) and 7.9 / 30.1 ps (fast), and at the slow corner and 500 MHz
the code comes down one fine step at 13.5 and at 29.5 ns. The lock codes
fitted from the line are (6, 0) and (2, 7) at the typical corner, (3, 4) and
(0, 14) at the slow corner and (9, 14) and (4, 11) at the fast corner (300
and 500 MHz); at the slow corner and 500 MHz the loop runs at coarse code 0.
The wander includes up to 13 ps of numerical spread from the integration
setting (section 7). The other loop cases of the same run: the lock with the
code on a coarse boundary at 400 MHz (loop_carry, typical) holds with
2.68 ps of wander; the acquisition from reset with the bias from 0 V
(loop_acquire, slow, 500 MHz) sees two pulses at m and the bias settles in
5.09 ns; with m pushed high behind an open recirculation gate (loop_stuck,
typical, 500 MHz) the output has its pulse in every cycle from the first
after the push.

The line bench runs once a corner in the same sign-off run, on the whole
core with code sources in place of the logic (trtol 7, section 7): every
coarse code, the fine codes across the pair switch and each carry at coarse
0, 7 and 15, every coarse code stepped up and down at idle, eight loads in
flight at coarse 0 to 2 over 2L - T of -0.6 to +0.6 ns, and the TDC sampled
every half coarse step over both passes of one pulse at code (2, 31).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - pass at code 0, pass at the top code (ns)
     - 0.628, 3.451
     - 0.905, 4.767
     - 0.455, 2.655
   * - coarse step (ps), split
     - 176.8, 15.2
     - 241.7, 19.0
     - 137.8, 12.5
   * - largest fine step (ps) and where
     - 11.6, carry (14, 31) to (15, 0)
     - 12.7, (7, 16) to (7, 17)
     - 11.0, carry (14, 31) to (15, 0)
   * - monotonic, pulses at x over the idle code steps
     - 1, 0
     - 1, 0
     - 1, 0
   * - loads in flight: bad loads, lost pulses (of 8 loads)
     - 0, 0
     - 2, 2
     - 0, 0
   * - TDC over two passes: bad samples (of 16 / 20 / 12)
     - 3
     - 7
     - 2
   * - core-minutes (passes, loads in flight, TDC)
     - 22.6, 9.4, 8.6
     - 23.8, 9.4, 10.2
     - 21.2, 10.6, 7.0

The slow corner's two bad loads are the load from (2, 0) to (0, 31) at
2L - T of +0.6 ns, which left a cycle without a pass, and the load from
(0, 31) to (2, 0) at -0.3 ns, which found the cycle before it off the old
code. The TDC's bad samples are two words with two covered segments and one
word whose first taps read against their nodes (typical), seven words with
one or two bits against their node at the first forward taps, x, la, lb and
the return (slow), and two words whose pass bit still reads 1 while the
second pass is at the first forward taps (fast). Before this run the slow
corner's TDC case sampled one position only, because its sequence ran one
input edge early (doc/failures.rst).

The revision-2 core first locked only at the fast corner and 500 MHz (duty
50.91 %): the recirculated pulse reached a as a runt (0.86 V) and its second
pass ran up to 125 ps (typical) and 200 ps (slow) long, and at coarse code 0
the fine line was still in its precharge when the second pass arrived. The
fixes are in section 4 and doc/failures.rst.

The first closed loop (revision 1, 32 units) read locked at the typical
corner with a lock figure that the review found able to pass a frozen logic
(finding F9). Run through the corrected bench, that core did not lock at the
typical corner either (pass error after lock 24.5 to 26.5 ps against a bound
of 21.4 ps, and one lost pulse at 500 MHz).

4 Design notes
==============

The lattice unit differs from the plan. A unit of the usual three NAND gates
alternates its idle levels from unit to unit, so a code change at idle can
launch a pulse. Each unit here is non-inverting both ways, so every node of
the line idles low whatever the code and a code change at idle moves no node.
It costs four NAND delays a step, which is why the coarse step is about
170 ps at the typical corner. Sixteen units cover the longest pass at the
fast corner and 300 MHz with margin (m to b at code 15 is 2.08 ns).

The fine line interpolates over half a coarse step. Its inputs a, h and b are
latched into edges (la, lh, lb), so its delay does not follow the pulse width.
The top fine bit picks the pair (a, h) or (h, b), and the other fifteen bits
set how many of the 16 starved slices are driven by the later edge of the
pair. The slices charge one summing node whose ramp lasts longer than the
span, so both edges conduct together and the steps stay in order. The coarse
line's TDC samples la, lh and lb as well as its own taps, so no part of a
pass is blind.

The fine line's output and its precharge run apart. x rises as the detector
fires and falls a fixed width later (a rppd delay squared by two inverters),
so every pass leaves as a full pulse. The precharge starts two stages after
the detector fires, drains the summing node through the restore switch once
both input latches have cleared, and ends three stages after the node is
low (the detector and two inverters).
The line can therefore take the next edge about 0.27 / 0.37 / 0.20 ns after x
rises (typical / slow / fast, fine_line_tb), less than the return from x to a
at coarse code 0, and both passes of a pulse at coarse 0 are whole.

a is the lattice's output and carries the fine line, the replica chain, a TDC
tap and the code latch. The code latch takes it through one small inverter,
because a heavy load on a made the fine line's latch on a fire late against
h and b. The replicas that make h and b are sized from the fine line's own
steps, so they sit where the latches on h and b fire a half and a whole step
after the latch on a, not where their crossings would.

The code latch makes its own load instant from the first pass (first, from
steer): sel is written as the first pass leaves a and en as it reaches x, so
a high time is always one pass at one code, whatever 2L - T is. steer clears
the detector once a cycle, as P1 enters m. Its route follows the
second-pass-due bit alone, so the pulses at x take turns between the line and
fb, and a second pass that is still due when the next input pulse enters goes
to fb instead of back into the line.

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
     - loads the top coarse code (after reset) or four codes above the kept
       code (on relock) with load_now, raises acquire for one cycle and waits
       for done for up to eight cycles. On leaving standby, load_now and
       acquire go out on the same edge, because the line is empty there.
       Two acquisitions without a pulse, or with too many passes, enter
       FAIL.
   * - SEARCH
     - loads the encoded coarse code with the fine start taken from the
       encoder's remainder on the edge that first sees done, raises run and
       searches with steps 8, 4, 2, 1, carrying into the coarse code at
       either end. A relock searches from 4, unless the pulse was found in
       the wide bin of the return from x (over 24 fine steps), where it
       keeps 8. Six moves in one direction before lock restart the search,
       holding a decision after each move.
   * - LOCKED
     - tracks by one fine step, holding one decision after every move. The
       third move in one direction is made as a step of 8, sets lock_lost
       and goes on as an unpaced search from a step of 4, because the
       dither and drift of a locked loop make at most two moves one way.
   * - STANDBY
     - run low, codes kept, bias on. The codes are kept for relock only if
       they came from LOCKED, and the kept fine code is used only within four
       codes of the encoder's remainder.
   * - FAIL
     - codes kept, run low, cal_fail set; acquisition is retried every 64
       cycles.

A logic cycle in which no feedback pulse was seen drops run for one cycle, so
a line latched high is cleared. load is a pulse over the first half of each
logic cycle that presents a new code, so the code latch sees it low between
requests. While disabled the logic keeps its codes.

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
     - locked, lock_lost (sticky, write 1 to clear), cal_fail, clock_lost
       (sticky, write 1 to clear; set after 192 bus cycles without a
       heartbeat), acquiring, standby
   * - 2
     - COARSE
     - code in use, 0 to 15; manual code when written
   * - 3
     - FINE
     - code in use, 0 to 31; manual code when written
   * - 4
     - TDC
     - period estimate of the last acquisition, in quarter coarse steps
   * - 5
     - FIXED
     - fixed part of a pass in fine steps (reset 104)

6 Model and logic bench
=======================

The edge-by-edge model (model/) computes each input cycle's two passes from
the line's delay table, the detector's decision with its offset, the toggle
flop and the TDC's reading, and runs the logic as model/logic.py states it,
register for register with rtl/. The model bench measures the blocks at the
corner (line delay at a few codes, at the corner's temperature and 100 C
towards the other end of the range, pulse widths, the detector's offset and
the logic path) and runs the model. The table below gives its figures from
the sign-off run of .ci/run (SIGNOFF OPEN, 231.6 core-minutes; model on the
schematic's measured blocks). Lock counts input cycles from reset release
(or standby exit) until the logic is LOCKED and the pass error stays within
two fine steps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - pass at code 0 (ns), top pass (ns)
     - 0.613, 3.431
     - 0.883, 4.743
     - 0.441, 2.638
   * - coarse step, mean fine step, largest fine step (ps)
     - 176.8, 5.51, 5.80
     - 241.9, 7.55, 7.74
     - 138.0, 4.30, 4.95
   * - detector offset (ps), logic path (ns)
     - 0, 0.567
     - -1, 0.792
     - 0, 0.413
   * - lock from reset at 25 % and 75 % duty, worst over 300 to 500 MHz and the FIXED error (cycles, limit 64)
     - 37, 37
     - 38, 38
     - 33, 33
   * - relock after a 100 C drift, worst case (cycles, limit 32)
     - 33
     - 30
     - 33
   * - relock, kept fine code at one end and target at the other (cycles)
     - 29
     - 26
     - 25
   * - lock from reset with a code latency of two logic cycles (cycles)
     - 121
     - 114
     - 109
   * - step from 300 to 360 MHz, cycles to lock again (no FAIL)
     - 225
     - 153
     - 241
   * - just above one top-code pass, lock (cycles)
     - 29
     - 29
     - 29

Relock misses its limit by one input cycle at the typical and fast corners:
the worst drift case needs one input cycle beyond the eight logic cycles of
the budget. At the typical corner it read 30 in the run before, when the
bench spaced its line pulses wider; the measured passes moved by under 1 ps,
so the count sits on the edge of its budget. The mean fine step in this
table is the line's own (fine codes 0 to 24 at coarse 1); the largest step of
the whole line is the line bench's (section 3).

The logic bench runs dcc_logic in Icarus under cocotb, with the model's
plant closing its loops and model/logic.py run in lockstep. In the sign-off
run it passed 189 cases with no failure and no unknown output after reset,
and compared 15,001 logic edges with the model without a difference. The
worst lock took 35 input cycles from reset release and the worst relock 32
from standby exit, over sweeps of frequency, corner lines, drift and a code
latency of one and two logic cycles, with calibration cases that cannot
succeed (an input too slow for the line, a stopped clock, no pulse returned)
and register accesses. Its planted tracking-hold fault is caught (205
failures).

The compare bench (model against the whole transistor loop after a 5 %
step) is built as ``make compare`` and has not been run; it is out of the
sign-off run until it fits the CI time.

7 Numerical settings and CI time
================================

Every transistor run integrates with the trapezoidal rule and KLU, one
thread, at a maximum step of 40 ps for the line, 50 steps an input cycle for
the loop (40 or 67 ps), and 20 ps for the small block decks. ngspice cuts
trtol from its default of 7 to 1 in any deck with XSPICE devices, which
here are the logic's bridges in the loop's transistor runs. The line deck of
the line bench (typical corner, its first eight codes, 25 ns) was run at
four settings, with these passes against trtol 1:

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Setting
     - time points
     - passes against trtol 1 (ps)
     - fine steps against trtol 1 (ps)
   * - trtol 1
     - 2268
     - 0
     - 0
   * - trtol 1 by chgtol 1e-15 at trtol 7
     - 2068
     - -0.1 to +0.8
     - -0.9 to +0.7
   * - trtol 2
     - 1683
     - +0.1 to +2.2
     - -0.7 to +1.3
   * - trtol 3
     - 1392
     - +2.3 to +4.8
     - -0.7 to +1.4
   * - trtol 7 (default)
     - 1015
     - +5.3 to +12.7
     - -0.7 to +1.3

Two different tightenings agree with trtol 1 within 0.8 ps, so trtol 1 is
taken as converged. The line bench runs at the default: its rows are passes
in nanoseconds and fine steps, whose errors stay within 1.4 ps. The loop
reads duty from one pass against half a period, and at trtol 7 (line
measurement and transistor cycles alike) it read 47.9 % at the fast corner
and 300 MHz against 50.5 % at trtol 1, so the loop's transistor runs set
``xtrtol=3`` and its line measurement ``trtol=3``. At four loop points the
figures at trtol 3 against those of the sign-off run at trtol 1 (251.5
core-minutes) were as below. The trtol 3 runs were single runs of the loop
bench by ``signoff sim`` outside CI, still with the line measured at five
codes and reset at 3 ns; the sign-off runs named in section 3 add the later
changes. Core-minutes are the line measurement and the transistor cycles by
ngspice's own times, with other runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - duty (%)
     - wander (ps)
     - insertion (ns)
     - core-minutes
   * - typical 500 MHz
     - 51.14 / 51.03
     - 4.16 / 0.66
     - 0.646 / 0.640
     - 7.2 / 14.1
   * - slow 300 MHz
     - 50.24 / 50.62
     - 6.17 / 5.75
     - 0.917 / 0.910
     - 7.8 / 14.8
   * - slow 500 MHz
     - 51.54 / 51.26
     - 7.58 / 8.62
     - 0.911 / 0.906
     - 5.5 / 11.4
   * - fast 300 MHz
     - 49.96 / 50.45
     - 8.07 / 0.43
     - 0.470 / 0.465
     - 11.7 / 20.8

Each run starts four fine codes long of the lock code that its own line
measurement gives, and the two settings' lines put that code up to 13 fine
codes apart at the fast corner and 300 MHz, so the ten cycles start from
different errors (fb - ref before the first move 12.9 against 29.4 ps
there). The duty follows that start: half of fb - ref over the period
predicts 50.2 against 50.4 %, and the runs read 49.96 and 50.45 %. The
wander differs more (8.07 against 0.43 ps at that point): at trtol 3 the
high time at one code varies from cycle to cycle by up to 13 ps (1664 to
1677 ps between the moves at 21.5 and 48.2 ns, against 1684.6 to 1685.0 ps
at trtol 1), so the wander figures of the loop bench carry a numerical
spread of that size on top of the dither. They stay within the 25 ps limit
at every point, as upper bounds.

Two runs of .ci/run on clean clones of this design gave the same figures and
took 3454 and 3357 s on eight cores and 231.6 and 209.9 core-minutes by their
own CPU lines, against 200; the CPU time moves with what else the machine
runs. By ngspice's own times in the first run the line bench took 122.7
core-minutes (passes 21 to 24, loads in flight 9.4 to 10.6 and the TDC 7 to
10 a corner), the loop 56.1 for six points, the model bench 16.3, loop_carry,
loop_stuck and loop_acquire 22.6, and the reruns of the three faults 18.0.
A run's time follows the pulses that pass through the core's 2,450 devices
rather than its simulated time: the line's passes decks, 5 to 7 % shorter,
took 1 to 11 % less, and a 60 or 80 ps step limit cut the typical passes deck
by 3 to 4 %. The CI time stays on the pending list.
