coarse_line characterisation: pass, step, width and one TDC capture
* ---------------------------------------------------------------------------
* coarse_line_tb.sp  Lattice pass, coarse step and TDC capture
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.include sg13g2_stdcell.spice
.include ../../analog/dflop.sp
.include ../../analog/lattice_unit.sp
.include ../../analog/coarse_line.sp

.param vsupply = 1.2
.param tedge   = 50p
.param width   = 200p

.option method=trap

* ---- supply -----------------------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* ---- line input -------------------------------------------------------------
* one 200 ps pulse at each code, through two kit buffers as from the merge gate
Vm       m_src  0      PWL(0 0 0.5n 0 {0.5n+tedge} {vsupply} {0.5n+width} {vsupply} {0.5n+width+tedge} 0
+                          1.6n 0 {1.6n+tedge} {vsupply} {1.6n+width} {vsupply} {1.6n+width+tedge} 0
+                          3.0n 0 {3.0n+tedge} {vsupply} {3.0n+width} {vsupply} {3.0n+width+tedge} 0
+                          8.2n 0 {8.2n+tedge} {vsupply} {8.2n+width} {vsupply} {8.2n+width+tedge} 0
+                          13.6n 0 {13.6n+tedge} {vsupply} {13.6n+width} {vsupply} {13.6n+width+tedge} 0)
Xmb1     m_mid  m_src  vdd    vss  sg13g2_buf_1
Xmb2     m      m_mid  vdd    vss  sg13g2_buf_1

* ---- codes ------------------------------------------------------------------
* Thermometer groups, each switched at idle between pulses. Each sel sees 300 ohm
* and a 50 ps edge, as from a latch flop.
Vcode_a  code_a 0      PWL(0 0 1.2n 0 {1.2n+tedge} {vsupply})
Vcode_b  code_b 0      PWL(0 0 2.5n 0 {2.5n+tedge} {vsupply})
Vcode_c  code_c 0      PWL(0 0 7.8n 0 {7.8n+tedge} {vsupply})
Vcode_d  code_d 0      PWL(0 0 13.2n 0 {13.2n+tedge} {vsupply})

Rsel0    sel0    code_a 300
Rsel1    sel1    code_b 300
Rsel2    sel2    code_b 300
Rsel3    sel3    code_b 300
Rsel4    sel4    code_b 300
Rsel5    sel5    code_b 300
Rsel6    sel6    code_b 300
Rsel7    sel7    code_b 300
Rsel8    sel8    code_b 300
Rsel9    sel9    code_b 300
Rsel10   sel10   code_b 300
Rsel11   sel11   code_b 300
Rsel12   sel12   code_b 300
Rsel13   sel13   code_b 300
Rsel14   sel14   code_b 300
Rsel15   sel15   code_c 300
Rsel16   sel16   code_d 300
Rsel17   sel17   code_d 300
Rsel18   sel18   code_d 300
Rsel19   sel19   code_d 300
Rsel20   sel20   code_d 300
Rsel21   sel21   code_d 300
Rsel22   sel22   code_d 300
Rsel23   sel23   code_d 300
Rsel24   sel24   code_d 300
Rsel25   sel25   code_d 300
Rsel26   sel26   code_d 300
Rsel27   sel27   code_d 300
Rsel28   sel28   code_d 300
Rsel29   sel29   code_d 300
Rsel30   sel30   code_d 300
Rsel31   sel31   vss    300

* ---- pass, x and the TDC clock ----------------------------------------------
* pass held high as on a first pass, x idle, and one tdc_clk pulse during the
* code 31 pass through a buffer like the one in steer
Rpass    pass   pass_src 300
Vpass    pass_src 0    PWL(0 0 0.2n 0 {0.2n+tedge} {vsupply})
Rx       x      vss    300
Vck      ck_src 0      PWL(0 0 15.6n 0 {15.6n+tedge} {vsupply} 15.9n {vsupply} {15.9n+tedge} 0)
Xckb     tdc_clk ck_src vdd   vss  sg13g2_buf_2

