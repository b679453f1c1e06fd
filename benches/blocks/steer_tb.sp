steer signoff testbench: first, clear, second pass due, acquisition, run, rst_n and a lost second pass
* ---------------------------------------------------------------------------
* steer_tb.sp  Steering cases with the real next stages
* ---------------------------------------------------------------------------

.option method=trap

.param shift  = 0
* x width of the fine line, 1.4 coarse steps at the corner, which the
* supply of the sign-off corner identifies (flat top plus 40 ps edges)
.param xwidth = {vdd < 1.17 ? 300p : (vdd > 1.23 ? 155p : 210p)}

* ---------------------------------------------------------------------------
* Testbench gates
* ---------------------------------------------------------------------------

.subckt tb_inv a y vdd vss wp=0.84u wn=0.42u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends tb_inv

* output stage of the fine line, NOR2 with its second input at rest
.subckt tb_xdriver a y vdd vss
xp1 y1 vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp2 y a y1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn1 y a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xn2 y vss vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends tb_xdriver

* logic output through a source impedance and two inverters
.subckt tb_logic src y vdd vss
r1 src s 100
x1 s b vdd vss tb_inv
x2 b y vdd vss tb_inv
.ends tb_logic

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------

* supply from 0 V, so the operating point is the trivial one: at full supply
* it failed at ss, 1.14 V and -40 C (make crossings)
VDD   vdd     0 PWL(0 0 0.5n {vdd})
VRST  rst_src 0 PWL(0 0 1.5n 0 1.55n {vdd} 59.6n {vdd} 59.65n 0 60.6n 0 60.65n {vdd})
XRST  rst_src rst_n vdd 0 tb_logic
VRUN  run_src 0 PWL(0 {vdd} 22.5n {vdd} 22.55n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0
+                   55n 0 55.05n {vdd})
XRUN  run_src run vdd 0 tb_logic
VACQ  acq_src 0 PWL(0 0 29.5n 0 29.55n {vdd} 37.5n {vdd} 37.55n 0)
XACQ  acq_src acquire vdd 0 tb_logic
VDIV  div_src 0 PULSE(0 {vdd} 2.5n 40p 40p 3.96n 8n)
XDIV  div_src clk_div4 vdd 0 tb_logic

* ---------------------------------------------------------------------------
* Pulse drivers
* ---------------------------------------------------------------------------

* Input pulses every 2 ns from 1 ns, from pulse_gen itself
VCLK  clk_src 0 PULSE(0 {vdd} 1n 40p 40p 0.96n 2n)
RCLK  clk_src clk_in 100
XPG   clk_in  p_in vdd 0 pulse_gen

