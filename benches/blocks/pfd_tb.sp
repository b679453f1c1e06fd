pfd signoff testbench: offset through the steering gates, cycle clear, late and lost pulses
* ---------------------------------------------------------------------------
* pfd_tb.sp  Detector offset and cycle cases through steer
* ---------------------------------------------------------------------------

.option method=trap

.param shift = 0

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

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------

VDD   vdd     0 {vdd}
VRST  rst_src 0 PWL(0 0 1.5n 0 1.55n {vdd})
RRST  rst_src rst_s 100
XRST1 rst_s   rst_b vdd 0 tb_inv
XRST2 rst_b   rst_n vdd 0 tb_inv
VRUN  run_src 0 {vdd}
RRUN  run_src run 1k
VACQ  acq_src 0 0
RACQ  acq_src acquire 1k
RA    a 0 1k
* clk_div4 high over the first half of every fourth input cycle
VDIV  div_src 0 PULSE(0 {vdd} 2.5n 40p 40p 3.96n 8n)
RDIV  div_src div_s 100
XDIV1 div_s   div_b vdd 0 tb_inv
XDIV2 div_b   clk_div4 vdd 0 tb_inv

* ---------------------------------------------------------------------------
* Pulse drivers
* ---------------------------------------------------------------------------

* Input pulses every 2 ns from 1 ns, through the output stage of pulse_gen.
* The pulse at 1 ns only sets run_q, the cycles count from 3 ns.
VPIN  pin_src 0 PULSE(0 {vdd} 1n 40p 40p 170p 2n)
RPIN  pin_src pin_s 100
XPIN1 pin_s   pin_b vdd 0 tb_inv
XPIN2 pin_b   p_in  vdd 0 tb_inv wp=1.68u wn=0.84u

