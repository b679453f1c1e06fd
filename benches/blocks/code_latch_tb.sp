code_latch characterisation: strobe load, gating and load_now
* ---------------------------------------------------------------------------
* code_latch_tb.sp  Code register load, gating and load_now
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.include sg13g2_stdcell.spice
.include ../../analog/dflop.sp
.include ../../analog/code_latch.sp

.param vsupply = 1.2
.param tedge   = 50p

.option method=trap

* ---- supply -----------------------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* ---- codes ------------------------------------------------------------------
* (coarse, fine) = (5, 3) from the start, (3, 9) at 2.0 ns and (20, 14) at 4.0 ns.
* Bits with the same history share a source, and every bit has its own kit
* buffer as from the logic.
Vcode000 code000 0 PWL(0 0)
Vcode001 code001 0 PWL(0 0 4.0n 0 {4.0n+tedge} {vsupply})
Vcode011 code011 0 PWL(0 0 2.0n 0 {2.0n+tedge} {vsupply})
Vcode101 code101 0 PWL(0 {vsupply} 2.0n {vsupply} {2.0n+tedge} 0 4.0n 0 {4.0n+tedge} {vsupply})
Vcode111 code111 0 PWL(0 {vsupply})

Xb_coarse20 coarse20 code000 vdd vss sg13g2_buf_1
Xb_coarse21 coarse21 code000 vdd vss sg13g2_buf_1
Xb_coarse22 coarse22 code000 vdd vss sg13g2_buf_1
Xb_coarse23 coarse23 code000 vdd vss sg13g2_buf_1
Xb_coarse24 coarse24 code000 vdd vss sg13g2_buf_1
Xb_coarse25 coarse25 code000 vdd vss sg13g2_buf_1
Xb_coarse26 coarse26 code000 vdd vss sg13g2_buf_1
Xb_coarse27 coarse27 code000 vdd vss sg13g2_buf_1
Xb_coarse28 coarse28 code000 vdd vss sg13g2_buf_1
Xb_coarse29 coarse29 code000 vdd vss sg13g2_buf_1
Xb_coarse30 coarse30 code000 vdd vss sg13g2_buf_1
Xb_coarse31 coarse31 code000 vdd vss sg13g2_buf_1
Xb_fine14   fine14   code000 vdd vss sg13g2_buf_1
Xb_fine15   fine15   code000 vdd vss sg13g2_buf_1
Xb_coarse5  coarse5  code001 vdd vss sg13g2_buf_1
Xb_coarse6  coarse6  code001 vdd vss sg13g2_buf_1
Xb_coarse7  coarse7  code001 vdd vss sg13g2_buf_1
Xb_coarse8  coarse8  code001 vdd vss sg13g2_buf_1
Xb_coarse9  coarse9  code001 vdd vss sg13g2_buf_1
Xb_coarse10 coarse10 code001 vdd vss sg13g2_buf_1
Xb_coarse11 coarse11 code001 vdd vss sg13g2_buf_1
Xb_coarse12 coarse12 code001 vdd vss sg13g2_buf_1
Xb_coarse13 coarse13 code001 vdd vss sg13g2_buf_1
Xb_coarse14 coarse14 code001 vdd vss sg13g2_buf_1
Xb_coarse15 coarse15 code001 vdd vss sg13g2_buf_1
Xb_coarse16 coarse16 code001 vdd vss sg13g2_buf_1
Xb_coarse17 coarse17 code001 vdd vss sg13g2_buf_1
Xb_coarse18 coarse18 code001 vdd vss sg13g2_buf_1
Xb_coarse19 coarse19 code001 vdd vss sg13g2_buf_1
Xb_fine9    fine9    code001 vdd vss sg13g2_buf_1
Xb_fine10   fine10   code001 vdd vss sg13g2_buf_1
Xb_fine11   fine11   code001 vdd vss sg13g2_buf_1
Xb_fine12   fine12   code001 vdd vss sg13g2_buf_1
Xb_fine13   fine13   code001 vdd vss sg13g2_buf_1
Xb_fine3    fine3    code011 vdd vss sg13g2_buf_1
Xb_fine4    fine4    code011 vdd vss sg13g2_buf_1
Xb_fine5    fine5    code011 vdd vss sg13g2_buf_1
Xb_fine6    fine6    code011 vdd vss sg13g2_buf_1
Xb_fine7    fine7    code011 vdd vss sg13g2_buf_1
Xb_fine8    fine8    code011 vdd vss sg13g2_buf_1
Xb_coarse3  coarse3  code101 vdd vss sg13g2_buf_1
Xb_coarse4  coarse4  code101 vdd vss sg13g2_buf_1
Xb_coarse0  coarse0  code111 vdd vss sg13g2_buf_1
Xb_coarse1  coarse1  code111 vdd vss sg13g2_buf_1
Xb_coarse2  coarse2  code111 vdd vss sg13g2_buf_1
Xb_fine0    fine0    code111 vdd vss sg13g2_buf_1
Xb_fine1    fine1    code111 vdd vss sg13g2_buf_1
Xb_fine2    fine2    code111 vdd vss sg13g2_buf_1