* Pulses at x as the line would return them, and at a 250 ps earlier.
* 3 to 21 ns: passes of 0.95, 1.0, 1.075 and 1.15 ns, so 2L - T runs from
*   -0.1 to +0.3 ns and P2 arrives up to 0.3 ns after the next P0 has entered.
*   The loop reaches +0.6 ns only near 300 to 360 MHz, where the pass state has
*   T - L = 1.1 ns to settle. At 500 MHz that case leaves 0.36 ns less the pulse,
*   which the slow corner misses, so pfd_tb runs it at 360 MHz.
* 23 ns: run is low. The pulse admitted at 23 ns still recirculates once,
*   later input pulses are not admitted, and a stray pulse at x at 28.5 ns goes to fb.
* 33 ns: the pulse admitted by the acquisition, L = 2.2 ns.
* 43 to 47 ns: running again, x sticks high at 47.95 ns until 54.5 ns, run drops
*   from 50 to 55 ns and closes the line two input pulses later.
* 55 to 57 ns: x sticks high at 57.95 ns, rst_n low from 59.6 to 60.6 ns.
* 61 to 67 ns: recovery.
* 69 to 79 ns: passes of 0.95 ns with the second pass of cycle 71 lost. steer
*   then sends the first pass of cycle 73 to fb, so that pulse has no second
*   pass either.
* Every pulse moves with shift, which lines x up with p_in at the pins.
VX    x_src 0 PWL(
+ 0 0
+ {3.95000e-09+shift} 0 {3.99000e-09+shift} {vdd} {3.99000e-09+xwidth+shift} {vdd} {3.99000e-09+4e-11+xwidth+shift} 0
+ {4.90000e-09+shift} 0 {4.94000e-09+shift} {vdd} {4.94000e-09+xwidth+shift} {vdd} {4.94000e-09+4e-11+xwidth+shift} 0
+ {5.95000e-09+shift} 0 {5.99000e-09+shift} {vdd} {5.99000e-09+xwidth+shift} {vdd} {5.99000e-09+4e-11+xwidth+shift} 0
+ {6.90000e-09+shift} 0 {6.94000e-09+shift} {vdd} {6.94000e-09+xwidth+shift} {vdd} {6.94000e-09+4e-11+xwidth+shift} 0
+ {7.95000e-09+shift} 0 {7.99000e-09+shift} {vdd} {7.99000e-09+xwidth+shift} {vdd} {7.99000e-09+4e-11+xwidth+shift} 0
+ {8.90000e-09+shift} 0 {8.94000e-09+shift} {vdd} {8.94000e-09+xwidth+shift} {vdd} {8.94000e-09+4e-11+xwidth+shift} 0
+ {1.00000e-08+shift} 0 {1.00400e-08+shift} {vdd} {1.00400e-08+xwidth+shift} {vdd} {1.00400e-08+4e-11+xwidth+shift} 0
+ {1.10000e-08+shift} 0 {1.10400e-08+shift} {vdd} {1.10400e-08+xwidth+shift} {vdd} {1.10400e-08+4e-11+xwidth+shift} 0
+ {1.20000e-08+shift} 0 {1.20400e-08+shift} {vdd} {1.20400e-08+xwidth+shift} {vdd} {1.20400e-08+4e-11+xwidth+shift} 0
+ {1.30000e-08+shift} 0 {1.30400e-08+shift} {vdd} {1.30400e-08+xwidth+shift} {vdd} {1.30400e-08+4e-11+xwidth+shift} 0
+ {1.40750e-08+shift} 0 {1.41150e-08+shift} {vdd} {1.41150e-08+xwidth+shift} {vdd} {1.41150e-08+4e-11+xwidth+shift} 0
+ {1.51500e-08+shift} 0 {1.51900e-08+shift} {vdd} {1.51900e-08+xwidth+shift} {vdd} {1.51900e-08+4e-11+xwidth+shift} 0
+ {1.60750e-08+shift} 0 {1.61150e-08+shift} {vdd} {1.61150e-08+xwidth+shift} {vdd} {1.61150e-08+4e-11+xwidth+shift} 0
+ {1.71500e-08+shift} 0 {1.71900e-08+shift} {vdd} {1.71900e-08+xwidth+shift} {vdd} {1.71900e-08+4e-11+xwidth+shift} 0
+ {1.81500e-08+shift} 0 {1.81900e-08+shift} {vdd} {1.81900e-08+xwidth+shift} {vdd} {1.81900e-08+4e-11+xwidth+shift} 0
+ {1.93000e-08+shift} 0 {1.93400e-08+shift} {vdd} {1.93400e-08+xwidth+shift} {vdd} {1.93400e-08+4e-11+xwidth+shift} 0
+ {2.01500e-08+shift} 0 {2.01900e-08+shift} {vdd} {2.01900e-08+xwidth+shift} {vdd} {2.01900e-08+4e-11+xwidth+shift} 0
+ {2.13000e-08+shift} 0 {2.13400e-08+shift} {vdd} {2.13400e-08+xwidth+shift} {vdd} {2.13400e-08+4e-11+xwidth+shift} 0
+ {2.21500e-08+shift} 0 {2.21900e-08+shift} {vdd} {2.21900e-08+xwidth+shift} {vdd} {2.21900e-08+4e-11+xwidth+shift} 0
+ {2.33000e-08+shift} 0 {2.33400e-08+shift} {vdd} {2.33400e-08+xwidth+shift} {vdd} {2.33400e-08+4e-11+xwidth+shift} 0
+ {2.43000e-08+shift} 0 {2.43400e-08+shift} {vdd} {2.43400e-08+xwidth+shift} {vdd} {2.43400e-08+4e-11+xwidth+shift} 0
+ {2.85000e-08+shift} 0 {2.85400e-08+shift} {vdd} {2.85400e-08+xwidth+shift} {vdd} {2.85400e-08+4e-11+xwidth+shift} 0
+ {3.52000e-08+shift} 0 {3.52400e-08+shift} {vdd} {3.52400e-08+xwidth+shift} {vdd} {3.52400e-08+4e-11+xwidth+shift} 0
+ {3.74000e-08+shift} 0 {3.74400e-08+shift} {vdd} {3.74400e-08+xwidth+shift} {vdd} {3.74400e-08+4e-11+xwidth+shift} 0
+ {4.39500e-08+shift} 0 {4.39900e-08+shift} {vdd} {4.39900e-08+xwidth+shift} {vdd} {4.39900e-08+4e-11+xwidth+shift} 0
+ {4.49000e-08+shift} 0 {4.49400e-08+shift} {vdd} {4.49400e-08+xwidth+shift} {vdd} {4.49400e-08+4e-11+xwidth+shift} 0
+ {4.59500e-08+shift} 0 {4.59900e-08+shift} {vdd} {4.59900e-08+xwidth+shift} {vdd} {4.59900e-08+4e-11+xwidth+shift} 0
+ {4.69000e-08+shift} 0 {4.69400e-08+shift} {vdd} {4.69400e-08+xwidth+shift} {vdd} {4.69400e-08+4e-11+xwidth+shift} 0
+ {4.79500e-08+shift} 0 {4.79900e-08+shift} {vdd} {5.45000e-08+shift} {vdd} {5.45400e-08+shift} 0
+ {5.59500e-08+shift} 0 {5.59900e-08+shift} {vdd} {5.59900e-08+xwidth+shift} {vdd} {5.59900e-08+4e-11+xwidth+shift} 0
+ {5.69000e-08+shift} 0 {5.69400e-08+shift} {vdd} {5.69400e-08+xwidth+shift} {vdd} {5.69400e-08+4e-11+xwidth+shift} 0
+ {5.79500e-08+shift} 0 {5.79900e-08+shift} {vdd} {6.03000e-08+shift} {vdd} {6.03400e-08+shift} 0
+ {6.19500e-08+shift} 0 {6.19900e-08+shift} {vdd} {6.19900e-08+xwidth+shift} {vdd} {6.19900e-08+4e-11+xwidth+shift} 0
+ {6.29000e-08+shift} 0 {6.29400e-08+shift} {vdd} {6.29400e-08+xwidth+shift} {vdd} {6.29400e-08+4e-11+xwidth+shift} 0
+ {6.39500e-08+shift} 0 {6.39900e-08+shift} {vdd} {6.39900e-08+xwidth+shift} {vdd} {6.39900e-08+4e-11+xwidth+shift} 0
+ {6.49000e-08+shift} 0 {6.49400e-08+shift} {vdd} {6.49400e-08+xwidth+shift} {vdd} {6.49400e-08+4e-11+xwidth+shift} 0
+ {6.59500e-08+shift} 0 {6.59900e-08+shift} {vdd} {6.59900e-08+xwidth+shift} {vdd} {6.59900e-08+4e-11+xwidth+shift} 0
+ {6.69000e-08+shift} 0 {6.69400e-08+shift} {vdd} {6.69400e-08+xwidth+shift} {vdd} {6.69400e-08+4e-11+xwidth+shift} 0
+ {6.79500e-08+shift} 0 {6.79900e-08+shift} {vdd} {6.79900e-08+xwidth+shift} {vdd} {6.79900e-08+4e-11+xwidth+shift} 0
+ {6.89000e-08+shift} 0 {6.89400e-08+shift} {vdd} {6.89400e-08+xwidth+shift} {vdd} {6.89400e-08+4e-11+xwidth+shift} 0
+ {6.99500e-08+shift} 0 {6.99900e-08+shift} {vdd} {6.99900e-08+xwidth+shift} {vdd} {6.99900e-08+4e-11+xwidth+shift} 0
+ {7.09000e-08+shift} 0 {7.09400e-08+shift} {vdd} {7.09400e-08+xwidth+shift} {vdd} {7.09400e-08+4e-11+xwidth+shift} 0
+ {7.19500e-08+shift} 0 {7.19900e-08+shift} {vdd} {7.19900e-08+xwidth+shift} {vdd} {7.19900e-08+4e-11+xwidth+shift} 0
+ {7.39500e-08+shift} 0 {7.39900e-08+shift} {vdd} {7.39900e-08+xwidth+shift} {vdd} {7.39900e-08+4e-11+xwidth+shift} 0
+ {7.59500e-08+shift} 0 {7.59900e-08+shift} {vdd} {7.59900e-08+xwidth+shift} {vdd} {7.59900e-08+4e-11+xwidth+shift} 0
+ {7.69000e-08+shift} 0 {7.69400e-08+shift} {vdd} {7.69400e-08+xwidth+shift} {vdd} {7.69400e-08+4e-11+xwidth+shift} 0
+ {7.79500e-08+shift} 0 {7.79900e-08+shift} {vdd} {7.79900e-08+xwidth+shift} {vdd} {7.79900e-08+4e-11+xwidth+shift} 0
+ {7.89000e-08+shift} 0 {7.89400e-08+shift} {vdd} {7.89400e-08+xwidth+shift} {vdd} {7.89400e-08+4e-11+xwidth+shift} 0
+ {7.99500e-08+shift} 0 {7.99900e-08+shift} {vdd} {7.99900e-08+xwidth+shift} {vdd} {7.99900e-08+4e-11+xwidth+shift} 0
+ {8.09000e-08+shift} 0 {8.09400e-08+shift} {vdd} {8.09400e-08+xwidth+shift} {vdd} {8.09400e-08+4e-11+xwidth+shift} 0 )
VA    a_src 0 PWL(
+ 0 0
+ {3.70000e-09+shift} 0 {3.74000e-09+shift} {vdd} {3.74000e-09+xwidth+shift} {vdd} {3.74000e-09+4e-11+xwidth+shift} 0
+ {4.65000e-09+shift} 0 {4.69000e-09+shift} {vdd} {4.69000e-09+xwidth+shift} {vdd} {4.69000e-09+4e-11+xwidth+shift} 0
+ {5.70000e-09+shift} 0 {5.74000e-09+shift} {vdd} {5.74000e-09+xwidth+shift} {vdd} {5.74000e-09+4e-11+xwidth+shift} 0
+ {6.65000e-09+shift} 0 {6.69000e-09+shift} {vdd} {6.69000e-09+xwidth+shift} {vdd} {6.69000e-09+4e-11+xwidth+shift} 0
+ {7.70000e-09+shift} 0 {7.74000e-09+shift} {vdd} {7.74000e-09+xwidth+shift} {vdd} {7.74000e-09+4e-11+xwidth+shift} 0
+ {8.65000e-09+shift} 0 {8.69000e-09+shift} {vdd} {8.69000e-09+xwidth+shift} {vdd} {8.69000e-09+4e-11+xwidth+shift} 0
+ {9.75000e-09+shift} 0 {9.79000e-09+shift} {vdd} {9.79000e-09+xwidth+shift} {vdd} {9.79000e-09+4e-11+xwidth+shift} 0
+ {1.07500e-08+shift} 0 {1.07900e-08+shift} {vdd} {1.07900e-08+xwidth+shift} {vdd} {1.07900e-08+4e-11+xwidth+shift} 0
+ {1.17500e-08+shift} 0 {1.17900e-08+shift} {vdd} {1.17900e-08+xwidth+shift} {vdd} {1.17900e-08+4e-11+xwidth+shift} 0
+ {1.27500e-08+shift} 0 {1.27900e-08+shift} {vdd} {1.27900e-08+xwidth+shift} {vdd} {1.27900e-08+4e-11+xwidth+shift} 0
+ {1.38250e-08+shift} 0 {1.38650e-08+shift} {vdd} {1.38650e-08+xwidth+shift} {vdd} {1.38650e-08+4e-11+xwidth+shift} 0
+ {1.49000e-08+shift} 0 {1.49400e-08+shift} {vdd} {1.49400e-08+xwidth+shift} {vdd} {1.49400e-08+4e-11+xwidth+shift} 0
+ {1.58250e-08+shift} 0 {1.58650e-08+shift} {vdd} {1.58650e-08+xwidth+shift} {vdd} {1.58650e-08+4e-11+xwidth+shift} 0
+ {1.69000e-08+shift} 0 {1.69400e-08+shift} {vdd} {1.69400e-08+xwidth+shift} {vdd} {1.69400e-08+4e-11+xwidth+shift} 0
+ {1.79000e-08+shift} 0 {1.79400e-08+shift} {vdd} {1.79400e-08+xwidth+shift} {vdd} {1.79400e-08+4e-11+xwidth+shift} 0
+ {1.90500e-08+shift} 0 {1.90900e-08+shift} {vdd} {1.90900e-08+xwidth+shift} {vdd} {1.90900e-08+4e-11+xwidth+shift} 0
+ {1.99000e-08+shift} 0 {1.99400e-08+shift} {vdd} {1.99400e-08+xwidth+shift} {vdd} {1.99400e-08+4e-11+xwidth+shift} 0
+ {2.10500e-08+shift} 0 {2.10900e-08+shift} {vdd} {2.10900e-08+xwidth+shift} {vdd} {2.10900e-08+4e-11+xwidth+shift} 0
+ {2.19000e-08+shift} 0 {2.19400e-08+shift} {vdd} {2.19400e-08+xwidth+shift} {vdd} {2.19400e-08+4e-11+xwidth+shift} 0
+ {2.30500e-08+shift} 0 {2.30900e-08+shift} {vdd} {2.30900e-08+xwidth+shift} {vdd} {2.30900e-08+4e-11+xwidth+shift} 0
+ {2.40500e-08+shift} 0 {2.40900e-08+shift} {vdd} {2.40900e-08+xwidth+shift} {vdd} {2.40900e-08+4e-11+xwidth+shift} 0
+ {2.82500e-08+shift} 0 {2.82900e-08+shift} {vdd} {2.82900e-08+xwidth+shift} {vdd} {2.82900e-08+4e-11+xwidth+shift} 0
+ {3.49500e-08+shift} 0 {3.49900e-08+shift} {vdd} {3.49900e-08+xwidth+shift} {vdd} {3.49900e-08+4e-11+xwidth+shift} 0
+ {3.71500e-08+shift} 0 {3.71900e-08+shift} {vdd} {3.71900e-08+xwidth+shift} {vdd} {3.71900e-08+4e-11+xwidth+shift} 0
+ {4.37000e-08+shift} 0 {4.37400e-08+shift} {vdd} {4.37400e-08+xwidth+shift} {vdd} {4.37400e-08+4e-11+xwidth+shift} 0
+ {4.46500e-08+shift} 0 {4.46900e-08+shift} {vdd} {4.46900e-08+xwidth+shift} {vdd} {4.46900e-08+4e-11+xwidth+shift} 0
+ {4.57000e-08+shift} 0 {4.57400e-08+shift} {vdd} {4.57400e-08+xwidth+shift} {vdd} {4.57400e-08+4e-11+xwidth+shift} 0
+ {4.66500e-08+shift} 0 {4.66900e-08+shift} {vdd} {4.66900e-08+xwidth+shift} {vdd} {4.66900e-08+4e-11+xwidth+shift} 0
+ {4.77000e-08+shift} 0 {4.77400e-08+shift} {vdd} {5.22500e-08+shift} {vdd} {5.22900e-08+shift} 0
+ {5.57000e-08+shift} 0 {5.57400e-08+shift} {vdd} {5.57400e-08+xwidth+shift} {vdd} {5.57400e-08+4e-11+xwidth+shift} 0
+ {5.66500e-08+shift} 0 {5.66900e-08+shift} {vdd} {5.66900e-08+xwidth+shift} {vdd} {5.66900e-08+4e-11+xwidth+shift} 0
+ {5.77000e-08+shift} 0 {5.77400e-08+shift} {vdd} {6.00500e-08+shift} {vdd} {6.00900e-08+shift} 0
+ {6.17000e-08+shift} 0 {6.17400e-08+shift} {vdd} {6.17400e-08+xwidth+shift} {vdd} {6.17400e-08+4e-11+xwidth+shift} 0
+ {6.26500e-08+shift} 0 {6.26900e-08+shift} {vdd} {6.26900e-08+xwidth+shift} {vdd} {6.26900e-08+4e-11+xwidth+shift} 0
+ {6.37000e-08+shift} 0 {6.37400e-08+shift} {vdd} {6.37400e-08+xwidth+shift} {vdd} {6.37400e-08+4e-11+xwidth+shift} 0
+ {6.46500e-08+shift} 0 {6.46900e-08+shift} {vdd} {6.46900e-08+xwidth+shift} {vdd} {6.46900e-08+4e-11+xwidth+shift} 0
+ {6.57000e-08+shift} 0 {6.57400e-08+shift} {vdd} {6.57400e-08+xwidth+shift} {vdd} {6.57400e-08+4e-11+xwidth+shift} 0
+ {6.66500e-08+shift} 0 {6.66900e-08+shift} {vdd} {6.66900e-08+xwidth+shift} {vdd} {6.66900e-08+4e-11+xwidth+shift} 0
+ {6.77000e-08+shift} 0 {6.77400e-08+shift} {vdd} {6.77400e-08+xwidth+shift} {vdd} {6.77400e-08+4e-11+xwidth+shift} 0
+ {6.86500e-08+shift} 0 {6.86900e-08+shift} {vdd} {6.86900e-08+xwidth+shift} {vdd} {6.86900e-08+4e-11+xwidth+shift} 0
+ {6.97000e-08+shift} 0 {6.97400e-08+shift} {vdd} {6.97400e-08+xwidth+shift} {vdd} {6.97400e-08+4e-11+xwidth+shift} 0
+ {7.06500e-08+shift} 0 {7.06900e-08+shift} {vdd} {7.06900e-08+xwidth+shift} {vdd} {7.06900e-08+4e-11+xwidth+shift} 0
+ {7.17000e-08+shift} 0 {7.17400e-08+shift} {vdd} {7.17400e-08+xwidth+shift} {vdd} {7.17400e-08+4e-11+xwidth+shift} 0
+ {7.37000e-08+shift} 0 {7.37400e-08+shift} {vdd} {7.37400e-08+xwidth+shift} {vdd} {7.37400e-08+4e-11+xwidth+shift} 0
+ {7.57000e-08+shift} 0 {7.57400e-08+shift} {vdd} {7.57400e-08+xwidth+shift} {vdd} {7.57400e-08+4e-11+xwidth+shift} 0
+ {7.66500e-08+shift} 0 {7.66900e-08+shift} {vdd} {7.66900e-08+xwidth+shift} {vdd} {7.66900e-08+4e-11+xwidth+shift} 0
+ {7.77000e-08+shift} 0 {7.77400e-08+shift} {vdd} {7.77400e-08+xwidth+shift} {vdd} {7.77400e-08+4e-11+xwidth+shift} 0
+ {7.86500e-08+shift} 0 {7.86900e-08+shift} {vdd} {7.86900e-08+xwidth+shift} {vdd} {7.86900e-08+4e-11+xwidth+shift} 0
+ {7.97000e-08+shift} 0 {7.97400e-08+shift} {vdd} {7.97400e-08+xwidth+shift} {vdd} {7.97400e-08+4e-11+xwidth+shift} 0
+ {8.06500e-08+shift} 0 {8.06900e-08+shift} {vdd} {8.06900e-08+xwidth+shift} {vdd} {8.06900e-08+4e-11+xwidth+shift} 0 )
RX    x_src x_s 100
XX1   x_s   x_b vdd 0 tb_inv wp=0.6u wn=0.3u
XX2   x_b   x   vdd 0 tb_xdriver
RA    a_src a_s 100
XA1   a_s   a_b vdd 0 tb_inv
XA2   a_b   a   vdd 0 tb_inv

