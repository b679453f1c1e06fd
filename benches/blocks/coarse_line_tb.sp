coarse_line signoff: delay curve, replica points, erosion and TDC coverage
* ---------------------------------------------------------------------------
* coarse_line_tb.sp  Lattice delays, replicas, erosion and TDC scan
* ---------------------------------------------------------------------------

.include ../../analog/coarse_line.sp

.param tedge = 40p

* Window c of the code sweep starts at tsweep(c) and lasts 0.8 ns plus 0.27 ns
* a unit, enough for code 15 at the slow corner. The control block repeats this.
.func tsweep(c) {11n + c*0.8n + 0.135n*c*(c+1)}

.option method=trap

* ---------------------------------------------------------------------------
* Testbench gates
* ---------------------------------------------------------------------------

.subckt tb_inv a y vdd vss wn=0.42u wp=0.84u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34p*wp/1u} as={0.34p*wp/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34p*wn/1u} as={0.34p*wn/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends tb_inv

.subckt tb_nand2 a b y vdd vss wn=0.84u wp=0.84u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34p*wp/1u} as={0.34p*wp/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34p*wp/1u} as={0.34p*wp/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ad={0.34p*wn/1u} as={0.34p*wn/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34p*wn/1u} as={0.34p*wn/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends tb_nand2

.subckt tb_nor2 a b y vdd vss wn=0.42u wp=1.68u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34p*wp/1u} as={0.34p*wp/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb y b n1 vdd sg13_lv_pmos w={wp} l=0.13u ad={0.34p*wp/1u} as={0.34p*wp/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34p*wn/1u} as={0.34p*wn/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ad={0.34p*wn/1u} as={0.34p*wn/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends tb_nor2

* Edge latch standing in for the fine line's input latch: set by its input
* through a NOR input of about 3 fF, cleared by the precharge.
.subckt tb_edge_latch set clear q vdd vss
xs set q qb vdd vss tb_nor2 wn=1u wp=2u
xr clear qb q vdd vss tb_nor2
.ends tb_edge_latch

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* ramped, so that the operating point is the trivial one at 0 V
Vdd      vdd    0      PWL(0 0 0.3n {vdd})
Vss      vss    0      0

* ---------------------------------------------------------------------------
* Input pulses
* ---------------------------------------------------------------------------

* One clock edge for the TDC scan at 2 ns, then one in each sweep window,
* through pulse_gen and the input and merge gates of steer's sizes.
Vclk     clk_src 0     PWL(0 0 2n 0 {2n+tedge} {vdd} 3n {vdd} {3n+tedge} 0
+ {tsweep(0)+0.3n} 0 {tsweep(0)+0.3n+tedge} {vdd} {tsweep(0)+0.3n+0.6n} {vdd} {tsweep(0)+0.3n+0.6n+tedge} 0
+ {tsweep(1)+0.3n} 0 {tsweep(1)+0.3n+tedge} {vdd} {tsweep(1)+0.3n+0.6n} {vdd} {tsweep(1)+0.3n+0.6n+tedge} 0
+ {tsweep(2)+0.3n} 0 {tsweep(2)+0.3n+tedge} {vdd} {tsweep(2)+0.3n+0.6n} {vdd} {tsweep(2)+0.3n+0.6n+tedge} 0
+ {tsweep(3)+0.3n} 0 {tsweep(3)+0.3n+tedge} {vdd} {tsweep(3)+0.3n+0.6n} {vdd} {tsweep(3)+0.3n+0.6n+tedge} 0
+ {tsweep(4)+0.3n} 0 {tsweep(4)+0.3n+tedge} {vdd} {tsweep(4)+0.3n+0.6n} {vdd} {tsweep(4)+0.3n+0.6n+tedge} 0
+ {tsweep(5)+0.3n} 0 {tsweep(5)+0.3n+tedge} {vdd} {tsweep(5)+0.3n+0.6n} {vdd} {tsweep(5)+0.3n+0.6n+tedge} 0
+ {tsweep(6)+0.3n} 0 {tsweep(6)+0.3n+tedge} {vdd} {tsweep(6)+0.3n+0.6n} {vdd} {tsweep(6)+0.3n+0.6n+tedge} 0
+ {tsweep(7)+0.3n} 0 {tsweep(7)+0.3n+tedge} {vdd} {tsweep(7)+0.3n+0.6n} {vdd} {tsweep(7)+0.3n+0.6n+tedge} 0
+ {tsweep(8)+0.3n} 0 {tsweep(8)+0.3n+tedge} {vdd} {tsweep(8)+0.3n+0.6n} {vdd} {tsweep(8)+0.3n+0.6n+tedge} 0
+ {tsweep(9)+0.3n} 0 {tsweep(9)+0.3n+tedge} {vdd} {tsweep(9)+0.3n+0.6n} {vdd} {tsweep(9)+0.3n+0.6n+tedge} 0
+ {tsweep(10)+0.3n} 0 {tsweep(10)+0.3n+tedge} {vdd} {tsweep(10)+0.3n+0.6n} {vdd} {tsweep(10)+0.3n+0.6n+tedge} 0
+ {tsweep(11)+0.3n} 0 {tsweep(11)+0.3n+tedge} {vdd} {tsweep(11)+0.3n+0.6n} {vdd} {tsweep(11)+0.3n+0.6n+tedge} 0
+ {tsweep(12)+0.3n} 0 {tsweep(12)+0.3n+tedge} {vdd} {tsweep(12)+0.3n+0.6n} {vdd} {tsweep(12)+0.3n+0.6n+tedge} 0
+ {tsweep(13)+0.3n} 0 {tsweep(13)+0.3n+tedge} {vdd} {tsweep(13)+0.3n+0.6n} {vdd} {tsweep(13)+0.3n+0.6n+tedge} 0
+ {tsweep(14)+0.3n} 0 {tsweep(14)+0.3n+tedge} {vdd} {tsweep(14)+0.3n+0.6n} {vdd} {tsweep(14)+0.3n+0.6n+tedge} 0
+ {tsweep(15)+0.3n} 0 {tsweep(15)+0.3n+tedge} {vdd} {tsweep(15)+0.3n+0.6n} {vdd} {tsweep(15)+0.3n+0.6n+tedge} 0)
Rclk     clk_in clk_src 300
Xpulse   clk_in p_in   vdd vss pulse_gen
CW_pin   p_in   vss    2f

* The lattice settles from the end unit after the supply ramp, and a stays
* high for about 0.7 ns meanwhile, so the input and the loop open at 1.8 ns.
Vadmit   admit_src 0   PWL(0 0 1.8n 0 {1.8n+tedge} {vdd})
Radmit   admit  admit_src 300
Xgin     p_in   admit  gin_b  vdd vss tb_nand2
Xmerge1  gin_b  xr_b   m      vdd vss tb_nand2 wn=1.68u wp=1.68u
CW_m     m      vss    3f

* m also drives steer's pass inverter and the toggle flop
Xmload1  m      m_b    vdd vss tb_inv
Xmload2  m      m_tog  vdd vss tb_inv

* ---------------------------------------------------------------------------
* Recirculation and pass state, as in steer
* ---------------------------------------------------------------------------

* The loop is closed for the TDC scan only, so each sweep window has one pass.
Vloop    loop_src 0    PWL(0 0 1.8n 0 {1.8n+tedge} {vdd} 10n {vdd} {10n+tedge} 0)
Rloop    loop_en loop_src 300
Xrce     pass   loop_en rc_en_b vdd vss tb_nand2
Xrcei    rc_en_b rc_en  vdd vss tb_inv
Xgrc     x      rc_en  xr_b   vdd vss tb_nand2
Xgfb     x      vdd    fb_b   vdd vss tb_nand2

* first: set as a pulse enters from the input, cleared as it comes back
Xsrc     gin_b  src_r  first  vdd vss tb_nand2
Xsrcr    xr_b   first  src_r  vdd vss tb_nand2
Xpass    first  m_b    pass   vdd vss dflop
CW_pass  pass   vss    2f

* ---------------------------------------------------------------------------
* Codes
* ---------------------------------------------------------------------------

* Thermometer code 8 for the scan, then codes 0 to 15 in turn, each sel
* changed at idle 0.3 ns before its window's pulse and driven by an inverter
* as from a latch output. sel15 stays low, as coarse[15] always is.
Vsel0    sb0_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(1)} {vdd} {tsweep(1)+tedge} 0)
Rsel0    sb0      sb0_src 300
Xsel0    sb0      sel0 vdd vss tb_inv
Vsel1    sb1_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(2)} {vdd} {tsweep(2)+tedge} 0)
Rsel1    sb1      sb1_src 300
Xsel1    sb1      sel1 vdd vss tb_inv
Vsel2    sb2_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(3)} {vdd} {tsweep(3)+tedge} 0)
Rsel2    sb2      sb2_src 300
Xsel2    sb2      sel2 vdd vss tb_inv
Vsel3    sb3_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(4)} {vdd} {tsweep(4)+tedge} 0)
Rsel3    sb3      sb3_src 300
Xsel3    sb3      sel3 vdd vss tb_inv
Vsel4    sb4_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(5)} {vdd} {tsweep(5)+tedge} 0)
Rsel4    sb4      sb4_src 300
Xsel4    sb4      sel4 vdd vss tb_inv
Vsel5    sb5_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(6)} {vdd} {tsweep(6)+tedge} 0)
Rsel5    sb5      sb5_src 300
Xsel5    sb5      sel5 vdd vss tb_inv
Vsel6    sb6_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(7)} {vdd} {tsweep(7)+tedge} 0)
Rsel6    sb6      sb6_src 300
Xsel6    sb6      sel6 vdd vss tb_inv
Vsel7    sb7_src  0 PWL(0 0 10.5n 0 {10.5n+tedge} {vdd} {tsweep(8)} {vdd} {tsweep(8)+tedge} 0)
Rsel7    sb7      sb7_src 300
Xsel7    sb7      sel7 vdd vss tb_inv
Vsel8    sb8_src  0 PWL(0 {vdd} {tsweep(9)} {vdd} {tsweep(9)+tedge} 0)
Rsel8    sb8      sb8_src 300
Xsel8    sb8      sel8 vdd vss tb_inv
Vsel9    sb9_src  0 PWL(0 {vdd} {tsweep(10)} {vdd} {tsweep(10)+tedge} 0)
Rsel9    sb9      sb9_src 300
Xsel9    sb9      sel9 vdd vss tb_inv
Vsel10   sb10_src 0 PWL(0 {vdd} {tsweep(11)} {vdd} {tsweep(11)+tedge} 0)
Rsel10   sb10     sb10_src 300
Xsel10   sb10     sel10 vdd vss tb_inv
Vsel11   sb11_src 0 PWL(0 {vdd} {tsweep(12)} {vdd} {tsweep(12)+tedge} 0)
Rsel11   sb11     sb11_src 300
Xsel11   sb11     sel11 vdd vss tb_inv
Vsel12   sb12_src 0 PWL(0 {vdd} {tsweep(13)} {vdd} {tsweep(13)+tedge} 0)
Rsel12   sb12     sb12_src 300
Xsel12   sb12     sel12 vdd vss tb_inv
Vsel13   sb13_src 0 PWL(0 {vdd} {tsweep(14)} {vdd} {tsweep(14)+tedge} 0)
Rsel13   sb13     sb13_src 300
Xsel13   sb13     sel13 vdd vss tb_inv
Vsel14   sb14_src 0 PWL(0 {vdd} {tsweep(15)} {vdd} {tsweep(15)+tedge} 0)
Rsel14   sb14     sb14_src 300
Xsel14   sb14     sel14 vdd vss tb_inv
Xsel15   vdd      sel15 vdd vss tb_inv