* ---- device under test ------------------------------------------------------
Xdut     m x pass tdc_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ a b
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9
+ tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19
+ tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38 tdc39
+ tdc40 tdc41 tdc42 tdc43 tdc44 tdc45 tdc46 tdc47 tdc48 tdc49
+ tdc50 tdc51 tdc52 tdc53 tdc54 tdc55 tdc56 tdc57 tdc58 tdc59
+ tdc60 tdc61 tdc62 tdc63 tdc64 tdc65 tdc66 tdc67
+ vdd vss coarse_line

* ---- loads ------------------------------------------------------------------
* a: interpolator input inverter (about 2.5 fF) and the strobe nand in steer
* (about 2.2 fF); b: interpolator input inverter only
Ca       a      vss    4.7f
Cb       b      vss    2.5f
* each TDC bit: a logic input pin
Ctdc0   tdc0   vss 2f
Ctdc1   tdc1   vss 2f
Ctdc2   tdc2   vss 2f
Ctdc3   tdc3   vss 2f
Ctdc4   tdc4   vss 2f
Ctdc5   tdc5   vss 2f
Ctdc6   tdc6   vss 2f
Ctdc7   tdc7   vss 2f
Ctdc8   tdc8   vss 2f
Ctdc9   tdc9   vss 2f
Ctdc10  tdc10  vss 2f
Ctdc11  tdc11  vss 2f
Ctdc12  tdc12  vss 2f
Ctdc13  tdc13  vss 2f
Ctdc14  tdc14  vss 2f
Ctdc15  tdc15  vss 2f
Ctdc16  tdc16  vss 2f
Ctdc17  tdc17  vss 2f
Ctdc18  tdc18  vss 2f
Ctdc19  tdc19  vss 2f
Ctdc20  tdc20  vss 2f
Ctdc21  tdc21  vss 2f
Ctdc22  tdc22  vss 2f
Ctdc23  tdc23  vss 2f
Ctdc24  tdc24  vss 2f
Ctdc25  tdc25  vss 2f
Ctdc26  tdc26  vss 2f
Ctdc27  tdc27  vss 2f
Ctdc28  tdc28  vss 2f
Ctdc29  tdc29  vss 2f
Ctdc30  tdc30  vss 2f
Ctdc31  tdc31  vss 2f
Ctdc32  tdc32  vss 2f
Ctdc33  tdc33  vss 2f
Ctdc34  tdc34  vss 2f
Ctdc35  tdc35  vss 2f
Ctdc36  tdc36  vss 2f
Ctdc37  tdc37  vss 2f
Ctdc38  tdc38  vss 2f
Ctdc39  tdc39  vss 2f
Ctdc40  tdc40  vss 2f
Ctdc41  tdc41  vss 2f
Ctdc42  tdc42  vss 2f
Ctdc43  tdc43  vss 2f
Ctdc44  tdc44  vss 2f
Ctdc45  tdc45  vss 2f
Ctdc46  tdc46  vss 2f
Ctdc47  tdc47  vss 2f
Ctdc48  tdc48  vss 2f
Ctdc49  tdc49  vss 2f
Ctdc50  tdc50  vss 2f
Ctdc51  tdc51  vss 2f
Ctdc52  tdc52  vss 2f
Ctdc53  tdc53  vss 2f
Ctdc54  tdc54  vss 2f
Ctdc55  tdc55  vss 2f
Ctdc56  tdc56  vss 2f
Ctdc57  tdc57  vss 2f
Ctdc58  tdc58  vss 2f
Ctdc59  tdc59  vss 2f
Ctdc60  tdc60  vss 2f
Ctdc61  tdc61  vss 2f
Ctdc62  tdc62  vss 2f
Ctdc63  tdc63  vss 2f
Ctdc64  tdc64  vss 2f
Ctdc65  tdc65  vss 2f
Ctdc66  tdc66  vss 2f
Ctdc67  tdc67  vss 2f