* ---------------------------------------------------------------------------
* Steering and its next stages
* ---------------------------------------------------------------------------

XSTEER p_in x a acquire run rst_n m ref fb pass first clear tdc_clk done vdd 0 steer
XPFD   ref fb rst_n q clear clk_div4 late seen up dn vdd 0 pfd

* m: lattice unit 0, toggle flop and its TDC flop
XLAT   m 0 vdd lat_fo lat_ro lat_tf lat_tr vdd 0 lattice_unit
CLATF  lat_fo 0 4f
XTOG   m pass rst_n q vdd 0 toggle_flop
XOUT   q clk_out vdd 0 out_buffer
CWOUT  clk_out 0 20f
ROUT   clk_out clk_far 100
CLOUT  clk_far 0 300f
XTDCM  m    tdc_clk tdc_m vdd 0 dflop
XTDCX  x    tdc_clk tdc_x vdd 0 dflop
XTDCP  pass tdc_clk tdc_p vdd 0 dflop
* tdc_clk: the clock buffer of the coarse line
XTCK   tdc_clk tdc_ckb vdd 0 tb_inv wp=5u wn=2.5u
CTCK   tdc_ckb 0 20f
* first: strobe gate of code_latch
XFST   first first_b vdd 0 tb_inv wp=2.52u wn=1.26u
* logic inputs
XLATE  late late_b vdd 0 tb_inv
XSEEN  seen seen_b vdd 0 tb_inv
XDONE  done done_b vdd 0 tb_inv
CLATE  late 0 5f
CSEEN  seen 0 5f
CDONE  done 0 5f
CUP    up 0 2f
CDN    dn 0 2f