* ---- control ----------------------------------------------------------------
* load is high for the first two strobes, low for the third, and pulses once
* while strobe is low; load_now is one 8 ns logic cycle with the line empty
Vload    load_src 0     PWL(0 {vsupply} 3.8n {vsupply} {3.8n+tedge} 0 5.6n 0 {5.6n+tedge} {vsupply} 6.2n {vsupply} {6.2n+tedge} 0)
Vnow     now_src 0      PWL(0 0 7.0n 0 {7.0n+tedge} {vsupply} 15.0n {vsupply} {15.0n+tedge} 0)
Vstrobe  stb_src 0      PWL(0 0 1.0n 0 {1.0n+tedge} {vsupply} {1.0n+200p} {vsupply} {1.0n+200p+tedge} 0 3.0n 0 {3.0n+tedge} {vsupply} {3.0n+200p} {vsupply} {3.0n+200p+tedge} 0 5.0n 0 {5.0n+tedge} {vsupply} {5.0n+200p} {vsupply} {5.0n+200p+tedge} 0)
Xb_load  load   load_src vdd vss sg13g2_buf_1
Xb_now   load_now now_src vdd vss sg13g2_buf_1
* strobe comes from an inverter in steer
Xi_stb1  stb_b  stb_src vdd vss sg13g2_inv_1
Xi_stb2  strobe stb_b  vdd vss sg13g2_inv_1

* ---- device under test ------------------------------------------------------
Xdut
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 coarse31
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ load load_now strobe
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss code_latch

* ---- loads ------------------------------------------------------------------
* sel: two nand inputs of 1.26u and the select inverter of one lattice unit
Csel0    sel0    vss 6.5f
Csel1    sel1    vss 6.5f
Csel2    sel2    vss 6.5f
Csel3    sel3    vss 6.5f
Csel4    sel4    vss 6.5f
Csel5    sel5    vss 6.5f
Csel6    sel6    vss 6.5f
Csel7    sel7    vss 6.5f
Csel8    sel8    vss 6.5f
Csel9    sel9    vss 6.5f
Csel10   sel10   vss 6.5f
Csel11   sel11   vss 6.5f
Csel12   sel12   vss 6.5f
Csel13   sel13   vss 6.5f
Csel14   sel14   vss 6.5f
Csel15   sel15   vss 6.5f
Csel16   sel16   vss 6.5f
Csel17   sel17   vss 6.5f
Csel18   sel18   vss 6.5f
Csel19   sel19   vss 6.5f
Csel20   sel20   vss 6.5f
Csel21   sel21   vss 6.5f
Csel22   sel22   vss 6.5f
Csel23   sel23   vss 6.5f
Csel24   sel24   vss 6.5f
Csel25   sel25   vss 6.5f
Csel26   sel26   vss 6.5f
Csel27   sel27   vss 6.5f
Csel28   sel28   vss 6.5f
Csel29   sel29   vss 6.5f
Csel30   sel30   vss 6.5f
Csel31   sel31   vss 6.5f
* en: two tri-state enable pairs of the interpolator, about 4 fF each
Cen0     en0     vss 8f
Cen1     en1     vss 8f
Cen2     en2     vss 8f
Cen3     en3     vss 8f
Cen4     en4     vss 8f
Cen5     en5     vss 8f
Cen6     en6     vss 8f
Cen7     en7     vss 8f
Cen8     en8     vss 8f
Cen9     en9     vss 8f
Cen10    en10    vss 8f
Cen11    en11    vss 8f
Cen12    en12    vss 8f
Cen13    en13    vss 8f
Cen14    en14    vss 8f
Cen15    en15    vss 8f

