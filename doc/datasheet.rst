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
     - 268 with its dflops
     - first rises 7.3 / 10.1 / 5.6 ps after m; clear 265 / 356 / 206 ps
       wide; seven of seven second passes due after the next input pulse
       sent to fb; output high time less the pass +1.7 / +0.5 / -1.1 ps
       at 2L = T and +2.4 / +1.0 / -0.2 ps with the second pass 0.3 ns
       late; one decision counted for a lost pulse; the pulse admitted as
       run falls recirculates once, and none after it
     - steer_tb
   * - lattice_unit
     - 28
     - step of a passing unit 169 / 236 / 124 ps (first closed loop,
       unchanged block)
     - lattice_unit_tb
   * - coarse_line
     - 923 with 39 tdc_flops
     - m to a at code 0 144 / 202 / 106 ps, at code 15 2666 / 3737 /
       1952 ps; coarse step 168.1 / 235.7 / 123.1 ps; m to b at code 15
       2847 / 3989 / 2084 ps; h 7.5 to 10.2 / 9.2 to 13.0 / 4.9 to 6.7 ps
       and b 11.4 to 15.5 / 15.1 to 21.0 / 8.0 to 10.8 ps past a half and
       a whole step from a's crossing; narrowest overlap of neighbouring
       TDC taps 18.1 / 27.6 / 12.4 ps, no empty word
     - coarse_line_tb
   * - tdc_flop
     - 11
     - setup plus clock to q 161 / 229 / 117 ps (setup 30 and 56 / 42 and
       81 / 21 and 40 ps for a rising and a falling input); holds both
       values
     - tdc_flop_tb
   * - code_latch
     - 437
     - loads exactly once in 24 of 24 cases (2L - T from -0.6 to +0.6 ns
       at 300 and 500 MHz, and the short codes (2, 0) and (3, 0) to
       (0, 31) and (1, 31) and back), with a, m and x placed by the model
       bench's figures of the revised core; sel settles at least 65 / 105
       / 38 ps and the fine enables 22 / 36 / 18 ps before the next pass
       reaches them; load_now to code 449 / 625 / 333 ps
     - code_latch_tb
   * - fine_line
     - 170, one rppd
     - largest step 7.30 / 11.50 / 4.47 ps against the testbench's coarse
       step; split 23.0 / 20.5 / 27.5; monotonic; a to x at code 0 0.208 /
       0.304 / 0.147 ns with code_latch's and the replicas' loads on a;
       ramp 1.28 / 1.40 / 1.19 times the span; x 212 to 227 / 300 to 318 /
       152 to 162 ps wide; ready for the next edge 0.325 / 0.447 / 0.241
       ns after x at code 0
     - fine_line_tb
   * - bias_ref
     - 27, one rhigh
     - vbn 0.511 / 0.470 / 0.518 V; vbn and vbp settled 2.1 and 2.5 / 3.3
       and 3.8 / 1.5 and 1.9 ns after enable; 32.5 / 19.3 / 50.5 uA
       settled, 86 / 54 / 130 uA on average over the start-up boost; in 16
       fixed-seed mismatch samples vbp settled within 5.58 / 6.56 / 4.58
       ns and the boost drew at most 87 / 55 / 132 uA
     - bias_ref_tb, and bias_mismatch.toml for the samples
   * - pfd
     - 176
     - offset -0.015 / -0.13 / +0.04 ps with steer's drivers;
       steering-gate error 2.37 / 3.20 / 1.71 ps (4 ps budgeted); one
       decision counted for a lost pulse, no paired decision dropped
     - pfd_tb
   * - toggle_flop
     - 28
     - rise and fall differ by 1.61 / 1.27 / 0.70 ps, clock to q 165 / 228
       / 125 ps
     - toggle_flop_tb
   * - out_buffer
     - 4
     - rise and fall delays differ by -1.4 / +2.6 / -1.7 ps (first closed
       loop, unchanged block)
     - out_buffer_tb
   * - clock_div4
     - 66
     - input to output 177 / 245 / 134 ps, ratio 4
     - clock_div4_tb

The whole core holds 2,133 MOS devices by the line bench's count, against
2,291 before this revision and the plan's 1,700 or fewer. Of these the
coarse line holds 923 (its 16 lattice units 448 and its 39 TDC flops 429),
the code latch 437, steer 268, the detector 176 and the fine line 170.

The block testbenches were run once again at the crossings of the ranges
for this revision, outside CI (``make crossings JOBS=2``: slow devices at
1.14 V and -40 C, fast devices at 1.14 V and 125 C, ss devices with bcs
passives at 125 C and ff devices with wcs passives at -40 C). All 36 runs
ran, toggle_flop_tb and clock_div4_tb among them now that they take the
corner's supply. Every result is in build/crossings/results.md of that run,
and the table below is read from it. steer gained its second run flop after
these runs, and they have not been repeated; its figures at the sign-off
corners in the table above are from steer_tb on the present steer.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - Figure
     - slow, cold
     - fast, hot, 1.14 V
     - ss, bcs
     - ff, wcs
   * - fine_line_tb: a to x at code 0 (ns), monotonic
     - 0.293, 1
     - 0.189, 1
     - 0.304, 1
     - 0.147, 1
   * - fine_line_tb: ramp against the span
     - 1.37
     - 1.21
     - 1.40
     - 1.19
   * - fine_line_tb: ready after x at code 0 (ns)
     - 0.447
     - 2.781 (see below)
     - 0.447
     - 0.241
   * - bias_ref_tb: vbn, vbp settled after enable (ns); boost (uA)
     - 2.2, 7.0; 70
     - 2.7, 3.2; 79
     - 3.3, 3.8; 58
     - 1.5, 1.9; 125
   * - tdc_flop_tb: setup plus clock to q (ps)
     - 225.5
     - 146.6
     - 229.4
     - 116.9
   * - coarse_line_tb: coarse step (ps), narrowest TDC tap overlap (ps)
     - 228.4, 19.2
     - 156.9, 14.5
     - 235.7, 27.7
     - 123.1, 12.4
   * - pfd_tb: offset (ps), steering-gate error (ps)
     - 2.7, 3.5
     - 0.02, 2.0
     - -0.13, 3.2
     - 0.04, 1.71
   * - steer_tb: high time less the pass at 2L = T, 0.3 ns late (ps)
     - +5, +6
     - -4, -4
     - +1, +1
     - -1, 0
   * - toggle_flop_tb: rise and fall differ (ps)
     - 4.46
     - 3.71
     - 1.27
     - 0.70
   * - code_latch_tb: cases loaded exactly once (of 24)
     - 24
     - 24
     - 24
     - 24