.control
set noaskquit

* ---- calibration ------------------------------------------------------------
* P1 of cycle 0 must reach x exactly 0.95 ns after P0 reaches p_in
tran 10p 4.6n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran cal_pin when v(p_in)=half rise=1 from=2.9n to=3.8n
meas tran cal_x   when v(x)=half rise=1 from=3.8n to=4.6n
let centre = 0.95e-9 - (cal_x - cal_pin)
alterparam shift = $&centre
reset

tran 10p 82n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* ---- rising edges -----------------------------------------------------------
* One vector a signal, 1 at each sample where it has just crossed half the
* supply upwards, so that a window count is a sum.
let points = length(time)
let later = time[1,points - 1]
let above = v(m) gt half
let m_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(fb) gt half
let fb_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(first) gt half
let first_up = above[1,points - 1] * (1 - above[0,points - 2])
let first_down = (1 - above[1,points - 1]) * above[0,points - 2]
let above = v(clear) gt half
let clear_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(tdc_clk) gt half
let tdc_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(done) gt half
let done_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(q) gt half
let q_up = above[1,points - 1] * (1 - above[0,points - 2])

* ---- running, 2L - T from -0.1 to +0.3 ns ----------------------------------
let window = (later ge 2.9e-9) * (later lt 22.9e-9)
let run_m = floor(mean(m_up * window) * length(window) + 0.5)
let run_first_up = floor(mean(first_up * window) * length(window) + 0.5)
let run_first_down = floor(mean(first_down * window) * length(window) + 0.5)
let run_clear = floor(mean(clear_up * window) * length(window) + 0.5)
let run_q = floor(mean(q_up * window) * length(window) + 0.5)
let window = (later ge 2.9e-9) * (later lt 24.2e-9)
let run_fb = floor(mean(fb_up * window) * length(window) + 0.5)
* Second passes due after the next P0 has entered: cycles 3 to 9, P2 from 0 to
* 0.3 ns late. Each must reach fb; one sent back into the line would add a
* pulse at m (running_m_pulses).
let window = (later ge 10.9e-9) * (later lt 11.9e-9) + (later ge 12.9e-9) * (later lt 13.9e-9)
let window = window + (later ge 14.9e-9) * (later lt 15.9e-9) + (later ge 16.9e-9) * (later lt 17.9e-9)
let window = window + (later ge 18.9e-9) * (later lt 19.9e-9) + (later ge 20.9e-9) * (later lt 21.9e-9)
let window = window + (later ge 22.9e-9) * (later lt 23.9e-9)
let due_fb = floor(mean(fb_up * window) * length(window) + 0.5)

