pulse_gen characterisation
* ---------------------------------------------------------------------------
* pulse_gen_tb.sp  Pulse width and delay testbench
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.option method=trap
.include ../../analog/pulse_gen.sp

.param vsup   = 1.2
.param period = 2n
.param edge   = 50p

VDD vdd 0 {vsup}

* ---- steer input load -----------------------------------------------------
* The input gate and the reference gate of steer, each one NAND2 input of
* wn 0.84u / wp 0.84u, plus 5 fF of wire
.subckt steer_load p vdd vss
XP1 out1  p   vdd   vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP2 out1  vdd vdd   vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN1 out1  p   mid1  vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN2 mid1  vdd vss   vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP3 out2  p   vdd   vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP4 out2  vdd vdd   vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN3 out2  p   mid2  vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN4 mid2  vdd vss   vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
CW  p     vss 5f
.ends steer_load

* ---- 500 MHz at 25 % duty -------------------------------------------------
VCLK25 src25 0 PULSE(0 {vsup} 0.2n {edge} {edge} {0.25*period-edge} {period})
RCLK25 src25 clk25 200
XGEN25  clk25 p25 vdd 0 pulse_gen
XLOAD25 p25 vdd 0 steer_load

* ---- 500 MHz at 75 % duty -------------------------------------------------
VCLK75 src75 0 PULSE(0 {vsup} 0.2n {edge} {edge} {0.75*period-edge} {period})
RCLK75 src75 clk75 200
XGEN75  clk75 p75 vdd 0 pulse_gen
XLOAD75 p75 vdd 0 steer_load

.tran 2p 8.2n

.control
run
let supply = v(vdd)[0]
let half   = supply / 2

* ---- width and delay, third pulse -----------------------------------------
meas tran width trig v(p25) val=$&half rise=3 targ v(p25) val=$&half fall=3
meas tran delay trig v(clk25) val=$&half rise=3 targ v(p25) val=$&half rise=3
meas tran width75 trig v(p75) val=$&half rise=3 targ v(p75) val=$&half fall=3

* ---- swing at 25 % duty ---------------------------------------------------
meas tran top max v(p25) from=4.2n to=4.8n
meas tran floor min v(p25) from=4.8n to=6.2n

* ---- report ---------------------------------------------------------------
let width_ps    = width * 1e12
let delay_ps    = delay * 1e12
let width75_ps  = width75 * 1e12
let high_pct    = top / supply * 100
let low_pct     = floor / supply * 100
echo "width_ps = $&width_ps"
echo "delay_ps = $&delay_ps"
echo "width_d75_ps = $&width75_ps"
echo "pulse_high_pct = $&high_pct"
echo "pulse_low_pct = $&low_pct"
.endc

.end
