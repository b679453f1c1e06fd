* ---------------------------------------------------------------------------
* steer.sp  Input, recirculation and feedback steering with sequencer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates private to steer
* ---------------------------------------------------------------------------

.subckt steer_inv a y vdd vss
* wp = 2 wn for equal edges, delay table inverter row
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends steer_inv

.subckt steer_invx a y vdd vss
* TDC clock driver, into the coarse line's clock buffer and 3 fF of wire
xp y a vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xn y a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends steer_invx

.subckt steer_invr a y vdd vss
* matched ref and fb drivers: 3.36u of gate, the load of one merge input,
* so that ref_b and fb_b fall like gin_b and xr_b
xp y a vdd vdd sg13_lv_pmos w=2.24u l=0.13u ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xn y a vss vss sg13_lv_nmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends steer_invr

.subckt steer_nand2 a b y vdd vss
* stacked nmos at 2x for equal edges; 0.84u keeps matched gate pairs at four times minimum area
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna y a n1 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb n1 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends steer_nand2

.subckt steer_nand3 a b c y vdd vss
* latch reset gates, off the timing path: minimum stack at 3x for a fair pull-down
xpa y a vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xpb y b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xpc y c vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xna y a n1 vss sg13_lv_nmos w=0.63u l=0.13u ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
xnb n1 b n2 vss sg13_lv_nmos w=0.63u l=0.13u ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
xnc n2 c vss vss sg13_lv_nmos w=0.63u l=0.13u ad=0.2142p as=0.2142p pd=1.94u ps=1.94u
.ends steer_nand3

.subckt steer_nand3x a b c y vdd vss
* first-pass latch: first must rise before P0 reaches a at code 0 (about
* 130 ps at the typical corner), so 0.84u pmos and a 1.26u stack
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpc y c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna y a n1 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
xnb n1 b n2 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
xnc n2 c vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
.ends steer_nand3x

.subckt steer_merge a b y vdd vss
* Two half stacks with the input order swapped, so that P0 (on a) and P1 (on b)
* see the same delay through the merge. Each half is 0.84u, twice the 0.42u
* minimum of a matched pair, and drives m: lattice unit 0, toggle flop, TDC tap.
xpa1 y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpa2 y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb1 y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb2 y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna1 y a n1 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb1 n1 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb2 y b n2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna2 n2 a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends steer_merge

.subckt steer_aoi21 a b c y vdd vss
* y = !(a b + c), off the timing path: the NAND2 sizes, c at 0.84u
xpa y  a p1  vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb y  b p1  vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpc p1 c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna y  a n1  vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb n1 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnc y  c vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends steer_aoi21

* ---------------------------------------------------------------------------
* Flops
* ---------------------------------------------------------------------------

.subckt steer_seqflop d clk clkb q vdd vss
* Sequencer flop on the shared clock pair of p_in: the dflop without its
* local clock inverter

* master, transparent while clk is low
* the dflop's input and master sizes
XMNI     d      clkb   mb     vss  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMPI     d      clk    mb     vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPM     m      mb     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ad=0.34p   as=0.34p   pd=2.68u ps=2.68u
XMNM     m      mb     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p   as=0.17p   pd=1.68u ps=1.68u

* clocked keeper, because the master is written within the p_in pulse
XMPK1    mkp    clkb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPK2    mb     m      mkp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMNK2    mb     m      mkn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMNK1    mkn    clk    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

* slave, transparent while clk is high
XMNT     m      clk    s      vss  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p   as=0.17p   pd=1.68u ps=1.68u
XMPT     m      clkb   s      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPQ     q      s      vdd    vdd  sg13_lv_pmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMNQ     q      s      vss    vss  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* Unclocked keeper at twice the minimum length: the slave is written for
* most of the period, so the pass gate has time to overdrive it.
XMPS     s      q      vdd    vdd  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMNS     s      q      vss    vss  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
.ends steer_seqflop

.subckt steer_flop d clk reset reset_b q vdd vss
* the dflop with an active-high clear and its complement