* Pulses at x, as the line would return them. Cycle k starts at 3 + 2k ns
* with a pass L: P1 at L, P2 at 2L. Cycles 0 to 5 start short (2L - T = -61 ps,
* twice the lock bound at the slow corner), 6 to 26 sweep 2L - T from -10.5 to
* +9.5 ps (plus shift), 27 is short by 0.6 ns, 28 to 34 short by 50 ps with
* the second pass of cycle 30 lost, and 35 to 38 long by 0.6 ns. The long
* cycles come last because a pass that shortens by 0.3 ns in one cycle, which
* no code step does, would bring the next first pass within 0.1 ns of the
* late second pass, before the route has settled.
VX    x_src 0 PWL(
+ 0 0
+ 3969.5p 0 4009.5p {vdd} 4219.5p {vdd} 4259.5p 0
+ 4939.0p 0 4979.0p {vdd} 5189.0p {vdd} 5229.0p 0
+ 5969.5p 0 6009.5p {vdd} 6219.5p {vdd} 6259.5p 0
+ 6939.0p 0 6979.0p {vdd} 7189.0p {vdd} 7229.0p 0
+ 7969.5p 0 8009.5p {vdd} 8219.5p {vdd} 8259.5p 0
+ 8939.0p 0 8979.0p {vdd} 9189.0p {vdd} 9229.0p 0
+ 9969.5p 0 10009.5p {vdd} 10219.5p {vdd} 10259.5p 0
+ 10939.0p 0 10979.0p {vdd} 11189.0p {vdd} 11229.0p 0
+ 11969.5p 0 12009.5p {vdd} 12219.5p {vdd} 12259.5p 0
+ 12939.0p 0 12979.0p {vdd} 13189.0p {vdd} 13229.0p 0
+ 13969.5p 0 14009.5p {vdd} 14219.5p {vdd} 14259.5p 0
+ 14939.0p 0 14979.0p {vdd} 15189.0p {vdd} 15229.0p 0
+ 15994.8p 0 16034.8p {vdd} 16244.8p {vdd} 16284.8p 0
+ {16989.5e-12+shift} 0 {17029.5e-12+shift} {vdd} {17239.5e-12+shift} {vdd} {17279.5e-12+shift} 0
+ 17995.2p 0 18035.2p {vdd} 18245.2p {vdd} 18285.2p 0
+ {18990.5e-12+shift} 0 {19030.5e-12+shift} {vdd} {19240.5e-12+shift} {vdd} {19280.5e-12+shift} 0
+ 19995.8p 0 20035.8p {vdd} 20245.8p {vdd} 20285.8p 0
+ {20991.5e-12+shift} 0 {21031.5e-12+shift} {vdd} {21241.5e-12+shift} {vdd} {21281.5e-12+shift} 0
+ 21996.3p 0 22036.3p {vdd} 22246.3p {vdd} 22286.3p 0
+ {22992.5e-12+shift} 0 {23032.5e-12+shift} {vdd} {23242.5e-12+shift} {vdd} {23282.5e-12+shift} 0
+ 23996.8p 0 24036.8p {vdd} 24246.8p {vdd} 24286.8p 0
+ {24993.5e-12+shift} 0 {25033.5e-12+shift} {vdd} {25243.5e-12+shift} {vdd} {25283.5e-12+shift} 0
+ 25997.2p 0 26037.2p {vdd} 26247.2p {vdd} 26287.3p 0
+ {26994.5e-12+shift} 0 {27034.5e-12+shift} {vdd} {27244.5e-12+shift} {vdd} {27284.5e-12+shift} 0
+ 27997.8p 0 28037.8p {vdd} 28247.8p {vdd} 28287.8p 0
+ {28995.5e-12+shift} 0 {29035.5e-12+shift} {vdd} {29245.5e-12+shift} {vdd} {29285.5e-12+shift} 0
+ 29998.3p 0 30038.2p {vdd} 30248.2p {vdd} 30288.2p 0
+ {30996.5e-12+shift} 0 {31036.5e-12+shift} {vdd} {31246.5e-12+shift} {vdd} {31286.5e-12+shift} 0
+ 31998.8p 0 32038.8p {vdd} 32248.8p {vdd} 32288.8p 0
+ {32997.5e-12+shift} 0 {33037.5e-12+shift} {vdd} {33247.5e-12+shift} {vdd} {33287.5e-12+shift} 0
+ 33999.3p 0 34039.3p {vdd} 34249.3p {vdd} 34289.3p 0
+ {34998.5e-12+shift} 0 {35038.5e-12+shift} {vdd} {35248.5e-12+shift} {vdd} {35288.5e-12+shift} 0
+ 35999.8p 0 36039.8p {vdd} 36249.8p {vdd} 36289.8p 0
+ {36999.5e-12+shift} 0 {37039.5e-12+shift} {vdd} {37249.5e-12+shift} {vdd} {37289.5e-12+shift} 0
+ 38000.2p 0 38040.2p {vdd} 38250.2p {vdd} 38290.2p 0
+ {39000.5e-12+shift} 0 {39040.5e-12+shift} {vdd} {39250.5e-12+shift} {vdd} {39290.5e-12+shift} 0
+ 40000.8p 0 40040.8p {vdd} 40250.8p {vdd} 40290.8p 0
+ {41001.5e-12+shift} 0 {41041.5e-12+shift} {vdd} {41251.5e-12+shift} {vdd} {41291.5e-12+shift} 0
+ 42001.2p 0 42041.2p {vdd} 42251.2p {vdd} 42291.2p 0
+ {43002.5e-12+shift} 0 {43042.5e-12+shift} {vdd} {43252.5e-12+shift} {vdd} {43292.5e-12+shift} 0
+ 44001.8p 0 44041.8p {vdd} 44251.8p {vdd} 44291.8p 0
+ {45003.5e-12+shift} 0 {45043.5e-12+shift} {vdd} {45253.5e-12+shift} {vdd} {45293.5e-12+shift} 0
+ 46002.3p 0 46042.2p {vdd} 46252.2p {vdd} 46292.2p 0
+ {47004.5e-12+shift} 0 {47044.5e-12+shift} {vdd} {47254.5e-12+shift} {vdd} {47294.5e-12+shift} 0
+ 48002.8p 0 48042.8p {vdd} 48252.8p {vdd} 48292.8p 0
+ {49005.5e-12+shift} 0 {49045.5e-12+shift} {vdd} {49255.5e-12+shift} {vdd} {49295.5e-12+shift} 0
+ 50003.2p 0 50043.2p {vdd} 50253.2p {vdd} 50293.2p 0
+ {51006.5e-12+shift} 0 {51046.5e-12+shift} {vdd} {51256.5e-12+shift} {vdd} {51296.5e-12+shift} 0
+ 52003.8p 0 52043.8p {vdd} 52253.8p {vdd} 52293.8p 0
+ {53007.5e-12+shift} 0 {53047.5e-12+shift} {vdd} {53257.5e-12+shift} {vdd} {53297.5e-12+shift} 0
+ 54004.3p 0 54044.3p {vdd} 54254.3p {vdd} 54294.2p 0
+ {55008.5e-12+shift} 0 {55048.5e-12+shift} {vdd} {55258.5e-12+shift} {vdd} {55298.5e-12+shift} 0
+ 56004.8p 0 56044.8p {vdd} 56254.8p {vdd} 56294.8p 0
+ {57009.5e-12+shift} 0 {57049.5e-12+shift} {vdd} {57259.5e-12+shift} {vdd} {57299.5e-12+shift} 0
+ 57700.0p 0 57740.0p {vdd} 57950.0p {vdd} 57990.0p 0
+ 58400.0p 0 58440.0p {vdd} 58650.0p {vdd} 58690.0p 0
+ 59975.0p 0 60015.0p {vdd} 60225.0p {vdd} 60265.0p 0
+ 60950.0p 0 60990.0p {vdd} 61200.0p {vdd} 61240.0p 0
+ 61975.0p 0 62015.0p {vdd} 62225.0p {vdd} 62265.0p 0
+ 62950.0p 0 62990.0p {vdd} 63200.0p {vdd} 63240.0p 0
+ 63975.0p 0 64015.0p {vdd} 64225.0p {vdd} 64265.0p 0
+ 65975.0p 0 66015.0p {vdd} 66225.0p {vdd} 66265.0p 0
+ 66950.0p 0 66990.0p {vdd} 67200.0p {vdd} 67240.0p 0
+ 67975.0p 0 68015.0p {vdd} 68225.0p {vdd} 68265.0p 0
+ 68950.0p 0 68990.0p {vdd} 69200.0p {vdd} 69240.0p 0
+ 69975.0p 0 70015.0p {vdd} 70225.0p {vdd} 70265.0p 0
+ 70950.0p 0 70990.0p {vdd} 71200.0p {vdd} 71240.0p 0
+ 71975.0p 0 72015.0p {vdd} 72225.0p {vdd} 72265.0p 0
+ 72950.0p 0 72990.0p {vdd} 73200.0p {vdd} 73240.0p 0
+ 74300.0p 0 74340.0p {vdd} 74550.0p {vdd} 74590.0p 0
+ 75600.0p 0 75640.0p {vdd} 75850.0p {vdd} 75890.0p 0
+ 76300.0p 0 76340.0p {vdd} 76550.0p {vdd} 76590.0p 0
+ 77600.0p 0 77640.0p {vdd} 77850.0p {vdd} 77890.0p 0
+ 78300.0p 0 78340.0p {vdd} 78550.0p {vdd} 78590.0p 0
+ 79600.0p 0 79640.0p {vdd} 79850.0p {vdd} 79890.0p 0
+ 80300.0p 0 80340.0p {vdd} 80550.0p {vdd} 80590.0p 0
+ 81600.0p 0 81640.0p {vdd} 81850.0p {vdd} 81890.0p 0 )
RX    x_src x_s 100
XX1   x_s   x_b vdd 0 tb_inv wp=0.6u wn=0.3u
XX2   x_b   x   vdd 0 tb_xdriver

