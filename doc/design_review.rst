.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

==============================
Design review of the corrector
==============================

1 Findings of the first review
==============================

The plan was reviewed before design in three independent readings, each
given only the requirements and the plan. The table below keeps each serious
finding with its failing case, its severity, the fix that the design carries,
and the bench case or test that covers it. A finding marked *not covered yet*
has its cover on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TDC saw only lattice taps, so at the maximum code a sample could
       find no pulse (477 to 519 MHz at the fast corner), and an unlatched
       pass bit read a pulse just past m as the wrong pass.
     - serious
     - TDC flops on m, a and x as well, and the pass state latched on the
       same tdc_clk edge. An acquisition that finds no pulse repeats once
       with the coarse code 8 lower.
     - The line bench's TDC case over two passes (open: 3, 7 and 2 bad
       samples at the typical, slow and fast corners) and the model
       bench's acquisitions over 300 to 500 MHz.
   * - R2
     - admit and tdc_arm on clk_div4 let four pulses into the line, and
       pulse 1 merged with pulse 2 at the fast corner and 500 MHz.
     - serious
     - A sequencer in steer, clocked by the falling edge of p_in, admits
       exactly the next input pulse, sends the following reference pulse to
       tdc_clk once, and raises done when the pulse has left its second
       pass and the TDC has sampled.
     - Loop bench case acquire (pulses at m between acquire and done), the
       steer testbench, and the logic's own testbench (handshake).
   * - R3
     - The fine code changed at once and the coarse code on the strobe, so a
       carry left one cycle 15 fine steps short (47.1 % duty).
     - serious
     - code_latch loads coarse and fine together on the falling edge of the
       strobe.
     - Loop bench case carry (lock code on a coarse boundary, wander over
       the carry).
   * - R4
     - The loop m to m is non-inverting and could hold a static high after
       power-up, with the output frozen and the TDC reading every tap high.
     - serious
     - run and rst_n close the recirculation gate (through en_line in steer)
       and the pass state follows on the next fall of m. The logic drops run
       for one logic cycle when no feedback pulse was seen in a logic cycle
       (seen, from the pfd). FAIL retries every 64 logic cycles.
     - The logic bench (watchdog), pfd_tb (seen) and the loop bench case
       stuck (m pushed high with the gate open; its recovery count is not
       measured yet, pending).
   * - R5
     - Relock took about 36 input cycles against 32 at the slow corner and
       500 MHz.
     - serious
     - The search halves its step on every decision, the code is loaded as
       soon as done is seen, and relock keeps the fine code and starts from a
       step of 4.
     - The logic's testbench (standby exit). The relock row of the model
       bench is not covered yet.
   * - R6
     - A coarse step taken from a NAND with one load made the pass at code 0
       too long after extraction.
     - serious
     - Step re-derived with real loads. The lattice unit now has four NAND
       delays a step (see R8), sized from the project's delay tables.
     - Line bench pass_min_ns on the schematic. The extracted fine line is
       not covered yet.
   * - R7
     - Toggle flop mismatch alone gave 4 to 5 ps sigma, so the duty budget
       was exceeded at 500 MHz.
     - serious
     - Toggle flop q path, matched gate pairs and merge at four times the
       minimum area or more.
     - The mismatch bench (duty_mismatch at 300 and 500 MHz).
   * - R8
     - Raising the code at idle from an odd to an even unit of a three-NAND
       lattice made the return row dip, and the dip clocked the toggle flop.
     - serious
     - A lattice unit that is non-inverting in both directions, so that
       every node idles low whatever the code and a code change at idle moves
       no node. It costs four NAND delays a step instead of two.
     - Line bench idle_pulses (every coarse code stepped up and down at
       idle, pulses counted at x), and the lattice unit testbench.
   * - R9
     - Two tri-state banks into one node fought, so fine codes crowded and
       the wander reached 26 ps at the slow corner.
     - serious
     - The banks are driven by slowed edges so that both conduct together.
     - Line bench split and monotonic, with every fine step written to the
       bench's table.
   * - R10
     - The whole signoff run did not fit its time.
     - serious
     - Lock rows at 300 and 500 MHz only, the loop from preset codes a few
       fine steps from lock, one transient a mismatch sample.
     - The CI time in the README's results table.

