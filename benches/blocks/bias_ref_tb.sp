bias_ref start-up, levels, supply current and supply steps
* ---------------------------------------------------------------------------
* bias_ref_tb.sp  Start-up and levels of the fine line's bias
* ---------------------------------------------------------------------------

.option method=trap

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
* Ramp from 0 V, enable at 30 ns, then +5 % at 200 ns, nominal at 300 ns, -5 % at
* 400 ns, and enable low at 500 ns. Each block has its own ammeter.
Vsup       sup_src  0        pwl(0 0 10n {vdd} 200n {vdd} 201n {1.05*vdd} 300n {1.05*vdd}
+                                301n {vdd} 400n {vdd} 401n {0.95*vdd})
Rsup       sup_src  sup      0.5
Vlight     sup      vdd_l    0
Vheavy     sup      vdd_h    0

Ven        en_in    0        pwl(0 0 30n 0 30.1n {vdd} 500n {vdd} 500.1n 0)
Xen        en en_in sup 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
* The fine line loads vbp with its 16 current-source gates, about 5 fF with the
* wire, and vbn with nothing. The heavy copy carries 60 fF and 30 fF as margin.
Xlight     en vbp_l vbn_l vdd_l 0 bias_ref
Cload_nl   vbn_l    0        2f
Cload_pl   vbp_l    0        5f

Xheavy     en vbp_h vbn_h vdd_h 0 bias_ref
Cload_nh   vbn_h    0        60f
Cload_ph   vbp_h    0        30f

.control
tran 10p 560n 0 100p
rusage time

* ---------------------------------------------------------------------------
* Levels and current
* ---------------------------------------------------------------------------
meas tran t_en when v(en)=0.6 rise=1
meas tran vbn_final find v(vbn_l) at=195n
meas tran vbp_final find v(vbp_l) at=195n
meas tran vbn_hfinal find v(vbn_h) at=195n
meas tran vbp_hfinal find v(vbp_h) at=195n
meas tran i_on avg i(Vlight) from=190n to=195n
meas tran i_off avg i(Vlight) from=25n to=29n
meas tran i_peak max i(Vlight) from=29n to=195n
meas tran t_cut when v(xlight.boost)=0.6 fall=last from=30n to=195n
meas tran i_boost avg i(Vlight) from=$&t_en to=$&t_cut

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* settled after the last exit from a band of 1 % round the final level
let err_nl = abs(v(vbn_l)/vbn_final - 1)
let err_pl = abs(v(vbp_l)/vbp_final - 1)
let err_nh = abs(v(vbn_h)/vbn_hfinal - 1)
let err_ph = abs(v(vbp_h)/vbp_hfinal - 1)
meas tran t_nl when err_nl=0.01 cross=last from=30n to=195n
meas tran t_pl when err_pl=0.01 cross=last from=30n to=195n
meas tran t_nh when err_nh=0.01 cross=last from=30n to=195n
meas tran t_ph when err_ph=0.01 cross=last from=30n to=195n

* largest excursion once the boost is off
let cut_start = t_cut + 1n
meas tran kick_n max err_nl from=$&cut_start to=195n
meas tran kick_p max err_pl from=$&cut_start to=195n

* ---------------------------------------------------------------------------
* Supply steps
* ---------------------------------------------------------------------------
meas tran vbn_up find v(vbn_l) at=295n
meas tran vbp_up find v(vbp_l) at=295n
meas tran vbn_down find v(vbn_l) at=495n
meas tran vbp_down find v(vbp_l) at=495n
meas tran i_up avg i(Vlight) from=290n to=295n
meas tran i_down avg i(Vlight) from=490n to=495n
let err_nu = abs(v(vbn_l)/vbn_up - 1)
let err_pu = abs(v(vbp_l)/vbp_up - 1)
let err_nd = abs(v(vbn_l)/vbn_down - 1)
let err_pd = abs(v(vbp_l)/vbp_down - 1)