* first and clear around cycle 1 (P0 at 5 ns, P1 at 5.95 ns)
meas tran m_p0    when v(m)=half rise=1 from=4.9n to=5.8n
meas tran m_p1    when v(m)=half rise=1 from=5.9n to=6.9n
meas tran f_rise  when v(first)=half rise=1 from=4.9n to=5.8n
meas tran f_fall  when v(first)=half fall=1 from=5.9n to=7n
meas tran c_rise  when v(clear)=half rise=1 from=5.9n to=7n
meas tran c_fall  when v(clear)=half fall=1 from=5.9n to=7.3n
let first_rise_ps = (f_rise - m_p0) * 1e12
let first_fall_ps = (f_fall - m_p1) * 1e12
let clear_ps = (c_rise - m_p1) * 1e12
let clear_width_ps = (c_fall - c_rise) * 1e12

* output high time with P2 0.3 ns late (cycle 8, L = 1.15 ns from 19 ns)
meas tran q_rise when v(q)=half rise=1 from=18.9n to=19.9n
meas tran q_fall when v(q)=half fall=1 from=20.1n to=21.4n
meas tran m_8a   when v(m)=half rise=1 from=18.9n to=19.9n
meas tran m_8b   when v(m)=half rise=1 from=20.1n to=21.4n
let q_high_ps = (q_fall - q_rise) * 1e12
let pass_ps = (m_8b - m_8a) * 1e12
* the same at 2L = T (cycle 4, L = 1.0 ns from 11 ns)
meas tran q_rise4 when v(q)=half rise=1 from=10.9n to=11.9n
meas tran q_fall4 when v(q)=half fall=1 from=11.95n to=12.9n
meas tran m_4a    when v(m)=half rise=1 from=10.9n to=11.9n
meas tran m_4b    when v(m)=half rise=1 from=11.95n to=12.9n
let q_high4_ps = (q_fall4 - q_rise4) * 1e12
let pass4_ps = (m_4b - m_4a) * 1e12