* ---- analysis ---------------------------------------------------------------
.tran 5p 16.5n

.control
run
meas tran vsup find v(vdd) at=0.1n
let half = vsup / 2

* strobe_load_errors: expect (coarse, fine) = (5, 3) at 1.8 ns
let strobe_load_errors = 0
meas tran v_strobe_load_errors_s0 find v(sel0) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s0 gt half) - 1)
meas tran v_strobe_load_errors_s1 find v(sel1) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s1 gt half) - 1)
meas tran v_strobe_load_errors_s2 find v(sel2) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s2 gt half) - 1)
meas tran v_strobe_load_errors_s3 find v(sel3) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s3 gt half) - 1)
meas tran v_strobe_load_errors_s4 find v(sel4) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s4 gt half) - 1)
meas tran v_strobe_load_errors_s5 find v(sel5) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s5 gt half) - 0)
meas tran v_strobe_load_errors_s6 find v(sel6) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s6 gt half) - 0)
meas tran v_strobe_load_errors_s7 find v(sel7) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s7 gt half) - 0)
meas tran v_strobe_load_errors_s8 find v(sel8) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s8 gt half) - 0)
meas tran v_strobe_load_errors_s9 find v(sel9) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s9 gt half) - 0)
meas tran v_strobe_load_errors_s10 find v(sel10) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s10 gt half) - 0)
meas tran v_strobe_load_errors_s11 find v(sel11) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s11 gt half) - 0)
meas tran v_strobe_load_errors_s12 find v(sel12) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s12 gt half) - 0)
meas tran v_strobe_load_errors_s13 find v(sel13) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s13 gt half) - 0)
meas tran v_strobe_load_errors_s14 find v(sel14) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s14 gt half) - 0)
meas tran v_strobe_load_errors_s15 find v(sel15) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s15 gt half) - 0)
meas tran v_strobe_load_errors_s16 find v(sel16) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s16 gt half) - 0)
meas tran v_strobe_load_errors_s17 find v(sel17) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s17 gt half) - 0)
meas tran v_strobe_load_errors_s18 find v(sel18) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s18 gt half) - 0)
meas tran v_strobe_load_errors_s19 find v(sel19) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s19 gt half) - 0)
meas tran v_strobe_load_errors_s20 find v(sel20) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s20 gt half) - 0)
meas tran v_strobe_load_errors_s21 find v(sel21) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s21 gt half) - 0)
meas tran v_strobe_load_errors_s22 find v(sel22) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s22 gt half) - 0)
meas tran v_strobe_load_errors_s23 find v(sel23) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s23 gt half) - 0)
meas tran v_strobe_load_errors_s24 find v(sel24) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s24 gt half) - 0)
meas tran v_strobe_load_errors_s25 find v(sel25) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s25 gt half) - 0)
meas tran v_strobe_load_errors_s26 find v(sel26) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s26 gt half) - 0)
meas tran v_strobe_load_errors_s27 find v(sel27) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s27 gt half) - 0)
meas tran v_strobe_load_errors_s28 find v(sel28) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s28 gt half) - 0)
meas tran v_strobe_load_errors_s29 find v(sel29) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s29 gt half) - 0)
meas tran v_strobe_load_errors_s30 find v(sel30) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s30 gt half) - 0)
meas tran v_strobe_load_errors_s31 find v(sel31) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_s31 gt half) - 0)
meas tran v_strobe_load_errors_e0 find v(en0) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e0 gt half) - 1)
meas tran v_strobe_load_errors_e1 find v(en1) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e1 gt half) - 1)
meas tran v_strobe_load_errors_e2 find v(en2) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e2 gt half) - 1)
meas tran v_strobe_load_errors_e3 find v(en3) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e3 gt half) - 0)
meas tran v_strobe_load_errors_e4 find v(en4) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e4 gt half) - 0)
meas tran v_strobe_load_errors_e5 find v(en5) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e5 gt half) - 0)
meas tran v_strobe_load_errors_e6 find v(en6) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e6 gt half) - 0)
meas tran v_strobe_load_errors_e7 find v(en7) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e7 gt half) - 0)
meas tran v_strobe_load_errors_e8 find v(en8) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e8 gt half) - 0)
meas tran v_strobe_load_errors_e9 find v(en9) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e9 gt half) - 0)
meas tran v_strobe_load_errors_e10 find v(en10) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e10 gt half) - 0)
meas tran v_strobe_load_errors_e11 find v(en11) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e11 gt half) - 0)
meas tran v_strobe_load_errors_e12 find v(en12) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e12 gt half) - 0)
meas tran v_strobe_load_errors_e13 find v(en13) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e13 gt half) - 0)
meas tran v_strobe_load_errors_e14 find v(en14) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e14 gt half) - 0)
meas tran v_strobe_load_errors_e15 find v(en15) at=1.8n
let strobe_load_errors = strobe_load_errors + abs((v_strobe_load_errors_e15 gt half) - 0)
echo strobe_load_errors = $&strobe_load_errors

