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

The table below gives the figures of the revision-2 design from the
sign-off run of `.ci/run` on a clean clone (SIGNOFF OPEN, exit 0, 3454 s on
eight cores, 231.6 core-minutes by its own CPU line; a second run on a clean
clone of the commit with the crossings tool and the ramped block testbenches
gave the same figures in 3357 s and 209.9 core-minutes). Transistor figures are
from the schematic (junction areas and estimated wire loads), and each names
its bench. Rows that are not met and every part of the specification that
is not built yet are listed in signoff/pending with their reasons, and CI
prints that list. Only SIGNOFF PASS is signed off; this design ends SIGNOFF
OPEN.

| Row | Limit | Typical | Slow | Fast | Bench and source |
|---|---|---|---|---|---|
| lock_typical, lock_corners (locked, 300 / 500 MHz) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, behavioural settling runs and ten transistor cycles |
| missing output pulses (300 / 500 MHz) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | loop, transistor cycles |
| duty (300 / 500 MHz) | 48 to 52 % | 50.38 / 51.08 % | 50.25 / 51.55 % | 49.89 / 50.42 % | loop, transistor cycles, started four fine codes long |
| wander (300 / 500 MHz) | at most 25 ps | 5.09 / 2.39 ps | 6.17 / 7.96 ps | 7.08 / 3.82 ps | loop, transistor cycles (includes up to 13 ps of numerical spread, datasheet section 7) |
| insertion (300 / 500 MHz) | at most 1.0 ns | 0.646 / 0.646 ns | 0.917 / 0.911 ns | 0.470 / 0.469 ns | loop, transistor cycles |
| power (500 MHz) | at most 5 mW | 2.44 mW | | | loop, transistor cycles |
| pass_min, pass_max | 1.0 ns, 1.667 ns | 0.628, 3.451 ns | 0.905, 4.767 ns | 0.455, 2.655 ns | line, transistors |
| fine_split, monotonic | 8, 1 | 15.2, 1 | 19.0, 1 | 12.5, 1 | line, transistors |
| idle_pulses, flight_loads, flight_pulses | 0, 0, 0 | 0, 0, 0 | 0, 2, 2 | 0, 0, 0 | line, transistors |
| tdc_positions | 0 | 3 | 7 | 2 | line, transistors |
| carry_lock, carry_wander (400 MHz) | 1, 25 ps | 1, 2.68 ps | | | loop_carry |
| acquire_pulses, bias_startup (500 MHz) | 2, 10 ns | | 2, 5.09 ns | | loop_acquire, from reset, bias from 0 V |
| stuck_start, stuck_recovery (500 MHz) | 1, 12 cycles | 1, 0 cycles | | | loop_stuck |
| lock_time_d25, lock_time_d75 | at most 64 cycles | 37, 37 | 38, 38 | 33, 33 | model bench, model on the blocks measured at the corner |
| relock | at most 32 cycles | 33 | 30 | 33 | model bench, model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | logic bench, RTL in Icarus against the model |
| faults caught | 3 of 3 | | | | signoff's faults check: logic_hold (logic bench), pfd_ref_stack (model bench lock rows read 400 cycles), bias_boost_gate (bias_startup 12.6 ns) |
| CI time | 200 core-minutes | 231.6 and 209.9 core-minutes, 3454 and 3357 s on 8 cores | | | two runs of .ci/run on clean clones of this design, SIGNOFF OPEN both, same figures |

The loop locks on transistors at all six points. The loop's transistor runs
and its line measurement now integrate at trtol 3 instead of the 1 that
ngspice forces on decks with the logic's bridges, for half the CPU time; the
datasheet (section 7) compares four points at both settings. The ten
transistor cycles start four fine codes long: at the slow corner and
500 MHz fb - ref is 75 ps before the first move, and the logic takes the
code down one fine step at 13.5 and at 29.5 ns, holding one decision after
each move.

The CI time is over its limit and stays on the pending list with its
breakdown: the line bench takes 41 core-minutes a corner (the plan gave it
5), because a run's time follows the pulses through the core's 2,450 devices
rather than the simulated time.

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
`make compare CORNER=...` (model against the transistor loop after a 5 %
step), and `make crossings` (every block testbench at the crossings of the
ranges; `JOBS=N` runs N at once). A block testbench alone runs with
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
