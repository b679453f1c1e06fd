* ---------------------------------------------------------------------------
* coarse_line.sp  32-unit NAND lattice, replica step and TDC
* ---------------------------------------------------------------------------
.subckt coarse_line m x pass tdc_clk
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
+ vdd vss

* ---------------------------------------------------------------------------
* Lattice
* ---------------------------------------------------------------------------

* f<j> and r<j> are the forward and return outputs of unit j, and r0 is a.
* The last unit returns nothing, so its ri is tied low.

XU0   m    r1   sel0   f0   a    tapf0   tapr0   vdd vss lattice_unit
XU1   f0   r2   sel1   f1   r1   tapf1   tapr1   vdd vss lattice_unit
XU2   f1   r3   sel2   f2   r2   tapf2   tapr2   vdd vss lattice_unit
XU3   f2   r4   sel3   f3   r3   tapf3   tapr3   vdd vss lattice_unit
XU4   f3   r5   sel4   f4   r4   tapf4   tapr4   vdd vss lattice_unit
XU5   f4   r6   sel5   f5   r5   tapf5   tapr5   vdd vss lattice_unit
XU6   f5   r7   sel6   f6   r6   tapf6   tapr6   vdd vss lattice_unit
XU7   f6   r8   sel7   f7   r7   tapf7   tapr7   vdd vss lattice_unit
XU8   f7   r9   sel8   f8   r8   tapf8   tapr8   vdd vss lattice_unit
XU9   f8   r10  sel9   f9   r9   tapf9   tapr9   vdd vss lattice_unit
XU10  f9   r11  sel10  f10  r10  tapf10  tapr10  vdd vss lattice_unit
XU11  f10  r12  sel11  f11  r11  tapf11  tapr11  vdd vss lattice_unit
XU12  f11  r13  sel12  f12  r12  tapf12  tapr12  vdd vss lattice_unit
XU13  f12  r14  sel13  f13  r13  tapf13  tapr13  vdd vss lattice_unit
XU14  f13  r15  sel14  f14  r14  tapf14  tapr14  vdd vss lattice_unit
XU15  f14  r16  sel15  f15  r15  tapf15  tapr15  vdd vss lattice_unit
XU16  f15  r17  sel16  f16  r16  tapf16  tapr16  vdd vss lattice_unit
XU17  f16  r18  sel17  f17  r17  tapf17  tapr17  vdd vss lattice_unit
XU18  f17  r19  sel18  f18  r18  tapf18  tapr18  vdd vss lattice_unit
XU19  f18  r20  sel19  f19  r19  tapf19  tapr19  vdd vss lattice_unit
XU20  f19  r21  sel20  f20  r20  tapf20  tapr20  vdd vss lattice_unit
XU21  f20  r22  sel21  f21  r21  tapf21  tapr21  vdd vss lattice_unit
XU22  f21  r23  sel22  f22  r22  tapf22  tapr22  vdd vss lattice_unit
XU23  f22  r24  sel23  f23  r23  tapf23  tapr23  vdd vss lattice_unit
XU24  f23  r25  sel24  f24  r24  tapf24  tapr24  vdd vss lattice_unit
XU25  f24  r26  sel25  f25  r25  tapf25  tapr25  vdd vss lattice_unit
XU26  f25  r27  sel26  f26  r26  tapf26  tapr26  vdd vss lattice_unit
XU27  f26  r28  sel27  f27  r27  tapf27  tapr27  vdd vss lattice_unit
XU28  f27  r29  sel28  f28  r28  tapf28  tapr28  vdd vss lattice_unit
XU29  f28  r30  sel29  f29  r29  tapf29  tapr29  vdd vss lattice_unit
XU30  f29  r31  sel30  f30  r30  tapf30  tapr30  vdd vss lattice_unit
XU31  f30  vss  sel31  f31  r31  tapf31  tapr31  vdd vss lattice_unit

* ---- replica step ---------------------------------------------------------
* Passing unit folded on itself, so b follows a by exactly one step. Its taps
* are left open and serve only as the loads a line unit carries.
XUREP a    frep vdd    frep b    taprepf  taprepr  vdd vss lattice_unit

* ---------------------------------------------------------------------------
* TDC
* ---------------------------------------------------------------------------

* ---- taps on m and x -------------------------------------------------------
* Two minimum inverters each, as on a return tap, so every sampled node reaches
* its flop through a like delay and the flops never load the pulse path.
XMPM1     mtb    m      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNM1     mtb    m      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPM2     mtap   mtb    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNM2     mtap   mtb    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPX1     xtb    x      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNX1     xtb    x      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPX2     xtap   xtb    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNX2     xtap   xtb    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