* strobe_reload_errors: expect (coarse, fine) = (3, 9) at 3.8 ns
let strobe_reload_errors = 0
meas tran v_strobe_reload_errors_s0 find v(sel0) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s0 gt half) - 1)
meas tran v_strobe_reload_errors_s1 find v(sel1) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s1 gt half) - 1)
meas tran v_strobe_reload_errors_s2 find v(sel2) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s2 gt half) - 1)
meas tran v_strobe_reload_errors_s3 find v(sel3) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s3 gt half) - 0)
meas tran v_strobe_reload_errors_s4 find v(sel4) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s4 gt half) - 0)
meas tran v_strobe_reload_errors_s5 find v(sel5) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s5 gt half) - 0)
meas tran v_strobe_reload_errors_s6 find v(sel6) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s6 gt half) - 0)
meas tran v_strobe_reload_errors_s7 find v(sel7) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s7 gt half) - 0)
meas tran v_strobe_reload_errors_s8 find v(sel8) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s8 gt half) - 0)
meas tran v_strobe_reload_errors_s9 find v(sel9) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s9 gt half) - 0)
meas tran v_strobe_reload_errors_s10 find v(sel10) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s10 gt half) - 0)
meas tran v_strobe_reload_errors_s11 find v(sel11) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s11 gt half) - 0)
meas tran v_strobe_reload_errors_s12 find v(sel12) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s12 gt half) - 0)
meas tran v_strobe_reload_errors_s13 find v(sel13) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s13 gt half) - 0)
meas tran v_strobe_reload_errors_s14 find v(sel14) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s14 gt half) - 0)
meas tran v_strobe_reload_errors_s15 find v(sel15) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s15 gt half) - 0)
meas tran v_strobe_reload_errors_s16 find v(sel16) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s16 gt half) - 0)
meas tran v_strobe_reload_errors_s17 find v(sel17) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s17 gt half) - 0)
meas tran v_strobe_reload_errors_s18 find v(sel18) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s18 gt half) - 0)
meas tran v_strobe_reload_errors_s19 find v(sel19) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s19 gt half) - 0)
meas tran v_strobe_reload_errors_s20 find v(sel20) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s20 gt half) - 0)
meas tran v_strobe_reload_errors_s21 find v(sel21) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s21 gt half) - 0)
meas tran v_strobe_reload_errors_s22 find v(sel22) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s22 gt half) - 0)
meas tran v_strobe_reload_errors_s23 find v(sel23) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s23 gt half) - 0)
meas tran v_strobe_reload_errors_s24 find v(sel24) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s24 gt half) - 0)
meas tran v_strobe_reload_errors_s25 find v(sel25) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s25 gt half) - 0)
meas tran v_strobe_reload_errors_s26 find v(sel26) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s26 gt half) - 0)
meas tran v_strobe_reload_errors_s27 find v(sel27) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s27 gt half) - 0)
meas tran v_strobe_reload_errors_s28 find v(sel28) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s28 gt half) - 0)
meas tran v_strobe_reload_errors_s29 find v(sel29) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s29 gt half) - 0)
meas tran v_strobe_reload_errors_s30 find v(sel30) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s30 gt half) - 0)
meas tran v_strobe_reload_errors_s31 find v(sel31) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_s31 gt half) - 0)
meas tran v_strobe_reload_errors_e0 find v(en0) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e0 gt half) - 1)
meas tran v_strobe_reload_errors_e1 find v(en1) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e1 gt half) - 1)
meas tran v_strobe_reload_errors_e2 find v(en2) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e2 gt half) - 1)
meas tran v_strobe_reload_errors_e3 find v(en3) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e3 gt half) - 1)
meas tran v_strobe_reload_errors_e4 find v(en4) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e4 gt half) - 1)
meas tran v_strobe_reload_errors_e5 find v(en5) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e5 gt half) - 1)
meas tran v_strobe_reload_errors_e6 find v(en6) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e6 gt half) - 1)
meas tran v_strobe_reload_errors_e7 find v(en7) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e7 gt half) - 1)
meas tran v_strobe_reload_errors_e8 find v(en8) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e8 gt half) - 1)
meas tran v_strobe_reload_errors_e9 find v(en9) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e9 gt half) - 0)
meas tran v_strobe_reload_errors_e10 find v(en10) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e10 gt half) - 0)
meas tran v_strobe_reload_errors_e11 find v(en11) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e11 gt half) - 0)
meas tran v_strobe_reload_errors_e12 find v(en12) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e12 gt half) - 0)
meas tran v_strobe_reload_errors_e13 find v(en13) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e13 gt half) - 0)
meas tran v_strobe_reload_errors_e14 find v(en14) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e14 gt half) - 0)
meas tran v_strobe_reload_errors_e15 find v(en15) at=3.8n
let strobe_reload_errors = strobe_reload_errors + abs((v_strobe_reload_errors_e15 gt half) - 0)
echo strobe_reload_errors = $&strobe_reload_errors

