steer signoff testbench: first, clear, second pass due, acquisition, run and rst_n
* ---------------------------------------------------------------------------
* steer_tb.sp  Steering cases with the real next stages
* ---------------------------------------------------------------------------

.option method=trap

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

VDD   vdd     0 {vdd}
VRST  rst_src 0 PWL(0 0 1.5n 0 1.55n {vdd} 59.6n {vdd} 59.65n 0 60.6n 0 60.65n {vdd})
XRST  rst_src rst_n vdd 0 tb_logic
VRUN  run_src 0 PWL(0 {vdd} 22.5n {vdd} 22.55n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0
+                   53n 0 53.05n {vdd})
XRUN  run_src run vdd 0 tb_logic
VACQ  acq_src 0 PWL(0 0 29.5n 0 29.55n {vdd} 37.5n {vdd} 37.55n 0)
XACQ  acq_src acquire vdd 0 tb_logic
VDIV  div_src 0 PULSE(0 {vdd} 2.5n 40p 40p 3.96n 8n)
XDIV  div_src clk_div4 vdd 0 tb_logic

* ---------------------------------------------------------------------------
* Pulse drivers
* ---------------------------------------------------------------------------

* Input pulses every 2 ns from 1 ns, through the output stage of pulse_gen
VPIN  pin_src 0 PULSE(0 {vdd} 1n 40p 40p 170p 2n)
RPIN  pin_src pin_s 100
XPIN1 pin_s   pin_b vdd 0 tb_inv
XPIN2 pin_b   p_in  vdd 0 tb_inv wp=1.68u wn=0.84u