* ---------------------------------------------------------------------------
* Fine line stand-in
* ---------------------------------------------------------------------------

* a, h and b each drive an edge latch (about 3 fF) over 10 um of wire. x is
* regenerated from la through four inverters, and the precharge follows x by
* four more and clears the latches, so x has a fixed width and la stays high
* from a until after x has risen.
CW_a     a      vss    1f
CW_h     h      vss    1f
CW_b     b      vss    1f
Xla      a      pre    la     vdd vss tb_edge_latch
Xlh      h      pre    lh     vdd vss tb_edge_latch
Xlb      b      pre    lb     vdd vss tb_edge_latch
Xx1      la     x1     vdd vss tb_inv
Xx2      x1     x2     vdd vss tb_inv
Xx3      x2     x3     vdd vss tb_inv
Xx4      x3     x      vdd vss tb_inv wn=0.84u wp=1.68u
CW_x     x      vss    4f
Xp1      x      p1     vdd vss tb_inv
Xp2      p1     p2     vdd vss tb_inv
Xp3      p2     p3     vdd vss tb_inv
Xp4      p3     pre    vdd vss tb_inv

* code_latch's strobe gate on a
Xstrobe  a      first  strobe_b vdd vss tb_nand2

* ---------------------------------------------------------------------------
* TDC clock
* ---------------------------------------------------------------------------