* hold_errors: expect (coarse, fine) = (3, 9) at 6.6 ns
let hold_errors = 0
meas tran v_hold_errors_s0 find v(sel0) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s0 gt half) - 1)
meas tran v_hold_errors_s1 find v(sel1) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s1 gt half) - 1)
meas tran v_hold_errors_s2 find v(sel2) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s2 gt half) - 1)
meas tran v_hold_errors_s3 find v(sel3) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s3 gt half) - 0)
meas tran v_hold_errors_s4 find v(sel4) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s4 gt half) - 0)
meas tran v_hold_errors_s5 find v(sel5) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s5 gt half) - 0)
meas tran v_hold_errors_s6 find v(sel6) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s6 gt half) - 0)
meas tran v_hold_errors_s7 find v(sel7) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s7 gt half) - 0)
meas tran v_hold_errors_s8 find v(sel8) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s8 gt half) - 0)
meas tran v_hold_errors_s9 find v(sel9) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s9 gt half) - 0)
meas tran v_hold_errors_s10 find v(sel10) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s10 gt half) - 0)
meas tran v_hold_errors_s11 find v(sel11) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s11 gt half) - 0)
meas tran v_hold_errors_s12 find v(sel12) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s12 gt half) - 0)
meas tran v_hold_errors_s13 find v(sel13) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s13 gt half) - 0)
meas tran v_hold_errors_s14 find v(sel14) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s14 gt half) - 0)
meas tran v_hold_errors_s15 find v(sel15) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s15 gt half) - 0)
meas tran v_hold_errors_s16 find v(sel16) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s16 gt half) - 0)
meas tran v_hold_errors_s17 find v(sel17) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s17 gt half) - 0)
meas tran v_hold_errors_s18 find v(sel18) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s18 gt half) - 0)
meas tran v_hold_errors_s19 find v(sel19) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s19 gt half) - 0)
meas tran v_hold_errors_s20 find v(sel20) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s20 gt half) - 0)
meas tran v_hold_errors_s21 find v(sel21) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s21 gt half) - 0)
meas tran v_hold_errors_s22 find v(sel22) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s22 gt half) - 0)
meas tran v_hold_errors_s23 find v(sel23) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s23 gt half) - 0)
meas tran v_hold_errors_s24 find v(sel24) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s24 gt half) - 0)
meas tran v_hold_errors_s25 find v(sel25) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s25 gt half) - 0)
meas tran v_hold_errors_s26 find v(sel26) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s26 gt half) - 0)
meas tran v_hold_errors_s27 find v(sel27) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s27 gt half) - 0)
meas tran v_hold_errors_s28 find v(sel28) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s28 gt half) - 0)
meas tran v_hold_errors_s29 find v(sel29) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s29 gt half) - 0)
meas tran v_hold_errors_s30 find v(sel30) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s30 gt half) - 0)
meas tran v_hold_errors_s31 find v(sel31) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_s31 gt half) - 0)
meas tran v_hold_errors_e0 find v(en0) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e0 gt half) - 1)
meas tran v_hold_errors_e1 find v(en1) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e1 gt half) - 1)
meas tran v_hold_errors_e2 find v(en2) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e2 gt half) - 1)
meas tran v_hold_errors_e3 find v(en3) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e3 gt half) - 1)
meas tran v_hold_errors_e4 find v(en4) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e4 gt half) - 1)
meas tran v_hold_errors_e5 find v(en5) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e5 gt half) - 1)
meas tran v_hold_errors_e6 find v(en6) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e6 gt half) - 1)
meas tran v_hold_errors_e7 find v(en7) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e7 gt half) - 1)
meas tran v_hold_errors_e8 find v(en8) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e8 gt half) - 1)
meas tran v_hold_errors_e9 find v(en9) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e9 gt half) - 0)
meas tran v_hold_errors_e10 find v(en10) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e10 gt half) - 0)
meas tran v_hold_errors_e11 find v(en11) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e11 gt half) - 0)
meas tran v_hold_errors_e12 find v(en12) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e12 gt half) - 0)
meas tran v_hold_errors_e13 find v(en13) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e13 gt half) - 0)
meas tran v_hold_errors_e14 find v(en14) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e14 gt half) - 0)
meas tran v_hold_errors_e15 find v(en15) at=6.6n
let hold_errors = hold_errors + abs((v_hold_errors_e15 gt half) - 0)
echo hold_errors = $&hold_errors

