.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Design failure record
=====================

Each entry names the block, what failed and in which run, the cause, and the
fix. Entries are in the order they were met.

1 Blocks
========

dflop, clock-to-q too slow
   The first sizing gave setup plus clock-to-q of 274 ps at the slow corner
   (dflop_tb), against 250 ps. The slave node rose slowly. The input gate,
   the master inverter and the slave pmos were widened and the output stage
   given equal widths: 239 ps.

dflop, operating point at the balance point
   With the keepers' clock devices next to the output, the DC solution put q
   at 0.57 V and the transient stayed there for about 1 ns. The clock devices
   were moved to the rails in both keepers. toggle_flop uses the same
   arrangement.

toggle_flop, unequal edges
   The first design had a NAND in the q path: about 200 ps clock-to-q and a
   25 ps rise-fall difference (toggle_flop_tb, typical). It was replaced by a
   design whose reset acts through the clock NAND, with the slave pmos stack
   trimmed to 1.5 um: 0.08 ps at typical, 1.37 ps at slow.

toggle_flop, weak reset
   Through the minimum keeper the slave node reached only 0.54 V 0.4 ns after
   reset. A direct 0.6 um reset pmos, with rst_n also opening the keeper
   pull-down, fixed it.

clock_div4, ripple too slow
   As a ripple counter the divider took 460 ps from the input edge at the
   slow corner. Both stages are now clocked by clk_in with an XNOR enable:
   250 ps.

steer, done before the TDC sampled
   In steer_tb (typical, 1 ns stand-in line) done rose 0.5 ns after the
   acquisition pulse left, before tdc_clk had fired, so the logic would have
   read an empty TDC. done is now set only when a latch (taken) shows that the
   TDC pulse has been sent since the request.

pfd, decision latch closed too early
   With two inverters of reset delay the decision latch closed before a 5 ps
   decision had settled (pfd_tb). Six inverters hold it open long enough.

2 Logic and co-simulation
=========================

d_cosim, ports wider than 32 bits
   ngspice's Icarus shim keeps one 32-bit value a port, so bits 32 to 67 of a
   68-bit TDC port arrived as unknown. The loop wrapper takes the TDC in three
   ports of at most 32 bits.

d_cosim, no reset edge at time zero
   d_cosim sets every input to 0 before the Verilog processes start, so a
   reset held low from time zero gave no falling edge and the logic stayed
   unreset. The loop wrapper gives the logic a 1 ps power-on reset pulse.

ngspice, global parameter named like a port
   The first run of the whole core (line calibration, typical, stand-ins for
   the unfinished interpolator) drew no supply current and every node of
   coarse_line and code_latch stayed at 0 V. With a global ``.param vdd``, as
   the sign-off header has, ngspice 45 renamed the vdd port of those two
   parents to a node called ``{vdd}``, which nothing drove. The leaf blocks,
   with short subcircuit headers, were not affected. The benches now drop the
   header's ``.param vdd`` line and write the supply as a number.

Benches, slow operating point
   The operating point of the whole core with every supply at its full value
   failed gmin stepping and took minutes of source stepping. The benches now
   ramp both supplies from 0 V in 0.5 ns, so the operating point is the
   trivial one and the blocks power up in the transient.

Loop bench, preset codes never loaded
   In the first closed loop from preset codes (typical, 500 MHz) only P0
   reached m: no pulse came back and the watchdog dropped run every few
   cycles. code_latch powers up with any code, and without a turning unit no
   second pass and so no strobe ever comes to load the preset. The loop
   wrapper now raises load_now for the cycle in which it places the preset,
   as the logic does itself before every acquisition.

Loop bench, bias switched off by an unknown enable
   In the next run x stayed low: bias_en from the logic read as unknown, the
   bias reference was held off and vbn fell to 0 V, which starves the fine
   line completely. The logic's flops were never reset, because the analog
   divider gives no clock while rst_n is low and the co-simulation gives no
   edge at time zero. The loop wrapper now makes its own power-on reset edge.

Benches, bias start-up
   bias_ref takes 71 ns at the typical corner to settle from a supply ramp
   (bias_ref_tb), longer than a whole loop run. The benches find vbn and vbp
   from bias_ref's own operating point at the corner and start from them.

steer, strobe lost at the short codes
   The line bench (typical) measured codes 1 and 16 to 31 at the wrong
   delays. At code 0 the pulse reaches a 130 ps after m, before the pass
   state has changed on its falling edge (pulse width and a flop delay, about
   370 ps), so the strobe missed the second pass and fired on the next first
   pass instead, and codes were loaded late or not at all. The strobe is now
   gated by the source latch, which changes as each pulse enters m.

Loop wrapper, an output that starts at 1
   bias_en still read 0 V after the power-on fix, while the same wrapper in
   Icarus alone gave 1. d_cosim passes output changes only, and bias_en was
   declared with an initial value of 1 and never changed. Every wrapper
   output now starts at 0, and the co-simulation smoke test checks bias_en.

steer and code_latch, strobe too narrow at the long codes (open)
   In the line bench (typical) the codes above 15 were never loaded. The
   pulse at a narrows to about 170 ps at code 15, and code_latch's clock tree
   then gave its flops only an 80 ps low phase, too short to load them. A
   one-shot strobe in steer (a set-dominant latch cleared five inverter delays
   after it rises, 270 ps wide in steer_tb) loads them, but it moves the code
   change later, towards the next pulse at the short codes that the loop uses
   at 500 MHz, so it is not in the design yet. The fix belongs in
   code_latch's clock tree, which must take a 150 ps strobe.

Loop bench, lock bound in the wrong quantity
   The typical loop at 500 MHz read unlocked although it dithered by one fine
   step. The bench held fb - ref to two fine steps, but fb - ref is 2L - T,
   twice the pass error, and lock is defined on the pass error. The bound on
   fb - ref is now four fine steps (two of pass error).

3 Revision 2
============

The entries below were met while the blocks, the logic and the benches were
rebuilt after the review of the first closed loop. Each names the testbench
that showed it, on the schematic.

fine_line, too slow from a to x
   The first interpolator took 0.43 to 0.63 ns from a to x at the slow
   corner (fine_line_tb), against 0.31 ns. Three stages stood between a and
   the slices and a NOR detector judged a slow ramp. The latch node now
   drives the slices, the pair select sits in the set stack and the slices
   charge the summing node: 0.364 ns, still over the budget (open).

fine_line, dead time at the summing node
   The bias device next to the summing node added 65 ps while the switch
   node charged. The bias device was moved to vdd and the switches to the
   summing node.

fine_line, late pair select
   A minimum pair-select inverter at the top of the set stack had its gate
   pulled down by the latch, and pair 0 set 9 ps late. Local buffers were
   added and the select device moved to vss.

