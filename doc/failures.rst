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