2 Cases of the second review
============================

A second reading of the plan found four more cases. They are recorded here
with what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 2L well above T (locked at 300 MHz, then a step to 360 MHz), the
       old second pass arrives after the next input pulse has opened the
       recirculation gate, is recirculated, and the decision alternates
       between early and late every cycle.
     - serious
     - Fixed. steer keeps a second-pass-due bit, clocked by x, and sends
       the due pass to fb.
     - steer_tb (seven of seven due passes to fb) and the model bench's
       step from 300 to 360 MHz.
   * - S2
     - A pulse lost during acquisition (bias still settling) never raises
       done, and the logic waits in ACQUIRE for ever with cal_fail clear.
     - serious
     - The logic counts an acquisition without done within eight logic
       cycles as no pulse, and goes on to the retry or FAIL.
     - The logic's testbench (acquisition time-out).
   * - S3
     - At the fast corner near 333 MHz and the maximum code, the TDC samples
       the pulse just after it re-entered m, before the pass state has
       toggled, and reads the first pass with the pulse in the earliest
       taps, giving a coarse code near 0.
     - serious
     - The encoder takes a pulse found at a position below 16 half-steps as
       the second pass whatever the latched pass bit, because the period is
       at least 2.0 ns.
     - The logic's testbench (early position) and the model bench's case
       just above one top-code pass (lock in 29 to 33 cycles).
   * - S4
     - The logic had no input that shows missing feedback, so the stuck-high
       recovery could not work.
     - serious
     - The pfd has an output seen, set by fb while clk_div4 is low and
       cleared while it is high, sampled by the logic on the rising edge of
       clk_div4. A logic cycle with seen low drops run for one cycle.
     - The logic's testbench (seen low) and pfd_tb. The loop bench case
       with m held high is not built yet (pending).

3 Findings from the first closed loops
======================================

Closing the loop, first on behavioural blocks and then on transistors, found
the cases below. Their status after revision 2 is given at the end of
section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - A line that starts short (first feedback pulse before its reference)
       leaves up set in the pfd, so each reference is paired with the next
       feedback pulse and every decision reads late. The behavioural loop
       ran away to a code near 0 (32 % duty) when the encoder was made to
       round down.
     - serious
     - Not fixed. The encoder and the loop bench start the line long, which
       hides it. The detector needs a window that pairs each feedback pulse
       with its own reference.
     - Not covered yet (pending).
   * - L2
     - At the short codes the code changes as the next pulse is already in
       the lattice. In the typical loop at 500 MHz one feedback pulse was
       missing in the cycle of the first coarse change.
     - serious
     - Not fixed. The strobe-to-code delay (about 0.4 ns) is longer than the
       time the next pulse takes to reach unit 2.
     - Not covered yet (pending).
   * - L3
     - The pulse at a narrows at the long codes (170 ps at code 15, typical),
       and code_latch's clock tree then gives its flops only 80 ps, so codes
       above 15 are not loaded on a strobe.
     - serious
     - Not fixed. A one-shot strobe loads them but makes L2 worse; the clock
       tree must take a 150 ps strobe.
     - Line bench (fails at the typical corner, pending).
   * - L4
     - At the slow corner and 500 MHz the tracking crossed lock, took one
       more step the same way, and the fourth decision in one direction
       restarted the search with a step of 4 (loop bench).
     - moderate
     - Not fixed. The decision sees the code of two cycles before at that
       corner.
     - Loop bench at the slow corner (pending).

4 Review after the first closed loop
====================================