fine_line, LSB at 0.7 of its value
   Each slice had parallel early and late paths, so the late edge added
   current to every slice. Each slice now has one path at a time, selected
   by its enable and the local inverse.

fine_line, low codes compressed
   A low-trip detector decided before the late edge at the fast corner. A
   balanced detector replaced it, and the ramp is judged to its decision.

fine_line, output width over the corners
   A width delay of weak pmos devices spread by two over the corners (158 ps
   at the fast corner, below 1.2 coarse steps). The pull-up now runs through
   a kit rppd resistor, with the pull-down bypassing it.

fine_line, code 16 before code 15
   a and h carried unequal loads while switching, and code 16 came 2 ps
   before code 15. A dummy drain on a and an en15 select device of 2.3 um
   restored the order.

coarse_line, late replicas
   A folded passing unit as the replica put h 27 ps and b 30 ps late
   (coarse_line_tb, typical), because a carries about three times the load
   of a return node. The replicas are now four NAND2 stages, the first pair
   skewed for rising edges, sized by simulation.

coarse_line, TDC clock runt
   tdc_clk reached the flops as a 0.9 V runt at the typical corner (0.28 V
   at the slow corner) through three branches and a half-width driver. It
   now has four branches of at most ten flops and a 6.72/3.36 um driver.

tdc_flop, setup plus clock-to-q
   The first sizing gave 282 ps at the slow corner (tdc_flop_tb). A 0.84 um
   series pmos pair with the clock device at the rail and a wider precharge
   stack give 242 ps, against 250 ps.

code_latch, bit written at its own output
   The output driver's pull-up held q near 0.3 V and the old value returned
   when the enable closed (code_latch_tb). A clocked inverter now drives q,
   with weak hold devices.

code_latch, late arming
   Arming took four to five stages after a rose, so the load window opened
   after the first pass had left a. take_b is now set from a in one AOI21.

code_latch, overloaded a_b
   About 10 um of gate on the a_b inverter kept P1 at a from registering,
   the latch stayed transparent and the codes followed load at once. The
   inverter was widened and the slow enables moved to a later copy of a.

code_latch, fine enables never loaded
   A window taken from x alone closed before the 40 fF enable line had
   switched. The window is now latched and closes when P1 reaches a.

code_latch, first pass window too short (open)
   sel0 settles 4 to 116 ps after P1 reaches unit 0 at every corner
   (code_latch_tb, codes 0 and 1), because the first pass leaving a and P1
   entering m are only 125 to 245 ps apart. At the slow corner and 500 MHz
   with 2L - T of +0.3 and +0.6 ns the load also came one period late.

steer, first too late
   first rose 173 ps after m, later than P0 reaching a at code 0
   (steer_tb). It is now taken from the input gate as well as the latch.

steer, stale pass state in reset
   The pass and due flops kept their state in reset while m was held high.
   They now clear at their outputs on rst_n.

bias_ref, start-up step at turn-off
   Start-up copies switched at their gates onto vbn, and vbn fell 50 mV when
   they turned off (bias_ref_tb), because the resistor and diode copies
   never switch at the same instant. Self-contained copies now drive vbn and
   vbp through transmission gates, opened over 5 ns by an RC timer.

bias_ref, charge kick
   A sharp turn-off of the gates kicked vbp by 5.3 mV. Equal nmos and pmos
   widths on each node and 5 ns gate ramps from long-channel drivers fixed
   it.

Logic, endless search at a code latency of two
   With the code acting two logic cycles late, stale decisions left the
   search nine steps off and six moves restarted the same stale search
   (logic bench). After six moves the search now restarts at step 8, with a
   decision held after every move.

Logic, relock in nine logic cycles
   A register stage after the synchroniser of the configuration added one
   cycle to relock (logic bench). The synchronised configuration is used in
   the cycle that its toggle arrives.

Logic, load held high over consecutive moves
   During the search the code moves every logic cycle, so a registered load
   stayed high, and the code latch, which arms only after seeing load low,
   would have loaded the first code only. load is now a pulse over the first
   half of each logic cycle that presents a code.

Model bench, encoder start off by a pass
   The model's encoder fell back to the nearest TDC word without its pass
   bit and matched the second pass: 325 fine steps off at 350 MHz. The pass
   bit is now part of the match.

Model bench, bias preset at the wrong temperature
   The drift relock read 82 cycles because the bias was preset at the
   corner's temperature in the drifted run. The bias point is now taken at
   each temperature.

Loop bench, preset before reset
   d_cosim raised rst_n at time 0, so the preset codes were forced into a
   logic that was never reset and the line stayed silent. The preset now
   waits for a real reset, and the clock runs through reset.

Loop bench, line measured at another tolerance
   The logic's bridges make ngspice cut trtol to 1. The line measurement ran
   at the default of 7 and read the same code 40 ps later in fb - ref, so the
   behavioural lock came out one code low. The line run uses trtol=1 too.

Loop bench, first transistor pulse lost
   The pulse that entered before the preset load left the pass state one
   pass behind, and one output pulse was missing. The ten cycles now start at
   the second input pulse after the load.

fine_line, second pass lost at coarse code 0
   On the integrated core at coarse 0, P1 reached a while the fine line's
   reset still held (line bench, typical: reset until 6.291 ns, P1 at a at
   6.289 ns), so the second pass was lost. The recovery from x (0.42 /
   0.58 / 0.31 ns, typical / slow / fast) was longer than the return from x
   to a at code 0 (about 0.31 / 0.44 / 0.24 ns), because the precharge
   started only at the end of x and sum then drained through the starved
   slices. A reset pulse started by the detector with input buffers broke
   the steps (split 2.2 to 2.5). Fixed by running x and the precharge
   apart: x rises as the detector fires and falls a fixed width later; the
   precharge starts two stages after the detector fires, drains sum through
   the restore switch once both latches have cleared, and ends three
   stages after sum is low. Recovery 0.27 / 0.37 / 0.20 ns in fine_line_tb; on the
   core at code 0 the reset ends 49 ps (typical) and 68 ps (slow) before P1
   reaches a, and the second pass is 9 and 13 ps longer than the first
   (probe decks of the line at coarse 0, typical and slow).

fine_line, steps under the core's loads
   fine_line_tb with the loads that the core puts on a (code_latch's gates,
   the replica chain, a TDC tap) and with h and b from the replica chain
   showed the first pair spanning 31 ps against 86 for the second, the step
   from code 15 to 16 going back by 3 ps, a carry of 80 ps and 0.334 ns at
   code 0 (typical). code_latch's 12.8 um of gate on a slowed a's edge, and
   the fine line's latch on a fired about 55 ps later after a's crossing
   than the latches on h and b. code_latch now takes a through one 1.8 um
   inverter (code 0 at 0.27 ns), and the replicas are sized from the fine
   line's own steps rather than from the crossings of h and b (h and b now
   108 and 194 ps after a at the typical corner). fine_line_tb takes its
   carry against the lattice's coarse step instead of b - a, and the span
   as the delay that the first pair interpolates.