* ---- analysis ---------------------------------------------------------------
.tran 5p 22.6n

.control
run
meas tran vsup find v(vdd) at=0.1n
let half = vsup / 2

meas tran m_r1 when v(m)=half rise=1
meas tran m_f1 when v(m)=half fall=1
meas tran a_r1 when v(a)=half rise=1
meas tran a_f1 when v(a)=half fall=1
meas tran b_r1 when v(b)=half rise=1
meas tran b_f1 when v(b)=half fall=1
let pass_c0_rise_ps = (a_r1 - m_r1) * 1e12
let pass_c0_fall_ps = (a_f1 - m_f1) * 1e12
let ab_c0_rise_ps = (b_r1 - a_r1) * 1e12
let ab_c0_fall_ps = (b_f1 - a_f1) * 1e12
let width_m_c0_ps = (m_f1 - m_r1) * 1e12
let width_a_c0_ps = (a_f1 - a_r1) * 1e12
echo pass_c0_rise_ps = $&pass_c0_rise_ps
echo pass_c0_fall_ps = $&pass_c0_fall_ps
echo ab_c0_rise_ps = $&ab_c0_rise_ps
echo ab_c0_fall_ps = $&ab_c0_fall_ps
echo width_m_c0_ps = $&width_m_c0_ps
echo width_a_c0_ps = $&width_a_c0_ps

meas tran m_r2 when v(m)=half rise=2
meas tran m_f2 when v(m)=half fall=2
meas tran a_r2 when v(a)=half rise=2
meas tran a_f2 when v(a)=half fall=2
meas tran b_r2 when v(b)=half rise=2
meas tran b_f2 when v(b)=half fall=2
let pass_c1_rise_ps = (a_r2 - m_r2) * 1e12
let pass_c1_fall_ps = (a_f2 - m_f2) * 1e12
let ab_c1_rise_ps = (b_r2 - a_r2) * 1e12
let ab_c1_fall_ps = (b_f2 - a_f2) * 1e12
let width_m_c1_ps = (m_f2 - m_r2) * 1e12
let width_a_c1_ps = (a_f2 - a_r2) * 1e12
echo pass_c1_rise_ps = $&pass_c1_rise_ps
echo pass_c1_fall_ps = $&pass_c1_fall_ps
echo ab_c1_rise_ps = $&ab_c1_rise_ps
echo ab_c1_fall_ps = $&ab_c1_fall_ps
echo width_m_c1_ps = $&width_m_c1_ps
echo width_a_c1_ps = $&width_a_c1_ps

meas tran m_r3 when v(m)=half rise=3
meas tran m_f3 when v(m)=half fall=3
meas tran a_r3 when v(a)=half rise=3
meas tran a_f3 when v(a)=half fall=3
meas tran b_r3 when v(b)=half rise=3
meas tran b_f3 when v(b)=half fall=3
let pass_c15_rise_ps = (a_r3 - m_r3) * 1e12
let pass_c15_fall_ps = (a_f3 - m_f3) * 1e12
let ab_c15_rise_ps = (b_r3 - a_r3) * 1e12
let ab_c15_fall_ps = (b_f3 - a_f3) * 1e12
let width_m_c15_ps = (m_f3 - m_r3) * 1e12
let width_a_c15_ps = (a_f3 - a_r3) * 1e12
echo pass_c15_rise_ps = $&pass_c15_rise_ps
echo pass_c15_fall_ps = $&pass_c15_fall_ps
echo ab_c15_rise_ps = $&ab_c15_rise_ps
echo ab_c15_fall_ps = $&ab_c15_fall_ps
echo width_m_c15_ps = $&width_m_c15_ps
echo width_a_c15_ps = $&width_a_c15_ps

