bias_ref characterisation
* ---------------------------------------------------------------------------
* bias_ref_tb.sp  Bias levels, current, start-up and off state
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* typical: mos_tt res_typ 25 C  vsup 1.20
* slow:    mos_ss res_wcs 125 C vsup 1.14
* fast:    mos_ff res_bcs -40 C vsup 1.26
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=25
.param vsup=1.20
.csparam supply={vsup}

.option method=trap
.include ../../analog/bias_ref.sp
.include sg13g2_stdcell.spice

* supply ramps from 0 over 10 ns starting at 1 ns
Vdd vdd 0 pwl(0 0 1n 0 11n {vsup})
* separate feed for the reference so that only its current is measured
Vref vdd_ref 0 pwl(0 0 1n 0 11n {vsup})

* enable follows the supply, drops at 120 ns
Ven en_in 0 pwl(0 0 1n 0 11n {vsup} 120n {vsup} 120.05n 0)
Xen en en_in vdd 0 sg13g2_buf_1

Xdut en vbp vbn vdd_ref 0 bias_ref

* fine line load: 32 starve gates, the keeper gate and 100 um of wire on each line
Cload_n vbn 0 20f
Cload_p vbp 0 15f

.control
tran 10p 140n
meas tran vbn_final find v(vbn) at=115n
meas tran vbp_final find v(vbp) at=115n
meas tran current avg i(Vref) from=110n to=115n
let supply_ua = -current*1e6
* settled when the last crossing of a 1% band round the final value has passed
let vbn_high = 1.01*vbn_final
let vbn_low = 0.99*vbn_final
let vbp_high = 1.01*vbp_final
let vbp_low = 0.99*vbp_final
let n_up = 0
let n_down = 0
let p_up = 0
let p_down = 0
meas tran n_up when v(vbn)=$&vbn_high cross=last from=1n to=115n
meas tran n_down when v(vbn)=$&vbn_low cross=last from=1n to=115n
meas tran p_up when v(vbp)=$&vbp_high cross=last from=1n to=115n
meas tran p_down when v(vbp)=$&vbp_low cross=last from=1n to=115n
let settle = n_up
if n_down > settle
  let settle = n_down
end
if p_up > settle
  let settle = p_up
end
if p_down > settle
  let settle = p_down
end
let startup_ns = (settle - 1n)*1e9
meas tran vbn_off find v(vbn) at=135n
meas tran vbp_off find v(vbp) at=135n
meas tran current_off avg i(Vref) from=134n to=135n
let off_ua = -current_off*1e6
echo "vbn_v = $&vbn_final"
echo "vbp_v = $&vbp_final"
echo "supply_ua = $&supply_ua"
echo "startup_ns = $&startup_ns"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
echo "off_ua = $&off_ua"
.endc

.end