* seen: set by fb while clk_div4 is low (6.5 to 10.5 ns), held clear while it
* is high (10.5 to 14.5 ns) although fb pulses then too
meas tran seen_low  find v(seen) at=10.4n
meas tran seen_high find v(seen) at=14.4n
let seen_set = seen_low gt half
let seen_held_clear = 1 - (seen_high gt half)

* ---- run low ----------------------------------------------------------------
let window = (later ge 24.3e-9) * (later lt 25.0e-9)
let last_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 25.0e-9) * (later lt 32.9e-9)
let idle_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 24.2e-9) * (later lt 29.5e-9)
let idle_fb = floor(mean(fb_up * window) * length(window) + 0.5)

* ---- acquisition ------------------------------------------------------------
let window = (later ge 32.9e-9) * (later lt 40e-9)
let acq_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 29e-9) * (later lt 42e-9)
let acq_tdc = floor(mean(tdc_up * window) * length(window) + 0.5)
let acq_done = floor(mean(done_up * window) * length(window) + 0.5)
meas tran acq_p0  when v(m)=half rise=1 from=32.9n to=33.9n
meas tran acq_clk when v(tdc_clk)=half rise=1 from=29n to=42n
meas tran acq_fb  when v(fb)=half rise=1 from=37.3n to=38.3n
meas tran acq_end when v(done)=half rise=1 from=29n to=42n
meas tran done_early find v(done) at=37.3n
let tdc_after_admit_ns = (acq_clk - acq_p0) * 1e9
let done_after_fb_ps = (acq_end - acq_fb) * 1e12
let done_before_fb = done_early gt half

