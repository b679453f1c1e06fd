* ---------------------------------------------------------------------------
* toggle_flop.sp  output flop of the corrector, matched edges
* ---------------------------------------------------------------------------
.subckt toggle_flop m pass rst_n q vdd vss

* ---- local clock ----------------------------------------------------------
* rst_n forces clkb high, so reset holds the slave closed whatever m does.
* Both edges of q start from this falling edge, so it adds no rise-fall skew.
* Wide nmos stack to keep the shared edge short.
XMPC1    clkb   m      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPC2    clkb   rst_n  vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNC1    clkb   m      cn1    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC2    cn1    rst_n  vss    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clk, only on the q rise path, sized with a 2:1 pmos
XMPC3    clk    clkb   vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMNC3    clk    clkb   vss    vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- master, transparent while m is low -----------------------------------
* Input stack at 0.84u/0.42u. pass settles only 0.25 to 0.45 ns before the
* next P0 at the slow corner and 500 MHz, and with minimum devices mn1 had
* reached 0.6 V of 1.14 V when m rose 0.27 ns after pass fell, so q rose up to
* 68 ps late. The master stays clocked because clock_div4 feeds q back to pass.
XMPI1    mip    clk    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPI2    mn1    pass   mip    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNI2    mn1    pass   min    vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMNI1    min    clkb   vss    vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

XMPM     mn2    mn1    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNM     mn2    mn1    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* keeper, clock devices at the rails for a clean operating point
XMPK1    mkp    clkb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPK2    mn1    mn2    mkp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK2    mn1    mn2    mkn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK1    mkn    clk    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---- slave, transparent while m is high -----------------------------------
* The q fall path (s rising) is one stage shorter than the q rise path,
* because it starts from clkb. The pmos stack width trims the two to match
* in steer_tb: at 1.45u the high time lies within 2.4 ps of the pass at every
* corner, with the second pass on time or 0.3 ns late.
XMPS1    sp1    clkb   vdd    vdd  sg13_lv_pmos w=1.45u l=0.13u ad=0.493p as=0.493p pd=3.58u ps=3.58u
XMPS2    s      mn1    sp1    vdd  sg13_lv_pmos w=1.45u l=0.13u ad=0.493p as=0.493p pd=3.58u ps=3.58u
XMNS2    s      mn1    sn1    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNS1    sn1    clk    vss    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 1.6u/1u for equal edges into out_buffer, its wire and the pfd retime input
XMPQ     q      s      vdd    vdd  sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMNQ     q      s      vss    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* keeper with reset, minimum devices except the 0.6u reset pmos, which goes
* straight to vdd. rst_n also opens the keeper pull-down so the two never fight.
XMPH1    hp1    clk    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPH2    s      q      hp1    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPH3    s      rst_n  vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNH3    s      q      hn2    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNH2    hn2    rst_n  hn1    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNH1    hn1    clkb   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends toggle_flop
