* ---------------------------------------------------------------------------
* coarse_line.sp  16-unit NAND lattice, replica points and TDC
* ---------------------------------------------------------------------------
.subckt coarse_line m x first tdc_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ la lh lb a h b
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9
+ tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19
+ tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38
+ vdd vss

* ---------------------------------------------------------------------------
* Lattice
* ---------------------------------------------------------------------------

* f<j> and r<j> are the forward and return outputs of unit j, and r0 is a.
* The last unit always turns, so its ri is tied low.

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
XU15  f14  vss  sel15  f15  r15  tapf15  tapr15  vdd vss lattice_unit

* ---- replica points ---------------------------------------------------------
* Four NAND2 with the lattice's stacking and one input tied high, a to hf to h
* to bf to b, so h follows a by half a unit and b by a whole one. a carries
* the fine line, code_latch's input and the TDC tap, about twice the load
* of a return node, so the fine line's latch on a fires later after a's
* crossing than the latches on h and b after theirs. The rising edges set
* the fine line's steps: the replicas are sized by fine_line_tb so that the
* first pair interpolates as far as the second and the carry from code 31 to
* the next unit's code 0 is about 1.5 fine steps, which puts h and b about 94
* and 184 ps after a's crossing at the typical corner. The falling edges set
* how soon the fine line can clear its latches: with 0.7u on the falling
* side of hf and h, h and b stayed high 100 to 140 ps longer than a.
* rising a, 2u, so that h comes as much earlier as the fine line's wider
* latch on a fires (th 130 against 151 ps at the slow corner, fine_line_tb)
XMPR1A    hf    a     vdd   vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMPR1B    hf    vdd   vdd   vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNR1A    hf    a     nr1   vss  sg13_lv_nmos w=2u    l=0.13u ad=0.68p   as=0.68p   pd=4.68u ps=4.68u
XMNR1B    nr1   vdd   vss   vss  sg13_lv_nmos w=2u    l=0.13u ad=0.68p   as=0.68p   pd=4.68u ps=4.68u
* falling hf, strong pmos; 1.4u nmos for h's falling edge
XMPR2A    h     hf    vdd   vdd  sg13_lv_pmos w=2.8u  l=0.13u ad=0.952p  as=0.952p  pd=6.28u ps=6.28u
XMPR2B    h     vdd   vdd   vdd  sg13_lv_pmos w=2.8u  l=0.13u ad=0.952p  as=0.952p  pd=6.28u ps=6.28u
XMNR2A    h     hf    nr2   vss  sg13_lv_nmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNR2B    nr2   vdd   vss   vss  sg13_lv_nmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
* lattice f1 with a lighter pull-up. At 1.05u the second pair spanned 31/32
* of the mean unit at the slow and typical corners, but the unit from code
* 0 to 1 is 5 to 7 ps short of the mean on the core and the carry (0, 31)
* to (1, 0) read -1.08 / -0.45 ps (line bench, slow / typical). 1.12u puts b
* about half a fine step earlier, so every carry is near 1.5 fine steps.
XMPR3A    bf    h     vdd   vdd  sg13_lv_pmos w=1.3u  l=0.13u ad=0.442p  as=0.442p  pd=3.28u ps=3.28u
XMPR3B    bf    vdd   vdd   vdd  sg13_lv_pmos w=1.3u  l=0.13u ad=0.442p  as=0.442p  pd=3.28u ps=3.28u
XMNR3A    bf    h     nr3   vss  sg13_lv_nmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XMNR3B    nr3   vdd   vss   vss  sg13_lv_nmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* drives the fine line's latch on b
XMPR4A    b     bf    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ad=0.544p  as=0.544p  pd=3.88u ps=3.88u
XMPR4B    b     vdd   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ad=0.544p  as=0.544p  pd=3.88u ps=3.88u
XMNR4A    b     bf    nr4   vss  sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u
XMNR4B    nr4   vdd   vss   vss  sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u

* ---------------------------------------------------------------------------
* TDC
* ---------------------------------------------------------------------------