Every crossing keeps the line monotonic, the ramp between 1.1 and 1.5 times
the span, the detector within its 3 ps offset and 4 ps gate budget, one
decision for each lost pulse and every load exactly once. The fine line's
testbench places h and b by the sign-off corner that its supply names, so
at 1.14 V it takes the slow corner's 236 ps step against the fast and hot
lattice's 157 ps. There lb's first latch comes 2.6 ns late and the line
reads ready 2.781 ns after x at code 0; that the testbench's placing of b
is the cause is suspected and not shown, and the case stays on the pending
list (crossing_recovery). At the slow and cold crossing the toggle flop's
edges differ by 4.46 ps and the output's high time is 5 to 6 ps long of the
pass (steer_tb), also listed (crossing_output_high).

3 Closed loop
=============

The loop bench takes the specification's two-run form at every corner. It
measures the line at the corner in the same run (four codes, open loop,
transistors), together with a copy of the logic's clock tree, flop and
output buffer hung on the core's divider, which gives the logic path's delay
at the corner. A settling run with behavioural blocks fitted to that line and
the logic in d_cosim then starts from preset codes at least twice the lock
bound away (a long and a short start). A short open-loop run measures the
output high time at each of the settling runs' steady dither codes on
transistors. Last, ten input cycles run on transistors alone, started in
LOCKED two fine codes long of the lock code that the settling runs found,
with the logic acting.

Locked means the logic's own LOCKED flag with the pass error within bound
over four decisions after lock and no restart in both settling runs, and, on
transistors, the start code equal to the preset, LOCKED high over the whole
window, one output pulse an input cycle (none missing, none doubled), and a
first move towards lock with fb - ref before it at least one fine step.
Duty is taken over the cycles after that first move, so it is the duty after
calibration. Wander is the larger of the high-time spread of the transistor
cycles after the first move and the spread of the dither codes' high times.
The numerical spread is the high time's spread over cycles at one code, taken
three cycles after each code change. The table below gives the figures of the
sign-off run of .ci/run on a clean clone named in the README (schematic, 30 %
input duty, trtol 1 for the line runs and the transistor cycles, section 7).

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
   * - missing, doubled output pulses
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - duty after the first move (%)
     - 50.24
     - 50.48
     - 50.32
     - 50.32
     - 50.04
     - 50.28
   * - wander (ps): cycles, dither codes
     - 4.65, 5.47
     - 10.20, 5.16
     - 13.12, 7.03
     - 8.97, 7.00
     - 5.22, 4.22
     - 5.66, 4.67
   * - numerical spread (ps)
     - 1.05
     - 0.43
     - 1.85
     - 0.92
     - 0.21
     - 0.24
   * - insertion (ns)
     - 0.609
     - 0.608
     - 0.864
     - 0.860
     - 0.440
     - 0.440
   * - power (mW)
     - 1.66
     - 2.20
     - 1.20
     - 1.61
     - 2.49
     - 3.14
   * - logic path, clk_in to code at the blocks (ns)
     - 0.571
     - 0.571
     - 0.802
     - 0.801
     - 0.412
     - 0.412
   * - settled lock code, start code
     - (7, 1), (7, 3)
     - (3, 4), (3, 6)
     - (4, 6), (4, 8)
     - (1, 11), (1, 13)
     - (10, 21), (10, 23)
     - (5, 10), (5, 12)
   * - fb - ref before the first move (ps), one fine step (ps)
     - 25.1, 5.3
     - 30.1, 5.3
     - 49.1, 7.3
     - 32.8, 7.4
     - 13.7, 3.9
     - 23.5, 3.9

The loop locks at all six points on transistors and its first move goes
down, towards lock, at every point. Against the previous revision (duty
50.09 to 50.86 %, wander up to 19.31 ps, insertion up to 0.909 ns, power
2.44 mW at typical and 500 MHz) the duty after the first move is 50.04 to
50.48 %, the wander at most 13.12 ps (slow, 300 MHz, the transistor
cycles), the insertion at most 0.864 ns, and the power 2.20 mW at typical
and 500 MHz. The numerical spread at 300 MHz is 1.05 ps (typical) and 1.85 ps
(slow) against 0.26 and 0.93 ps before steer's second run flop, within its
2 ps limit. The flop's input does not change while the loop runs, and the
cause of the change has not been looked into. At the slow corner and 500 MHz the loop now runs at coarse code
1, because the faster fine line moved the pass at code 0 from 0.905 to
0.686 ns.

The other loop cases of the same run hold as well. With the lock code on a
coarse boundary (loop_carry, typical, near 400 MHz) the loop locks with the
dither across the carry, and with the bias from 0 V (loop_acquire, slow,
500 MHz) the acquisition admits two pulses and the bias settles within its
limit. With m pushed high behind an open recirculation gate (loop_stuck,
typical, 500 MHz) the output has its pulse in every cycle from the first
after the push. Their figures are in the README's table.

