.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

=============================
Design review of the corrector
=============================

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
     - Not covered yet: the acquisition sweep of the model bench and a TDC
       case of the line bench are still to be built.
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
     - The logic's testbench (watchdog) and pfd_tb (seen). The loop bench
       case that starts with m high and the gate open is not built yet
       (pending).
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
     - Not covered yet: the mismatch bench is still to be built.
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
     - Not fixed yet. steer must remember a second pass still due when an
       input pulse enters and send the next arrival to fb before it opens
       the recirculation gate.
     - Not covered yet (pending).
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
     - The logic's testbench (early position). A model case just above one
       maximum-code pass is not covered yet.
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
the cases below. Each is open and stands on the pending list.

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