fine_line, second pass 117 ps slow at fine code 0
   The loop bench's line fit found the second pass 117 ps (typical) and
   200 ps (slow) longer than the first at fine code 0, and the loop did not
   lock. x was a NOR with 2u series pull-ups under about 15 fF: it peaked
   at 1.12 V and steer's gates switched 100 ps after it rose, so P1 entered
   m 23 ps narrower than P0 and reached a as a 0.86 V runt. The fine
   line's latch on a then stopped at 0.4 V on its weak keeper and the
   slices charged at part current. x now has 4u series pull-ups, and the
   latch keepers regenerate (0.3u nmos at minimum length). Second-pass
   excess at fine code 0: 4 ps (loop bench, typical 500 MHz, first run
   after the x change).

fine_line, x starved by the width ramp at the slow corner
   With the width delay's rppd ramp on x's pull-up gate, the pull-up was
   already half off when x rose, x peaked at 0.9 V at the slow corner and
   the recirculated pulse was lost (probe deck at coarse 0, slow). Two
   inverters now square the ramp before x's gate.

fine_line, TDC copy set again after the reset
   With the shorter precharge, lb was still high when rstn ended at the
   fast corner and its keeper set it again for three periods
   (fine_line_tb, fast). The copies' reset pmos went to 1u and their
   pull-down to 0.6u.

coarse_line, replica pulses longer than a
   h and b stayed high 100 to 140 ps longer than a (fine_line_tb, typical)
   through 0.7u devices on the falling side of hf and h, and the fine
   line's precharge had to wait for them. Both are now 1.4u.

steer, route set by the pass state too late at coarse code 0
   The recirculation gate was opened by the pass state, which settles about
   0.28 ns after P0 leaves m (typical). At coarse code 0 the first pass
   reached x 0.42 ns after P0 entered m, before the gate opened, so P1
   entered late and narrow and was lost (probe deck at coarse 0, typical).
   The route now follows the second-pass-due bit alone, so the pulses at x
   take turns between the line and fb.

Line bench, codes not loaded by a short load_now
   The line bench presented each code with a 0.2 ns load_now. The fine
   codes and the coarse codes above 8 never reached the line, and the passes
   stayed at 2.04 ns from coarse 8 up (line bench, typical); code_latch
   takes 0.49 ns from load_now to the fine enables (code_latch_tb). load_now
   is now 0.65 ns, 0.9 ns ahead of the pulse, and held high over the idle
   code steps, as the logic holds it for a whole logic cycle.

Model bench, time step too small
   With the revised fine line, the model bench's line deck stopped at
   26 ns with a time step too small (typical), at a maximum step of 100 ps.
   The same deck runs at 40 ps, the step of the line and loop benches.

fine_line, code 16 before code 15 on the core
   Once a was lightened, code 16 (pair h, b, every slice on h) came 1 to
   3.5 ps before code 15 on the core (line bench, typical and fast), and the
   line was not monotonic at the pair switch. The e latch's h branch went
   from 2.3u to 1.8u.

Model fault, bench stopped instead of a missed row
   The first model fault drew the detector's ref-side set stack at the
   minimum width. The offset left the model bench's sweep, so the bench
   stopped with no figure, and signoff does not count a row that gives no
   value as caught (sign-off run of .ci/run). The fault was withdrawn and a
   slip that moves a lock row with a value is still to be aimed.

CI time, loop runs at trtol 1
   ngspice cuts trtol to 1 in every deck with XSPICE devices, here the
   logic's bridges, so each loop point's transistor cycles took 2.2 times
   the time points of the same deck at the default of 7, and .ci/run used
   251.5 core-minutes against 200. At trtol 7 the line's passes came out 5
   to 13 ps long against trtol 1 (line deck, typical), and the loop at the
   fast corner and 300 MHz read 47.9 % duty against 50.5 % (loop bench,
   both the line measurement and the transistor cycles at 7). The
   transistor cycles now set xtrtol=3 and the loop's line measurement
   trtol=3: the passes lie within 5 ps of those at trtol 1, and a loop point
   takes 0.49 to 0.56 of its former time (loop bench, four points).

Line bench, the same passes run three times
   line, line_flight and line_tdc each ran the static passes that its case
   needed, so about 15 core-minutes of a sign-off run went into passes
   measured twice. One line bench a corner now runs the three cases from one
   run of the passes, and its pulses are spaced by a straight-line estimate
   of the measured passes with 5 % margin instead of 10 % on a wider one.

Line bench, TDC sequence one edge early at the slow corner
   acquire changed 0.4 ns after an input edge, inside the slow corner's p_in
   (about 0.25 to 0.55 ns after the edge), so each clear edge armed steer's
   sequencer and the pulse entered one edge early. tdc_clk then followed the
   admitted edge, not the sampling edge: 19 of the 20 samples at the slow
   corner were taken 0.73 to 0.76 ns after the pulse entered m, whatever
   their sampling edge, and 18 of them were judged good; the last saw no
   tdc_clk in its window (sign-off run of .ci/run before this change). acquire
   now changes 0.65 ns after an edge, the next clear edge waits a whole
   sequence step after the sampling edge, and a tdc_clk that does not follow
   its own sampling edge counts as a bad sample.

Model fault, aimed again
   The model bench's detector sweep reaches 60 ps each way, so a detector
   several times its budget off is still measured. The fault draws the
   ref-side set stack at 0.42 um: the bench measures an offset of 38 / 53 /
   25.5 ps (typical / slow / fast) and every lock and relock row reads the
   model's run length of 400 cycles (model bench, run on the patched copy).

Loop bench, behavioural settling run off its bound by the bridge's jitter
   With the line measured at trtol 3, the behavioural settling run at the
   fast corner and 500 MHz read a pass error of -18 ps after lock against a
   bound of 16.3 ps (four fine steps). The adc_bridge takes the input clock
   at the first time point past its threshold, and at a 10 ps step limit
   the input edges wandered by up to 8 ps, so fb - ref jumped by 13 ps
   between two codes 8.4 ps apart in the fit. The settling runs now step at
   2 ps at most: the input edges stay within 1 ps and fb - ref dithers
   between -2 and +6 ps at the same point (deck rerun in its run folder).

pfd_tb and steer_tb, no operating point at the slow and cold crossing
   Both testbenches held their supply at full voltage from time 0, and at
   ss devices, 1.14 V and -40 C ngspice found no operating point (make
   crossings). The supply now ramps from 0 V over 0.5 ns, as the core's
   benches do, 1 ns before reset is released; pfd_tb then gives an offset of
   2.9 ps at that crossing.

4 Calibrated loop, relock and compare
=====================================