* ---- run and rst_n close the loop ------------------------------------------
meas tran stuck_run find v(m) at=50n
meas tran m_run_fall when v(m)=half fall=1 from=50n to=54.6n
meas tran run_fall when v(run)=half fall=1 from=49.9n to=51n
let stuck_by_run = stuck_run gt half
let run_release_ns = (m_run_fall - run_fall) * 1e9
meas tran stuck_rst find v(m) at=59.5n
meas tran m_rst_fall when v(m)=half fall=1 from=59.5n to=61n
meas tran rst_fall when v(rst_n)=half fall=1 from=59.5n to=60n
let stuck_by_rst = stuck_rst gt half
let rst_release_ps = (m_rst_fall - rst_fall) * 1e12
meas tran pass_rst  find v(pass) at=60.5n
meas tran first_rst find v(first) at=60.5n
let pass_in_reset = pass_rst gt half
let first_in_reset = first_rst gt half
let window = (later ge 60.9e-9) * (later lt 68.9e-9)
let after_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 62.5e-9) * (later lt 68.5e-9)
let after_fb = floor(mean(fb_up * window) * length(window) + 0.5)

* ---- lost second pass -------------------------------------------------------
* Decision j pairs ref j with the second pass of cycle j - 1 and is read 2.7 ns
* after cycle j starts. Decisions at 71 to 79 ns should read early. The one at
* 73 ns has lost its feedback pulse and may read late; every other wrong one
* must be dropped (paired low).
let lost_wrong = 0
let lost_counted = 0
let index = 0
while index < 5
  let sample = 71e-9 + 2e-9 * index + 2.7e-9
  meas tran late_now find v(late) at=$&sample
  meas tran paired_now find v(xpfd.paired) at=$&sample
  let lost_wrong = lost_wrong + (late_now gt half)
  let lost_counted = lost_counted + (late_now gt half) * (paired_now gt half)
  let index = index + 1