* 10 pulses 0.8 ns apart from 2.2 ns. tdc_clk is a copy of an input pulse, so
* two pulse_gen cells, clocked in turn, set its width at each corner, and
* steer's gate and driver sizes follow. At 0.5 ns apart the slow corner's
* pulses merged in the clock tree.
Vtck1    tck1_src 0 PWL(0 0 2.2n 0 {2.2n+tedge} {vdd} {2.2n+0.6n} {vdd} {2.2n+0.6n+tedge} 0
+ 3.8n 0 {3.8n+tedge} {vdd} {3.8n+0.6n} {vdd} {3.8n+0.6n+tedge} 0
+ 5.4n 0 {5.4n+tedge} {vdd} {5.4n+0.6n} {vdd} {5.4n+0.6n+tedge} 0
+ 7.0n 0 {7.0n+tedge} {vdd} {7.0n+0.6n} {vdd} {7.0n+0.6n+tedge} 0
+ 8.6n 0 {8.6n+tedge} {vdd} {8.6n+0.6n} {vdd} {8.6n+0.6n+tedge} 0)
Vtck2    tck2_src 0 PWL(0 0 3.0n 0 {3.0n+tedge} {vdd} {3.0n+0.6n} {vdd} {3.0n+0.6n+tedge} 0
+ 4.6n 0 {4.6n+tedge} {vdd} {4.6n+0.6n} {vdd} {4.6n+0.6n+tedge} 0
+ 6.2n 0 {6.2n+tedge} {vdd} {6.2n+0.6n} {vdd} {6.2n+0.6n+tedge} 0
+ 7.8n 0 {7.8n+tedge} {vdd} {7.8n+0.6n} {vdd} {7.8n+0.6n+tedge} 0
+ 9.4n 0 {9.4n+tedge} {vdd} {9.4n+0.6n} {vdd} {9.4n+0.6n+tedge} 0)
Rtck1    tck1   tck1_src 300
Rtck2    tck2   tck2_src 300
Xtpulse1 tck1   tp1    vdd vss pulse_gen
Xtpulse2 tck2   tp2    vdd vss pulse_gen
Xckg     tp1    tp2    ck_b   vdd vss tb_nor2
Xckd     ck_b   tdc_clk vdd vss tb_inv wn=0.84u wp=1.68u
CW_ck    tdc_clk vss   3f

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdut     m x first tdc_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ la lh lb a h b
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9
+ tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19
+ tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38
+ vdd vss coarse_line