meas tran m_r4 when v(m)=half rise=4
meas tran m_f4 when v(m)=half fall=4
meas tran a_r4 when v(a)=half rise=4
meas tran a_f4 when v(a)=half fall=4
meas tran b_r4 when v(b)=half rise=4
meas tran b_f4 when v(b)=half fall=4
let pass_c16_rise_ps = (a_r4 - m_r4) * 1e12
let pass_c16_fall_ps = (a_f4 - m_f4) * 1e12
let ab_c16_rise_ps = (b_r4 - a_r4) * 1e12
let ab_c16_fall_ps = (b_f4 - a_f4) * 1e12
let width_m_c16_ps = (m_f4 - m_r4) * 1e12
let width_a_c16_ps = (a_f4 - a_r4) * 1e12
echo pass_c16_rise_ps = $&pass_c16_rise_ps
echo pass_c16_fall_ps = $&pass_c16_fall_ps
echo ab_c16_rise_ps = $&ab_c16_rise_ps
echo ab_c16_fall_ps = $&ab_c16_fall_ps
echo width_m_c16_ps = $&width_m_c16_ps
echo width_a_c16_ps = $&width_a_c16_ps

meas tran m_r5 when v(m)=half rise=5
meas tran m_f5 when v(m)=half fall=5
meas tran a_r5 when v(a)=half rise=5
meas tran a_f5 when v(a)=half fall=5
meas tran b_r5 when v(b)=half rise=5
meas tran b_f5 when v(b)=half fall=5
let pass_c31_rise_ps = (a_r5 - m_r5) * 1e12
let pass_c31_fall_ps = (a_f5 - m_f5) * 1e12
let ab_c31_rise_ps = (b_r5 - a_r5) * 1e12
let ab_c31_fall_ps = (b_f5 - a_f5) * 1e12
let width_m_c31_ps = (m_f5 - m_r5) * 1e12
let width_a_c31_ps = (a_f5 - a_r5) * 1e12
echo pass_c31_rise_ps = $&pass_c31_rise_ps
echo pass_c31_fall_ps = $&pass_c31_fall_ps
echo ab_c31_rise_ps = $&ab_c31_rise_ps
echo ab_c31_fall_ps = $&ab_c31_fall_ps
echo width_m_c31_ps = $&width_m_c31_ps
echo width_a_c31_ps = $&width_a_c31_ps

* coarse step from the ends and from the middle pair
let step_ps = (pass_c31_rise_ps + pass_c31_fall_ps - pass_c0_rise_ps - pass_c0_fall_ps) / 62
let step_mid_ps = (pass_c16_rise_ps + pass_c16_fall_ps - pass_c15_rise_ps - pass_c15_fall_ps) / 2
let width_ratio_c31 = width_a_c31_ps / width_m_c31_ps
echo step_ps = $&step_ps
echo step_mid_ps = $&step_mid_ps
echo width_ratio_c31 = $&width_ratio_c31