* ---- clock tree -----------------------------------------------------------
* A driver at mid-line feeds four branch inverters, each about 17 flops (60 fF
* of clock pins and wire). Two inversions keep the sampling edge on the rising
* edge of tdc_clk. Edges are kept under about 60 ps because the tdc_clk pulse
* is only as wide as an input pulse.
XMPCK    ckb    tdc_clk vdd   vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCK    ckb    tdc_clk vss   vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u
XMPCK0   ck0    ckb    vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCK0   ck0    ckb    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u
XMPCK1   ck1    ckb    vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCK1   ck1    ckb    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u
XMPCK2   ck2    ckb    vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCK2   ck2    ckb    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u
XMPCK3   ck3    ckb    vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCK3   ck3    ckb    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u

* ---- flops, bit = 1 where the pulse was high ------------------------------
* a is taken from the buffered return tap of unit 0. pass is a static level
* while a pulse is in the line and needs no tap.
XTDC0   mtap    ck0  tdc0   vdd vss dflop
XTDC1   tapf0   ck0  tdc1   vdd vss dflop
XTDC2   tapf1   ck0  tdc2   vdd vss dflop
XTDC3   tapf2   ck0  tdc3   vdd vss dflop
XTDC4   tapf3   ck0  tdc4   vdd vss dflop
XTDC5   tapf4   ck0  tdc5   vdd vss dflop
XTDC6   tapf5   ck0  tdc6   vdd vss dflop
XTDC7   tapf6   ck0  tdc7   vdd vss dflop
XTDC8   tapf7   ck1  tdc8   vdd vss dflop
XTDC9   tapf8   ck1  tdc9   vdd vss dflop
XTDC10  tapf9   ck1  tdc10  vdd vss dflop
XTDC11  tapf10  ck1  tdc11  vdd vss dflop
XTDC12  tapf11  ck1  tdc12  vdd vss dflop
XTDC13  tapf12  ck1  tdc13  vdd vss dflop
XTDC14  tapf13  ck1  tdc14  vdd vss dflop
XTDC15  tapf14  ck1  tdc15  vdd vss dflop
XTDC16  tapf15  ck2  tdc16  vdd vss dflop
XTDC17  tapf16  ck2  tdc17  vdd vss dflop
XTDC18  tapf17  ck2  tdc18  vdd vss dflop
XTDC19  tapf18  ck2  tdc19  vdd vss dflop
XTDC20  tapf19  ck2  tdc20  vdd vss dflop
XTDC21  tapf20  ck2  tdc21  vdd vss dflop
XTDC22  tapf21  ck2  tdc22  vdd vss dflop
XTDC23  tapf22  ck2  tdc23  vdd vss dflop
XTDC24  tapf23  ck3  tdc24  vdd vss dflop
XTDC25  tapf24  ck3  tdc25  vdd vss dflop
XTDC26  tapf25  ck3  tdc26  vdd vss dflop
XTDC27  tapf26  ck3  tdc27  vdd vss dflop
XTDC28  tapf27  ck3  tdc28  vdd vss dflop
XTDC29  tapf28  ck3  tdc29  vdd vss dflop
XTDC30  tapf29  ck3  tdc30  vdd vss dflop
XTDC31  tapf30  ck3  tdc31  vdd vss dflop
XTDC32  tapf31  ck3  tdc32  vdd vss dflop
XTDC33  tapr0   ck0  tdc33  vdd vss dflop
XTDC34  tapr1   ck0  tdc34  vdd vss dflop
XTDC35  tapr2   ck0  tdc35  vdd vss dflop
XTDC36  tapr3   ck0  tdc36  vdd vss dflop
XTDC37  tapr4   ck0  tdc37  vdd vss dflop
XTDC38  tapr5   ck0  tdc38  vdd vss dflop
XTDC39  tapr6   ck0  tdc39  vdd vss dflop
XTDC40  tapr7   ck1  tdc40  vdd vss dflop
XTDC41  tapr8   ck1  tdc41  vdd vss dflop
XTDC42  tapr9   ck1  tdc42  vdd vss dflop
XTDC43  tapr10  ck1  tdc43  vdd vss dflop
XTDC44  tapr11  ck1  tdc44  vdd vss dflop
XTDC45  tapr12  ck1  tdc45  vdd vss dflop
XTDC46  tapr13  ck1  tdc46  vdd vss dflop
XTDC47  tapr14  ck1  tdc47  vdd vss dflop
XTDC48  tapr15  ck2  tdc48  vdd vss dflop
XTDC49  tapr16  ck2  tdc49  vdd vss dflop
XTDC50  tapr17  ck2  tdc50  vdd vss dflop
XTDC51  tapr18  ck2  tdc51  vdd vss dflop
XTDC52  tapr19  ck2  tdc52  vdd vss dflop
XTDC53  tapr20  ck2  tdc53  vdd vss dflop
XTDC54  tapr21  ck2  tdc54  vdd vss dflop
XTDC55  tapr22  ck2  tdc55  vdd vss dflop
XTDC56  tapr23  ck3  tdc56  vdd vss dflop
XTDC57  tapr24  ck3  tdc57  vdd vss dflop
XTDC58  tapr25  ck3  tdc58  vdd vss dflop
XTDC59  tapr26  ck3  tdc59  vdd vss dflop
XTDC60  tapr27  ck3  tdc60  vdd vss dflop
XTDC61  tapr28  ck3  tdc61  vdd vss dflop
XTDC62  tapr29  ck3  tdc62  vdd vss dflop
XTDC63  tapr30  ck3  tdc63  vdd vss dflop
XTDC64  tapr31  ck3  tdc64  vdd vss dflop
XTDC65  tapr0   ck0  tdc65  vdd vss dflop
XTDC66  xtap    ck0  tdc66  vdd vss dflop
XTDC67  pass    ck0  tdc67  vdd vss dflop

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* neighbour links, about 10 um of Metal2 at a unit pitch of 8 um
CW_f0   f0   vss 1f
CW_f1   f1   vss 1f
CW_f2   f2   vss 1f
CW_f3   f3   vss 1f
CW_f4   f4   vss 1f
CW_f5   f5   vss 1f
CW_f6   f6   vss 1f
CW_f7   f7   vss 1f
CW_f8   f8   vss 1f
CW_f9   f9   vss 1f
CW_f10  f10  vss 1f
CW_f11  f11  vss 1f
CW_f12  f12  vss 1f
CW_f13  f13  vss 1f
CW_f14  f14  vss 1f
CW_f15  f15  vss 1f
CW_f16  f16  vss 1f
CW_f17  f17  vss 1f
CW_f18  f18  vss 1f
CW_f19  f19  vss 1f
CW_f20  f20  vss 1f
CW_f21  f21  vss 1f
CW_f22  f22  vss 1f
CW_f23  f23  vss 1f
CW_f24  f24  vss 1f
CW_f25  f25  vss 1f
CW_f26  f26  vss 1f
CW_f27  f27  vss 1f
CW_f28  f28  vss 1f
CW_f29  f29  vss 1f
CW_f30  f30  vss 1f
CW_r1   r1   vss 1f
CW_r2   r2   vss 1f
CW_r3   r3   vss 1f
CW_r4   r4   vss 1f
CW_r5   r5   vss 1f
CW_r6   r6   vss 1f
CW_r7   r7   vss 1f
CW_r8   r8   vss 1f
CW_r9   r9   vss 1f
CW_r10  r10  vss 1f
CW_r11  r11  vss 1f
CW_r12  r12  vss 1f
CW_r13  r13  vss 1f
CW_r14  r14  vss 1f
CW_r15  r15  vss 1f
CW_r16  r16  vss 1f
CW_r17  r17  vss 1f
CW_r18  r18  vss 1f
CW_r19  r19  vss 1f
CW_r20  r20  vss 1f
CW_r21  r21  vss 1f
CW_r22  r22  vss 1f
CW_r23  r23  vss 1f
CW_r24  r24  vss 1f
CW_r25  r25  vss 1f
CW_r26  r26  vss 1f
CW_r27  r27  vss 1f
CW_r28  r28  vss 1f
CW_r29  r29  vss 1f
CW_r30  r30  vss 1f
CW_r31  r31  vss 1f

* a runs about 30 um to the replica, interpolator and steer, b about 20 um
CW_a     a      vss 3f
CW_b     b      vss 2f
CW_frep  frep   vss 1f

* clock spine along the line, about 250 um, and four branches of about 60 um
CW_ckb   ckb    vss 25f
CW_ck0   ck0    vss 6f
CW_ck1   ck1    vss 6f
CW_ck2   ck2    vss 6f
CW_ck3   ck3    vss 6f

* pass runs about 20 um from steer to its flop
CW_pass  pass   vss 2f

.ends coarse_line
