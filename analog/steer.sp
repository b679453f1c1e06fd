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
* matched ref and fb drivers: four times minimum area, drive the pfd and 3 fF of wire
xp y a vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xn y a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends steer_invx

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

* ---------------------------------------------------------------------------
* Steering
* ---------------------------------------------------------------------------

.subckt steer p_in x a acquire run rst_n m ref fb pass strobe tdc_clk done vdd vss

* control sampled on the falling edge of p_in, so the gates change between pulses
xpinv   p_in p_inb vdd vss steer_inv
xrunq   run p_inb run_q vdd vss dflop
xacq1   acquire p_inb acq1 vdd vss dflop
xacq2   acq1 p_inb acq2 vdd vss dflop
xacq3   acq2 p_inb acq3 vdd vss dflop
xacq2i  acq2 acq2b vdd vss steer_inv
xacq3i  acq3 acq3b vdd vss steer_inv
xrunqi  run_q run_qb vdd vss steer_inv

* request: the first cycle after acquire is seen
xreq    acq1 acq2b req_b vdd vss steer_nand2
xadmit  run_qb req_b admit vdd vss steer_nand2

* busy from request until done
xbusy   req_b busy_r busy vdd vss steer_nand2
xbusyr  busy done_b rst_n busy_r vdd vss steer_nand3
xbusyi  busy busy_b vdd vss steer_inv
xdonei  done done_b vdd vss steer_inv

* TDC sampled: the TDC pulse has been sent since the request
xtaken  tdc_b taken_r taken vdd vss steer_nand2
xtakenr taken req_b rst_n taken_r vdd vss steer_nand3

* done set by the feedback pulse of the admitted pulse, once the TDC has sampled
xfbset  fb busy taken fbset_b vdd vss steer_nand3
xdone   fbset_b done_r done vdd vss steer_nand2
xdoner  done req_b rst_n done_r vdd vss steer_nand3

* line enabled while running or acquiring
xenl    run_qb busy_b en_line vdd vss steer_nand2

* input and reference gates, matched
xgin    p_in admit gin_b vdd vss steer_nand2
xgref   p_in vdd ref_b vdd vss steer_nand2
xref    ref_b ref vdd vss steer_invx

* TDC clock: the reference pulse after the admitted one, through a matched gate
xtdce   acq2 acq3b tdce_b vdd vss steer_nand2
xtdcei  tdce_b tdc_en vdd vss steer_inv
xgtdc   p_in tdc_en tdc_b vdd vss steer_nand2
xtdc    tdc_b tdc_clk vdd vss steer_invx

* source latch: set by an input pulse, cleared by a recirculated one
xsrc    gin_b src_r src vdd vss steer_nand2
xsrcr   xr_b src src_r vdd vss steer_nand2

* pass state taken on the falling edge of each pulse at m
xmi     m m_b vdd vss steer_inv
xpd     src en_line passd_b vdd vss steer_nand2
xpdi    passd_b passd vdd vss steer_inv
xpass   passd m_b pass vdd vss dflop
xpassi  pass pass_b vdd vss steer_inv

* recirculation and feedback gates, matched
xrce    pass en_line rce_b vdd vss steer_nand2
xrcei   rce_b rc_en vdd vss steer_inv
xgrc    x rc_en xr_b vdd vss steer_nand2
xgfb    x pass_b fb_b vdd vss steer_nand2
xfb     fb_b fb vdd vss steer_invx

* symmetric merge into the line
xmerge  gin_b xr_b m vdd vss steer_merge

* Strobe: the second pass leaving the lattice. It is gated by the source
* latch, which changes as a pulse enters m, and not by the pass state, which
* changes only after the pulse's falling edge and a flop delay and so comes
* too late for the short codes (at code 0 the pulse reaches a 130 ps after m).
xstb    a src_r strobe_b vdd vss steer_nand2
xstbi   strobe_b strobe vdd vss steer_inv

* estimated wire loads
* m runs about 30 um to the lattice, toggle flop and TDC
cw_m     m     vss 3f
* x returns about 40 um from the end of the interpolator
cw_x     x     vss 4f
* ref and fb run about 20 um to the pfd, equal lengths
cw_ref   ref   vss 2f
cw_fb    fb    vss 2f
cw_pin   p_in  vss 2f
cw_tdc   tdc_clk vss 3f

.ends steer