* ---------------------------------------------------------------------------
* Steering, detector and their next stages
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
* The paths from the two sources to the detector differ, so fb - ref is
* measured on the first short cycle and the sweep is shifted to centre on zero
* at the detector's pins.
tran 5p 6.5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran cal_ref when v(ref)=half rise=1 from=4.5n to=5.5n
meas tran cal_fb  when v(fb)=half rise=1 from=4.5n to=5.5n
let skew = cal_fb - cal_ref - (-61e-12)
let centre = -skew
alterparam shift = $&centre
reset

* ---- full run ---------------------------------------------------------------
tran 5p 82n
let half = v(vdd)[length(v(vdd)) - 1] / 2
* Decision j is retimed as P1 of cycle j enters m, up to 2.3 ns after ref j at
* the slow corner with a 1.3 ns pass, and read 2.7 ns after ref j.
let decisions = vector(39)
let index = 0
while index < 39
  let sample = 3e-9 + 2e-9 * index + 2.7e-9
  meas tran late_now find v(late) at=$&sample
  let decisions[index] = late_now gt half
  let index = index + 1
end
print decisions

* ---- offset -----------------------------------------------------------------
* Decision j compares ref j with the second pass of cycle j - 1. Sweep
* decisions are 7 to 27. Skews are taken at steer's pins (x - p_in) and at
* the detector's pins (fb - ref).
let pin_skew = vector(21)
let pfd_skew = vector(21)
let index = 0
while index < 21
  let decision = index + 7
  let window_start = 3e-9 + 2e-9 * decision - 0.4e-9
  let window_end = window_start + 0.8e-9
  meas tran t_pin when v(p_in)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_x   when v(x)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_ref when v(ref)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_fb  when v(fb)=half rise=1 from=$&window_start to=$&window_end
  let pin_skew[index] = (t_x - t_pin) * 1e12
  let pfd_skew[index] = (t_fb - t_ref) * 1e12
  let index = index + 1
