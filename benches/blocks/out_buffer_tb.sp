out_buffer characterisation
* ---------------------------------------------------------------------------
* out_buffer_tb.sp  Output buffer delay, edge and power testbench
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.option method=trap
.include ../../analog/out_buffer.sp

.param vsup   = 1.2
.param period = 2n

* ---- supplies -------------------------------------------------------------
* The buffer has its own supply so that its power excludes the driver
VDUT vdd_dut 0 {vsup}
VDRV vdd_drv 0 {vsup}

* ---- driver standing in for the toggle flop output ------------------------
VSRC src 0 PULSE(0 {vsup} 0.2n 50p 50p {period/2-50p} {period})
RSRC src q_drive 200
XDP q q_drive vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XDN q q_drive 0       0       sg13_lv_nmos w=1u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

XDUT q clk_out vdd_dut 0 out_buffer

* ---- load: 300 fF plus estimated routing ----------------------------------
RWIRE  clk_out far 100
CWIRE  clk_out 0   20f
CLOAD  far     0   300f

* ---- input capacitance copy -----------------------------------------------
* A second copy, driven by a plain ramp, gives the charge that q must supply
* over one full rising transition, including the Miller charge of stage one.
VCIN  q_cap 0 PWL(0 0 4.2n 0 4.25n {vsup})
XCAP  q_cap out_cap vdd_drv 0 out_buffer
RWCAP out_cap far_cap 100
CWCAP out_cap 0 20f
CLCAP far_cap 0 300f

.tran 2p 10.2n

.control
run
let supply = v(vdd_dut)[0]
let half   = supply / 2
let low    = supply * 0.1
let high   = supply * 0.9

* ---- delays, from the third cycle -----------------------------------------
meas tran tplh trig v(q) val=$&half rise=3 targ v(clk_out) val=$&half rise=3
meas tran tphl trig v(q) val=$&half fall=3 targ v(clk_out) val=$&half fall=3
meas tran trise trig v(far) val=$&low rise=3 targ v(far) val=$&high rise=3
meas tran tfall trig v(far) val=$&high fall=3 targ v(far) val=$&low fall=3

* ---- power and input capacitance ------------------------------------------
meas tran idd avg i(VDUT) from=4.2n to=10.2n
meas tran qin integ i(VCIN) from=4.1n to=4.6n


* ---- report ---------------------------------------------------------------
let tplh   = tplh * 1e12
let tphl   = tphl * 1e12
let diff   = tplh - tphl
let trise  = trise * 1e12
let tfall  = tfall * 1e12
let power  = -idd * supply * 1e3
let cin    = -qin / supply * 1e15
echo "tplh_ps = $&tplh"
echo "tphl_ps = $&tphl"
echo "diff_ps = $&diff"
echo "trise_ps = $&trise"
echo "tfall_ps = $&tfall"
echo "power_mw = $&power"
echo "cin_ff = $&cin"
.endc

.end
