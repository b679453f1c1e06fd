* ---------------------------------------------------------------------------
* dcc_core.sp  Clock path of the duty-cycle corrector
* ---------------------------------------------------------------------------

* The benches include the leaf blocks and the parents coarse_line and
* code_latch before this file.

.subckt dcc_core clk_in rst_n bias_en run acquire load load_now
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ clk_out clk_div4 late seen done
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9
+ tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19
+ tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38
+ vdd vss

* pulse source and steering
xpulse  clk_in p_in vdd vss pulse_gen
xsteer  p_in x a acquire run rst_n m ref fb pass first clear tdc_clk done vdd vss steer

* coarse lattice with its TDC, whose pass bit is steer's first-pass state
xcoarse m x first tdc_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ la lh lb a h b
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9
+ tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19
+ tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38
+ vdd vss coarse_line

* codes, loaded together once per request
xlatch
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ load load_now a x first
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss code_latch

* interpolator and its bias
xfine   a h b
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ vbp vbn x la lh lb vdd vss fine_line
xbias   bias_en vbp vbn vdd vss bias_ref

* detector, output and divider
xpfd    ref fb rst_n q clear clk_div4 late seen up dn vdd vss pfd
xtoggle m pass rst_n q vdd vss toggle_flop
xout    q clk_out vdd vss out_buffer
xdiv    clk_in rst_n clk_div4 vdd vss clock_div4

.ends dcc_core
