# marten-edge

marten-edge is an all-digital duty-cycle corrector for the DRAM interface
clock of an SoC, on transistors in IHP SG13G2 at 1.2 V ±5 %, -40 to 125 °C.
It takes a 300 to 500 MHz clock of 25 to 75 % duty and delivers the same
frequency at 50 %. A pulse made at each rising input edge passes twice
through one delay line, which is tuned to half the period, and the output is
high for exactly one pass. The clock path is hand-written SPICE on the kit's
sg13_lv devices; the control logic is SystemVerilog at the input clock
divided by four.

## 1 Block diagram

```
 clk_in ─► pulse_gen ─p_in─► steer ─m─► coarse_line ─a,h,b─► fine_line ─x─┐
   │                acquire ─►│ ▲ │       ▲    │ tdc      ▲    la,lh,lb    │
   │                   done ◄─│ │ │  sel[15:0] │     en[15:0]   vbp,vbn    │
   │           recirculate x ─┘─┘ └─ref,fb,clear─► pfd ─late,seen─┐ bias_ref│
   │                              │ first                         │         │
   │                              └─m,pass─► toggle_flop ─q─► out_buffer ─► clk_out
   └─► clock_div4 ─clk_div4─► dcc_logic ◄─ late, seen, done, tdc[38:0]
                                 │ coarse, fine, load, load_now, acquire, run
                                 └─► code_latch (a, x, first) ─sel, en─► lines
```

The coarse line has 16 lattice units and a TDC of 39 flops; the fine line
interpolates over half a coarse step, 32 fine codes a step.

## 2 Results

The table below gives the figures of the sign-off run of `.ci/run` on a clean
clone of 622ec5d (empty HOME, eight cores, no other simulation running):
SIGNOFF OPEN on signoff/dcc.toml and SIGNOFF PASS on signoff/fine_line.toml,
exit 0, 6,509 s, 521.1 core-minutes by its own CPU line. signoff/dcc.toml
passed 43 of its 49 items, with every failure on the pending list, and caught
its three planted faults. Its logic bench's and transistor benches' figures
equal those of the run on c14ed82, read row by row: since then only the
encoder's form has changed, its function proven unchanged, and the flow's
figures moved with its synthesis. Transistor figures are from the schematic
(junction areas and estimated wire loads), and each names its bench. Rows that
are not met and every part of the specification that is not built yet are
listed in signoff/pending with their reasons, and CI prints that list. Only
SIGNOFF PASS is signed off; this design ends SIGNOFF OPEN.