* Pulses at x as the line would return them, and at a 250 ps earlier.
* 3 to 21 ns: passes of 0.95, 1.0, 1.15, 1.3 and 1.1 ns, so 2L - T runs from
*   -0.1 to +0.6 ns and P2 arrives up to 0.6 ns after the next P0 has entered.
* 23 ns: run is low, the first pass returns, a stray pulse follows at 28.5 ns.
* 33 ns: the pulse admitted by the acquisition, L = 2.2 ns.
* 43 to 47 ns: running again, x sticks high at 47.95 ns, run drops at 50 ns.
* 55 to 57 ns: x sticks high at 57.95 ns, rst_n low from 59.6 to 60.6 ns.
* 61 to 65 ns: recovery.
VX    x_src 0 PWL(
+ 0 0
+ 3.950n 0 3.990n {vdd} 4.200n {vdd} 4.240n 0
+ 4.900n 0 4.940n {vdd} 5.150n {vdd} 5.190n 0
+ 5.950n 0 5.990n {vdd} 6.200n {vdd} 6.240n 0
+ 6.900n 0 6.940n {vdd} 7.150n {vdd} 7.190n 0
+ 7.950n 0 7.990n {vdd} 8.200n {vdd} 8.240n 0
+ 8.900n 0 8.940n {vdd} 9.150n {vdd} 9.190n 0
+ 10.000n 0 10.040n {vdd} 10.250n {vdd} 10.290n 0
+ 11.000n 0 11.040n {vdd} 11.250n {vdd} 11.290n 0
+ 12.000n 0 12.040n {vdd} 12.250n {vdd} 12.290n 0
+ 13.000n 0 13.040n {vdd} 13.250n {vdd} 13.290n 0
+ 14.150n 0 14.190n {vdd} 14.400n {vdd} 14.440n 0
+ 15.300n 0 15.340n {vdd} 15.550n {vdd} 15.590n 0
+ 16.150n 0 16.190n {vdd} 16.400n {vdd} 16.440n 0
+ 17.300n 0 17.340n {vdd} 17.550n {vdd} 17.590n 0
+ 18.300n 0 18.340n {vdd} 18.550n {vdd} 18.590n 0
+ 19.600n 0 19.640n {vdd} 19.850n {vdd} 19.890n 0
+ 20.300n 0 20.340n {vdd} 20.550n {vdd} 20.590n 0
+ 21.600n 0 21.640n {vdd} 21.850n {vdd} 21.890n 0
+ 22.100n 0 22.140n {vdd} 22.350n {vdd} 22.390n 0
+ 23.200n 0 23.240n {vdd} 23.450n {vdd} 23.490n 0
+ 23.950n 0 23.990n {vdd} 24.200n {vdd} 24.240n 0
+ 28.500n 0 28.540n {vdd} 28.750n {vdd} 28.790n 0
+ 35.200n 0 35.240n {vdd} 35.450n {vdd} 35.490n 0
+ 37.400n 0 37.440n {vdd} 37.650n {vdd} 37.690n 0
+ 43.950n 0 43.990n {vdd} 44.200n {vdd} 44.240n 0
+ 44.900n 0 44.940n {vdd} 45.150n {vdd} 45.190n 0
+ 45.950n 0 45.990n {vdd} 46.200n {vdd} 46.240n 0
+ 46.900n 0 46.940n {vdd} 47.150n {vdd} 47.190n 0
+ 47.950n 0 47.990n {vdd} 52.500n {vdd} 52.540n 0
+ 55.950n 0 55.990n {vdd} 56.200n {vdd} 56.240n 0
+ 56.900n 0 56.940n {vdd} 57.150n {vdd} 57.190n 0
+ 57.950n 0 57.990n {vdd} 60.300n {vdd} 60.340n 0
+ 61.950n 0 61.990n {vdd} 62.200n {vdd} 62.240n 0
+ 62.900n 0 62.940n {vdd} 63.150n {vdd} 63.190n 0
+ 63.950n 0 63.990n {vdd} 64.200n {vdd} 64.240n 0
+ 64.900n 0 64.940n {vdd} 65.150n {vdd} 65.190n 0
+ 65.950n 0 65.990n {vdd} 66.200n {vdd} 66.240n 0
+ 66.900n 0 66.940n {vdd} 67.150n {vdd} 67.190n 0 )
VA    a_src 0 PWL(
+ 0 0
+ 3.700n 0 3.740n {vdd} 3.950n {vdd} 3.990n 0
+ 4.650n 0 4.690n {vdd} 4.900n {vdd} 4.940n 0
+ 5.700n 0 5.740n {vdd} 5.950n {vdd} 5.990n 0
+ 6.650n 0 6.690n {vdd} 6.900n {vdd} 6.940n 0
+ 7.700n 0 7.740n {vdd} 7.950n {vdd} 7.990n 0
+ 8.650n 0 8.690n {vdd} 8.900n {vdd} 8.940n 0
+ 9.750n 0 9.790n {vdd} 10.000n {vdd} 10.040n 0
+ 10.750n 0 10.790n {vdd} 11.000n {vdd} 11.040n 0
+ 11.750n 0 11.790n {vdd} 12.000n {vdd} 12.040n 0
+ 12.750n 0 12.790n {vdd} 13.000n {vdd} 13.040n 0
+ 13.900n 0 13.940n {vdd} 14.150n {vdd} 14.190n 0
+ 15.050n 0 15.090n {vdd} 15.300n {vdd} 15.340n 0
+ 15.900n 0 15.940n {vdd} 16.150n {vdd} 16.190n 0
+ 17.050n 0 17.090n {vdd} 17.300n {vdd} 17.340n 0
+ 18.050n 0 18.090n {vdd} 18.300n {vdd} 18.340n 0
+ 19.350n 0 19.390n {vdd} 19.600n {vdd} 19.640n 0
+ 20.050n 0 20.090n {vdd} 20.300n {vdd} 20.340n 0
+ 21.350n 0 21.390n {vdd} 21.600n {vdd} 21.640n 0
+ 21.850n 0 21.890n {vdd} 22.100n {vdd} 22.140n 0
+ 22.950n 0 22.990n {vdd} 23.200n {vdd} 23.240n 0
+ 23.700n 0 23.740n {vdd} 23.950n {vdd} 23.990n 0
+ 28.250n 0 28.290n {vdd} 28.500n {vdd} 28.540n 0
+ 34.950n 0 34.990n {vdd} 35.200n {vdd} 35.240n 0
+ 37.150n 0 37.190n {vdd} 37.400n {vdd} 37.440n 0
+ 43.700n 0 43.740n {vdd} 43.950n {vdd} 43.990n 0
+ 44.650n 0 44.690n {vdd} 44.900n {vdd} 44.940n 0
+ 45.700n 0 45.740n {vdd} 45.950n {vdd} 45.990n 0
+ 46.650n 0 46.690n {vdd} 46.900n {vdd} 46.940n 0
+ 47.700n 0 47.740n {vdd} 52.250n {vdd} 52.290n 0
+ 55.700n 0 55.740n {vdd} 55.950n {vdd} 55.990n 0
+ 56.650n 0 56.690n {vdd} 56.900n {vdd} 56.940n 0
+ 57.700n 0 57.740n {vdd} 60.050n {vdd} 60.090n 0
+ 61.700n 0 61.740n {vdd} 61.950n {vdd} 61.990n 0
+ 62.650n 0 62.690n {vdd} 62.900n {vdd} 62.940n 0
+ 63.700n 0 63.740n {vdd} 63.950n {vdd} 63.990n 0
+ 64.650n 0 64.690n {vdd} 64.900n {vdd} 64.940n 0
+ 65.700n 0 65.740n {vdd} 65.950n {vdd} 65.990n 0
+ 66.650n 0 66.690n {vdd} 66.900n {vdd} 66.940n 0 )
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
tran 10p 68n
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