* each TDC bit drives a logic input
Ctdc0    tdc0   vss 2f
Ctdc1    tdc1   vss 2f
Ctdc2    tdc2   vss 2f
Ctdc3    tdc3   vss 2f
Ctdc4    tdc4   vss 2f
Ctdc5    tdc5   vss 2f
Ctdc6    tdc6   vss 2f
Ctdc7    tdc7   vss 2f
Ctdc8    tdc8   vss 2f
Ctdc9    tdc9   vss 2f
Ctdc10   tdc10  vss 2f
Ctdc11   tdc11  vss 2f
Ctdc12   tdc12  vss 2f
Ctdc13   tdc13  vss 2f
Ctdc14   tdc14  vss 2f
Ctdc15   tdc15  vss 2f
Ctdc16   tdc16  vss 2f
Ctdc17   tdc17  vss 2f
Ctdc18   tdc18  vss 2f
Ctdc19   tdc19  vss 2f
Ctdc20   tdc20  vss 2f
Ctdc21   tdc21  vss 2f
Ctdc22   tdc22  vss 2f
Ctdc23   tdc23  vss 2f
Ctdc24   tdc24  vss 2f
Ctdc25   tdc25  vss 2f
Ctdc26   tdc26  vss 2f
Ctdc27   tdc27  vss 2f
Ctdc28   tdc28  vss 2f
Ctdc29   tdc29  vss 2f
Ctdc30   tdc30  vss 2f
Ctdc31   tdc31  vss 2f
Ctdc32   tdc32  vss 2f
Ctdc33   tdc33  vss 2f
Ctdc34   tdc34  vss 2f
Ctdc35   tdc35  vss 2f
Ctdc36   tdc36  vss 2f
Ctdc37   tdc37  vss 2f
Ctdc38   tdc38  vss 2f