| Row | Limit | Typical | Slow | Fast | Bench and source |
|---|---|---|---|---|---|
| lock_typical, lock_corners (locked, 300 / 500 MHz) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, behavioural settling runs and ten transistor cycles |
| missing_pulses, doubled_pulses (300 / 500 MHz) | 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 | loop, transistor cycles |
| duty (300 / 500 MHz) | 48 to 52 % | 50.24 / 50.48 % | 50.32 / 50.32 % | 50.04 / 50.28 % | loop, transistor cycles after the first move |
| duty_mismatch (300 / 500 MHz) | 48 to 52 % | 50.07 ± 0.42 / 50.12 ± 0.71 % | | | mismatch, 20 samples, mean and 3 sigma of the duty after calibration |
| wander (300 / 500 MHz) | at most 25 ps | 5.47 / 10.20 ps | 13.12 / 8.97 ps | 5.22 / 5.66 ps | loop, transistor cycles and dither codes on transistors |
| numerical_spread (300 / 500 MHz) | at most 2 ps | 1.05 / 0.43 ps | 1.85 / 0.92 ps | 0.21 / 0.24 ps | loop, transistor cycles at one code |
| insertion (300 / 500 MHz) | at most 1.0 ns | 0.609 / 0.608 ns | 0.864 / 0.860 ns | 0.440 / 0.440 ns | loop, transistor cycles |
| power (500 MHz) | at most 5 mW | 2.20 mW | | | loop, transistor cycles |
| pass_min, pass_max | 1.0 ns, 1.667 ns | 0.480, 3.187 ns | 0.686, 4.462 ns | 0.347, 2.331 ns | line, reduced deck, transistors |
| fine_split, monotonic | 8, 1 | 19.7, 1 | 23.0, 1 | 24.3, 1 | line, reduced deck, transistors |
| fine_split of the drawn line | 8 | 13.0 | 11.3 | 13.1 | fine, extracted layout (signoff/fine_line.toml) |
| line_agreement, model_line_agreement | 0.5 ps | 0.033, 0.129 ps | 0.025, 0.218 ps | 0.058, 0.110 ps | line and model, reduced deck against the whole core in one deck |
| idle_pulses, flight_loads, flight_pulses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | line, whole core for the loads in flight |
| tdc_positions, encoder_start | 0, 4 fine steps | 0, 5.17 | 3, 4.32 | 0, 4.29 | line, whole core |
| carry_lock, carry_wander (400 MHz) | 1, 25 ps | 1, 6.23 ps | | | loop_carry |
| acquire_pulses, bias_startup (500 MHz) | 2, 10 ns | | 2, 3.19 ns | | loop_acquire, from reset, bias from 0 V |
| stuck_start, stuck_recovery (500 MHz) | 1, 12 cycles | 1, 2 cycles | | | loop_stuck |
| lock_time_d25, lock_time_d75 | at most 64 cycles | 33, 33 | 37, 37 | 33, 33 | model bench, model on the schematic's blocks measured at the corner, FIXED at the measured pass; counted to the first cycle from which the pass error stays within two fine steps, with LOCKED set by the end of the run and never dropped after it; LOCKED last rises up to 27 / 27 / 31 cycles later |
| relock | at most 32 cycles | 29 | 29 | 29 | model bench, from the request at its worst phase; counted to the first cycle from which the pass error stays within two fine steps, with LOCKED set by the end of the run and never dropped after it; LOCKED last rises up to 31 / 31 / 31 cycles later |
| reset_lock, reset_relock (FIXED at its reset value) | at most 64, 32 cycles | 37, 49 | 106, 106 | 33, 97 | model bench, model on the drawn line's blocks measured at the corner; both listed |
| model_cycles, model_code | 20 %, 20 % | 0, 0 % | 0, 10.5 % | 10.0, 4.7 % | compare, model against the whole transistor loop after a 300 to 315 MHz step |
| compare_first_move | 1 | 1 | 1 | 1 | compare, whole transistor loop |
| logic_bench, logic_reset | 0, 0 | 0, 0 (516 cases) | | | logic bench, RTL in Icarus against the model |
| route_violations, antenna_violations | 0, 0 | 0, 0 | | | flow, the kit's OpenROAD flow on the logic |
| setup_slow, setup_fast (slack) | at least 0 ns | | -8.58 ns | -3.74 ns | flow, kit's slow and fast Liberty with a 5 % derate; the path from the TDC word through the encoder and the control, listed |
| hold_slow, hold_fast (slack) | at least 0 ns | | +0.228 ns | +0.069 ns | flow, as above |
| falling_jitter, stretch (300 / 500 MHz) | at most 3 ps rms | 0.89 / 0.78 ps | 1.38 / 1.25 ps | 0.59 / 0.50 ps | jitter, estimate from the kit's white channel noise and charge-kick sensitivities; flicker noise left out, listed |
| standby_pulses, standby_last_pulse, standby_codes_kept (500 MHz) | 0, 25 ps, 1 | | 0, 5.06 ps, 1 | | loop_standby, whole transistor loop, logic in d_cosim |
| standby_relock, standby_relock_code, standby_bias (500 MHz) | 32 cycles, 2 steps, 2 % | | 25, 0, 0.20 % | | loop_standby, from the exit request; LOCKED set again after 60 input cycles |
| faults caught | 4 of 4 | 4 of 4 | | | signoff's faults check: logic_hold gives 542 logic bench failures, pfd_ref_stack reads 400 cycles for lock_time_d25 at every corner, bias_decap 38.7 ns for bias_startup (slow); slice_enable_via (signoff/fine_line.toml) fails LVS |
| CI time | 200 core-minutes | 521.1 core-minutes by the run's CPU line (6,509 s on eight cores, no other simulation running); 411.3 (5,519 s) in a second run of the same logic and circuits on b7aa30a, and 369.8 in the run on c14ed82 | | | datasheet, section 7; listed |

The loop locks on transistors at all six points with the schematic line. Its
ten transistor cycles start in LOCKED two fine codes long of the lock code
that its settling runs found, and at every point the first move goes towards
lock and LOCKED stays high. Its line runs and transistor cycles integrate at
trtol 1, where the high time at one code varies by about 1 ps or less from
cycle to cycle.