end
print pin_skew pfd_skew

let flips = 0
let offset = 99
let offset_pfd = 99
let index = 1
while index < 21
  if decisions[index + 7] ne decisions[index + 6]
    let flips = flips + 1
    if flips eq 1
      let offset = (pin_skew[index] + pin_skew[index - 1]) / 2
      let offset_pfd = (pfd_skew[index] + pfd_skew[index - 1]) / 2
    end
  end
  let index = index + 1
end
let late_at_end = decisions[27]
let early_at_start = 1 - decisions[7]

* Gate error on sweep cycle 17: 2L - T at lock is the detector offset plus
* (x to m - x to fb) - (p_in to m - p_in to ref).
let window_start = 3e-9 + 2e-9 * 17 - 0.4e-9
let window_end = window_start + 0.8e-9
meas tran t_pin when v(p_in)=half rise=1 from=$&window_start to=$&window_end
meas tran t_x   when v(x)=half rise=1 from=$&window_start to=$&window_end
meas tran t_ref when v(ref)=half rise=1 from=$&window_start to=$&window_end
meas tran t_fb  when v(fb)=half rise=1 from=$&window_start to=$&window_end
meas tran t_m0  when v(m)=half rise=1 from=$&window_start to=$&window_end
let window_start = window_start + 1.2e-9
let window_end = window_start + 1.2e-9
meas tran t_x1  when v(x)=half rise=1 from=$&window_start to=$&window_end
meas tran t_m1  when v(m)=half rise=1 from=$&window_start to=$&window_end
let ref_delay = (t_ref - t_pin) * 1e12
let fb_delay = (t_fb - t_x) * 1e12
let gate_error = ((t_m1 - t_x1) - (t_fb - t_x) - (t_m0 - t_pin) + (t_ref - t_pin)) * 1e12

* ---- cycle cases ------------------------------------------------------------
* short start: decision 0 has no feedback pulse, 1 to 6 must read early
let short_early = 0
let index = 1
while index < 7
  let short_early = short_early + (1 - decisions[index])
  let index = index + 1
end
let early_600ps = 1 - decisions[28]
let late_600ps = decisions[36] * decisions[37] * decisions[38]
* Lost pulse: decision 31 has no feedback pulse, 32 to 35 should read early.
* Count the decisions from 31 to 35 that read late.
let lost_wrong = 0
let index = 31
while index < 36
  let lost_wrong = lost_wrong + decisions[index]
  let index = index + 1
end

echo "offset_ps = $&offset_pfd"
echo "threshold_steer_pins_ps = $&offset"
echo "offset_flips = $&flips"
echo "sweep_early_at_minus_10ps = $&early_at_start"
echo "sweep_late_at_plus_10ps = $&late_at_end"
echo "ref_path_ps = $&ref_delay"
echo "fb_path_ps = $&fb_delay"
echo "gate_error_ps = $&gate_error"
echo "short_start_early = $&short_early"
echo "late_fb_600ps_after = $&late_600ps"
echo "early_fb_600ps_before = $&early_600ps"
echo "lost_pulse_wrong_decisions = $&lost_wrong"
.endc

.end