* local clock
* five gates on each phase, about 35 ps at the slow corner
XMPC     clkb   clk    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNC     clkb   clk    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* master, transparent while clk is low
* small input gate, so the tap inverter sees under 1 fF of diffusion
XMNI     d      clkb   mb     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPI     d      clk    mb     vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* drives the slave pass gate and node s, so it is part of clock-to-q
XMPM     m      mb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNM     m      mb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper of minimum devices, holds mb only. The clock devices sit at the
* rails because with them at the output the operating point of an idle flop
* converged to the balance point (q near 0.57 V) instead of a rail.
XMPK1    mkp    clkb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPK2    mb     m      mkp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK2    mb     m      mkn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK1    mkn    clk    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, transparent while clk is high
* pmos wide because s rises only after clkb falls
XMNT     m      clk    s      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPT     m      clkb   s      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* equal widths lower the trip point to meet the slow rise of s,
* and drive about 10 fF of logic input and wire
XMPQ     q      s      vdd    vdd  sg13_lv_pmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMNQ     q      s      vss    vss  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* keeper of minimum devices, holds s only, clock devices at the rails
XMPS1    skp    clk    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPS2    s      q      skp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS2    s      q      skn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS1    skn    clkb   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Clear: pulls the master node low and the slave node high, both over the
* minimum keepers, so q falls at once even while the slave is closed.
* Callers hold d low in reset, so the input gate never fights it.
XMNR     mb     reset  vss    vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPR     s      reset_b vdd   vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends steer_flop

* ---------------------------------------------------------------------------
* Steering
* ---------------------------------------------------------------------------

.subckt steer p_in x a acquire run rst_n m ref fb pass first clear tdc_clk done vdd vss

* a is not used inside steer since code_latch makes its own strobe. The port
* stays so that the core netlist keeps one form.

* ---- sequencer -------------------------------------------------------------
* control sampled on the falling edge of p_in, so the gates change between
* pulses; the five flops share one clock pair
xpinv   p_in p_inb vdd vss steer_inv
xpclk   p_inb p_inbb vdd vss steer_invx
xrunq   run p_inb p_inbb run_q vdd vss steer_seqflop
xacq1   acquire p_inb p_inbb acq1 vdd vss steer_seqflop
xacq2   acq1 p_inb p_inbb acq2 vdd vss steer_seqflop
xacq3   acq2 p_inb p_inbb acq3 vdd vss steer_seqflop
xacq2i  acq2 acq2b vdd vss steer_inv
xacq3i  acq3 acq3b vdd vss steer_inv
xrunqi  run_q run_qb vdd vss steer_inv

* The line is enabled with the input gate but stays enabled for one input
* pulse after run is sampled low, so that the last admitted pulse keeps its
* second pass and the output stops low. With run_q alone, its fall closed
* the recirculation gate under the admitted pulse's first pass, and clk_out
* stayed high in standby. With run_q2 alone, the first pulse after run rose
* entered with the pass state disabled and the output missed a cycle.
xrunq2  run_q p_inb p_inbb run_q2 vdd vss steer_seqflop
xrunq2i run_q2 run_q2b vdd vss steer_inv
xrunon  run_qb run_q2b run_on vdd vss steer_nand2
xrunoff run_on run_off vdd vss steer_inv
xrsti   rst_n rst vdd vss steer_inv

* request: the first cycle after acquire is seen
xreq    acq1 acq2b req_b vdd vss steer_nand2
xadmit  run_qb req_b admit vdd vss steer_nand2

* Busy from request until done. The latches' second outputs stand in for
* inverters: busy_r is the complement of busy and done_r that of done
* except while request or reset holds both latches.
xbusy   req_b busy_r busy vdd vss steer_nand2
xbusyr  busy done_r rst_n busy_r vdd vss steer_nand3

* TDC sampled: the TDC pulse has been sent since the request
xtaken  tdc_b taken_r taken vdd vss steer_nand2
xtakenr taken req_b rst_n taken_r vdd vss steer_nand3

* done set by the feedback pulse of the admitted pulse, once the TDC has sampled
xfbset  fb busy taken fbset_b vdd vss steer_nand3
xdone   fbset_b done_r done vdd vss steer_nand2
xdoner  done req_b rst_n done_r vdd vss steer_nand3