Logic, relock searched from 8 after a coarse change
   A relock at a changed coarse code searched from a step of 8, so even an
   exact encoder start was walked out of band by the moves of 8, 4 and 2,
   and the worst drift case took 33 input cycles from the sampling edge (37
   from the request; model bench). A relock now searches from 4 and leaves
   standby with load_now and acquire on one edge: 29 / 30 / 29.

Logic, relock start in the return from x
   With a step of 4 on every relock, the logic bench's case of the slow line
   scaled by 1.2 at 473 MHz took 32 cycles: the TDC found the pulse in the
   return from x, where no tap follows it, and the start was 9.3 fine steps
   off. The encoder flags a bin wider than 24 fine steps, and such a relock
   keeps the step of 8.

Model, lock of the first run read after the relock
   The relock case checked the first run's lock on the logic object after
   the relock run had changed it. It now reads the first run's own flags.

Compare bench, lock counted from the band
   The first version counted lock from the cycle at which the pass error
   entered the band. The model reaches the band 30 to 40 cycles before it
   shows LOCKED, so a run sized from that count could never confirm a lock.
   Both sides now count from the cycle from which the logic stays LOCKED with
   the error in band.

Model bench, line integrated at trtol 7
   At the fast corner the model bench's line gave the pass at (8, 0) as
   1.543 ns, while the whole core's line run of the loop bench gave 1.468 ns
   at trtol 3 and 1.438 ns at trtol 1, so the model's 300 MHz lock code was
   the core's 315 MHz code and the compare's first move could not be judged
   (compare bench by signoff sim, earlier logic). The model bench's line runs
   now integrate at trtol 1 (1.438 ns).

Loop bench, logic path 1 ns long
   d_cosim delays every output change by 1 ns unless told otherwise, and that
   sat on top of the wrapper's 600 ps, so the codes reached the blocks about
   1.8 ns after clk_in against a measured path of 0.41 to 0.81 ns. The
   d_cosim delay is set, and the wrapper takes the rest from the path
   measured in the loop's own line run.

Loop bench, time reversal at a 1 ps d_cosim delay
   At 1 ps the Icarus shim reported time reversal four times and the run
   failed: the outputs' edges began just after the shim had advanced, and a
   rejected step took ngspice behind it. At 100 ps no reversal was seen at
   any point.

Loop bench, trtol 3 not accurate enough
   At the fast corner and 300 MHz trtol 3 put the high time at one code
   35 ps above trtol 1, and the fitted lock code 11 codes lower. A trtol 3
   fit with trtol 1 cycles started 65 ps short and the first move went up.
   The line runs and the cycles now integrate alike, at trtol 1.

Reduced line deck, toggle flop as a load
   With the toggle flop cut to its clock and pass gates and no output
   buffer, the reduced deck's pass at code 0 came out 0.57 ps long beside
   the whole core (typical). The toggle flop and the output buffer stay
   whole: 0.05 to 0.16 ps.

Reduced line deck, agreement across decks
   Two separate decks cannot be compared to 0.5 ps at a 40 ps step limit,
   because any change to a deck moves its time grid: removing only the
   output pin's 320 fF moved the pass at (15, 31) by 8.0 ps at trtol 7. The
   reduced deck and the whole core run side by side in one deck instead.

Model bench, flop edge at power-up
   At the slow corner the logic path's kit flop settled with an edge while
   the supplies ramped, before the first divider edge, and the new
   divider-to-flop measurement stopped the model and compare benches (first
   run of .ci/run on this revision, stopped). An output edge before the
   first clock edge is now left out.

5 Fine line, TDC, detector and bias
===================================

Bias reference, current sources fed from above
   With the slices' current sources fed from the reference's upper node, a
   switching bank kicked vbp by 33 mV, a 27 ps step in the line
   (fine_line_tb). The sources are fed as before.

Bias reference, boost hand-off under mismatch
   A boost leg that shared the reference's nodes handed its own offset to
   vbp on release, 20 to 24 mV in the mismatch samples of bias_ref_tb. The
   boost is now a whole copy of the reference on its own node, joined to
   vbp by a transmission gate while it runs.

Bias reference, timer resistor on en
   A resistor in the start-up timer's path let en creep, so the boost ended
   at no defined time. The timer's inverter was restored.

Fine line, narrow late-edge selects
   Selects of 4 um and 3.5 um on h and b gave carries of -2.7 to -0.4 ps at
   the typical corner on the core (line bench passes). They are 5.5 um and
   5 um (1.9 to 4.1 ps).

Detector, weak keeper in the pairing flag's latch
   An unclocked weak keeper in the flag's master latch held its node at
   0.5 V (pfd_tb). The keeper is switched off while the latch is open.

Detector, good decision dropped at the slow corner
   A flag set on "no flop set" dropped a good decision at the slow corner,
   because the cycle clear fell inside the detector's reset. Both flops set
   now counts as paired.

Detector, longer reset inverters
   Four longer inverters in the reset delay raised the offset at the slow
   and cold crossing from 2.9 to 3.4 ps, and the stack order moved it by
   1.5 ps. The six-inverter delay was restored, with a pairing gate of
   minimum devices and a split pmos stack.

TDC, pulsed latches sampled early
   Pulsed latches in place of flops sampled 75 to 150 ps before the clock
   edge (line bench tdc case). The TDC keeps edge-triggered flops, now of
   11 devices without a keeper.

TDC, forward tap from a NAND of the lattice
   A forward tap taken as nand(f1, t) loaded the lattice's node and broke
   the carry's monotonic order. The taps stay on their own inverters.

TDC, long-channel copies of lb and x
   Long-channel inverters used as copies of lb and x never rose at the slow
   corner. They are minimum-length inverters.

TDC, first-pass bit sampled directly
   Sampled directly, the first-pass bit turned too early for the pass it
   marks. It is taken through m's two inverters.

TDC, two-stage clock tree
   A two-stage clock tree gave 88 ps edges at the flops, wider than their
   setup window. It is four stages, each about three times wider.

Code latch, arm waited for due
   The latch's arm waited for the due bit, which cleared 0.8 ns late, so a
   load in flight was taken one pass late. The first-pass test is one NAND.

Code latch, five-device bit
   A five-device bit was slow to write 0 against its keeper at the slow
   corner (code_latch_tb). The bit has eight devices.

Code latch, weighted a_b0 inverter
   An a_b0 inverter weighted to a's fall left a_p a runt on the first pass's
   229 ps at a at the slow corner, so exit was never set and take stayed
   high (line bench, loads in flight). The sizes were restored, and take
   also clears once load is seen low.

Encoder, relock searched from 8 on the revised core
   The turning unit's own forward tap never fires, so the bin from the last
   forward tap to the first return tap was two half steps wide, the encoder
   flagged it wide, and relock searched from a step of 8: 33 input cycles at
   the typical corner (model bench). The bin is split 26 fine steps in,
   where the forward tap behind the turning unit clears: 29 cycles on the
   TDC's own revision. On the revised core relock reads 33 again at the
   typical corner, from a resume at a kept code nine fine steps off, and is
   on the pending list.