Standby is run on the whole transistor loop at the slow corner and
500 MHz (loop_standby): from LOCKED into standby and out by register writes,
with no pulse in standby, the code latch holding the code, and relock
within 25 input cycles of the exit request. Its first run found the last
output pulse before standby without its second pass, so clk_out stayed high
through standby (design review, J12). steer's line enable now rises with
the input gate and falls one input pulse after it, and the last pulse leaves
within 5.1 ps of the locked high time. The random jitter of the output falling edge
is an estimate from the kit's white channel noise and edge sensitivities
found by charge kicks (jitter bench): at most 1.38 ps rms, at the slow corner
and 300 MHz, against the stretch limit of 3 ps. Flicker noise is left out and
listed. The TDC encoder now works out its tap positions and their order from
the acquisition code and FIXED ahead of the TDC word, proven equal to the
earlier encoder, which takes the flow's setup slack from -40.93 to -8.58 ns
at the slow corner; both setup rows stay listed.

With the drawn line the loop fails to lock at the slow corner and 500 MHz.
In a run of the whole core from reset with the extracted fine line and the
logic in d_cosim (`benches/loop.py --case acquire --drawn --corner slow
--fin 500e6 --duty 0.25 --cycles 200`, outside CI, 27 minutes on one core),
LOCKED never rose in 200 input cycles. The search started at (0, 29) and
stayed there, while the drawn line's pass at code (0, 0) of 0.902 ns puts
the lock code near (0, 13). FIXED at its reset value is 17 fine steps short
of the drawn line's pass there, so the line starts 16 fine steps long and
its two passes take about 0.24 ns more than the period. The second pass is
then still in the line when the next input pulse arrives, and the output
gave only 38 rising edges in the run's last 151 input cycles. The same run
on the schematic locked at (1, 10), LOCKED rising 66 input cycles after
reset (29.8 core-minutes).