* ---- taps off the lattice ---------------------------------------------------
* Two inverters on m and x, as on a return tap, so that no flop loads the
* pulse path. The first is minimum, beside the node, and the second drives
* the flop and 20 um of wire with an edge of about one gate delay. a itself
* is sampled by the return tap of unit 0, and la, lh and lb are the fine
* line's own TDC copies, so those flops take them directly.
XMPM1     mtb      m       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNM1     mtb      m       vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPM2     mtap     mtb     vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNM2     mtap     mtb     vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPX1     xtb      x       vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNX1     xtb      x       vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPX2     xtap     xtb     vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNX2     xtap     xtb     vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* Steer's first-pass state, high from P0 entering m to P1 entering m, through
* the same two inverters as m: first falls a gate after m rises, so its bit
* turns after the m bit has seen P1 and never before.
XMPF1     firsttb  first   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNF1     firsttb  first   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPF2     firsttap firsttb vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNF2     firsttap firsttb vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- delayed copy of x through the return ------------------------------------
* Nothing on the pulse path moves between x and m (0.15 to 0.21 ns between
* their taps, typical and slow), so two inverters continue x into that gap.
* xa clears as x does, that much later. The second drives the flop like the
* m and x taps: at minimum size its falling edge took 120 ps at the slow
* corner and the flop still read 1 with xa 32 ps past mid-supply.
XMPXA1    xab      xtap    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNXA1    xab      xtap    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPXA2    xatap    xab     vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNXA2    xatap    xab     vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- clock tree -------------------------------------------------------------
* Four inversions, about three times wider each, from steer's tdc_clk driver
* to four branches of 9 or 10 flops each (about 34 fF of clock pins and 6 fF
* of wire), so that the sampling edge stays on the rising edge of tdc_clk and
* is sharp at every flop. The flop's second stage starts to evaluate when
* its clock is near 0.4 V, so a slow edge brings its sampling ahead of the
* edge's middle: with two inversions (6.72u first) the branches rose in 88 ps
* (20 to 80 %, slow corner) and tdc_clk itself, loaded by 10 um of gate, in
* 98 ps. tdc_clk's pulse is only as wide as an input pulse; with three
* branches and a driver of half the two-stage width it reached the flops as
* a 0.9 V runt.
XMPCKA   cka    tdc_clk vdd   vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMNCKA   cka    tdc_clk vss   vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPCKB   ckc    cka    vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ad=1.7p    as=1.7p    pd=10.68u ps=10.68u
XMNCKB   ckc    cka    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u ad=0.85p   as=0.85p   pd=5.68u ps=5.68u
XMPCK    ckb    ckc    vdd    vdd  sg13_lv_pmos w=16u   l=0.13u ad=5.44p   as=5.44p   pd=32.68u ps=32.68u
XMNCK    ckb    ckc    vss    vss  sg13_lv_nmos w=8u    l=0.13u ad=2.72p   as=2.72p   pd=16.68u ps=16.68u
XMPCK0   ck0    ckb    vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ad=4.08p   as=4.08p   pd=24.68u ps=24.68u
XMNCK0   ck0    ckb    vss    vss  sg13_lv_nmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMPCK1   ck1    ckb    vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ad=4.08p   as=4.08p   pd=24.68u ps=24.68u
XMNCK1   ck1    ckb    vss    vss  sg13_lv_nmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMPCK2   ck2    ckb    vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ad=4.08p   as=4.08p   pd=24.68u ps=24.68u
XMNCK2   ck2    ckb    vss    vss  sg13_lv_nmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u
XMPCK3   ck3    ckb    vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ad=4.08p   as=4.08p   pd=24.68u ps=24.68u
XMNCK3   ck3    ckb    vss    vss  sg13_lv_nmos w=6u    l=0.13u ad=2.04p   as=2.04p   pd=12.68u ps=12.68u