Encoder, taps placed from fractions of FIXED
   The encoder took the sampling instant as one period after P0 and placed
   the taps at fixed fractions of FIXED, while the flops sample 35.5 fine
   steps after that at every corner and each tap arrives through its own
   buffer (start 8.3 / 10.6 / 6.3 fine steps off, typical / slow / fast). The
   taps are placed where their flops see the pulse, in fine steps measured
   on the transistor TDC: 2.3 / 3.6 / 5.7.

Encoder, bins wider than a start within 4 allows
   The encoder took the middle of the bin between the furthest tap reached
   and the next one, and the bins from la to lh, from the first return tap
   to a and at the end of the second pass were 18, 22 and 23 fine steps of
   elapsed time wide. Thirty encoder cases of the logic bench started 5.5
   to 7.0 fine steps off against their allowance, and relock read 33 input
   cycles at the typical corner, from a kept code in the same wide bin as
   the encoder's start and nine fine steps from the target (model bench).
   Re-measuring the tap constants on the revised line did not help (start
   3.71 / 5.07 / 4.15 fine steps, logic bench 52 failures). A pulse tap
   behind the leading edge now splits the bin where it clears, 44 fine steps after
   the pulse reached it, and the second pass's last bin ends where x
   clears. The split also covers the turning bin, which had its own rule.
   Bins over 20 fine steps are flagged wide, and a relock from one searches
   from a step of 8. Three encoder cases of the logic bench, at the end of
   the second pass, lie beyond the narrow allowance and inside the wide one
   (up to 6.1 fine steps off), so they pass on that flag. With a width of 42, the pulse's own, the split moved
   typical and slow transistor words by up to two fine steps the wrong way,
   because a tap's flop reads a falling tap a few steps late (line bench TDC
   words, build/tdc0); 44 leaves every transistor word as good as before or
   better and keeps the logic bench at 0 failures for pulses from 0.95 to
   1.05 times the plant's width. Logic bench 0 failures of 516 (build/logic2),
   relock 29 / 29 / 29 input cycles (model bench on the blocks of
   build/model0). In the sign-off run the slow corner's worst start went
   from 3.68 to 4.32 fine steps: a second-pass word is split where forward
   tap 1 clears, and that tap's flop reads the second pass's pulse, x's and
   wider than the first's, high for about 47 steps. Leaving the m bit out of
   the split did not change that word. A width of its own for the second
   pass was tried on the words of the sign-off run: 47 fine steps brought
   the slow corner's worst start to 3.33, but failed 10 encoder cases of the
   logic bench, whose plant gives x's pulse 1.3 coarse steps and no flop
   aperture, and 46 passed the bench but left the slow corner at 4.30. The
   flop's setups for a captured 0 and a captured 1 differ by 26 / 39 / 18 ps
   (tdc_flop_tb, typical / slow / fast), 4.9 / 5.3 / 4.8 fine steps, so a
   flop reads a falling tap about five fine steps late at every corner. The
   encoder keeps one width until the plant models that aperture.

TDC, setup of a captured 0 at the slow corner
   At the slow corner three TDC bits read 1 with their node falling 26 to 31
   ps before their flop's clock edge (line bench, build/tdc0/slow), because
   the TSPC flop's setup for a captured 0 is 81 ps against 42 ps for a
   captured 1 (tdc_flop_tb). Wider clock and data devices in the input stage
   (1.68 and 2.52 um) and a smaller precharge device on n1 (0.5 um) brought
   it to 64 to 78 ps at best (tdc_flop_tb at the slow corner), far from the
   25 ps that the line bench's judge allows, so the flop is unchanged and
   tdc_positions stays on the pending list.

Line bench, TDC word read before its last flops were clocked
   The TDC case read the word 8 to 9 ps before the last four flops were
   clocked, which made five of the six bad samples at the slow corner. The
   word is read 1.2 ns after its sampling edge, and the case fails if a flop
   was clocked less than 0.2 ns before the read.

Line bench, one clear edge between acquisitions
   With acquire low for one edge, steer's second request flop was still set
   at the next arm, so admit rose 72 ps after the admitted pulse and cut
   81 ps off P0, which moved the slow corner's sample by 11 fine steps. The
   logic never arms twice in one logic cycle, and acquire is now held low
   for two edges before each arm.

TDC, xa's copy at minimum size
   xa's second inverter at minimum size gave a 120 ps falling edge at the
   slow corner, and its flop read 1 with xa 32 ps past mid-supply. The
   inverter is at the size of the m and x taps.

Line judge, a word of uncertain bits only
   Counting a word whose only runs are bits inside their flops' window as a
   reading let a sample that could read all zero pass as covered. Such a
   word is blind again. No recorded sample changed with it.

toggle_flop, master too slow at the slow corner
   The master's minimum input devices left its node at 0.6 V when m rose
   0.27 ns after pass fell, so q rose up to 68 ps late and the output's high
   time fell 13 to 68 ps short of the pass (steer_tb, slow). The master's
   input stack is 0.84 um and 0.42 um and the slave's pmos 1.45 um: within
   2.4 ps of the pass at every corner.

toggle_flop, unclocked master
   An unclocked master served the output, because pass only changes while m
   is low, but clock_div4 feeds q back to pass and would oscillate. The
   master stays clocked.

steer, shorter return from x to m
   Wider steering gates and merge took the return from x to m from 168 to
   135 ps at the slow corner with no added device, but the slow loop then
   locked on a larger fine step and its wander reached 25.7 ps against 25
   (loop bench, slow, 500 MHz). The sizes went back.

Code latch, loads at the short codes late on the revised line
   The latch opened units 0 to 3 once the first pass had left a, through a
   four-input gate, but on the revised line the second pass enters m 108 ps
   (typical) and 73 ps (fast) after that, so sel0 changed 131 and 106 ps
   after the second pass had entered unit 0 and the pass was lost (line
   bench, loads in flight from (2, 0) to (0, 31) and (3, 0) to (1, 31)). The
   units now open on the first pass's arrival at a, from take's set on one
   two-input gate.

Code latch, due cleared late at the slow corner
   Three stages of minimum gates after a_b cleared the due flag 0.53 ns
   after the second pass had left a, once the next first pass had arrived,
   so take came late. The flag clears from a_b0 through wider gates.

code_latch_tb, judged against its sources
   The testbench's margins were taken from its ideal sources, which lead the
   driven nodes by about 80 ps, so short loads read as good. The margins are
   taken on the driven m, a and x, and a load counts as once only if sel and
   en settle before the second pass reaches them.

