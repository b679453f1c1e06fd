* ---------------------------------------------------------------------------
* code_latch.sp  Coarse and fine code register, loaded at idle
* ---------------------------------------------------------------------------
.subckt code_latch
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 coarse31
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ load load_now strobe
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss

* ---------------------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------------------

* gate = not(load and strobe or load_now). It idles high and rises at the end
* of a strobe taken while load is high, or at the end of load_now, and the
* flops load on that rising edge. With strobe low a change of load cannot move
* the gate, and load_now only lowers it until its own falling edge.

* ---- pull-down: strobe stacked on load, load_now alone ---------------------
* strobe next to the output so its rising edge starts the low phase quickly
XMNST    gate   strobe ngs    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNLD    ngs    load   vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNLN    gate   load_now vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- pull-up: strobe or load in series with load_now -----------------------
* two in series on the loading edge, so twice the nmos width
XMPST    pgs    strobe vdd    vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMPLD    pgs    load   vdd    vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMPLN    gate   load_now pgs  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u

* ---- clock buffers ----------------------------------------------------------
* Driver into three branch inverters of 16 flops each (about 55 fF of clock
* pins and wire). Two inversions keep the loading edge rising. The strobe is
* only 200 ps wide, so every stage is sized for edges well under 100 ps (a
* first cut at less than half these widths lost the low phase and never loaded).
XMPCK    ckb    gate   vdd    vdd  sg13_lv_pmos w=3.36u l=0.13u ad=1.1424p as=1.1424p pd=7.4u  ps=7.4u
XMNCK    ckb    gate   vss    vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
* branch inverters: ck0 for sel0-15, ck1 for sel16-31, ck2 for en0-15
XMPCK0   ck0    ckb    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMNCK0   ck0    ckb    vss    vss  sg13_lv_nmos w=3u    l=0.13u ad=1.02p   as=1.02p   pd=6.68u ps=6.68u
XMPCK1   ck1    ckb    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMNCK1   ck1    ckb    vss    vss  sg13_lv_nmos w=3u    l=0.13u ad=1.02p   as=1.02p   pd=6.68u ps=6.68u
XMPCK2   ck2    ckb    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMNCK2   ck2    ckb    vss    vss  sg13_lv_nmos w=3u    l=0.13u ad=1.02p   as=1.02p   pd=6.68u ps=6.68u

* ---------------------------------------------------------------------------
* Code flops
* ---------------------------------------------------------------------------

XSEL0   coarse0   ck0  sel0   vdd vss dflop
XSEL1   coarse1   ck0  sel1   vdd vss dflop
XSEL2   coarse2   ck0  sel2   vdd vss dflop
XSEL3   coarse3   ck0  sel3   vdd vss dflop
XSEL4   coarse4   ck0  sel4   vdd vss dflop
XSEL5   coarse5   ck0  sel5   vdd vss dflop
XSEL6   coarse6   ck0  sel6   vdd vss dflop
XSEL7   coarse7   ck0  sel7   vdd vss dflop
XSEL8   coarse8   ck0  sel8   vdd vss dflop
XSEL9   coarse9   ck0  sel9   vdd vss dflop
XSEL10  coarse10  ck0  sel10  vdd vss dflop
XSEL11  coarse11  ck0  sel11  vdd vss dflop
XSEL12  coarse12  ck0  sel12  vdd vss dflop
XSEL13  coarse13  ck0  sel13  vdd vss dflop
XSEL14  coarse14  ck0  sel14  vdd vss dflop
XSEL15  coarse15  ck0  sel15  vdd vss dflop
XSEL16  coarse16  ck1  sel16  vdd vss dflop
XSEL17  coarse17  ck1  sel17  vdd vss dflop
XSEL18  coarse18  ck1  sel18  vdd vss dflop
XSEL19  coarse19  ck1  sel19  vdd vss dflop
XSEL20  coarse20  ck1  sel20  vdd vss dflop
XSEL21  coarse21  ck1  sel21  vdd vss dflop
XSEL22  coarse22  ck1  sel22  vdd vss dflop
XSEL23  coarse23  ck1  sel23  vdd vss dflop
XSEL24  coarse24  ck1  sel24  vdd vss dflop
XSEL25  coarse25  ck1  sel25  vdd vss dflop
XSEL26  coarse26  ck1  sel26  vdd vss dflop
XSEL27  coarse27  ck1  sel27  vdd vss dflop
XSEL28  coarse28  ck1  sel28  vdd vss dflop
XSEL29  coarse29  ck1  sel29  vdd vss dflop
XSEL30  coarse30  ck1  sel30  vdd vss dflop
XSEL31  coarse31  ck1  sel31  vdd vss dflop