.control
set noaskquit
tran 5p 61n
let vmid = 0.5 * v(vdd)[length(v(vdd)) - 1]

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------

* Edges are searched from each window's clock edge, 0.3 ns after its start,
* because at the slow corner b of code 0 rises after the next window starts.
let delay = vector(16)
let hdelay = vector(16)
let bdelay = vector(16)
let width_m = vector(16)
let width_a = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let t0 = 11e-9 + code * 0.8e-9 + 0.135e-9 * code * (code + 1) + 0.3e-9
  meas tran tmr when v(m)=$&vmid rise=1 from=$&t0
  meas tran tmf when v(m)=$&vmid fall=1 from=$&t0
  meas tran tar when v(a)=$&vmid rise=1 from=$&t0
  meas tran taf when v(a)=$&vmid fall=1 from=$&t0
  meas tran thr when v(h)=$&vmid rise=1 from=$&t0
  meas tran tbr when v(b)=$&vmid rise=1 from=$&t0
  let delay[code] = (tar - tmr) * 1e12
  let hdelay[code] = (thr - tar) * 1e12
  let bdelay[code] = (tbr - tar) * 1e12
  let width_m[code] = (tmf - tmr) * 1e12
  let width_a[code] = (taf - tar) * 1e12
  let value = delay[code]
  echo "m_to_a_ps_c$c = $&value"
end

* The step at code c is a(c+1) - a(c). h and b are printed against half of it
* and all of it. They are not meant to be zero: the replicas put h and b where
* the fine line's latches fire a half and a whole step after its latch on a,
* which fires later after a's crossing than the others after theirs because
* a carries the heavier load. The fine line's steps across the pair switch and
* the carry are the figure that judges them (fine_line_tb, line bench).
let step = delay[1,15] - delay[0,14]
let herr = floor((hdelay[0,14] - step / 2) * 100 + 0.5) / 100
let berr = floor((bdelay[0,14] - step) * 100 + 0.5) / 100
let coarse_step_ps = (delay[15] - delay[0]) / 15
let step_min_ps = vecmin(step)
let step_max_ps = vecmax(step)
let h_error_min_ps = vecmin(herr)
let h_error_max_ps = vecmax(herr)
let b_error_min_ps = vecmin(berr)
let b_error_max_ps = vecmax(berr)
let m_to_a_c0_ps = delay[0]
let m_to_a_c15_ps = delay[15]
let m_to_b_c15_ps = delay[15] + bdelay[15]
let width_m_ps = width_m[15]
let width_a_c0_ps = width_a[0]
let width_a_c15_ps = width_a[15]
let erosion_c15_ps = width_m[15] - width_a[15]
echo "coarse_step_ps = $&coarse_step_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "h_error_min_ps = $&h_error_min_ps"
echo "h_error_max_ps = $&h_error_max_ps"
echo "b_error_min_ps = $&b_error_min_ps"
echo "b_error_max_ps = $&b_error_max_ps"
echo "m_to_a_c0_ps = $&m_to_a_c0_ps"
echo "m_to_a_c15_ps = $&m_to_a_c15_ps"
echo "m_to_b_c15_ps = $&m_to_b_c15_ps"
echo "width_m_ps = $&width_m_ps"
echo "width_a_c0_ps = $&width_a_c0_ps"
echo "width_a_c15_ps = $&width_a_c15_ps"
echo "erosion_c15_ps = $&erosion_c15_ps"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let code = $c
  let hv = herr[code]
  let bv = berr[code]
  let sv = step[code]
  echo "step_ps_c$c = $&sv"
  echo "h_error_ps_c$c = $&hv"
  echo "b_error_ps_c$c = $&bv"