Line bench, monotonic breaks from integration
   On the revised core the passes read a carry of -0.16 ps at the typical
   corner and a switch of -2.49 ps at the fast corner, at trtol 7 with a
   40 ps step, where the coarse steps of one run spread from 165 to 184 ps
   (typical) and 126 to 152 ps (fast). At trtol 1 the same line was
   monotonic, and a 20 ps step limit moved no step by more than 1.5 ps
   against 40 ps. The passes and their agreement run at trtol 1 with a 20 ps
   step limit.

Line bench, idle pulse at the slow corner
   The one x pulse in the idle steps was no code step's: the fall of run cut
   the last pulse's second pass into a 209 ps runt at m, which reached x
   0.56 ns after a and 5 ps inside the idle window. The idle steps start a
   pulse slot after the last pulse. The runt came from the fault of standby
   entry in section 8, and steer now keeps the line enabled for that pulse.

Fine line, carry into coarse 1 after the faster latch on a
   With the latch on a made faster for H1, the carry from (0, 31) to (1, 0)
   went to -1.08 ps (slow) and -0.45 ps (typical), because the code latch
   lengthens the passes at coarse code 0 and the step from code 0 to code 1
   is 5 to 7 ps shorter than the mean unit. b is placed about half a fine
   step earlier by the replica's third stage, so the carries are about 1.5
   fine steps.

Fine line, attempts at a to x
   A stronger detector took the fast corner's ramp to 1.06 times the span,
   under its floor of 1.1, a smaller restore switch slowed the recovery,
   and a larger x driver saved 1.8 ps. The latch on a at 2.2 um and 4.5 um
   with the replica's first stage at 2 um gave a to x at code 0 of 0.305 ns
   at the slow corner.

Line bench, loads in flight and TDC against passes of another integration
   Once the passes ran at trtol 1, the loads in flight and the TDC samples,
   still at trtol 7 with a 40 ps step, were judged against passes of
   another integration. The sign-off run of .ci/run on the revised core read
   5 bad loads at the fast corner and 1 at the slow corner, and encoder
   starts of 7.83 / 5.32 / 7.75 fine steps, every one negative. Every case
   of the line bench now integrates at trtol 1 with a 20 ps step: 0 bad
   loads at the slow and fast corners, starts within -4.9 to +3.9.

Drawn fine line, wiring on the latches and the detector
   The first drawing put every device in one row with a Metal3 track for
   each net in a channel above and below. Extraction gave 72 fF on sum and
   over 100 fF on sen and sln, the fine bench's first pass took 1.7 ns at
   the typical corner, and the e latch did not hold: its keeper's inverter
   output eq carried 19 fF on 0.3 um and 0.15 um devices, so the keeper's
   pull-up fought the set stack after a fell. The slices were then drawn as
   one array with sen, sln and vbp as poly lines across it, the latches'
   NMOS and PMOS halves were placed side by side, and the nets that set
   the timing took the tracks nearest the row, every other track. sum came
   to 23 fF, sen and sln to 38 and 40 fF, eq to 5 fF. Strapping sen and sln
   on Metal1 beside sum's Metal1 lines coupled 9 and 7 fF into sum, which
   the falling sen kicked down by a third of the supply; the straps moved
   to Metal3. The line then interpolates in 5.3 to 5.6 ps steps inside each
   half at the typical corner, but the pair switch is 21 ps and the carry
   -25 ps, split 6.64 (typical) and 7.26 (fast) against 8, and at the slow
   corner x stays high past a period, so the next pass is lost (fine bench,
   signoff sim on the extracted line). The latch set stacks, the width
   delay and the coarse line's replicas must be sized again for the
   extracted loads, so that fine_split can be met and the extracted line
   put into the loop.

   Two more changes were then measured. The kit's Magic rules give Metal3
   about 0.2 fF/um to each neighbour at the minimum space, so the timing
   nets now keep the tracks beside them empty: sen 31.5 fF, sln 36.3 fF,
   and the pair switch fell from 21 to 12 ps at the typical corner, while
   the carry stayed at -25 ps. The width delay and detector were then drawn
   in short runs beside the width resistor, so that each stage's NMOS and
   PMOS lie close: sn, wn and wide fell from 18 to 19 fF to 5 to 14 fF, x
   to 617 ps at the slow corner, and the slow corner measures again. split
   is 6.29 / 6.13 / 7.45 (typical / slow / fast), limited by the carry
   (-26.7 ps, typical) and, at the slow corner, by codes 15 and 31 coming
   out earlier than 14 and 30 (fine bench, signoff sim on the extracted
   line).

   The row was then reordered so that the timing nets stay on one side of
   the array. Both latches' set stacks were placed beside the TDC copies,
   so that a, h and b stay short, and the latches' reset and keeper devices
   and the restore beside the array's left end, while the detector, width
   delay and width resistor moved to its right end, with sum taken up at
   both ends on separate tracks. sen and sln, which had run across the
   width delay and detector, then reach only from the latches into the
   array, and a strap at every fourth gap instead of every gap took 2.2 fF
   off sen and 5.3 fF off sln (measured on the earlier order). sen and sln fell from 32.5 and 37.8 fF to 22.7 and
   25.4 fF, sum to 17.6 fF, h and b to 4.8 and 5.3 fF, while rstn, which
   now crosses the array, rose from 26.1 to 31.1 fF. The split is 13.0 /
   11.3 / 13.1 (typical / slow / fast) and fine_split is met, with a to x
   at code 0 0.335 / 0.504 / 0.232 ns and x 371 / 532 / 258 ps (signoff run
   of signoff/fine_line.toml on this drawing). Two other orders were
   measured and not taken: the TDC copies right of the array, which put
   15 to 18 fF on a, h and b and split 2.5 to 3.4, and the rstn driver
   beside the latches, which moved the crossing to wide (17.9 fF) for no
   gain in x. x stays about 1.7 times the schematic's, because at the
   typical and slow corners it ends when the restore has pulled sum low
   (fine bench waveforms, outside CI), while wn, whose 0.4 um pull-down
   carries 10 to 13 fF of wiring, falls later still. Moving the wn inverter
   beside the detector cut wn to 5.5 fF, but put late at 10.6 fF and made x
   longer (406 ps at the typical corner).

6 The logic as it resets
========================