XEN0    fine0     ck2  en0    vdd vss dflop
XEN1    fine1     ck2  en1    vdd vss dflop
XEN2    fine2     ck2  en2    vdd vss dflop
XEN3    fine3     ck2  en3    vdd vss dflop
XEN4    fine4     ck2  en4    vdd vss dflop
XEN5    fine5     ck2  en5    vdd vss dflop
XEN6    fine6     ck2  en6    vdd vss dflop
XEN7    fine7     ck2  en7    vdd vss dflop
XEN8    fine8     ck2  en8    vdd vss dflop
XEN9    fine9     ck2  en9    vdd vss dflop
XEN10   fine10    ck2  en10   vdd vss dflop
XEN11   fine11    ck2  en11   vdd vss dflop
XEN12   fine12    ck2  en12   vdd vss dflop
XEN13   fine13    ck2  en13   vdd vss dflop
XEN14   fine14    ck2  en14   vdd vss dflop
XEN15   fine15    ck2  en15   vdd vss dflop

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* clock nets, about 50 um each
CW_ckb   ckb    vss 5f
CW_ck0   ck0    vss 5f
CW_ck1   ck1    vss 5f
CW_ck2   ck2    vss 5f

* code nets, about 30 um from the register to the lattice or interpolator
CW_sel0   sel0   vss 3f
CW_sel1   sel1   vss 3f
CW_sel2   sel2   vss 3f
CW_sel3   sel3   vss 3f
CW_sel4   sel4   vss 3f
CW_sel5   sel5   vss 3f
CW_sel6   sel6   vss 3f
CW_sel7   sel7   vss 3f
CW_sel8   sel8   vss 3f
CW_sel9   sel9   vss 3f
CW_sel10  sel10  vss 3f
CW_sel11  sel11  vss 3f
CW_sel12  sel12  vss 3f
CW_sel13  sel13  vss 3f
CW_sel14  sel14  vss 3f
CW_sel15  sel15  vss 3f
CW_sel16  sel16  vss 3f
CW_sel17  sel17  vss 3f
CW_sel18  sel18  vss 3f
CW_sel19  sel19  vss 3f
CW_sel20  sel20  vss 3f
CW_sel21  sel21  vss 3f
CW_sel22  sel22  vss 3f
CW_sel23  sel23  vss 3f
CW_sel24  sel24  vss 3f
CW_sel25  sel25  vss 3f
CW_sel26  sel26  vss 3f
CW_sel27  sel27  vss 3f
CW_sel28  sel28  vss 3f
CW_sel29  sel29  vss 3f
CW_sel30  sel30  vss 3f
CW_sel31  sel31  vss 3f
CW_en0    en0    vss 3f
CW_en1    en1    vss 3f
CW_en2    en2    vss 3f
CW_en3    en3    vss 3f
CW_en4    en4    vss 3f
CW_en5    en5    vss 3f
CW_en6    en6    vss 3f
CW_en7    en7    vss 3f
CW_en8    en8    vss 3f
CW_en9    en9    vss 3f
CW_en10   en10   vss 3f
CW_en11   en11   vss 3f
CW_en12   en12   vss 3f
CW_en13   en13   vss 3f
CW_en14   en14   vss 3f
CW_en15   en15   vss 3f

.ends code_latch