end

* ---------------------------------------------------------------------------
* TDC coverage at code 8
* ---------------------------------------------------------------------------

* Sampled nodes in the order the pulse reaches them on each pass. The overlap
* of two neighbours is the time both are high, so a negative one is a blind
* segment.
* la is the fine line's own TDC copy, sampled directly, so it is the bench's
* net; the turning unit's forward tap (tapf8) never fires.
set sequence = ( xdut.mtap xdut.tapf0 xdut.tapf1 xdut.tapf2 xdut.tapf3 xdut.tapf4 xdut.tapf5 xdut.tapf6 xdut.tapf7 xdut.tapr8 xdut.tapr7 xdut.tapr6 xdut.tapr5 xdut.tapr4 xdut.tapr3 xdut.tapr2 xdut.tapr1 xdut.tapr0 la xdut.xtap xdut.xatap )
let overlap_min = 1
let first_rise = 0
let last_fall = 0
let index = 0
foreach round 1 2
  foreach node $sequence
    meas tran trise when v($node)=$&vmid rise=$round from=1.9n to=10.5n
    meas tran tfall when v($node)=$&vmid fall=$round from=1.9n to=10.5n
    if index gt 0
      let gap = tlast - trise
      if gap lt overlap_min
        let overlap_min = gap
        set worst = "$previous to $node, pass $round"
      end
    end
    let index = index + 1
    if first_rise eq 0
      let first_rise = trise
    end
    let tlast = tfall
    let last_fall = tfall
    set previous = $node
  end
end
let tdc_min_overlap_ps = overlap_min * 1e12
echo "tdc_min_overlap_ps = $&tdc_min_overlap_ps"
echo "tightest overlap: $worst"

* 10 words, each read 0.25 ns after its sampling edge at the flops, printed as
* m | forward 0-15 | return 0-15 | la lh lb x xa first
let empty = 0
let sampled = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  let tk = 2.2e-9 + $k * 0.8e-9
  meas tran tsample when v(xdut.ck0)=$&vmid rise=1 from=$&tk
  let tread = tsample + 0.25e-9
  set group0 = ""
  set group1 = ""
  set group2 = ""
  set group3 = ""
  let ones = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38
    meas tran qbit find v(tdc$i) at=$&tread
    set bit = 0
    if qbit gt vmid
      set bit = 1
      if $i lt 38
        let ones = ones + 1
      end
    end
    if $i eq 0
      set group0 = "$bit"
    end
    if $i gt 0
      if $i lt 17
        set group1 = "$group1$bit"
      end
    end
    if $i gt 16
      if $i lt 33
        set group2 = "$group2$bit"
      end
    end
    if $i gt 32
      set group3 = "$group3$bit"
    end
  end
  let tns = tsample * 1e9
  echo "tdc word $k at $&tns ns: $group0 | $group1 | $group2 | $group3"
  if tsample gt first_rise
    if tsample lt last_fall
      let sampled = sampled + 1
      if ones eq 0
        let empty = empty + 1
      end
    end
  end
end
let tdc_samples_in_loop = sampled
let tdc_empty_words = empty
echo "tdc_samples_in_loop = $&tdc_samples_in_loop"
echo "tdc_empty_words = $&tdc_empty_words"
.endc

.end