* ---- running, 2L - T from -0.1 to +0.6 ns ----------------------------------
let window = (later ge 2.9e-9) * (later lt 22.9e-9)
let run_m = floor(mean(m_up * window) * length(window) + 0.5)
let run_first_up = floor(mean(first_up * window) * length(window) + 0.5)
let run_first_down = floor(mean(first_down * window) * length(window) + 0.5)
let run_clear = floor(mean(clear_up * window) * length(window) + 0.5)
let run_q = floor(mean(q_up * window) * length(window) + 0.5)
let window = (later ge 2.9e-9) * (later lt 23.5e-9)
let run_fb = floor(mean(fb_up * window) * length(window) + 0.5)
* Second passes due after the next P0 has entered: cycles 3 to 8, P2 from 0 to
* 0.6 ns late. Each must reach fb. From +0.3 ns on, a P2 sent back into the
* line would show as an extra pulse at m.
let window = (later ge 11.05e-9) * (later lt 11.6e-9) + (later ge 13.05e-9) * (later lt 13.6e-9)
let window = window + (later ge 15.35e-9) * (later lt 15.9e-9) + (later ge 17.35e-9) * (later lt 17.9e-9)
let window = window + (later ge 19.65e-9) * (later lt 20.2e-9) + (later ge 21.65e-9) * (later lt 22.1e-9)
let due_fb = floor(mean(fb_up * window) * length(window) + 0.5)
let window = (later ge 15.35e-9) * (later lt 15.9e-9) + (later ge 17.35e-9) * (later lt 17.9e-9)
let window = window + (later ge 19.65e-9) * (later lt 20.2e-9) + (later ge 21.65e-9) * (later lt 22.1e-9)
let due_m = floor(mean(m_up * window) * length(window) + 0.5)

* first and clear around cycle 1 (P0 at 5 ns, P1 at 5.95 ns)
meas tran m_p0    when v(m)=half rise=1 from=4.9n to=5.5n
meas tran m_p1    when v(m)=half rise=1 from=5.8n to=6.5n
meas tran f_rise  when v(first)=half rise=1 from=4.9n to=5.5n
meas tran f_fall  when v(first)=half fall=1 from=5.8n to=6.5n
meas tran c_rise  when v(clear)=half rise=1 from=5.8n to=6.5n
meas tran c_fall  when v(clear)=half fall=1 from=5.8n to=6.8n
let first_rise_ps = (f_rise - m_p0) * 1e12
let first_fall_ps = (f_fall - m_p1) * 1e12
let clear_ps = (c_rise - m_p1) * 1e12
let clear_width_ps = (c_fall - c_rise) * 1e12

* output high time with P2 0.6 ns late (cycle 8, L = 1.3 ns from 19 ns)
meas tran q_rise when v(q)=half rise=1 from=18.9n to=19.6n
meas tran q_fall when v(q)=half fall=1 from=20.1n to=21.2n
meas tran m_8a   when v(m)=half rise=1 from=18.9n to=19.6n
meas tran m_8b   when v(m)=half rise=1 from=20.1n to=20.8n
let q_high_ps = (q_fall - q_rise) * 1e12
let pass_ps = (m_8b - m_8a) * 1e12

* seen: set by fb while clk_div4 is low (6.5 to 10.5 ns), held clear while it
* is high (10.5 to 14.5 ns) although fb pulses then too
meas tran seen_low  find v(seen) at=10.4n
meas tran seen_high find v(seen) at=14.4n
let seen_set = seen_low gt half
let seen_held_clear = 1 - (seen_high gt half)

* ---- run low ----------------------------------------------------------------
let window = (later ge 24.5e-9) * (later lt 32.9e-9)
let idle_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 23.5e-9) * (later lt 29.5e-9)
let idle_fb = floor(mean(fb_up * window) * length(window) + 0.5)

* ---- acquisition ------------------------------------------------------------
let window = (later ge 32.9e-9) * (later lt 40e-9)
let acq_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 29e-9) * (later lt 42e-9)
let acq_tdc = floor(mean(tdc_up * window) * length(window) + 0.5)
let acq_done = floor(mean(done_up * window) * length(window) + 0.5)
meas tran acq_p0  when v(m)=half rise=1 from=32.9n to=33.5n
meas tran acq_clk when v(tdc_clk)=half rise=1 from=29n to=42n
meas tran acq_fb  when v(fb)=half rise=1 from=37.2n to=38n
meas tran acq_end when v(done)=half rise=1 from=29n to=42n
meas tran done_early find v(done) at=37.3n
let tdc_after_admit_ns = (acq_clk - acq_p0) * 1e9
let done_after_fb_ps = (acq_end - acq_fb) * 1e12
let done_before_fb = done_early gt half

* ---- run and rst_n close the loop ------------------------------------------
meas tran stuck_run find v(m) at=50n
meas tran m_run_fall when v(m)=half fall=1 from=50n to=54n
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
let window = (later ge 60.9e-9) * (later lt 67.1e-9)
let after_m = floor(mean(m_up * window) * length(window) + 0.5)
let window = (later ge 62.5e-9) * (later lt 67.22e-9)
let after_fb = floor(mean(fb_up * window) * length(window) + 0.5)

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
echo "due_m_pulses = $&due_m"
echo "due_pass_ps = $&pass_ps"
echo "due_output_high_ps = $&q_high_ps"
echo "seen_set_by_fb = $&seen_set"
echo "seen_clear_while_high = $&seen_held_clear"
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
.endc

.end