The line bench runs once a corner in the same sign-off run with code sources
in place of the logic (trtol 1 and a 20 ps step limit, section 7). Its
passes run on a reduced deck: every coarse code, the fine codes across the
pair switch and each carry at coarse 0, 7 and 15, and every coarse code
stepped up and down at idle, from a pulse slot after the last pulse. The
reduced deck (1,696 devices against the core's 2,133) holds the pass path on
transistors and keeps, of every other block, the devices that it puts on the
path's nets: the TDC flops' first two stages, the detector's gates on ref,
fb and clear, the divider's clock stages, and the code latch's register bits
with their enable gates. The toggle flop and the output buffer stay whole.
The same run places the reduced deck and the whole core side by side in one
deck, on one time grid, and compares their passes at (0, 0) and (15, 31)
(row line_agreement, at most 0.5 ps). The loads in flight (eight loads at
coarse 0 to 4 over 2L - T of -0.6 to +0.6 ns) and the TDC samples (every
half coarse step over both passes of one pulse at code (2, 0), with the
encoder's start for each word) run on the whole core, because the code
latch and the TDC act there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - pass at code 0, pass at the top code (ns)
     - 0.480, 3.187
     - 0.686, 4.462
     - 0.347, 2.331
   * - split, monotonic
     - 19.7, 1
     - 23.0, 1
     - 24.3, 1
   * - largest fine step (ps) and where
     - 8.60, (7, 31) to (8, 0)
     - 10.30, (7, 31) to (8, 0)
     - 5.11, (14, 30) to (14, 31)
   * - pulses at x over the idle code steps
     - 0
     - 0
     - 0
   * - reduced deck against the whole core (ps)
     - 0.033
     - 0.025
     - 0.058
   * - loads in flight: bad loads, lost pulses (of 8 loads)
     - 0, 0
     - 0, 0
     - 0, 0
   * - TDC over two passes: bad samples
     - 0
     - 3
     - 0
   * - encoder start, worst (fine steps, limit 4)
     - 5.17
     - 4.32
     - 4.29

The line's figures hold at every corner: the pass at code 0 is at most
0.686 ns at the slow corner, the top pass at least 2.331 ns at the fast
corner, the split at least 19.7 and the line monotonic, and every load in
flight is taken exactly once. The TDC reads 3 bad samples at the slow
corner, where single bits read against their nodes at their flops' edges,
because the TSPC flop's setup for a captured 0 is 81 ps there against 42 ps
for a captured 1 (tdc_flop_tb). The encoder's start is 4.32 fine steps off
at the slow corner, where a second-pass word is split at 44 fine steps while
forward tap 1's flop reads the wider second-pass pulse high for about 47,
4.29 off at the fast corner, where the worst word lies in the bin from the
first return tap to a, and 5.17 off at the typical corner, on the word
sampled at 1.290 ns (period 1.309 ns). Before steer's second run flop the
typical corner read 3.83 and the fast 4.25 (sign-off run of aa3fc04); the
encoder's function is unchanged, and why the typical word moved has not been
looked into. Both rows are on the pending list.

The duty left by calibration under device mismatch is taken by the
mismatch bench. Each sample runs the reduced line deck with steer, the
detector, the toggle flop and the output buffer whole, open loop at the
typical corner's lock code ((7, 1) at 300 MHz and (3, 4) at 500 MHz, the
loop bench's settled codes), for three input cycles, and measures the last
two. The lattice and the fine line carry both passes and cancel, so what
calibration leaves is set by the paths that the passes do not share. With
E = fb - ref at the held code, calibration moves each pass by -E/2, and the
duty is (H - E/2) / T with H the high time at clk_out. The table below
gives the figures of the sign-off run of aa3fc04 (20 samples a frequency,
fixed seeds, typical corner), except the duty, which is from the sign-off
run named in the README, after steer gained its second run flop. The path
rows were not read again from that run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (mean, 3 sigma over 20 samples)
     - 300 MHz
     - 500 MHz
   * - duty after calibration (%), limit 48 to 52
     - 50.07, 0.42
     - 50.12, 0.71
   * - high time H at the lock code (ps)
     - 1671.9, 27.3
     - 1004.9, 19.9
   * - E = fb - ref at the lock code (ps)
     - 9.3, 35.2
     - 8.7, 23.5
   * - d_in, p_in to m (ps)
     - 124.7, 6.3
     - 124.7, 6.2
   * - d_rec, x to m (ps)
     - 121.2, 4.8
     - 121.3, 4.7
   * - d_fb, x to fb (ps)
     - 97.1, 6.2
     - 97.1, 6.1
   * - d_ref, p_in to ref (ps)
     - 101.7, 5.5
     - 101.7, 5.2
   * - d_set, m to clk_out rising (ps)
     - 336.8, 10.8
     - 336.3, 11.0
   * - d_reset, m to clk_out falling (ps)
     - 337.0, 15.9
     - 336.4, 16.0

The duty stays within 49.41 to 50.83 % at 3 sigma, against 48 to 52 %.
The held code's error E spreads by 23 to 35 ps at 3 sigma, because it
carries the line's mismatch, which calibration removes. Of the paths that
stay, the falling path from m to clk_out (toggle flop and output buffer)
spreads most, 16 ps at 3 sigma, against 11 ps for the rising one, so at
500 MHz the duty's 3 sigma of 0.74 % in that run was about 15 ps of high time.

Standby is run on the whole transistor loop by the loop_standby case, at
the slow corner and 500 MHz, where load_now leads the admitted pulse by
least and the code latch is slowest. The logic in d_cosim starts in LOCKED
at the lock code that the run's own line measurement gives, with FIXED at
the measured pass. A register write sets standby two logic cycles in, and a
second write, just after a logic edge, ends it four logic cycles later. The
run stops two logic cycles after LOCKED is set again. Relock is counted as
the model counts it, from the exit request to the first input cycle from
which the pass error (half of fb - ref) stays within two fine steps. The
table below gives the figures of the run named in the README (schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (slow corner, 500 MHz)
     - Limit
     - Value
   * - pulses at m, x and clk_out in standby
     - 0
     - 0
   * - last output pulse before standby against the locked high time (ps)
     - 25
     - 5.1
   * - code latch bits hold the code through standby
     - 1
     - 1
   * - relock from the exit request (input cycles)
     - 32
     - 25
   * - LOCKED set again after the exit request (input cycles)
     -
     - 60
   * - latched code after relock against the kept code (fine steps)
     - 2
     - 0
   * - largest move of vbn in standby against its locked mean (%)
     - 2
     - 0.20
   * - supply power, locked / standby (mW)
     -
     - 1.63 / 0.31

Standby gates the line: the input pulse that first samples run low is
still admitted, and steer keeps the line enabled for one more input pulse,
so that pulse makes both its passes and the output stops low. The enable
rises with the input gate when run returns. The bias stays
on in standby.

The random jitter of the output falling edge is an estimate, because ngspice
has no periodic noise analysis and its devices are silent in a transient.
The jitter bench takes the white channel noise of the kit's lv devices from
a .noise analysis at 1 GHz over a grid of bias points, and the sensitivity
of the falling edge to each node on its path from small charge kicks in a
transient. The path is traced back from the falling edge at clk_out to the
input edge on a short deck (pulse generator, steer, five lattice units at
coarse code 2, the fine line, the toggle flop and the output buffer, the rest
of the core as its input loads), and the fine line's inner nodes are kicked
on a deck of their own at fine codes 0 and 16, driven and loaded as in the
path. Each node gets a kick of 0.2 fC per um of channel on it at the middle
of its edge, and the shift of a later crossing on the path gives its
sensitivity G in ps/fC. A node whose conducting devices carry a current
noise of one-sided density S over its 10 to 90 % transition w adds
G^2 S w / 2 to the variance of the edge. The lattice's share is scaled to
the lock code from its first, inner and turning units, and the fine line's
is interpolated between fine codes 0 and 16. The table below gives the
figures at the lock codes for 300 and 500 MHz that the deck's own passes
give (schematic; signoff sim of the jitter bench at each corner, the run
named in the README).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - falling edge rms jitter, 300 MHz (ps), stretch limit 3
     - 0.89
     - 1.38
     - 0.59
   * - falling edge rms jitter, 500 MHz (ps)
     - 0.78
     - 1.25
     - 0.50
   * - lock code, 300 / 500 MHz
     - (7, 0) / (3, 3)
     - (4, 6) / (1, 12)
     - (10, 19) / (5, 9)
   * - share of the variance at 300 MHz: lattice, fine line, toggle flop (%)
     - 46, 20, 16
     - 34, 26, 20
     - 57, 16, 13
   * - share: merge, return, pulse generator, output buffer (%)
     - 6, 5, 4, 2
     - 7, 6, 5, 2
     - 5, 4, 4, 2
   * - numerical floor, a repeated reference (ps)
     - 0.12
     - 0.19
     - 0.08
   * - kicks at -1 and 2 times their charge against 1, largest gain change (%)
     - 9.2
     - 7.0
     - 21.0

The lattice sets the largest share, and the jitter falls at 500 MHz because
fewer units pass. The estimate leaves out flicker noise. At full gate drive
its corner is 34 to 52 MHz for the nmos and 198 to 487 MHz for the pmos
(from the noise deck's spectra at 1 kHz and 10 GHz), above the logic's correction,
which moves the code at most once a logic cycle, so it stays on the pending
list. Noise of the supply and of the bias reference is not included either.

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
span, so both edges conduct together and the steps stay in order. The slices are
biased from a reference built on the lattice's own NAND stack, so the ramp
follows the span from corner to corner (1.19 to 1.40 times it at the
sign-off corners and the crossings), and the summing node carries only the
detector's gate, the restore switch and the slice drains. The coarse line's
TDC samples la, lh, lb, x and x's copy xa as well as its forward and return
taps, and its pass bit is the first-pass state taken through m's two
inverters, so no part of a pass is blind.

The fine line's output and its precharge run apart. x rises as the detector
fires and falls a fixed width later (a rppd delay squared by two inverters),
so every pass leaves as a full pulse. The precharge starts two stages after
the detector fires, drains the summing node through the restore switch once
both input latches have cleared, and ends three stages after the node is
low (the detector and two inverters).
The line can take the next edge 0.325 / 0.447 / 0.241 ns after x rises at
code 0 (typical / slow / fast, fine_line_tb). The return from x to a at
coarse code 0 is shorter (0.263 / 0.368 / 0.191 ns on the line bench), so
the second pass at (0, 0) runs 21 to 33 ps longer than the first and 5 to
9 ps longer at (0, 16) and (0, 17), while at (0, 30), (0, 31) and coarse
code 1 the two agree within 3 ps. Coarse code 0 lies below the shortest half
period of 0.95 ns at every corner, so no lock code is affected, and the
case stays on the pending list (fine_recovery_margin).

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
       either end. A relock searches from 4, unless the encoder's bin was
       wider than 20 fine steps of elapsed time, where it keeps 8. Six moves in one direction before lock restart the search,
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

The encoder takes the pulse's leading edge between the furthest tap that
reads high and the next one, each placed where its flop sees the pulse
against the sampling edge. A pulse tap behind the leading edge reads high
until 44 fine steps after the pulse reached it, so where that instant falls
inside the bin, the tap's level splits it. la, lh and lb are latched until
x clears and split nothing, and on the second pass the last bin ends where
x clears. The start code is half the elapsed time at the middle of the
bin, less FIXED. Every tap position and the order of every two taps are
worked out from the acquisition code and FIXED, which settle early in the
logic cycle, and the TDC word, which settles one input period before the
sampling edge, only selects among them ahead of two sums. A miter built
by Yosys and proved by ABC's iprove shows this form equal to the tap-by-tap
form that it replaced (tests/rtl/run.sh equiv).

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
     - fixed part of a pass in fine steps (reset 104, which fits neither the
       schematic line nor the drawn line of this revision; section 6)

The logic is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) by flow/run.py, on one thread. Synthesis reads the
SystemVerilog with read_slang, and the flow repairs setup in the floorplan and
hold once the clock tree is built, at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together. The routed design is then timed at
each corner alone, with the extracted parasitics of the flow and a 5% derate
on every path. The constraints (flow/constraint.sdc) are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Constraint
   * - clk_div4
     - 8.0 ns, the input at 500 MHz divided by four
   * - bus_clk
     - 1.666 ns (600 MHz), asynchronous to clk_div4
   * - late, seen, done, tdc
     - settled one input period (2.0 ns) before the sampling edge, and may
       change right after it
   * - codes and controls to the core
     - within 0.75 ns of clk_div4 at the output, which with the divider's
       0.245 ns at the slow corner (clock_div4_tb) gives the 1.0 ns of the
       logic path
   * - bus ports
     - 20 % of the bus period on each side
   * - rst_n
     - false path, released through a synchroniser in each domain
   * - derate
     - 0.95 early, 1.05 late

The figures of the sign-off run named in the README are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Slow
     - Fast
   * - setup slack (ns)
     - at least 0
     - -8.58
     - -3.74
   * - hold slack (ns)
     - at least 0
     - +0.228
     - +0.069
   * - route violations, antenna violations
     - 0, 0
     - 0, 0
     -

The route is clean and hold is met at both corners, while setup fails at both.
By the path reports of the same run, the worst path at the slow corner runs
from the TDC word (tdc[2]) through 44 cells to the fine code register, against
the 2.0 ns of its constraint; in the run on c14ed82, whose path crossed 43,
about 34 of them were the encoder's selection and sums and the rest the
control's comparison with the kept fine code and its code mux. In that run
paths from the acquisition code and from FIXED through the encoder missed as
well, because FIXED comes through the register block's transfer select a few
gates after the edge. At the fast corner the worst is the output load,
launched from a falling-edge flop at mid-cycle and checked against the rising
edge's 0.75 ns output budget. The bus read path from bus_addr to bus_rdata
misses by 0.335 ns at the slow corner. Both setup rows are on the pending list
(findings J11 and J13 of the design review). Before the encoder worked out its
tap positions ahead the slack was -40.93 ns at the slow corner and -15.77 ns
at the fast corner (sign-off run of aa3fc04). The flow takes about 45 minutes
on one thread, 34.9 of them in detailed routing.

6 Model and logic bench
=======================

The edge-by-edge model (model/) computes each input cycle's two passes from
the line's delay table, the detector's decision with its offset, the toggle
flop and the TDC's reading, and runs the logic as model/logic.py states it,
register for register with rtl/. The model bench measures the blocks at the
corner: the line on the reduced deck at a few codes, at the corner's
temperature and 100 C towards the other end of the range (trtol 1, with its
own agreement against the whole core), the pulse widths, the detector's
offset and the logic path. It measures the line twice, on the schematic and
on the drawn line's extraction, and then runs the model. The table below
gives its figures on the schematic's measured blocks, with FIXED at each
corner's measured pass, from the sign-off run named in the README.

Lock counts input cycles from reset release, and relock from the standby
exit request at its worst phase within the logic cycle. The count ends at
the first cycle from which the pass error stays within two fine steps, with
LOCKED set by the end of the run and never dropped after that cycle.
LOCKED itself rises later. In the same cases it last rises up to 56 input
cycles after reset release and up to 56 after the standby exit request, at
most 31 cycles after the count ends, so a controller that waits for
STATUS.locked waits that much longer than the counts below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - pass at code 0 (ns), top pass (ns)
     - 0.482, 3.185
     - 0.689, 4.494
     - 0.347, 2.327
   * - coarse step, mean fine step, largest fine step (ps)
     - 169.7, 5.29, 5.45
     - 238.8, 7.45, 7.58
     - 124.2, 3.88, 4.10
   * - reduced line against the whole core (ps)
     - 0.129
     - 0.218
     - 0.110
   * - detector offset (ps), logic path (ns)
     - -0, 0.564
     - -0, 0.788
     - -0, 0.412
   * - lock from reset at 25 % and 75 % duty, worst over 300 to 500 MHz and the FIXED error (cycles, limit 64)
     - 33, 33
     - 37, 37
     - 33, 33
   * - relock after a 100 C drift, worst case and request phase (cycles, limit 32)
     - 29
     - 29
     - 29
   * - relock, kept fine code at one end and target at the other (cycles)
     - 25
     - 26
     - 25
   * - LOCKED last rises, after reset release and after the exit request (cycles)
     - 56, 56
     - 56, 48
     - 52, 48
   * - LOCKED after the count ends, at most, lock and relock (cycles)
     - 27, 31
     - 27, 31
     - 31, 31
   * - lock from reset with a code latency of two logic cycles (cycles)
     - 113
     - 114
     - 109
   * - step from 300 to 360 MHz, cycles to lock again (no FAIL)
     - 185
     - 97
     - 265
   * - just above one top-code pass, lock (cycles)
     - 29
     - 33
     - 29

Relock takes 29 input cycles at every corner. With the encoder's earlier
bins it missed at the typical corner (33 cycles): in the drift from the far
line to the near one at 448 and 452 MHz the kept code (3, 14) lay inside the
same bin as the encoder's start while the near line's target was (3, 23),
and the search from a step of 4 took five moves. The encoder now splits a
bin where a pulse tap behind the leading edge clears (section 5), and a bin still
wider than 20 fine steps relocks from a step of 8. On leaving standby,
load_now and acquire go out on the same logic edge. At the slow corner and
500 MHz the code latch takes 625 ps from load_now to the last unit's code
(code_latch_tb), while the pulse that acquire admits comes no earlier than
the period less the logic path (2.0 - 0.788 = 1.21 ns) after load_now, and
reaches m 0.42 ns after that. From a start within about six fine steps, the
search from a step of 4 needs three decisions, so the lock comes after the
move on the seventh logic edge from the sampling edge. A locked loop now
leaves LOCKED on its third move in one direction, made as a search step of
8, and the search goes on at once, unpaced, from 4. In the model a lock
holds through a drift of up to 0.125 to 0.15 fine steps a logic cycle
against over 0.25 before, which is still several hundred times the thermal
drift. The step from 300 to 360 MHz, which no search from 8 covers, still
ends in the paced walk and is slower at the fast corner.

FIXED resets to 104, the pass at code (0, 0) of an earlier line, and the
rows above run with FIXED at each corner's measured pass, a value that no
register write in this datasheet supplies. The model bench therefore also
runs the logic as it resets, with FIXED at 104 and no register written, on
the drawn line's measured blocks (section 8), which is the line that the
chip carries. The table below gives those figures from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - drawn line: pass at code 0 (ns), coarse step (ps)
     - 0.620, 169.7
     - 0.902, 238.8
     - 0.441, 124.3
   * - pass at code 0 in fine steps, schematic and drawn
     - 91, 117
     - 93, 121
     - 90, 114
   * - x pulse, schematic and drawn (ps)
     - 228, 369
     - 322, 534
     - 163, 260
   * - lock from reset, FIXED at its reset value (reset_lock, limit 64)
     - 37
     - 106
     - 33
   * - relock after the drift, FIXED at its reset value (reset_relock, limit 32)
     - 49
     - 106
     - 97
   * - lock from reset and relock with FIXED written from the drawn line's pass
     - 37, 49
     - 38, 97
     - 33, 97

Both rows miss and are on the pending list. The reset value fits neither
line. Lock from reset on the drawn line meets its limit at the typical and
fast corners, where the reset value is 13 and 10 fine steps short of the
drawn line's pass, but not at the slow corner, where it is 17 short.
Writing FIXED from the drawn line's own pass brings lock from reset within
its limit at every corner, but not relock. The drawn line's x pulse is 67
to 72 fine steps wide and the second pass carries it, while the encoder
takes a pulse tap to read high for 44 fine steps after the pulse reaches
it, so its bins on the second pass are misplaced. A reset value of 128 was
tried on the drawing before this one, with the logic bench's corner lines
moved to the drawn line, and the logic bench then failed 296 of its 516
cases, most of them encoder starts in the bin from lb to x. The reset value
is therefore kept until the drawn line's x pulse meets its budget of at most
320 ps at the slow corner. Its pass at code 0 now meets its budget of
0.97 ns there. The attempts are in the failure record.

The logic bench runs dcc_logic in Icarus under cocotb, with the model's
plant closing its loops and model/logic.py run in lockstep. In the sign-off
run it ran 516 cases with no failure and no unknown output after reset, and
compared every logic edge with the model without a difference. The encoder
cases start within -5.8 to +6.1 fine steps of their targets, each inside its
allowance of 4 (8.5 in a bin flagged wide) plus the error of FIXED and 1. In
narrow bins they lie within -5.8 to +5.8. Of the 71 words in bins over 20
fine steps (37 on the typical and 34 on the fast corner line, at the end of
the second pass), three lie beyond the narrow allowance and within the wide
one (up to +6.1); with the earlier threshold of 28 they were judged as
narrow, so they pass because the flag now sends such a relock to a search
from 8, whose cost the relock row includes. The step from 300 to 315 MHz
locks after 25, 29 and 33 input cycles on the slow, typical and fast corner
lines, against the bench's 36 (41 at the fast corner line with the earlier
encoder, whose start left the lock from reset in the other phase of the
dither). Relock takes at most 24 input cycles, and the planted tracking-hold
fault gives 542 failures. It covers sweeps of frequency, corner lines and
drift, relock requests at four phases of the logic cycle, the step from 300
to 315 MHz at each corner line, a code latency of one and two logic cycles,
calibration cases that cannot succeed (an input too slow for the line, a
stopped clock, no pulse returned) and register accesses.

The compare bench is the model bench's second run. It measures the blocks
at the corner's temperature as above (the line, pulse widths, detector and
logic path; the line after a drift and the reduced line's agreement with
the whole core are the model bench's, at the same corner in the same run),
runs the model from the lock code for 300 MHz with the input at 315 MHz
from the first cycle, then runs the corner's whole transistor deck with the
logic in d_cosim through the same step (xtrtol 1, 50 steps an input cycle),
started in LOCKED at the model's 300 MHz code. The wrapper's output delay is
the divider-to-flop delay measured in the same run. The transistor run ends
when LOCKED, after its loss, has held for six logic cycles (the four that
confirm a lock and one more for the pass error to enter its band after the
flag), by ngspice's stop condition on a flag of the wrapper. At the latest
it stops by count, at 1.25 times the model's count plus four input cycles
and the cycles that confirm four decisions. A lock is counted from the
cycle from which the logic stays LOCKED with the pass error within band to
the end of the run. The table below gives its figures from the sign-off
run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - start code (300 MHz lock code of the model)
     - 225, (7, 1)
     - 132, (4, 4)
     - 341, (10, 21)
   * - lock after the step, model and transistors (input cycles)
     - 48, 56
     - 48, 48
     - 72, 80
   * - final code, model and transistors
     - 209.5, 209.5
     - 121.5, 122.5
     - 320.5, 319.5
   * - cycles_error_pct, code_error_pct (limit 20 %)
     - 14.3, 0.0
     - 0.0, 10.5
     - 10.0, 4.7
   * - first move towards lock, pass error before it (ps)
     - 1, 81.6
     - 1, 75.1
     - 1, 77.5
   * - missing, doubled output pulses
     - 0, 0
     - 0, 0
     - 0, 0

The step the other way (315 to 300 MHz, which exercises the second-pass-due
memory) is the make target compare-down, run outside CI on the previous
revision, the core before the rework of the fine line, TDC, detector and
bias (make compare-down CORNER=typical, slow and fast; 25.0 / 18.7 / 40.9
core-minutes by the bench's own CPU time). It has not been run on this
revision. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - start code (315 MHz lock code of the model)
     - 182, (5, 22)
     - 92, (2, 28)
     - 294, (9, 6)
   * - lock after the step, model and transistors (input cycles)
     - 48, 48
     - 48, 48
     - 72, 72
   * - final code, model and transistors
     - 197.5, 197.5
     - 103.5, 103.5
     - 314.5, 314.5
   * - cycles_error_pct, code_error_pct (limit 20 %)
     - 0, 0
     - 0, 0
     - 0, 0
   * - first move towards lock, pass error before it (ps)
     - 1, -72.1
     - 1, -86.1
     - 1, -74.4
   * - missing, doubled output pulses
     - 0, 0
     - 0, 0
     - 0, 0

7 Numerical settings and CI time
================================

Every transistor run integrates with the trapezoidal rule and KLU, one
thread, at a maximum step of 20 ps for the line, 50 steps an input cycle for
the loop and the compare (40 or 67 ps), and 20 ps for the small block decks.
ngspice cuts trtol from its default of 7 to 1 in any deck with XSPICE
devices, which here are the logic's bridges. The settings in use are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - trtol
     - Reason
   * - loop bench: line runs, dither codes, transistor cycles
     - 1
     - the high time at one code is converged within 0.2 ps against 100 steps a cycle
   * - compare bench: transistor run
     - 1
     - as the loop; at 3 the slow corner settled two codes lower than at 2
   * - model and compare benches: line runs
     - 1
     - at 7 the fast corner's pass at (8, 0) read 105 ps long
   * - line bench: passes, agreement, loads in flight, TDC
     - 1
     - at 7 with a 40 ps step the coarse steps of one run spread by 19 ps and turned fine steps negative; the loads in flight and the TDC are judged against the passes, so they integrate alike

The transistor deck of one loop point (fast corner, 300 MHz, start code
(9, 17)) was run again at several settings by benches/loop/integration.py,
outside CI, with these high times at one code.

.. list-table::
   :header-rows: 1
   :widths: 34 16 18 16 16

   * - Setting
     - time points
     - high time (ps)
     - spread (ps)
     - core-minutes
   * - trtol 3
     - 2929
     - 1668.7
     - 6.37
     - 5.8
   * - trtol 2
     - 3674
     - 1646.3
     - 3.42
     - 6.4
   * - trtol 1 (in use)
     - 5382
     - 1634.1
     - 0.92
     - 8.7
   * - trtol 1, 100 steps a cycle
     - 5448
     - 1634.0
     - 1.08
     - 9.1
   * - trtol 1, reltol 1e-4
     - 12595
     - 1623.4
     - 1.01
     - 17.7

Two tightenings of the step agree within 0.2 ps, but reltol 1e-4 moves the
high time by 10.6 ps at three times the cost, so the loop's integration is
not shown converged in the sense of two tightenings within 1 ps (pending,
loop_integration). The whole loop point at reltol 1e-4 locked three codes
longer, with the dither codes' high times within 0.9 ps of each other, duty
50.19 % against 50.12 %, wander 7.33 ps and numerical spread 0.06 ps
(28.7 core-minutes). trtol 0.5 stopped at the first step (timestep too
small).

The line bench integrated at trtol 7 with a 40 ps step until this revision.
There the coarse steps of one run read 165 to 184 ps at the typical corner
and 126 to 152 ps at the fast corner, and two breaks of monotonic (-0.16 and
-2.49 ps) came from the integration, not the line. At trtol 1 a 40 ps and a
20 ps step gave the same steps within 1.5 ps. Once the passes ran at trtol
1, the loads in flight and the TDC samples at trtol 7 were judged against
passes of another integration (5 bad loads at the fast corner, encoder
starts up to 7.8 fine steps off, every one negative), so every case of the
line bench now integrates at trtol 1 with a 20 ps step.

The table below gives each bench's cost by ngspice's own times (elapsed time
of each single-threaded run), with its device count and its pulses or input
cycles. The mismatch and flow rows are from the sign-off run named in the
README, on aa3fc04; the other rows are from the sign-off run of 54bde4f,
whose decks aa3fc04 does not change. The mismatch row sums ngspice's
analysis time over the samples, and the flow's row is the CPU time of its
OpenROAD and Yosys steps. The plan's budgets assume a core of 1,700 devices
or fewer.

.. list-table::
   :header-rows: 1
   :widths: 26 30 14 18 12

   * - Bench
     - Pulses or cycles
     - Devices
     - Minutes (typical / slow / fast, or by point)
     - Total
   * - loop, six points
     - 4 line pulses, 2 dither pulses, 13 input cycles a point
     - 2,133
     - 7.6 / 5.8 / 6.2 / 4.8 / 9.9 / 7.0
     - 41.3
   * - loop_carry
     - one point
     - 2,133
     - 6.3
     - 6.3
   * - loop_acquire
     - one point
     - 2,133
     - 3.5
     - 3.5
   * - loop_stuck
     - one point
     - 2,133
     - 5.3
     - 5.3
   * - line passes and idle steps
     - 38 pulses
     - 1,696
     - 13.1 / 13.5 / 14.5
     - 41.1
   * - line agreement
     - 2 pulses
     - 3,829
     - 1.9 / 2.0 / 2.1
     - 6.0
   * - line loads in flight
     - 35 pulses
     - 2,133
     - 7.4 / 6.5 / 8.1
     - 22.0
   * - line TDC samples
     - 46 / 61 / 26 pulses
     - 2,133
     - 4.8 / 5.4 / 3.0
     - 13.2
   * - model
     - 10 line pulses on the schematic and 10 on the drawn line, 4 agreement pulses, detector and pulse decks
     - 1,696 and 3,829
     - 10.7 / 10.6 / 10.8
     - 32.1
   * - compare, block measurements
     - 8 line pulses, detector and pulse decks
     - 1,696
     - 3.2 / 3.1 / 3.1
     - 9.4
   * - compare, transistor loop
     - 80 / 80 / 110 input cycles, to the stop on relock
     - 2,133
     - 22.7 / 15.9 / 35.2
     - 73.8
   * - fault pfd_ref_stack, model bench again
     - as the model bench
     - 1,696 and 3,829
     - 7.7 / 7.7 / 8.2
     - 23.6
   * - fault bias_decap, loop_acquire again
     - one point
     - 2,133
     - 2.9
     - 2.9
   * - mismatch, 20 samples at 300 and 500 MHz
     - 3 input cycles a sample
     - 1,822
     - 18.5 / 14.6 (300 / 500 MHz, typical)
     - 33.1
   * - flow, logic through OpenROAD
     - 5,861 cells after synthesis
     -
     - 28.6 (24.5 of it detailed routing)
     - 28.6

The drawn line's two runs in the model bench take 3.4 to 3.6 minutes a corner,
and 2.6 to 2.8 in the pfd_ref_stack fault's rerun (run of 54bde4f). The run on
aa3fc04 read 19,449 s, 324.2 core-minutes, on its own CPU line for the whole
of .ci/run (4,502 s on eight cores, no other simulation running), and 273.1 in
the run on 54bde4f before the mismatch bench and the flow were added. The run
on c14ed82 read 22,191 s, 369.8 core-minutes (5,082 s on eight cores, no other
simulation running). It added loop_standby (12.6 minutes of ngspice elapsed
time at the slow corner), the jitter bench (1.9 / 2.0 / 1.7 minutes) and the
encoder's equivalence proof in the logic tests; the rows of the table above
are from the earlier runs named and were not read again. The run named in the
README, on 622ec5d, reads 31,268 s, 521.1 core-minutes (6,509 s on eight
cores, no other simulation running). A second run on b7aa30a, whose logic and
circuits are 622ec5d's, gave the same figures in 5,519 s and 411.3
core-minutes: the CPU line moves from run to run on this machine, and the
jitter bench's decks, unchanged since c14ed82, took 8.1 and 6.4 minutes of
ngspice elapsed time in the two runs against 5.6. Its benches are those of
c14ed82 but for the encoder's form: the logic bench took 2.3 and 1.7 minutes
in the two spec runs where it took 8.9, the encoder's equivalence proof takes
about 3 minutes by ABC, and the flow about 45 and 41 minutes, 34.9 and 32.9 of
them in detailed routing. A machine of two cores would need about 206 to 260
minutes, more than the 120 that CI allows, so the CI time stays on the pending
list (ci_budget).

As a budget, the whole-core runs cost about 16 s of ngspice time an input
cycle (the compare's 73.8 minutes over 270 input cycles) and the reduced
line about 22 s a pulse of the passes deck (41.1 minutes over 114 pulses
with their idle steps). With 10 % margin the run needs 1.1 x 273.1 = 300
core-minutes, so at the same pulses and cycles each must cost about a third
less to fit 200, more than the ratio of the plan's 1,700 devices to
today's 2,133 (0.80) gives.

8 Layout of the fine line
=========================

The fine line is the one block drawn so far. layout/fine_line.py draws it
with gdstk from analog/fine_line.sp, so that every device keeps its
schematic size, and `make layout` writes the GDS into build/layout/ beside
the netlist that LVS compares it with (the schematic less its estimated wire
loads). Devices wider than 1.5 um are drawn in fingers. The devices stand in
one row, with sources and drains rising on Metal2 into an upper channel and
gates falling into a lower one, one Metal3 track a net. The nets that set the
timing take the tracks nearest the row and keep the tracks beside them
empty, because Metal3 at the minimum space couples about 0.2 fF/um to each
neighbour (the kit's Magic extraction rules). The sixteen slices
form an array in the row: each slice is a vertical strip (sum, v, c, pu, b,
w, sum) over its current source, sen, sln and vbp are poly lines across all
strips, sen and sln are strapped on Metal3 at every fourth gap between the
slices, and sum is two Metal1 lines along the strips' ends, taken up at both
ends of the array.

The row is ordered so that each timing net stays on one side of the array.
From the left, the TDC copies are followed by both latches' set stacks, so
that a, h and b stay within them, then the latches' reset and keeper devices
and the restore, then the array. The detector, the width delay, the width
resistor and the slice inverters lie to the right. sen and sln thus run only
from the latches into the array, and sum reaches the restore from the
array's left end and the detector from its right end, each on a track of its
own. rstn is the one timing net that crosses the array, from its driver
beside the width delay to the latches and TDC copies. The cell is 202.2 um by
28.4 um (5,732 um2 by signoff's LVS), and every port and every inner net that
a bench probes is labelled on Metal3 in the top cell.

.. image:: plots/fine_line_layout.png

The picture is written by tools/layout_png.py (`make layout-png`).

The sign-off of the drawn line (signoff/fine_line.toml) ends SIGNOFF PASS:
the kit's DRC deck finds no error, LVS matches, fine_split is met at every
corner, and the layout fault (slice 5's enable left without its Via1) fails
LVS. Its fine bench runs benches/fine/fine.sp on the extracted netlist at
every corner, driven through the coarse line's replica stages and loaded by
the next stages, as fine_line_tb is. The whole configuration takes about
2 core-minutes.

The extracted wiring capacitance of the nets that set the line's timing is
given in the table below, with the schematic's estimate beside it (signoff
extract, Magic, capacitance only, to ground and to every other net).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - Extracted
     - Schematic estimate
     - Note
   * - sum
     - 17.6 fF
     - 4 fF
     - 31 slice drains on two Metal1 lines, the detector and restore
   * - sen
     - 22.7 fF
     - 3 fF
     - poly line across the slices, Metal3 strap, latch and restore
   * - sln
     - 25.4 fF
     - 3 fF
     - as sen
   * - a
     - 4.0 fF
     - none
     - latch and TDC copy inputs
   * - h
     - 4.8 fF
     - none
     - both latches and the TDC copy
   * - b
     - 5.3 fF
     - none
     - l latch, dummy and TDC copy
   * - rstn
     - 31.1 fF
     - 2 fF
     - from its driver past the array to the latches and TDC copies
   * - dn, sn, wn
     - 5.5 to 12.7 fF
     - none
     - detector and width delay
   * - wide, late, lr
     - 2.9 to 7.1 fF
     - 1 fF on late
     - width delay beside its resistor

The fine bench's figures on the extracted line and on the schematic without
its wire estimates are given in the table below, every corner. The
extracted figures are from signoff/fine_line.toml in the sign-off run of
.ci/run on 54bde4f, and the schematic figures from `signoff sim
signoff/fine_line.toml fine --schematic` on the same revision, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Typical
     - Slow
     - Fast
   * - split, extracted (limit at least 8)
     - 13.0
     - 11.3
     - 13.1
   * - split, schematic
     - 25.2
     - 27.2
     - 23.7
   * - largest step, extracted
     - 12.9 ps, code 16 to 17
     - 20.9 ps, code 30 to 31
     - 9.4 ps, code 16 to 17
   * - carry to (c+1, 0), extracted
     - -12.3 ps
     - +6.1 ps
     - -7.4 ps
   * - a to x at code 0, extracted
     - 0.335 ns
     - 0.504 ns
     - 0.232 ns
   * - a to x at code 0, schematic
     - 0.184 ns
     - 0.269 ns
     - 0.131 ns
   * - x width, largest, extracted
     - 371 ps
     - 532 ps
     - 258 ps
   * - x width, largest, schematic
     - 214 ps
     - 300 ps
     - 153 ps

The drawn line meets fine_split at every corner. Inside each half it
interpolates in steps of 4.8 to 5.9 ps at the typical corner, and the pair
switch takes two steps of 8.3 and 12.9 ps. The line is not monotonic: the
carry to (c+1, 0) is negative at the typical and fast corners, and at the
slow corner code 31 comes out 20.9 ps before code 30. The coarse line's
replicas, which place h and b, were sized against the schematic's loads.
The drawn line is also slower than the schematic: its pass at code 0 is
0.10 to 0.24 ns longer, and its x pulse about 1.7 times as wide. At the
typical and slow corners x ends when the restore has pulled sum low, after
rstn, sen and sln have charged their wiring, and not a fixed width after
the decision, because wn, driven by a 0.4 um device, falls later still
(waveforms of the fine bench's deck, outside CI). The
loop, line and compare benches therefore still simulate the schematic with
its estimated wire loads. The model bench measures the drawn line as well,
listed in signoff/dcc.toml a second time as fine_line_drawn (the same
drawing under that name), and runs the logic as it resets on it
(section 6). There the pass at code 0 is 0.902 ns at the slow corner,
within the budget of 0.97 ns for the drawn line, and x is 534 ps wide,
against at most 320 ps.
