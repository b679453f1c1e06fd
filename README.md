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

The table below gives the figures of the sign-off run of `.ci/run` on a
clean clone of 69b7840 (empty HOME, eight cores): SIGNOFF OPEN, exit 0,
4,147 s, 233.2 core-minutes by its own CPU line. Transistor figures are from the
schematic (junction areas and estimated wire loads), and each names its
bench. Rows that are not met and every part of the specification that is
not built yet are listed in signoff/pending with their reasons, and CI
prints that list. Only SIGNOFF PASS is signed off; this design ends SIGNOFF
OPEN.

| Row | Limit | Typical | Slow | Fast | Bench and source |
|---|---|---|---|---|---|
| lock_typical, lock_corners (locked, 300 / 500 MHz) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, behavioural settling runs and ten transistor cycles |
| missing_pulses, doubled_pulses (300 / 500 MHz) | 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 | loop, transistor cycles |
| duty (300 / 500 MHz) | 48 to 52 % | 50.18 / 50.56 % | 50.09 / 50.86 % | 50.12 / 50.38 % | loop, transistor cycles after the first move |
| wander (300 / 500 MHz) | at most 25 ps | 6.93 / 5.60 ps | 19.31 / 14.48 ps | 6.45 / 1.76 ps | loop, transistor cycles and dither codes on transistors |
| numerical_spread (300 / 500 MHz) | at most 2 ps | 0.49 / 0.41 ps | 0.70 / 0.54 ps | 0.16 / 0.34 ps | loop, transistor cycles at one code |
| insertion (300 / 500 MHz) | at most 1.0 ns | 0.641 / 0.640 ns | 0.909 / 0.906 ns | 0.465 / 0.465 ns | loop, transistor cycles |
| power (500 MHz) | at most 5 mW | 2.44 mW | | | loop, transistor cycles |
| pass_min, pass_max | 1.0 ns, 1.667 ns | 0.628, 3.445 ns | 0.905, 4.767 ns | 0.454, 2.653 ns | line, reduced deck, transistors |
| fine_split, monotonic | 8, 1 | 19.3, 1 | 19.0, 1 | 12.3, 1 | line, reduced deck, transistors |
| line_agreement, model_line_agreement | 0.5 ps | 0.046, 0.029 ps | 0.093, 0.233 ps | 0.155, 0.021 ps | line and model, reduced deck against the whole core in one deck |
| idle_pulses, flight_loads, flight_pulses | 0, 0, 0 | 0, 0, 0 | 0, 2, 2 | 0, 0, 0 | line, whole core for the loads in flight |
| tdc_positions | 0 | 4 | 7 | 2 | line, whole core |
| carry_lock, carry_wander (400 MHz) | 1, 25 ps | 1, 8.15 ps | | | loop_carry |
| acquire_pulses, bias_startup (500 MHz) | 2, 10 ns | | 2, 4.98 ns | | loop_acquire, from reset, bias from 0 V |
| stuck_start, stuck_recovery (500 MHz) | 1, 12 cycles | 1, 0 cycles | | | loop_stuck |
| lock_time_d25, lock_time_d75 | at most 64 cycles | 33, 33 | 38, 38 | 33, 33 | model bench, model on the blocks measured at the corner |
| relock | at most 32 cycles | 25 | 30 | 29 | model bench, model, from the request at its worst phase |
| model_cycles, model_code | 20 %, 20 % | 0, 0 % | 0, 10.5 % | 12.5, 5.1 % | compare, model against the whole transistor loop after a 300 to 315 MHz step |
| compare_first_move | 1 | 1 | 1 | 1 | compare, whole transistor loop |
| logic_bench, logic_reset | 0, 0 | 0, 0 (516 cases) | | | logic bench, RTL in Icarus against the model |
| faults caught | 3 of 3 | 3 of 3 | | | signoff's faults check: pfd_ref_stack reads 400 cycles for lock_time_d25 and relock at every corner, bias_boost_gate 12.5 ns for bias_startup (slow), logic_hold 542 failures in the logic bench |
| CI time | 200 core-minutes | 233.2 core-minutes by the run's CPU line (4,147 s on eight cores) | | | by bench in the datasheet, section 7 |

The loop locks on transistors at all six points. Its ten transistor cycles
start in LOCKED two fine codes long of the lock code that its settling runs
found, and at every point the first move goes towards lock and LOCKED stays
high. Its line runs and transistor cycles integrate at trtol 1, where the high
time at one code varies by under 1 ps from cycle to cycle. The wander at the
slow corner is the late code load after each tracking move (datasheet,
section 3).

The CI time is over its limit and stays on the pending list with its
breakdown by bench (datasheet, section 7). The compare bench measures only
the blocks its case needs and ends its transistor run once the logic has
relocked, which halved its cost with the same figures, but a two-core
machine would still need close to the 120 minutes that CI allows. The
core's device count (2,291 against 1,700) sets most of what remains.

![Ten transistor cycles, loop bench, typical, 500 MHz, schematic](doc/plots/lock_typical_500.png)

![Ten transistor cycles, loop bench, slow, 500 MHz, schematic](doc/plots/lock_slow_500.png)

Both plots are generated by tools/plot_loop.py (matplotlib) from the run
folders of that sign-off run. The other figures of the corners and of the
blocks are in the datasheet, doc/datasheet.rst, each with the bench and
corner that made it.

## 3 Set-up

The project needs these tools on the machine: `signoff` (the sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off),
ngspice 45 with its d_cosim library for Icarus (ivlng.so), Icarus Verilog 13,
Yosys with read_slang, Python 3.11 with numpy, pytest and cocotb, and the IHP
SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python and Debian
packages and checks for the rest.

```
make demo     # typical closed loop at 300 and 500 MHz, prints its figures
make check    # tests, then signoff run on every configuration in signoff/
```

Other targets: `make line` and `make loop` (one bench at `CORNER` and `FIN`),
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
`signoff sim benches/blocks/blocks.toml BENCH --corner NAME`.

## 4 Files

| Folder | Contents |
|---|---|
| analog/ | clock-path blocks, one subcircuit a file, and the parent dcc_core |
| rtl/ | the control logic, top dcc_logic |
| model/ | the edge-by-edge model of the loop (Python) |
| benches/ | loop, line, model and logic benches, block testbenches, behavioural models |
| marten/ | measurement and deck code used by the benches |
| tables/ | gm/ID and gate-delay tables (generated by tools/make_tables.py) |
| tests/ | short tests of the measurements, tables and logic |
| doc/ | datasheet, design review, design failures |
| signoff/ | sign-off configuration, the specification's limits, pending list |