The first closed loop was reviewed from its netlists, its benches and the
waveforms of a whole sign-off run, and the revised plan was read once more.
The findings are F1 to F13 and G1 to G5. The table below gives, for each,
the fix in the design and the bench case that covers it. Figures are from
the block testbenches on the schematic (benches/blocks/blocks.toml, run with
signoff sim at each corner) unless another run is named. A finding that is
open stands on the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - No.
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - F1
     - The fine line did not interpolate: its steps grew from 4.9 to
       26.2 ps at the slow corner.
     - serious
     - Fixed in the interpolation, open in the largest step. A
       current-starved tri-state interpolator over half a coarse step, 32
       codes a step, with the pair picked by the top fine bit. On the core
       the line is monotonic at every corner with split 15.2, 19.0 and 12.5
       (typical, slow, fast), but the largest step is 11.6, 12.7 and
       11.0 ps against 10 ps: a carry after a long coarse unit, and at the
       slow corner the first step after the pair switch (open, line bench
       of the sign-off run named in the README).
     - fine_line_tb; line bench split, monotonic and largest step at every
       corner.
   * - F2
     - The interpolator's delay followed the pulse width, and P0 and P1
       differ in width.
     - serious
     - Fixed. a, h and b are latched into edges at the fine line's input
       and cleared with its precharge. From 155 to 300 ps of pulse width no
       code moves by more than 3.3 ps at the fast corner. On the core the
       second pass is within 5.4 ps of the first at every loop point and
       fitted code (loop bench's line fit), after x was given full edges and
       the latches a regenerating keeper (it was up to 200 ps).
     - fine_line_tb at two widths.
   * - F3
     - The code loaded on the strobe's trailing edge, after the next P0 had
       entered, and P1 was lost at the first coarse change.
     - serious
     - Fixed. code_latch loads both codes once per request, opening on the
       first pass's arrival at a, with sel and en settled at least 38 and
       18 ps before the next pass reaches them at every corner
       (code_latch_tb, placed by the revised core's timing). The line
       bench's loads in flight read no bad load and no lost pulse at any
       corner.
     - code_latch_tb margins; line bench loads in flight; the loop's
       missing output pulses.
   * - F4
     - One lost feedback pulse left up set and every later reference paired
       with the previous feedback pulse.
     - serious
     - Fixed for pairing and sign: steer's clear resets the detector as P1
       enters m, and a feedback pulse after its reference reads late. A lost
       second pass corrupted two decisions until H3 was fixed; one decision
       for each lost pulse now.
     - pfd_tb short start, late feedback by 0.6 ns and lost pulse cases.
   * - F5
     - fb carried more gates than ref, a systematic 8.5 to 23 ps of high
       time.
     - serious
     - Fixed: dummy gates on ref, and the steering gates loaded alike,
       offset -0.015, -0.13 and 0.04 ps and gate error 2.37, 3.20 and
       1.71 ps against 4 ps (typical, slow, fast).
     - pfd_tb offset_ps and gate_error_ps; duty at every loop point; the
       model fault pfd_ref_stack (the ref-side set stack at 0.42 um, offset
       38 / 53 / 25.5 ps) moves every model lock row to 400 cycles.
   * - F6
     - Lock from reset took 76 input cycles: the search started up to 16
       fine steps long.
     - serious
     - Fixed in the logic: fine start from the encoder's remainder and the
       timeline counted from reset release. The start is within 4 fine
       steps except while the pulse is between x and m, where no tap can
       follow it (up to 9.4 steps).
     - logic bench (lock within 16 logic cycles); model bench lock rows.
   * - F7
     - Relock after a 100 C drift took up to 80 input cycles.
     - serious
     - Fixed in the logic: search step 8 unless the coarse code is
       unchanged, acquisition from four codes above the kept code, kept code
       valid only from LOCKED.
     - logic bench (relock within 8 logic cycles); model bench relock row.
   * - F8
     - Tracking with a decision a cycle late swung over three codes and
       still declared LOCKED.
     - serious
     - Fixed: one decision held after every move in tracking, loss of lock
       after six moves in one direction.
     - logic bench with a code latency of 1 and 2 logic cycles; wander at
       every loop point.
   * - F9
     - The loop bench's lock figure could pass a frozen logic.
     - serious
     - Fixed: locked needs the logic's LOCKED flag, the pass error within
       bound over four decisions and no restart, from presets at least twice
       the bound away, and on transistors one output pulse an input cycle
       and a first correction of the right sign.
     - loop bench; tests/test_loop.py (a frozen logic fails).
   * - F10
     - The logic's own testbench could not fail the specification's rows.
     - serious
     - Fixed: a cocotb bench on Icarus with the model's plant, bounds from
       reset release and standby exit, sweeps of frequency, corner lines,
       drift and code latency, calibration failures and register accesses.
     - logic bench (rows logic_bench and logic_reset).
   * - F11
     - bias_ref took 58 to 93 ns to settle, most of the lock budget.
     - serious
     - Fixed on the schematic: a start-up boost from matched copies of the
       reference settles vbn and vbp in 6.5, 8.7 and 5.1 ns (typical, slow,
       fast); from reset on the whole loop the bias settles in 5.09 ns and
       the acquisition sees two pulses (loop_acquire, slow, 500 MHz). Under
       mismatch vbp took up to 42 ns in 12 of 16 samples, fixed with H4.
     - bias_ref_tb; loop bench case acquire from reset without the bias
       preset; the transistor fault bias_decap (vbp's decoupling drawn ten
       times larger) moves bias_startup to 38.7 ns.
   * - F12
     - The clock monitor's time-out equalled a heartbeat at 300 MHz, and
       codes were overwritten while disabled.
     - moderate
     - Fixed: a time-out of 192 bus cycles, clock_lost sticky until
       written, codes kept while disabled.
     - logic bench cases (stopped clock, registers).
   * - F13
     - CI took 38.7 minutes on eight cores; 32 units and 68 TDC flops made
       a third of the loop's devices.
     - serious
     - Fixed in the line: 16 units and a 13-device TDC flop take
       coarse_line from 2,166 to 1,009 devices, and the code latch from 878
       to 500. The whole CI is still over its time (see G3).
     - .ci/run's printed CPU time.
   * - G1
     - Relock with the coarse code unchanged kept a fine code 26 steps from
       the target.
     - serious
     - Fixed in the logic: the kept fine code is used only within four
       codes of the encoder's remainder. Model bench relock 33, 30 and 33
       input cycles (typical, slow, fast) against 32, open by one cycle at
       the typical and fast corners; the G1 cases alone take 29, 26 and 25.
     - logic bench (kept fine code at one end, target at the other); model
       bench relock cases.
   * - G2
     - With the fine line drawn, the pass at code 0 at the slow corner would
       exceed 1.0 ns.
     - serious
     - Open. The fine line with its latch takes 0.454 ns from a to x at
       code 0 at the slow corner against 0.31 ns (fine_line_tb); the faster
       precharge that coarse code 0 needs put more devices on the summing
       node. On the schematic the pass at code 0 is 0.905 ns at the slow
       corner (line bench).
     - fine_line_tb delay_code0_ns; line bench pass_min_ns.
   * - G3
     - CI did not fit 200 core-minutes.
     - serious
     - Open. The loop rows take the two-run form at every corner (line
       measured in the run, behavioural settling run, ten transistor
       cycles), and the full settling runs and sweeps are make targets. The
       loop's transistor runs integrate at trtol 3 instead of the 1 that
       ngspice forces with the logic's bridges (half the time, passes
       within 5 ps), and the line's three cases share one run of the
       passes: .ci/run took 231.6 and 209.9 core-minutes in two runs against
       200 (251.5 before).
       The line bench alone takes 41 a corner.
     - .ci/run's printed CPU time.
   * - G4
     - After an upward frequency step the strobe vanished and no code
       loaded.
     - serious
     - Fixed: the code loads once over 2L - T from -0.6 to +0.6 ns at every
       corner (code_latch_tb, 24 of 24 cases), and the line bench's eight
       loads in flight are each taken exactly once with no pulse lost.
     - code_latch_tb; line bench loads in flight; model case of the step
       from 300 to 360 MHz.
   * - G5
     - No tap saw the pulse in the fine line for 51 to 104 ps of each pass.
     - serious
     - Fixed in the block: TDC flops on the fine line's latched edges la,
       lh and lb, which stay high until its precharge. Neighbouring taps
       overlap by at least 12.4 ps at every corner. On the core 0, 4 and 0
       samples over two passes read a wrong bit (typical, slow, fast; line
       bench; open with H5).
     - coarse_line_tb TDC scan; line bench TDC case over two passes.

The project's own findings L1 to L4 close as follows. L1 is fixed by the
detector's clear (pfd_tb, short start). L2 is the short-code margin of F3 and
is fixed with it. L3 is fixed, because the code latch no longer depends on
the strobe's width. L4 is replaced by the tracking hold of F8. S1 is fixed by
steer's second-pass-due bit (steer_tb, seven of seven due passes sent to fb).

5 Review after the corners
==========================

The revision-2 core was reviewed again once it locked at every corner. The
review reran the sign-off run of .ci/run, read every netlist, bench and the
waveforms of the ten transistor cycles, and profiled the line bench. Its
findings are H1 to H12, and a second reading of the revised plan added K1
to K5. The table below gives each finding with its fix and cover. Figures
name their run; "sign-off run" is the run of .ci/run named in the README.
H1 to H5 and K5 were taken up in the rework of the fine line, the TDC, the
detector and the bias, whose block figures are in the datasheet, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - No.
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - H1
     - The fine line's ramp is about twice its span, so a to x at code 0
       is 0.454 ns at the slow corner against 0.31 ns, and a drawn line
       would leave no code short enough at the slow corner and 500 MHz.
     - serious
     - Fixed on the schematic. The slices are biased from a reference of
       the lattice's own NAND stack, and the summing node carries only the
       detector's gate, the restore switch and the slice drains. The ramp
       is 1.40 / 1.28 / 1.19 times the span (slow / typical / fast) and
       1.40 and 1.19 at the crossings of devices and passives; a to x at
       code 0 is 0.304 ns at the slow corner (fine_line_tb) and the pass at
       code 0 0.686 ns (line bench). The return from x to m was not
       shortened, because the shorter return moved the slow loop onto a
       larger fine step and its wander over its limit.
     - fine_line_tb; line bench pass_min_ns; the drawn line in the layout.
   * - H2
     - The fine span is fixed while the lattice's units differ, so the
       carry into coarse 15 is the largest step at the typical and fast
       corners, and the first step after the pair switch at the slow
       corner.
     - margin
     - Fixed. The replica that places b is set so that the span is 31/32
       of the mean unit less about half a fine step at every corner (226.0
       against 229.1 ps at the slow corner), which keeps the carries
       positive where the code latch lengthens coarse code 0. The passes
       run at trtol 1 with a 20 ps step, because at trtol 7 single coarse
       steps of one run spread by 19 ps and turned fine steps negative.
       Largest step 8.53 / 10.31 / 5.20 ps and split 19.9 / 22.9 / 23.9
       (typical / slow / fast, line bench).
     - line bench largest step, split and monotonic.
   * - H3
     - A lost second pass also takes the next cycle's recirculation, so
       one lost pulse corrupts two decisions.
     - serious
     - Fixed. A flag that the cycle clear sets and each decision resets
       gates seen, so an unpaired decision is dropped. One wrong decision
       reaches the logic for each lost pulse at every corner, and no
       paired decision is dropped.
     - pfd_tb and steer_tb lost-pulse cases at every corner and at the
       crossings.
   * - H4
     - Under mismatch the bias start-up boost hands its own offset to the
       0.6 pF nodes (vbp settled in up to 42 ns), and the boost draws up to
       659 uA.
     - serious
     - Fixed. The boost is a whole copy of the reference on its own node,
       joined to vbp by a transmission gate while it runs. In 16 fixed-seed
       mismatch samples vbp settles within 6.56 / 5.58 / 4.58 ns and vbn
       within 3.58 / 2.24 / 1.64 ns (slow / typical / fast), and the boost
       draws at most 55 / 87 / 132 uA.
     - bias_ref_tb with mismatch samples; the loop bench's acquisition from
       reset; the transistor fault bias_decap.
   * - H5
     - The TDC is blind through the fine line's ramp and the return, and
       its pass bit, clocked on m's falling edge, reads 1 while the second
       pass is at the first forward taps.
     - serious
     - Open. Taps on la, lh, lb, x and x's copy xa and 16 return taps
       cover the ramp and the return, and the pass bit is taken from the
       first-pass state through m's two inverters: no blind word, and no
       bad sample at the typical and fast corners, 4 at the slow corner
       (single bits against their nodes at their flops' edges). The
       encoder places each tap where its flop sees the pulse: start 3.83 /
       3.68 / 4.25 fine steps off (typical / slow / fast) against 4,
       because the bins from la to lh and from the first return tap to a
       are 18 and 22 fine steps wide. A pulse tap behind the leading edge now
       splits its bin where the tap clears (J1), which brought the logic
       bench's encoder cases and relock within their limits, but not the
       worst transistor words at the TDC case's code (2, 0), whose bin from
       the first return tap to a has no tap behind it: start 3.71 / 4.07 /
       4.85 fine steps. The slow corner's bad samples come from the TSPC
       flop's 81 ps setup for a captured 0. Both stay listed as
       tdc_positions and encoder_start after three recorded attempts.
     - line bench tdc_positions and encoder_start; logic bench encoder
       cases.
   * - H6
     - The ten transistor cycles started four fine codes long, so their
       duty was not the duty after calibration; the right-sign check had no
       minimum size; LOCKED was not brought out; the start code was not
       checked; doubled output pulses were not counted.
     - serious
     - Fixed. The cycles start two fine codes long of the lock code that the
       settling runs found, in LOCKED. The first move must go towards lock
       with fb - ref at least one fine step before it; LOCKED comes out of
       the wrapper and must stay high; the start code must equal the
       preset; duty is taken after the first move; doubled output pulses
       are a row of their own (doubled_pulses).
     - loop bench at every point; tests/test_loop.py on the wrapper's own
       ports.
   * - H7
     - At trtol 3 the high time at one code moved by up to 13 ps from cycle
       to cycle, so the wander figure measured the integrator.
     - serious
     - Fixed in the spread, open in the convergence. The loop's line runs
       and transistor cycles integrate at trtol 1 (at the fast corner and
       300 MHz the high time at one code was 1668.7, 1646.3 and 1634.1 ps at
       trtol 3, 2 and 1, and 1634.0 ps at 100 steps a cycle). The numerical
       spread is a row of its own, at most 2 ps. A third tightening, reltol
       1e-4, moved that high time by 10.6 ps at three times the cost, so
       two tightenings within 1 ps are not shown (listed as
       loop_integration). The line bench's 40 ps step limit is stated as
       its accuracy setting (datasheet, section 7).
     - loop bench numerical_spread at every point.
   * - H8
     - The logic path's delay was assumed (600 ps in the wrapper, 650 ps in
       the settling run) at every corner.
     - serious
     - Fixed. The loop's own line run carries a copy of the logic's clock
       tree, flop and output buffer on the core's divider and times it; the
       wrapper and the behavioural core take their delays from it. The run
       found that d_cosim's own default output delay of 1 ns had sat on top
       of the wrapper's 600 ps; it is now 100 ps, taken off the wrapper's
       share. The compare bench takes the divider-to-flop delay from the
       model bench's logic path deck in the same run.
     - loop bench logic_path notes; compare bench notes.
   * - H9
     - Relock had no margin: the worst drift case needed 33 input cycles
       against 32, counted from the edge that samples the request.
     - serious
     - Fixed. load_now and acquire leave standby on the same edge, the
       encoded code loads on the edge that first sees done (as it already
       did), and a relock searches from a step of 4 unless the pulse was
       found in the wide bin of the return from x. Relock is counted from
       the request at its worst phase in the model bench and the logic
       bench: 25, 30 and 29 input cycles (typical, slow, fast; model
       bench of the sign-off run), so the aim of 28 is reached at the
       typical corner only. At the slow corner code_latch_tb takes 678 ps
       from load_now to the last unit's code (sel14 and en15), and the
       admitted pulse comes no earlier than the period less the logic
       path, 2.0 - 0.792 = 1.21 ns after load_now, and then takes the
       0.42 ns entry to m (signoff sim of code_latch_tb at the slow
       corner, outside CI; logic path from the model bench).
     - model bench relock at every corner; logic bench relock bound;
       code_latch_tb's load_now_to_code_ps.
   * - H10
     - CI cost 210 to 232 core-minutes before the compare, mismatch,
       jitter, flow, extracted line and standby cases.
     - serious
     - Open, listed as ci_budget: 265.5 core-minutes by the CPU line of
       the sign-off run (281.1 in a second run of the same benches), with the line bench at trtol 1. The line bench's passes and idle steps and the
       model bench's line runs take a reduced deck (the pass path on
       transistors, every other block as the devices that it puts on the
       path's nets), shown equal to the whole core within 0.5 ps in the
       same run (rows line_agreement and model_line_agreement); the
       passes deck's quiet time is trimmed. The compare bench measures
       only the blocks at its corner's temperature and ends its
       transistor run on the relock, about half its earlier cost. The
       datasheet's section 7 gives the cost by bench.
     - .ci/run's printed CPU time.
   * - H11
     - Every bench feeds the core from an ideal supply.
     - later work
     - Listed as supply_network.
     - pending list.
   * - H12
     - code_latch_tb was 4,000 lines of generated PWL with no generator and
       included the kit by an absolute path; the pfd_ref_stack patch said
       that the detector reads fb late.
     - minor
     - Fixed. tools/code_latch_tb.py writes the deck, which says so (since
       J4 into the build folder, not committed); the deck takes the kit's cells by
       name; the patch's comment says that a slow ref-side set reads fb
       early.
     - tests/test_code_latch_tb.py; reading.

The second reading's findings close as follows. K1 is fixed with H6. K2 is
fixed with H9 (the request's phase is swept). K3 is fixed: the compare steps
from 300 to 315 MHz at every corner, and the step the other way is the make
target compare-down (0 % in cycles and code at every corner, run outside
CI and recorded in the datasheet, section 6). K4 stays open with H10. K5 is
fixed with H1.

6 Review after the merged core
==============================

The merged core of the fine line, TDC, detector and bias was reviewed after
its sign-off run, and the parts still to be built were read against the
plan. Its findings are J1 to J9, J10 came from the model bench on the
drawn line, J11 from the logic's first run through the flow and J12 from
the first run of standby on transistors. The table below gives each with its status
on this revision, with the fine line drawn; the figures name their runs in
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - No.
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - J1
     - Relock read 33 input cycles at the typical corner: the drift to the
       near line at 448 and 452 MHz resumed at the kept code (3, 14), in
       the same TDC bin as the encoder's start, while the target was
       (3, 23).
     - serious
     - Fixed in the encoder. A pulse tap behind the leading edge splits the bin
       where it clears, 44 fine steps after the pulse reached it, the
       second pass's last bin ends where x clears, and a bin over 20 fine
       steps is flagged wide and relocks from a step of 8. Relock 29 / 29 /
       29 input cycles (typical / slow / fast, model bench).
     - model bench relock at every corner; the encoder's known-answer
       tests.
   * - J2
     - The logic bench failed 31 of 516 cases, so its planted fault could
       not be shown caught.
     - serious
     - Fixed with J1: 0 failures of 516, and 542 with the logic_hold
       patch applied.
     - logic bench; the logic_hold fault.
   * - J3
     - CI cost 245.7 core-minutes against 200.
     - serious
     - Open, listed as ci_budget with its breakdown by bench: 265.5 and
       281.1 core-minutes in the two sign-off runs of this revision. The three
       suggested cuts were weighed and not built. The detector fault aimed
       at a detector-offset row would leave no circuit fault on a row of
       the model, which the specification asks for. Stopping the compare a
       logic cycle sooner saves about 3 core-minutes and leaves no margin
       in the confirmation of its lock count (typical: counted from cycle
       56, judged to 76, 16 needed). A reduced deck for the loads in flight
       must keep the code latch whole and needs an agreement run of its
       own, which costs about what it saves. Fewer devices in the core, or
       a faster recovery from the step, remain the way.
     - .ci/run's printed CPU time.
   * - J4
     - code_latch_tb.sp is 8,400 generated lines committed beside the
       hand-written decks.
     - minor
     - Fixed. The deck is no longer committed: make writes it from
       tools/code_latch_tb.py into build/blocks/, where blocks.toml takes
       it, and make crossings does so first.
     - tests/test_code_latch_tb.py on the generated deck's parts.
   * - J5
     - The specification's missing parts were not built while the
       project's own rows grew.
     - serious
     - Taken as the order of work. This revision adds no row of the
       project's own.
     - pending list.
   * - J6
     - Extraction can move the slow corner's lock into coarse code 0,
       where the fine line is still clearing when the second pass
       arrives.
     - serious
     - Open. The drawn line confirms the risk: its a to x at code 0 is
       0.504 ns at the slow corner against the schematic's 0.269 ns, and its
       x pulse 532 ps wide against 300 ps, which lengthens the precharge
       that the return must wait for (fine bench). The line bench case of
       two passes at the loop's spacing and the clear that does not wait for
       a, h and b are not built (review_j6_recovery and
       fine_recovery_margin on the pending list).
     - fine bench on the extracted line; the two-pass case, once built.
   * - J7
     - Wiring on h and b shortens the carry.
     - serious
     - Open. Extraction gives 4.8 fF on h and 5.3 fF on b against 1 fF
       estimated, and the fine bench reads the carry to (c+1, 0) at
       -12.3 ps (typical) on the drawn line, which meets fine_split. The
       replicas are not yet sized from these loads (review_j7_replicas).
     - fine bench's steps; the line bench's carries once the extracted
       line is in the loop.
   * - J8
     - A layout fault could void its run where a bench probes an
       unlabelled inner net.
     - serious
     - Fixed. The layout labels sen, sln, sum, rstn, dn, tan, thn and tbn
       on Metal3 in the top cell, every inner net that fine_line_tb, the
       fine bench and the line bench probe or set. The layout fault (slice
       5's enable without its Via1) completes and fails LVS.
     - tests/test_layout.py; the faults check of signoff/fine_line.toml.
   * - J9
     - The mismatch bench as planned leaves out the paths that the two
       passes do not share.
     - serious
     - Fixed. Each sample runs the reduced line deck with steer, detector,
       toggle flop and output buffer whole at the lock code, takes fb - ref
       and the high time at clk_out from the same transient, and prints each
       path's delay.
     - duty_mismatch at 300 and 500 MHz.
   * - J10
     - FIXED resets to 104; the drawn line's code-0 pass is 114 to 121 fine
       steps, so lock takes 33 to 106 and relock 49 to 106 input cycles.
     - serious
     - Open until the drawn line's x pulse meets its budget.
     - reset_lock, reset_relock.
   * - J11
     - The encoder's path from the TDC word to the fine code is about 43 ns
       at the flow's slow corner against 2.0 ns, because its loops select
       tap by tap.
     - serious
     - Open. The encoder now computes tap positions and their order ahead
       from the acquisition code and FIXED and selects from the TDC word,
       proven equal to the earlier one: -8.58 / -3.74 ns (slow / fast)
       against -40.93 / -15.77 ns. The control's code path, FIXED's transfer
       select and the output load's half-cycle launch remain.
     - setup_slow, setup_fast.
   * - J12
     - At standby entry the pulse that first samples run low lost its
       second pass, so clk_out stayed high through standby (loop_standby,
       slow corner).
     - serious
     - Fixed. steer's line enable rises with the input gate and falls one
       input pulse after it, from a second flop on run.
     - standby_last_pulse; steer_tb's run-low case.
   * - J13
     - The encoder's form for simulation speed took setup_slow from -8.52
       to -10.02 ns.
     - serious
     - Fixed. AND-OR bin ends and shift-form last splits are back: -8.58 ns.
     - setup_slow; tests/rtl/run.sh equiv.