* load_now_early_errors: expect (coarse, fine) = (3, 9) at 11.0 ns
let load_now_early_errors = 0
meas tran v_load_now_early_errors_s0 find v(sel0) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s0 gt half) - 1)
meas tran v_load_now_early_errors_s1 find v(sel1) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s1 gt half) - 1)
meas tran v_load_now_early_errors_s2 find v(sel2) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s2 gt half) - 1)
meas tran v_load_now_early_errors_s3 find v(sel3) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s3 gt half) - 0)
meas tran v_load_now_early_errors_s4 find v(sel4) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s4 gt half) - 0)
meas tran v_load_now_early_errors_s5 find v(sel5) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s5 gt half) - 0)
meas tran v_load_now_early_errors_s6 find v(sel6) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s6 gt half) - 0)
meas tran v_load_now_early_errors_s7 find v(sel7) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s7 gt half) - 0)
meas tran v_load_now_early_errors_s8 find v(sel8) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s8 gt half) - 0)
meas tran v_load_now_early_errors_s9 find v(sel9) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s9 gt half) - 0)
meas tran v_load_now_early_errors_s10 find v(sel10) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s10 gt half) - 0)
meas tran v_load_now_early_errors_s11 find v(sel11) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s11 gt half) - 0)
meas tran v_load_now_early_errors_s12 find v(sel12) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s12 gt half) - 0)
meas tran v_load_now_early_errors_s13 find v(sel13) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s13 gt half) - 0)
meas tran v_load_now_early_errors_s14 find v(sel14) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s14 gt half) - 0)
meas tran v_load_now_early_errors_s15 find v(sel15) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s15 gt half) - 0)
meas tran v_load_now_early_errors_s16 find v(sel16) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s16 gt half) - 0)
meas tran v_load_now_early_errors_s17 find v(sel17) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s17 gt half) - 0)
meas tran v_load_now_early_errors_s18 find v(sel18) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s18 gt half) - 0)
meas tran v_load_now_early_errors_s19 find v(sel19) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s19 gt half) - 0)
meas tran v_load_now_early_errors_s20 find v(sel20) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s20 gt half) - 0)
meas tran v_load_now_early_errors_s21 find v(sel21) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s21 gt half) - 0)
meas tran v_load_now_early_errors_s22 find v(sel22) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s22 gt half) - 0)
meas tran v_load_now_early_errors_s23 find v(sel23) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s23 gt half) - 0)
meas tran v_load_now_early_errors_s24 find v(sel24) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s24 gt half) - 0)
meas tran v_load_now_early_errors_s25 find v(sel25) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s25 gt half) - 0)
meas tran v_load_now_early_errors_s26 find v(sel26) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s26 gt half) - 0)
meas tran v_load_now_early_errors_s27 find v(sel27) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s27 gt half) - 0)
meas tran v_load_now_early_errors_s28 find v(sel28) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s28 gt half) - 0)
meas tran v_load_now_early_errors_s29 find v(sel29) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s29 gt half) - 0)
meas tran v_load_now_early_errors_s30 find v(sel30) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s30 gt half) - 0)
meas tran v_load_now_early_errors_s31 find v(sel31) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_s31 gt half) - 0)
meas tran v_load_now_early_errors_e0 find v(en0) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e0 gt half) - 1)
meas tran v_load_now_early_errors_e1 find v(en1) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e1 gt half) - 1)
meas tran v_load_now_early_errors_e2 find v(en2) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e2 gt half) - 1)
meas tran v_load_now_early_errors_e3 find v(en3) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e3 gt half) - 1)
meas tran v_load_now_early_errors_e4 find v(en4) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e4 gt half) - 1)
meas tran v_load_now_early_errors_e5 find v(en5) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e5 gt half) - 1)
meas tran v_load_now_early_errors_e6 find v(en6) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e6 gt half) - 1)
meas tran v_load_now_early_errors_e7 find v(en7) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e7 gt half) - 1)
meas tran v_load_now_early_errors_e8 find v(en8) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e8 gt half) - 1)
meas tran v_load_now_early_errors_e9 find v(en9) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e9 gt half) - 0)
meas tran v_load_now_early_errors_e10 find v(en10) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e10 gt half) - 0)
meas tran v_load_now_early_errors_e11 find v(en11) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e11 gt half) - 0)
meas tran v_load_now_early_errors_e12 find v(en12) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e12 gt half) - 0)
meas tran v_load_now_early_errors_e13 find v(en13) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e13 gt half) - 0)
meas tran v_load_now_early_errors_e14 find v(en14) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e14 gt half) - 0)
meas tran v_load_now_early_errors_e15 find v(en15) at=11.0n
let load_now_early_errors = load_now_early_errors + abs((v_load_now_early_errors_e15 gt half) - 0)
echo load_now_early_errors = $&load_now_early_errors