* ---- flops, bit = 1 where the pulse was high ----------------------------------
* Branch 0 serves the nodes beside the line's input and output and unit 0,
* branches 1 to 3 units 1 to 5, 6 to 10 and 11 to 15. The word runs m, the
* forward taps, the return taps (17 is a), la, lh, lb, x, xa and the
* first-pass state.
XTDC0   mtap     ck0  tdc0   vdd vss tdc_flop
XTDC1   tapf0    ck0  tdc1   vdd vss tdc_flop
XTDC2   tapf1    ck1  tdc2   vdd vss tdc_flop
XTDC3   tapf2    ck1  tdc3   vdd vss tdc_flop
XTDC4   tapf3    ck1  tdc4   vdd vss tdc_flop
XTDC5   tapf4    ck1  tdc5   vdd vss tdc_flop
XTDC6   tapf5    ck1  tdc6   vdd vss tdc_flop
XTDC7   tapf6    ck2  tdc7   vdd vss tdc_flop
XTDC8   tapf7    ck2  tdc8   vdd vss tdc_flop
XTDC9   tapf8    ck2  tdc9   vdd vss tdc_flop
XTDC10  tapf9    ck2  tdc10  vdd vss tdc_flop
XTDC11  tapf10   ck2  tdc11  vdd vss tdc_flop
XTDC12  tapf11   ck3  tdc12  vdd vss tdc_flop
XTDC13  tapf12   ck3  tdc13  vdd vss tdc_flop
XTDC14  tapf13   ck3  tdc14  vdd vss tdc_flop
XTDC15  tapf14   ck3  tdc15  vdd vss tdc_flop
XTDC16  tapf15   ck3  tdc16  vdd vss tdc_flop
XTDC17  tapr0    ck0  tdc17  vdd vss tdc_flop
XTDC18  tapr1    ck1  tdc18  vdd vss tdc_flop
XTDC19  tapr2    ck1  tdc19  vdd vss tdc_flop
XTDC20  tapr3    ck1  tdc20  vdd vss tdc_flop
XTDC21  tapr4    ck1  tdc21  vdd vss tdc_flop
XTDC22  tapr5    ck1  tdc22  vdd vss tdc_flop
XTDC23  tapr6    ck2  tdc23  vdd vss tdc_flop
XTDC24  tapr7    ck2  tdc24  vdd vss tdc_flop
XTDC25  tapr8    ck2  tdc25  vdd vss tdc_flop
XTDC26  tapr9    ck2  tdc26  vdd vss tdc_flop
XTDC27  tapr10   ck2  tdc27  vdd vss tdc_flop
XTDC28  tapr11   ck3  tdc28  vdd vss tdc_flop
XTDC29  tapr12   ck3  tdc29  vdd vss tdc_flop
XTDC30  tapr13   ck3  tdc30  vdd vss tdc_flop
XTDC31  tapr14   ck3  tdc31  vdd vss tdc_flop
XTDC32  tapr15   ck3  tdc32  vdd vss tdc_flop
XTDC33  la       ck0  tdc33  vdd vss tdc_flop
XTDC34  lh       ck0  tdc34  vdd vss tdc_flop
XTDC35  lb       ck0  tdc35  vdd vss tdc_flop
XTDC36  xtap     ck0  tdc36  vdd vss tdc_flop
XTDC37  xatap    ck0  tdc37  vdd vss tdc_flop
XTDC38  firsttap ck0  tdc38  vdd vss tdc_flop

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

* a runs about 30 um to the replica, its tap, steer and the fine line, h and b
* about 10 um each inside the block, hf and bf about 10 um in the replica
CW_a     a      vss 3f
CW_h     h      vss 1f
CW_b     b      vss 1f
CW_hf    hf     vss 1f
CW_bf    bf     vss 1f

* clock spine along the line, about 150 um, and four branches of about 60 um;
* the first two stages sit beside steer
CW_cka   cka    vss 1f
CW_ckc   ckc    vss 1f
CW_ckb   ckb    vss 15f
CW_ck0   ck0    vss 6f
CW_ck1   ck1    vss 6f
CW_ck2   ck2    vss 6f
CW_ck3   ck3    vss 6f

* taps near the input and output, about 20 um from their nodes to the flops
CW_mtap  mtap   vss 2f
CW_xtap  xtap   vss 2f
CW_xatap xatap  vss 2f

* la, lh and lb about 20 um on to their flops, first about 20 um to its tap
CW_la    la     vss 2f
CW_lh    lh     vss 2f
CW_lb    lb     vss 2f
CW_first first  vss 2f
CW_ftap  firsttap vss 2f

.ends coarse_line