* TDC capture, tdc0 first
meas tran ck_r when v(tdc_clk)=half rise=1
let capture_ns = ck_r * 1e9
echo capture_ns = $&capture_ns
let ones = 0
meas tran q0 find v(tdc0) at=16.6n
let bit0 = q0 gt half
let ones = ones + bit0
meas tran q1 find v(tdc1) at=16.6n
let bit1 = q1 gt half
let ones = ones + bit1
meas tran q2 find v(tdc2) at=16.6n
let bit2 = q2 gt half
let ones = ones + bit2
meas tran q3 find v(tdc3) at=16.6n
let bit3 = q3 gt half
let ones = ones + bit3
meas tran q4 find v(tdc4) at=16.6n
let bit4 = q4 gt half
let ones = ones + bit4
meas tran q5 find v(tdc5) at=16.6n
let bit5 = q5 gt half
let ones = ones + bit5
meas tran q6 find v(tdc6) at=16.6n
let bit6 = q6 gt half
let ones = ones + bit6
meas tran q7 find v(tdc7) at=16.6n
let bit7 = q7 gt half
let ones = ones + bit7
meas tran q8 find v(tdc8) at=16.6n
let bit8 = q8 gt half
let ones = ones + bit8
meas tran q9 find v(tdc9) at=16.6n
let bit9 = q9 gt half
let ones = ones + bit9
meas tran q10 find v(tdc10) at=16.6n
let bit10 = q10 gt half
let ones = ones + bit10
meas tran q11 find v(tdc11) at=16.6n
let bit11 = q11 gt half
let ones = ones + bit11
meas tran q12 find v(tdc12) at=16.6n
let bit12 = q12 gt half
let ones = ones + bit12
meas tran q13 find v(tdc13) at=16.6n
let bit13 = q13 gt half
let ones = ones + bit13
meas tran q14 find v(tdc14) at=16.6n
let bit14 = q14 gt half
let ones = ones + bit14
meas tran q15 find v(tdc15) at=16.6n
let bit15 = q15 gt half
let ones = ones + bit15
meas tran q16 find v(tdc16) at=16.6n
let bit16 = q16 gt half
let ones = ones + bit16
meas tran q17 find v(tdc17) at=16.6n
let bit17 = q17 gt half
let ones = ones + bit17
meas tran q18 find v(tdc18) at=16.6n
let bit18 = q18 gt half
let ones = ones + bit18
meas tran q19 find v(tdc19) at=16.6n
let bit19 = q19 gt half
let ones = ones + bit19
meas tran q20 find v(tdc20) at=16.6n
let bit20 = q20 gt half
let ones = ones + bit20
meas tran q21 find v(tdc21) at=16.6n
let bit21 = q21 gt half
let ones = ones + bit21
meas tran q22 find v(tdc22) at=16.6n
let bit22 = q22 gt half
let ones = ones + bit22
meas tran q23 find v(tdc23) at=16.6n
let bit23 = q23 gt half
let ones = ones + bit23
meas tran q24 find v(tdc24) at=16.6n
let bit24 = q24 gt half
let ones = ones + bit24
meas tran q25 find v(tdc25) at=16.6n
let bit25 = q25 gt half
let ones = ones + bit25
meas tran q26 find v(tdc26) at=16.6n
let bit26 = q26 gt half
let ones = ones + bit26
meas tran q27 find v(tdc27) at=16.6n
let bit27 = q27 gt half
let ones = ones + bit27
meas tran q28 find v(tdc28) at=16.6n
let bit28 = q28 gt half
let ones = ones + bit28
meas tran q29 find v(tdc29) at=16.6n
let bit29 = q29 gt half
let ones = ones + bit29
meas tran q30 find v(tdc30) at=16.6n
let bit30 = q30 gt half
let ones = ones + bit30
meas tran q31 find v(tdc31) at=16.6n
let bit31 = q31 gt half
let ones = ones + bit31
meas tran q32 find v(tdc32) at=16.6n
let bit32 = q32 gt half
let ones = ones + bit32
meas tran q33 find v(tdc33) at=16.6n
let bit33 = q33 gt half
let ones = ones + bit33
meas tran q34 find v(tdc34) at=16.6n
let bit34 = q34 gt half
let ones = ones + bit34
meas tran q35 find v(tdc35) at=16.6n
let bit35 = q35 gt half
let ones = ones + bit35
meas tran q36 find v(tdc36) at=16.6n
let bit36 = q36 gt half
let ones = ones + bit36
meas tran q37 find v(tdc37) at=16.6n
let bit37 = q37 gt half
let ones = ones + bit37
meas tran q38 find v(tdc38) at=16.6n
let bit38 = q38 gt half
let ones = ones + bit38
meas tran q39 find v(tdc39) at=16.6n
let bit39 = q39 gt half
let ones = ones + bit39
meas tran q40 find v(tdc40) at=16.6n
let bit40 = q40 gt half
let ones = ones + bit40
meas tran q41 find v(tdc41) at=16.6n
let bit41 = q41 gt half
let ones = ones + bit41
meas tran q42 find v(tdc42) at=16.6n
let bit42 = q42 gt half
let ones = ones + bit42
meas tran q43 find v(tdc43) at=16.6n
let bit43 = q43 gt half
let ones = ones + bit43
meas tran q44 find v(tdc44) at=16.6n
let bit44 = q44 gt half
let ones = ones + bit44
meas tran q45 find v(tdc45) at=16.6n
let bit45 = q45 gt half
let ones = ones + bit45
meas tran q46 find v(tdc46) at=16.6n
let bit46 = q46 gt half
let ones = ones + bit46
meas tran q47 find v(tdc47) at=16.6n
let bit47 = q47 gt half
let ones = ones + bit47
meas tran q48 find v(tdc48) at=16.6n
let bit48 = q48 gt half
let ones = ones + bit48
meas tran q49 find v(tdc49) at=16.6n
let bit49 = q49 gt half
let ones = ones + bit49
meas tran q50 find v(tdc50) at=16.6n
let bit50 = q50 gt half
let ones = ones + bit50
meas tran q51 find v(tdc51) at=16.6n
let bit51 = q51 gt half
let ones = ones + bit51
meas tran q52 find v(tdc52) at=16.6n
let bit52 = q52 gt half
let ones = ones + bit52
meas tran q53 find v(tdc53) at=16.6n
let bit53 = q53 gt half
let ones = ones + bit53
meas tran q54 find v(tdc54) at=16.6n
let bit54 = q54 gt half
let ones = ones + bit54
meas tran q55 find v(tdc55) at=16.6n
let bit55 = q55 gt half
let ones = ones + bit55
meas tran q56 find v(tdc56) at=16.6n
let bit56 = q56 gt half
let ones = ones + bit56
meas tran q57 find v(tdc57) at=16.6n
let bit57 = q57 gt half
let ones = ones + bit57
meas tran q58 find v(tdc58) at=16.6n
let bit58 = q58 gt half
let ones = ones + bit58
meas tran q59 find v(tdc59) at=16.6n
let bit59 = q59 gt half
let ones = ones + bit59
meas tran q60 find v(tdc60) at=16.6n
let bit60 = q60 gt half
let ones = ones + bit60
meas tran q61 find v(tdc61) at=16.6n
let bit61 = q61 gt half
let ones = ones + bit61
meas tran q62 find v(tdc62) at=16.6n
let bit62 = q62 gt half
let ones = ones + bit62
meas tran q63 find v(tdc63) at=16.6n
let bit63 = q63 gt half
let ones = ones + bit63
meas tran q64 find v(tdc64) at=16.6n
let bit64 = q64 gt half
let ones = ones + bit64
meas tran q65 find v(tdc65) at=16.6n
let bit65 = q65 gt half
let ones = ones + bit65
meas tran q66 find v(tdc66) at=16.6n
let bit66 = q66 gt half
let ones = ones + bit66
meas tran q67 find v(tdc67) at=16.6n
let bit67 = q67 gt half
let ones = ones + bit67
echo tdc_bits = $&bit0$&bit1$&bit2$&bit3$&bit4$&bit5$&bit6$&bit7$&bit8$&bit9$&bit10$&bit11$&bit12$&bit13$&bit14$&bit15$&bit16$&bit17$&bit18$&bit19$&bit20$&bit21$&bit22$&bit23$&bit24$&bit25$&bit26$&bit27$&bit28$&bit29$&bit30$&bit31$&bit32$&bit33$&bit34$&bit35$&bit36$&bit37$&bit38$&bit39$&bit40$&bit41$&bit42$&bit43$&bit44$&bit45$&bit46$&bit47$&bit48$&bit49$&bit50$&bit51$&bit52$&bit53$&bit54$&bit55$&bit56$&bit57$&bit58$&bit59$&bit60$&bit61$&bit62$&bit63$&bit64$&bit65$&bit66$&bit67
echo tdc_ones = $&ones
.endc

.end