This revision reworks the fine line, the TDC, the detector and the bias
reference (design review, section 5, findings H1 to H5). The fine line's
slices are biased from a reference that tracks the lattice, so a to x at
code 0 is 0.304 ns at the slow corner, and the line bench integrates every
case at trtol 1. The TDC encoder splits each bin where a pulse tap behind
the pulse's leading edge clears, so relock takes 29 input cycles at every
corner, the logic bench passes and its planted fault is caught again. Two
rows of the project's own stay listed after three recorded attempts each:
the encoder's start on the transistor TDC (5.17 / 4.32 / 4.29 fine steps at
the typical, slow and fast corners against 4 in this run) and the TDC's bad
samples at the slow corner (3, from the TSPC flop's setup for a captured 0). The core holds
2,133 devices against the plan's 1,700.

The CI time is over its limit and stays on the pending list with its breakdown
by bench (datasheet, section 7): 521.1 core-minutes in this run against 200,
so a two-core machine would need about 260 minutes, more than the 120 minutes
that CI allows. The CPU line moves from run to run on this machine: a second
run on b7aa30a, whose logic and circuits are 622ec5d's, read 411.3 with the
same figures (about 206 minutes on two cores), and the jitter bench's decks,
unchanged since c14ed82, took 8.1 and 6.4 minutes of ngspice time in the two
runs against 5.6 in the run on c14ed82, which read 369.8. The core's device
count and the line bench's integration at trtol 1 set most of it. The logic
bench takes 1.7 to 2.3 minutes where it took 8.9, and the encoder's
equivalence proof about 3.

The fine line is drawn by layout/fine_line.py (datasheet, section 8). Its
own sign-off, signoff/fine_line.toml, ends SIGNOFF PASS: no DRC error, LVS
matched, fine_split met at every corner on the extracted line, and its
layout fault caught. The row is ordered so that sen and sln run only from
the latches into the slice array and sum leaves the array at both ends, and
sen and sln are strapped at every fourth slice. The drawn line is still
slower than the schematic. Its pass at code 0 is 0.10 to 0.24 ns longer,
its x pulse about 1.7 times as wide, and it is not monotonic across the
carry, because the wiring on sum, sen, sln, rstn and the width delay (3 to
31 fF, against 2 to 4 fF estimated) slows the latches, the restore and the
width delay, and the coarse line's replicas were sized for the schematic.
The loop, line and compare benches therefore simulate the schematic with
its estimated wire loads, and so do the specification's lock and relock
rows. The model bench measures the drawn line as well and runs the logic as
it resets on it. FIXED resets to 104 while the drawn line's pass at code
(0, 0) is 114 to 121 fine steps, so lock from reset takes 37 / 106 / 33
input cycles and relock 49 / 106 / 97 (reset_lock and reset_relock,
listed). Written from the drawn line's own pass, FIXED brings lock within
64 cycles at every corner, but relock still takes up to 97, because the
drawn line's x pulse, which the second pass carries, is 67 to 72 fine steps
wide against the 44 that the encoder takes it to be (datasheet, section 6).

![Fine line layout](doc/plots/fine_line_layout.png)

![Ten transistor cycles, loop bench, typical, 500 MHz, schematic](doc/plots/lock_typical_500.png)

![Ten transistor cycles, loop bench, slow, 500 MHz, schematic](doc/plots/lock_slow_500.png)

Both plots are generated by tools/plot_loop.py (matplotlib) from the run
folders of the sign-off run of f5d1396.

![Falling-edge jitter by block, 300 MHz, schematic](doc/plots/jitter_blocks.png)

The jitter plot is generated by tools/plot_jitter.py (matplotlib) from the
jitter bench's logs in the sign-off run of c14ed82. Each bar is the rms that
the block alone would give, so the bars add in quadrature to the total.

## 3 Set-up

The project needs these tools on the machine: `signoff` (the sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off),
ngspice 45 with its d_cosim library for Icarus (ivlng.so), Icarus Verilog 13,
Yosys with read_slang, Magic and Netgen (which signoff runs for LVS and
extraction), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(default /opt/orfs/flow, with its ihp-sg13g2 platform, for the logic's
flow), Python 3.11 with numpy, pytest, cocotb and gdstk, `$PYTHON_EXE`
with the klayout module (for the layout picture), and the IHP SG13G2 PDK
under `$PDK_ROOT`. `.ci/run` installs the Python and Debian
packages and checks for the rest.

```
make demo     # typical closed loop at 300 and 500 MHz, prints its figures
make check    # tests, then signoff run on every configuration in signoff/
```

Other targets: `make layout` (the fine line's GDS and its LVS netlist in
build/layout/), `make layout-png` (its picture), `make line` and `make loop`
(one bench at `CORNER` and `FIN`), `make flow` (the logic through the
OpenROAD flow, slack at the slow and fast corners),
`make behav` (the behavioural closed loop), `make tables` (gm/ID and gate
delay tables), `make test` (Python and logic tests). The longer runs are make
targets whose results are recorded in the datasheet, failures too:
`make settle-full` (the full transistor settling run at all six points),
`make line-full CORNER=...` (every fine code at every coarse code),
`make compare-down CORNER=...` (the compare bench's step the other way, 315
to 300 MHz), `make loop-integration` (a finished loop point's transistor
cycles again at another integration setting), and `make crossings` (every
block testbench at the crossings of the ranges; `JOBS=N` runs N at once).
`make compare CORNER=...` runs the compare bench of CI at one corner. A block testbench alone runs with
`signoff sim benches/blocks/blocks.toml BENCH --corner NAME`; code_latch_tb's deck is
generated, so `make build/blocks/code_latch_tb.sp` writes it first.
The mismatch bench's samples run with `signoff sim signoff/dcc.toml mismatch
--samples N`; `benches/mismatch.py --fin F` alone runs its deck without
mismatch. `signoff sim signoff/dcc.toml jitter --corner NAME` runs the jitter
estimate at one corner, and `signoff sim signoff/dcc.toml loop_standby --corner
slow` the standby case. `benches/loop.py --drawn` runs a loop case with the drawn fine line in
place of its schematic, from the extraction that `signoff extract
signoff/fine_line.toml fine_line` writes into build/extracted/.

## 4 Files

| Folder | Contents |
|---|---|
| analog/ | clock-path blocks, one subcircuit a file, and the parent dcc_core |
| rtl/ | the control logic, top dcc_logic |
| flow/ | OpenROAD flow settings, constraints and timing script of the logic |
| model/ | the edge-by-edge model of the loop (Python) |
| benches/ | loop, line, model and logic benches, block testbenches, behavioural models |
| marten/ | measurement and deck code used by the benches |
| tables/ | gm/ID and gate-delay tables (generated by tools/make_tables.py) |
| tests/ | short tests of the measurements, tables and logic |
| layout/ | the gdstk script that draws the fine line |
| doc/ | datasheet, design review, design failures |
| signoff/ | sign-off configuration, the specification's limits, pending list |