Logic, FIXED's reset value against the lines of this revision
   FIXED resets to 104, the pass at code (0, 0) in fine steps of an earlier
   line. The model bench set FIXED to each corner's measured pass and the
   logic bench ran lines of that earlier budget, so no bench ran the logic
   as it resets on a line of this revision. The pass at code (0, 0) is 91 /
   93 / 89 fine steps on the schematic and 128 / 133 / 124 on the drawn line
   (typical / slow / fast, model bench, sign-off run of .ci/run on 573a156). With the reset value on the drawn
   line, lock from reset takes 113 / 114 / 101 input cycles and relock 105 /
   106 / 105 (reset_lock and reset_relock). With FIXED written from the
   drawn line's own pass, lock takes 37 / 38 / 33 and relock still 105 / 57 /
   105, because the drawn line's x pulse is 431 / 624 / 302 ps, 81 to 84
   fine steps, and the second pass carries it, where the encoder takes a
   pulse tap to read high for 44.

   Three attempts were made on the drawn line's blocks as the model bench
   measured them in signoff sim before 573a156 (the same drawing), and none
   was taken:

   * The reset value at 128, the drawn line's pass at the typical corner:
     lock 37 / 42 / 53 over FIXED errors of -8 to +8 about it, relock 105 /
     41 / 105. With the logic bench's corner lines moved to the drawn line
     (its coarse step, code-0 pass and both pulse widths) the logic bench
     failed 296 of its 516 cases, 257 of them encoder starts. With FIXED at
     128 the encoder's bin from lb to x is 41 fine steps wide, because the
     drawn fine line is twice as slow as the schematic's, and the second
     pass carries x's width.
   * The encoder's second-pass width at 80 fine steps, with the reset value
     at 128: relock 33 / 34 / 29 (model only). At the typical corner a kept
     fine code inside the encoder's bin holds the start 9 fine steps from
     the target, and at the slow corner near coarse code 0 a second-pass bin
     over 20 fine steps sends the relock to the search from 8. The logic
     bench's encoder cases would still fail in the bin from lb to x.
   * The width delay's and the detector's drivers sized up two to three
     times on the extracted netlist (the fine bench's deck of signoff sim,
     run again outside CI): x fell to 316 ps at the
     typical corner and 228 ps at the fast, but stayed at 602 ps at the slow
     corner, where the split fell to 0.2.

   Scaling every extracted wiring capacitance in the same deck shows what
   the drawing needs. At 0.4 times today's wiring the split is 24.1 / 22.1 / 24.3 (not
   monotonic at the slow corner), a to x at code 0 0.256 / 0.381 / 0.178 ns
   and x 270 / 385 / 196 ps; at 0.25 times the split is 22.0 / 25.9 / 26.3,
   a to x 0.221 / 0.329 / 0.153 ns and x 249 / 348 / 179 ps, close to the
   schematic. The reset value stays 104 and both rows stay on the pending
   list until the drawn line meets its budgets.

   The fourth attempt was the drawing itself, reordered as recorded under
   the drawn fine line above. It cut the drawn line's pass at code (0, 0)
   to 117 / 121 / 114 fine steps (0.902 ns at the slow corner, within its
   budget of 0.97 ns) and its x pulse to 369 / 534 / 260 ps, 67 to 72 fine
   steps (model bench, signoff sim on this drawing). With the reset value,
   lock from reset now takes 37 / 106 / 33 input cycles and relock 49 / 106
   / 97. With FIXED written from the drawn line's own pass, lock takes 33 /
   38 / 33 and relock 49 / 97 / 97. Relock still waits on an x pulse within
   its budget of 320 ps at the slow corner.

   Two runs outside CI, on a copy with FIXED_DEFAULT at 117 (the drawn
   line's pass at the typical corner), show why the reset value was not
   changed with the drawing. The logic bench, its corner lines unchanged,
   failed 11 cases besides the register read: lock from the lines of 0.9
   times the offset took 99 to 107 input cycles, and relock at the typical
   corner and 473 MHz 45 to 48. The loop from reset at the slow corner and
   500 MHz with the drawn line (benches/loop.py --case acquire --drawn,
   25 % duty) started its search at (0, 16) instead of (0, 29) and raised
   LOCKED 164 ns into the run (input cycle 82), dithering between (0, 5)
   and (0, 6), but the output still lost about a third of its pulses (33
   rising edges in the last 50 input cycles). The cause is suspected to be
   the drawn line's recovery at coarse code 0 (review_j6_recovery) and was
   not traced.

   A fifth attempt moved the reset value and the logic bench together to
   the drawn line: FIXED_DEFAULT at 117 and the bench's corner lines at the
   drawn line's coarse step and pass at code 0 from the model bench of the
   sign-off run on 54bde4f (169.5 / 237.7 / 124.5 ps and 0.620 / 0.902 /
   0.441 ns, typical / slow / fast). The logic bench failed 13 of its 516
   cases (benches/logic/run.py on a copy, outside CI). Twelve are the relock
   cases with the line drifted by 1.2 at the slow corner and 462, 473 and
   500 MHz, where the drifted pass at code (0, 0) is 1.082 ns, at or above
   the half period, so the target lies at or below (0, 0) and LOCKED never
   rises. The thirteenth is the 5% step from 300 to 315 MHz at the fast
   corner, 49 input cycles against 36, with FIXED 3.7 fine steps above the
   fast line's pass. The planted logic fault is judged on that bench, so the
   change was not taken.

   On the same extracted line, the wn inverter's pull-down at 1.2 um, the
   detector's pull-up on wn at 1.5 um and x's pull-down at 2 um made x 239 /
   335 / 163 ps, 45 / 45 / 42 fine steps, with the split at 13.1 / 10.5 /
   13.1 and a to x 9 to 18 ps longer (the fine bench's decks of the sign-off
   run of signoff/fine_line.toml on 54bde4f, with the devices edited in the
   extracted netlist, outside CI). With those sizes the schematic, whose
   estimated wiring is lighter, gave x 131 / 182 / 93 ps, under 1.2 coarse
   steps, so the two lines cannot share one sizing of the width path until
   the schematic carries the extracted loads. The rows stay on the pending
   list.

   Carrying the extracted loads into the schematic as lumped estimates does
   not give the drawn line either. With each inner net's extracted total
   (coupling included) as one capacitor to vss in place of the schematic's
   wire estimates, the schematic gave a to x at code 0 of 0.347 ns against
   the extraction's 0.335 ns, x 405 ps against 368 ps and a split of 6.3
   against 13.0 at the typical corner. With the three sizes above it gave x
   271 / 379 / 192 ps and a split of 6.3 / 7.0 / 6.5, against 239 / 335 /
   163 ps and 13.0 / 10.6 / 13.1 on the extraction (the fine bench's decks
   of signoff sim of signoff/fine_line.toml on 620a581 at each corner, the
   netlist substituted, outside CI). The split depends on where the wiring
   couples, not on its total, so the benches that judge lock and relock must
   simulate the extraction itself, with the width path sized on it.

7 The logic through the flow
============================

Flow, encoder longer than a logic cycle
   The first run of the logic through the kit's OpenROAD flow gave a setup
   slack of -39.0 ns at the slow corner after synthesis, on the path from
   the TDC word through the encoder to the fine code register (flow bench,
   outside CI). The encoder's loops compare and select 12-bit tap positions
   one tap after another, and each split of the bin depends on the one
   before, so its depth grows with the taps, while the constraints give the
   path one input period (2.0 ns) from the TDC word settling to the edge
   that first sees done. After routing it is -40.93 ns at the slow corner
   and -15.77 ns at the fast (sign-off run of .ci/run on aa3fc04). The
   encoder must compute the tap positions and their order ahead, from the
   acquisition code and FIXED, and select from the TDC word in a depth that
   does not grow with the taps. Giving it a logic cycle of its own would add
   four input cycles to relock, which takes 29 of its 32 today. Both setup
   rows stay on the pending list.

   In the first attempt the encoder works out every tap position, the
   order of every two taps and which taps can meet from the acquisition
   code and FIXED, and the TDC word only selects among them before two
   three-input sums. A Yosys miter proves it equal to the earlier encoder
   over every input word (tests/rtl/run.sh equiv), and the logic bench gave
   the same figures with both. The flow then read -8.52 ns at the slow
   corner and -3.74 ns at the fast corner (flow bench by signoff sim,
   outside CI, and the same in the sign-off run of .ci/run on c14ed82). The TDC word's path still crosses 43 cells, about 34 of them
   the encoder's and the rest the control's comparison with the kept fine
   code and its code mux. Two misses sit outside the encoder: FIXED comes
   through the register block's transfer select a few gates after the edge
   (-3.35 ns through the encoder), and the output load, launched from a
   falling-edge flop at mid-cycle, is checked against the rising edge's
   0.75 ns output budget (-4.36 ns slow, the fast corner's worst).

Logic bench, the rewritten encoder slow in simulation
   The rewritten encoder worked out its tap positions and pair orders in
   loops that called a function for each pair and indexed a 1,444-bit
   constant of meeting taps in each of its 38 split blocks, so Icarus took
   about 156 ms for each new TDC word and 286 ms for each new acquisition
   code (an Icarus bench of the encoder alone, outside CI). The logic bench
   then ran 8.9 minutes (benches/logic/run.py on 0d20247, outside CI),
   against the 10-minute time-out that its bench sets in the sign-off
   configuration. On a slower machine it timed out, so logic_bench failed
   and signoff could not show the logic_hold fault caught. The positions
   now come from tables worked out at elaboration, each pair's order from
   one signed difference, and the leading-edge, next-tap and window loops
   from operations on whole rows of taps. The bench took 1.2 minutes with
   the same 516 cases, 0 failures and the same lock, relock, step and start
   figures (sign-off run of .ci/run on 0339eb7). The equivalence proof by
   Yosys's sat took 13 minutes on this form, so tests/rtl/run.sh equiv now
   proves the miter with ABC's iprove (about 3 minutes).

Flow, the encoder's form for simulation speed
   The same rewrite (a3dd8e3) also wrote the last split of each kind as a scan
   from the top tap and each bin end as a chain of conditional ORs nested over
   the picked leading-edge tap. Synthesis kept both chains deep: the flow read
   -10.02 ns at the slow corner against -8.52 before, and the TDC word's worst
   path crossed about 48 cells against 43 (sign-off runs of .ci/run on 0339eb7
   and c14ed82). A listed row's figure is printed but not compared with its
   earlier figure, so the sign-off did not stop it. The tables and the
   whole-row operations stay; the last split is again each tap's own OR of the
   splits above it, by a shift, and each bin end one AND-OR of the last
   splits' columns (a tap's bit for every leading-edge tap) against the picked
   leading-edge tap. Before placement this reads -7.01 ns against -8.56
   (OpenSTA on the flow's synthesis at the slow Liberty corner, outside CI). A
   third form, which masks each leading-edge tap's row of last splits into one
   OR in a loop instead of reading the columns, read -7.28 ns there and was
   not taken. In the sign-off run of .ci/run on 622ec5d the flow reads -8.58
   ns at the slow corner, within a tenth of the -8.52 before the rewrite, and
   -3.74 ns at the fast, hold +0.228 / +0.069 ns, with the worst path from
   tdc[2] through 44 cells to the fine code register, and 34.9 CPU minutes of
   detailed routing against 38 (0339eb7) and 24.5 (aa3fc04). The logic bench
   took 2.3 minutes there (1.7 in a second run on b7aa30a, 2.9 outside CI)
   with the same 516 cases, 0 failures and the same figures, within its
   10-minute time-out, and tests/rtl/run.sh equiv proves the encoder equal to
   its reference.

Flow, setup repair after the clock tree
   With the stock settings, the setup repair after the clock tree worked on
   the encoder's paths for over three minutes and moved the worst slack only
   from -39.3 to -38.3 ns, and was stopped. Setup is now repaired in the
   floorplan alone, and after the tree a repair of hold only runs, so the
   flow ends in about 30 minutes on one thread.

Flow, routing tracks
   With the platform's own tracks the detailed router left 6,912 violations
   after its first iteration (outside CI). With tracks on the cells' 0.48 um
   grid it left 2,939, then 42 after the fourth iteration and none after the
   seventh (sign-off run of .ci/run on aa3fc04).

8 Standby on transistors
========================

Standby entry, last pulse without its second pass
   The first run of standby on the whole transistor loop (loop_standby,
   slow corner, 500 MHz, outside CI) left clk_out high through standby:
   the last output pulse before it read 28.9 ns against the locked high
   time, with no pulse at m, x or clk_out in standby. run is sampled on the
   falling edge of p_in, and the same flop both closed the input gate and
   dropped the line's enable, so the input pulse that first sampled run low
   was admitted, but the enable fell 0.6 ns after it entered, under its
   first pass. Its return then went to fb, its second pass never reached m
   and the toggle flop stayed set. steer_tb had the same pulse return to fb
   at 23 ns and read it as intended.

   The first fix took the enable from a second flop alone, run one input
   pulse later. Standby then passed, but the sign-off run of .ci/run on
   2e8e8ea, stopped once the loop bench had finished, read one missing
   output pulse and no lock at all six points: in the transistor cycles
   run rises two input edges before the first admitted pulse, and the
   enable came only as that pulse entered m, so its pass state was taken
   disabled and the output missed a cycle. The enable now follows either
   flop (run_q or run_q2), so it rises with the input gate and falls one
   input pulse after it. steer_tb's run drop was widened to two input
   edges, because a drop of one now leaves the enable high. With this
   form the last pulse before standby is 5.1 ps from the locked high time,
   the loop locks with no missing pulse at the typical corner and 500 MHz
   and the slow corner and 300 MHz, and loop_stuck recovers in 2 input
   cycles (signoff sim of each, outside CI, and the run named in the
   datasheet).

Standby relock, pass error taken as fb - ref
   The same first run counted relock against fb - ref within two fine
   steps, and found no settled cycle, while the model bench bounds the pass
   error, which is half of fb - ref. marten/standby.py now halves it, and
   its test gives a case that lies inside the band only when halved.