* Dummy of the gate above on ref. Same inputs, so its Miller charge follows
* the real one and ref and fb stay equally loaded in every mode.
xrefdum ref busy taken refdum_b vdd vss steer_nand3

* line enabled while running or acquiring, never in reset
xen     run_off busy_r rst en_ok vdd vss steer_aoi21

* ---- input, reference and TDC gates ----------------------------------------
* Each of gin_b, ref_b, xr_b and fb_b drives the gate load of one merge
* input and nothing else, so that the slower edge of x delays the two x
* paths alike. The first-pass latch and the clear take their own gates.
xgin    p_in admit gin_b vdd vss steer_nand2
xgin2   p_in admit gin2_b vdd vss steer_nand2
xgref   p_in vdd ref_b vdd vss steer_nand2
xref    ref_b ref vdd vss steer_invr

* TDC clock: the reference pulse after the admitted one
xgtdc   p_in acq2 acq3b tdc_b vdd vss steer_nand3x
xtdc    tdc_b tdc_clk vdd vss steer_invx

* ---- first pass ------------------------------------------------------------
* Set by an input pulse entering m, cleared by its recirculated copy. first
* is taken from gin2_b as well as from the latch, so that it rises with m
* rather than two gates later.
xsrc    gin2_b src_r vdd src vdd vss steer_nand3x
xsrcr   xr2_b src rst_n src_r vdd vss steer_nand3x
xfirst  gin2_b src_r first vdd vss steer_nand2

* detector clear, the recirculated pulse entering m
xclear  xr2_b vdd clear vdd vss steer_nand2

* ---- pass state ------------------------------------------------------------
* taken on the falling edge of each pulse at m
xmi     m m_b vdd vss steer_inv
xpd     src en_ok passd_b vdd vss steer_nand2
xpdi    passd_b passd vdd vss steer_inv
xpass   passd m_b rst rst_n pass vdd vss steer_flop

* Second pass due: set as the recirculated pulse leaves x, cleared as the
* feedback pulse leaves x. It is clocked on the falling edge of x so that the
* route never changes under a pulse. While it is set, x goes to fb even when
* the next input pulse has already entered m, which happens when 2L > T.
xxi     x x_b vdd vss steer_inv
xdue    rc_en x_b rst rst_n due vdd vss steer_flop
xduei   due due_b vdd vss steer_inv

* Route: recirculate unless a second pass is due, so the pulses at x take
* turns. The route settles about 0.2 ns after x falls (typical), and the next
* pulse at x comes no sooner than T - L less its width, 0.4 ns at 500 MHz with
* 2L - T at +0.6 ns. A lost second pass leaves due set, so the next first
* pass goes to fb and the line stays empty for one cycle; the detector drops
* the decision that this leaves unpaired. The pass state is not in the route:
* it settles about 0.28 ns after P0 leaves m (typical), and at coarse code 0
* the first pass reached x before it, so P1 entered m late and narrow and
* was lost.
xrce    due_b en_ok rce_b vdd vss steer_nand2
xrcei   rce_b rc_en vdd vss steer_inv

* ---- recirculation and feedback gates --------------------------------------
xgrc    x rc_en xr_b vdd vss steer_nand2
xgrc2   x rc_en xr2_b vdd vss steer_nand2
xgfb    x rce_b fb_b vdd vss steer_nand2
xfb     fb_b fb vdd vss steer_invr

* symmetric merge into the line
xmerge  gin_b xr_b m vdd vss steer_merge

* ---- estimated wire loads --------------------------------------------------
* m runs about 30 um to the lattice, toggle flop and TDC
cw_m     m       vss 3f
* x returns about 40 um from the end of the interpolator
cw_x     x       vss 4f
* ref and fb run about 20 um to the pfd, equal lengths
cw_ref   ref     vss 2f
cw_fb    fb      vss 2f
cw_pin   p_in    vss 2f
cw_tdc   tdc_clk vss 3f
cw_first first   vss 3f
cw_clear clear   vss 2f
cw_pass  pass    vss 3f

.ends steer
