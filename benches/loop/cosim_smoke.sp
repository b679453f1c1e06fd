loop_logic preset codes read back through d_cosim
* ---------------------------------------------------------------------------
* cosim_smoke.sp  loop_logic preset codes read back through d_cosim
* ---------------------------------------------------------------------------
* Run in build/rtl, where loop_logic.vvp is compiled:
*   ngspice -b ../../benches/loop/cosim_smoke.sp

.param vsupply = 1.2

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* clk_div4 at 125 MHz, first rising edge at 4 ns
vclk   clk_div4 0 PULSE(0 {vsupply} 4n 50p 50p 3.95n 8n)
vrst   rst_n    0 PWL(0 0 3n 0 3.05n {vsupply})
vlate  late     0 0
vseen  seen     0 {vsupply}
vdone  done     0 0
vzero  zero     0 0

* ---------------------------------------------------------------------------
* Bridges and logic
* ---------------------------------------------------------------------------

* Every XSPICE delay is set, because the default is 1 ns
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vsupply} out_undef=0.6
+ input_load=1f t_rise=20p t_fall=20p
.model logic_model d_cosim simulation="ivlng" delay=1p
+ sim_args=["loop_logic.vvp" "+out_delay_ps=600" "+preset_coarse=9" "+preset_fine=12" "+preset_locked=1" "+trace_logic=1"]

ain [clk_div4 rst_n late seen done zero]
+ [d_clk_div4 d_rst_n d_late d_seen d_done d_zero] to_digital

* Inputs clk_div4, rst_n, late, seen, done and tdc38 down to tdc0, then outputs
alogic [d_clk_div4 d_rst_n d_late d_seen d_done
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+ [
+ d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10 d_coarse9 d_coarse8
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_load d_load_now d_acquire d_run d_bias_en d_locked]
+ logic_model

aout [
+ d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10 d_coarse9 d_coarse8
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_load d_load_now d_acquire d_run d_bias_en d_locked]
+ [
+ coarse15 coarse14 coarse13 coarse12 coarse11 coarse10 coarse9 coarse8
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ load load_now acquire run bias_en locked]
+ to_analog

* Codes as numbers: fine15 picks the pair, 16 codes apart
bcoarse coarse_code 0 V = (v(coarse0) + v(coarse1) + v(coarse2) + v(coarse3) + v(coarse4) + v(coarse5) + v(coarse6) + v(coarse7)
+ + v(coarse8) + v(coarse9) + v(coarse10) + v(coarse11) + v(coarse12) + v(coarse13) + v(coarse14) + v(coarse15)) / {vsupply}
bfine   fine_code   0 V = (v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7)
+ + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) + 16 * v(fine15)) / {vsupply}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* The preset is forced from the release of reset (3 ns) to the first clock
* (4 ns) and shows 600 ps later. The logic starts in LOCKED with no decision
* held, so the first decision (late low) moves the fine code up by one at
* 12 ns, and the next one is held.
.meas tran run_rise_ns    when v(run)=0.6 rise=1
.meas tran preset_coarse  find v(coarse_code) at=8n
.meas tran preset_fine    find v(fine_code)   at=8n
.meas tran preset_run     find v(run)         at=8n
.meas tran preset_load    find v(load)        at=8n
.meas tran preset_acquire find v(acquire)     at=8n
.meas tran preset_bias    find v(bias_en)     at=8n
.meas tran coarse_bit0    find v(coarse0)     at=8n
.meas tran coarse_bit8    find v(coarse8)     at=8n
.meas tran coarse_bit9    find v(coarse9)     at=8n
.meas tran fine_bit15     find v(fine15)      at=8n
.meas tran decided_coarse find v(coarse_code) at=15n
.meas tran decided_fine   find v(fine_code)   at=15n
.meas tran decided_load   find v(load)        at=15n
.meas tran held_fine      find v(fine_code)   at=23n
.meas tran decided_run    find v(run)         at=15n
.meas tran locked_low     min v(locked)       from=4n to=36n

.tran 5p 36n

.end