end

echo "first_rise_ps = $&first_rise_ps"
echo "first_fall_ps = $&first_fall_ps"
echo "clear_after_m_ps = $&clear_ps"
echo "clear_width_ps = $&clear_width_ps"
echo "running_m_pulses = $&run_m"
echo "running_fb_pulses = $&run_fb"
echo "running_first_pulses = $&run_first_up"
echo "running_first_ends = $&run_first_down"
echo "running_clear_pulses = $&run_clear"
echo "running_output_pulses = $&run_q"
echo "due_fb_pulses = $&due_fb"
echo "lock_pass_ps = $&pass4_ps"
echo "lock_output_high_ps = $&q_high4_ps"
echo "due_pass_ps = $&pass_ps"
echo "due_output_high_ps = $&q_high_ps"
echo "seen_set_by_fb = $&seen_set"
echo "seen_clear_while_high = $&seen_held_clear"
echo "run_low_last_second_passes = $&last_m"
echo "run_low_m_pulses = $&idle_m"
echo "run_low_fb_pulses = $&idle_fb"
echo "acquire_m_pulses = $&acq_m"
echo "acquire_tdc_pulses = $&acq_tdc"
echo "acquire_tdc_after_admit_ns = $&tdc_after_admit_ns"
echo "acquire_done_pulses = $&acq_done"
echo "acquire_done_before_fb = $&done_before_fb"
echo "acquire_done_after_fb_ps = $&done_after_fb_ps"
echo "stuck_high_before_run = $&stuck_by_run"
echo "run_release_ns = $&run_release_ns"
echo "stuck_high_before_rst = $&stuck_by_rst"
echo "rst_release_ps = $&rst_release_ps"
echo "pass_in_reset = $&pass_in_reset"
echo "first_in_reset = $&first_in_reset"
echo "recovery_m_pulses = $&after_m"
echo "recovery_fb_pulses = $&after_fb"
echo "lost_pulse_wrong_decisions = $&lost_wrong"
echo "lost_pulse_counted_decisions = $&lost_counted"
.endc

.end