* A step that never leaves the band has no crossing to measure, so it counts as
* settled at once.
let step_settle = vector(4)*0
meas tran worst_nu max err_nu from=200n to=295n
meas tran worst_pu max err_pu from=200n to=295n
meas tran worst_nd max err_nd from=400n to=495n
meas tran worst_pd max err_pd from=400n to=495n
if worst_nu > 0.01
  meas tran t_step when err_nu=0.01 cross=last from=200n to=295n
  let step_settle[0] = t_step - 200n
end
if worst_pu > 0.01
  meas tran t_step when err_pu=0.01 cross=last from=200n to=295n
  let step_settle[1] = t_step - 200n
end
if worst_nd > 0.01
  meas tran t_step when err_nd=0.01 cross=last from=400n to=495n
  let step_settle[2] = t_step - 400n
end
if worst_pd > 0.01
  meas tran t_step when err_pd=0.01 cross=last from=400n to=495n
  let step_settle[3] = t_step - 400n
end

* ---------------------------------------------------------------------------
* Off state
* ---------------------------------------------------------------------------
meas tran vbn_off find v(vbn_l) at=555n
meas tran vbp_off find v(vbp_l) at=555n
meas tran i_disabled avg i(Vlight) from=550n to=555n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let settle_vbn_ns       = (t_nl - t_en)*1e9
let settle_vbp_ns       = (t_pl - t_en)*1e9
let heavy_settle_vbn_ns = (t_nh - t_en)*1e9
let heavy_settle_vbp_ns = (t_ph - t_en)*1e9
let supply_ua           = i_on*1e6
let boost_ua            = i_boost*1e6
let boost_peak_ua       = i_peak*1e6
let boost_ns            = (t_cut - t_en)*1e9
let kick_vbn_pct        = kick_n*100
let kick_vbp_pct        = kick_p*100
let up_vbn_mv           = (vbn_up - vbn_final)*1e3
let up_vbp_mv           = (vbp_up - vbp_final)*1e3
let up_vbn_settle_ns    = step_settle[0]*1e9
let up_vbp_settle_ns    = step_settle[1]*1e9
let up_supply_ua        = i_up*1e6
let down_vbn_mv         = (vbn_down - vbn_final)*1e3
let down_vbp_mv         = (vbp_down - vbp_final)*1e3
let down_vbn_settle_ns  = step_settle[2]*1e9
let down_vbp_settle_ns  = step_settle[3]*1e9
let down_supply_ua      = i_down*1e6
let off_ua              = i_disabled*1e6
let before_enable_ua    = i_off*1e6
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbp_ns = $&settle_vbp_ns"
echo "supply_ua = $&supply_ua"
echo "vbn_v = $&vbn_final"
echo "vbp_v = $&vbp_final"
echo "heavy_settle_vbn_ns = $&heavy_settle_vbn_ns"
echo "heavy_settle_vbp_ns = $&heavy_settle_vbp_ns"
echo "heavy_vbn_v = $&vbn_hfinal"
echo "heavy_vbp_v = $&vbp_hfinal"
echo "boost_ns = $&boost_ns"
echo "boost_ua = $&boost_ua"
echo "boost_peak_ua = $&boost_peak_ua"
echo "kick_vbn_pct = $&kick_vbn_pct"
echo "kick_vbp_pct = $&kick_vbp_pct"
echo "up_vbn_mv = $&up_vbn_mv"
echo "up_vbp_mv = $&up_vbp_mv"
echo "up_vbn_settle_ns = $&up_vbn_settle_ns"
echo "up_vbp_settle_ns = $&up_vbp_settle_ns"
echo "up_supply_ua = $&up_supply_ua"
echo "down_vbn_mv = $&down_vbn_mv"
echo "down_vbp_mv = $&down_vbp_mv"
echo "down_vbn_settle_ns = $&down_vbn_settle_ns"
echo "down_vbp_settle_ns = $&down_vbp_settle_ns"
echo "down_supply_ua = $&down_supply_ua"
echo "before_enable_ua = $&before_enable_ua"
echo "off_ua = $&off_ua"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
.endc

.end