* load_now_errors: expect (coarse, fine) = (20, 14) at 15.8 ns
let load_now_errors = 0
meas tran v_load_now_errors_s0 find v(sel0) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s0 gt half) - 1)
meas tran v_load_now_errors_s1 find v(sel1) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s1 gt half) - 1)
meas tran v_load_now_errors_s2 find v(sel2) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s2 gt half) - 1)
meas tran v_load_now_errors_s3 find v(sel3) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s3 gt half) - 1)
meas tran v_load_now_errors_s4 find v(sel4) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s4 gt half) - 1)
meas tran v_load_now_errors_s5 find v(sel5) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s5 gt half) - 1)
meas tran v_load_now_errors_s6 find v(sel6) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s6 gt half) - 1)
meas tran v_load_now_errors_s7 find v(sel7) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s7 gt half) - 1)
meas tran v_load_now_errors_s8 find v(sel8) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s8 gt half) - 1)
meas tran v_load_now_errors_s9 find v(sel9) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s9 gt half) - 1)
meas tran v_load_now_errors_s10 find v(sel10) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s10 gt half) - 1)
meas tran v_load_now_errors_s11 find v(sel11) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s11 gt half) - 1)
meas tran v_load_now_errors_s12 find v(sel12) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s12 gt half) - 1)
meas tran v_load_now_errors_s13 find v(sel13) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s13 gt half) - 1)
meas tran v_load_now_errors_s14 find v(sel14) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s14 gt half) - 1)
meas tran v_load_now_errors_s15 find v(sel15) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s15 gt half) - 1)
meas tran v_load_now_errors_s16 find v(sel16) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s16 gt half) - 1)
meas tran v_load_now_errors_s17 find v(sel17) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s17 gt half) - 1)
meas tran v_load_now_errors_s18 find v(sel18) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s18 gt half) - 1)
meas tran v_load_now_errors_s19 find v(sel19) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s19 gt half) - 1)
meas tran v_load_now_errors_s20 find v(sel20) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s20 gt half) - 0)
meas tran v_load_now_errors_s21 find v(sel21) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s21 gt half) - 0)
meas tran v_load_now_errors_s22 find v(sel22) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s22 gt half) - 0)
meas tran v_load_now_errors_s23 find v(sel23) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s23 gt half) - 0)
meas tran v_load_now_errors_s24 find v(sel24) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s24 gt half) - 0)
meas tran v_load_now_errors_s25 find v(sel25) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s25 gt half) - 0)
meas tran v_load_now_errors_s26 find v(sel26) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s26 gt half) - 0)
meas tran v_load_now_errors_s27 find v(sel27) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s27 gt half) - 0)
meas tran v_load_now_errors_s28 find v(sel28) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s28 gt half) - 0)
meas tran v_load_now_errors_s29 find v(sel29) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s29 gt half) - 0)
meas tran v_load_now_errors_s30 find v(sel30) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s30 gt half) - 0)
meas tran v_load_now_errors_s31 find v(sel31) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_s31 gt half) - 0)
meas tran v_load_now_errors_e0 find v(en0) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e0 gt half) - 1)
meas tran v_load_now_errors_e1 find v(en1) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e1 gt half) - 1)
meas tran v_load_now_errors_e2 find v(en2) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e2 gt half) - 1)
meas tran v_load_now_errors_e3 find v(en3) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e3 gt half) - 1)
meas tran v_load_now_errors_e4 find v(en4) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e4 gt half) - 1)
meas tran v_load_now_errors_e5 find v(en5) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e5 gt half) - 1)
meas tran v_load_now_errors_e6 find v(en6) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e6 gt half) - 1)
meas tran v_load_now_errors_e7 find v(en7) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e7 gt half) - 1)
meas tran v_load_now_errors_e8 find v(en8) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e8 gt half) - 1)
meas tran v_load_now_errors_e9 find v(en9) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e9 gt half) - 1)
meas tran v_load_now_errors_e10 find v(en10) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e10 gt half) - 1)
meas tran v_load_now_errors_e11 find v(en11) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e11 gt half) - 1)
meas tran v_load_now_errors_e12 find v(en12) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e12 gt half) - 1)
meas tran v_load_now_errors_e13 find v(en13) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e13 gt half) - 1)
meas tran v_load_now_errors_e14 find v(en14) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e14 gt half) - 0)
meas tran v_load_now_errors_e15 find v(en15) at=15.8n
let load_now_errors = load_now_errors + abs((v_load_now_errors_e15 gt half) - 0)
echo load_now_errors = $&load_now_errors

* clock to output from the end of the second strobe and of load_now
meas tran stb_f2 when v(strobe)=half fall=2
meas tran sel3_f when v(sel3)=half fall=1
meas tran en3_r when v(en3)=half rise=1
let strobe_to_sel_fall_ps = (sel3_f - stb_f2) * 1e12
let strobe_to_en_rise_ps = (en3_r - stb_f2) * 1e12
echo strobe_to_sel_fall_ps = $&strobe_to_sel_fall_ps
echo strobe_to_en_rise_ps = $&strobe_to_en_rise_ps
meas tran now_f when v(load_now)=half fall=1
meas tran sel12_r when v(sel12)=half rise=1
let load_now_to_sel_ps = (sel12_r - now_f) * 1e12
echo load_now_to_sel_ps = $&load_now_to_sel_ps

* narrowest low phase of the flop clock on a strobe load
meas tran ck_lo_f when v(xdut.ck0)=half fall=2
meas tran ck_lo_r when v(xdut.ck0)=half rise=2
let clock_low_ps = (ck_lo_r - ck_lo_f) * 1e12
echo clock_low_ps = $&clock_low_ps

* exactly three loading edges: two strobes and the end of load_now
meas tran ck_third when v(xdut.ck0)=half rise=3
meas tran ck_last when v(xdut.ck0)=half rise=last
let extra_clock_edges = (ck_last - ck_third) gt 1e-12
echo extra_clock_edges = $&extra_clock_edges
.endc

.end
