tdc_flop characterisation: setup, clock-to-q and hold of a capture
* ---------------------------------------------------------------------------
* tdc_flop_tb.sp  TDC flop setup, clock-to-q and 30 ns hold
* ---------------------------------------------------------------------------

.param tedge   = 40p
.param tclk    = 1.0n
.param wclk    = 150p
.param offset  = 300p
.param dstart  = 1
.param dend    = 0

.option method=trap

* ---- testbench gates ---------------------------------------------------------
.subckt tb_inv a y vdd vss wn=0.42u wp=0.84u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad=0.3p as=0.3p pd=2.4u ps=2.4u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad=0.2p as=0.2p pd=1.9u ps=1.9u
.ends tb_inv

* ---- supply ------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vss      vss    0      0

* ---- clock -------------------------------------------------------------------
* One pulse to preset q and then the test pulse at tclk. The pulse is 150 ps,
* the shortest tdc_clk (the fast corner's input pulse), at every corner, and
* reaches the flop through two inverters as from a branch of the clock tree.
Vclk     clk_src 0     PWL(0 0 0.3n 0 {0.3n+tedge} {vdd} {0.3n+wclk} {vdd} {0.3n+wclk+tedge} 0
+                          {tclk} 0 {tclk+tedge} {vdd} {tclk+wclk} {vdd} {tclk+wclk+tedge} 0)
Rclk     clk_in clk_src 300
Xck1     clk_in clk_b  vdd vss tb_inv wn=0.84u wp=1.68u
Xck2     clk_b  clk    vdd vss tb_inv wn=0.84u wp=1.68u

* ---- data --------------------------------------------------------------------
* The source is inverted by a minimum tap inverter, so dstart = 1 presets q = 0.
* From 2 ns on, a 300 ps pulse every 2 ns moves d away from the captured value,
* as later passes do at a tap. Only the hold runs last that long.
Vd       d_src  d_mid  PWL(0 {dstart*vdd} {tclk-offset} {dstart*vdd} {tclk-offset+tedge} {dend*vdd})
Vtrain   d_mid  0      PULSE(0 {(1-2*dend)*vdd} 2n {tedge} {tedge} 300p 2n)
Rd       d_in   d_src  300
Xtap     d_in   d      vdd vss tb_inv wn=0.15u wp=0.3u

* ---- device under test -------------------------------------------------------
Xdut     d      clk    q      vdd vss tdc_flop

* ---- loads -------------------------------------------------------------------
* clock wire to this flop, and a logic input with 100 um of wire on q
CWclk    clk    vss    2f
CLq      q      vss    10f

.control
set noaskquit

* ---- clock-to-q with ample setup ----------------------------------------------
alterparam offset = 300p
foreach direction 0 1
  if $direction = 0
    alterparam dstart = 1
    alterparam dend   = 0
  else
    alterparam dstart = 0
    alterparam dend   = 1
  end
  reset
  tran 1p 1.8n
  let vmid = 0.5 * v(vdd)[0]
  meas tran tclk_edge when v(clk)=vmid rise=2
  if $direction = 0
    meas tran tq_edge when v(q)=vmid rise=1 from=0.8n
    let delay_ps = (tq_edge - tclk_edge) * 1e12
    set rise_ps = "$&delay_ps"
  else
    meas tran tq_edge when v(q)=vmid fall=1 from=0.8n
    let delay_ps = (tq_edge - tclk_edge) * 1e12
    set fall_ps = "$&delay_ps"
  end
end

* ---- setup by bisection --------------------------------------------------------
* An offset passes when q ends right and crosses mid-supply within 110 % of
* its clock-to-q with ample setup, so the setup found already carries the
* push-out. Nine halvings of 350 ps leave under 1 ps.
foreach direction 0 1
  if $direction = 0
    alterparam dstart = 1
    alterparam dend   = 0
    set limit_ps = "$rise_ps"
  else
    alterparam dstart = 0
    alterparam dend   = 1
    set limit_ps = "$fall_ps"
  end
  set low  = -50
  set high = 300
  foreach step 1 2 3 4 5 6 7 8 9
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let offset_now = middle * 1e-12
    alterparam offset = $&offset_now
    reset
    tran 1p 1.8n
    let vmid = 0.5 * v(vdd)[0]
    let qend = v(q)[length(v(q)) - 1]
    meas tran tclk_edge when v(clk)=vmid rise=2
    if $direction = 0
      let captured = qend gt vmid
      meas tran tq_edge when v(q)=vmid rise=1 from=0.8n
    else
      let captured = qend lt vmid
      meas tran tq_edge when v(q)=vmid fall=1 from=0.8n
    end
    * a failed measure keeps its old value, so it counts only with q right
    if captured
      let delay_now = (tq_edge - tclk_edge) * 1e12
      if delay_now gt 1.1 * $limit_ps
        let captured = 0
      end
      if delay_now lt 0
        let captured = 0
      end
    end
    if captured
      set high = $middle
    else
      set low = $middle
    end
  end

  * refer the passing offset to the pins of the flop
  let offset_now = $high * 1e-12
  alterparam offset = $&offset_now
  reset
  tran 1p 1.8n
  let vmid = 0.5 * v(vdd)[0]
  meas tran tclk_edge when v(clk)=vmid rise=2
  meas tran td_edge   when v(d)=vmid cross=1 from=0.5n
  let setup_now = (tclk_edge - td_edge) * 1e12
  if $direction = 0
    set setup_rise = "$&setup_now"
  else
    set setup_fall = "$&setup_now"
  end
end

* ---- hold of both values over 30 ns --------------------------------------------
* q must stay put with the clock low while d keeps moving.
alterparam offset = 300p
foreach direction 0 1
  if $direction = 0
    alterparam dstart = 1
    alterparam dend   = 0
  else
    alterparam dstart = 0
    alterparam dend   = 1
  end
  reset
  tran 10p 32n
  meas tran qmin min v(q) from=1.5n to=31.5n
  meas tran qmax max v(q) from=1.5n to=31.5n
  if $direction = 0
    let hold_one_min_pct = qmin / v(vdd)[0] * 100
    set hold_one = "$&hold_one_min_pct"
  else
    let hold_zero_max_pct = qmax / v(vdd)[0] * 100
    set hold_zero = "$&hold_zero_max_pct"
  end
end

* ---- report ----------------------------------------------------------------------
let clk_to_q_rise_ps = $rise_ps
let clk_to_q_fall_ps = $fall_ps
let setup_rise_ps = $setup_rise
let setup_fall_ps = $setup_fall
let setup_ps = max(setup_rise_ps, setup_fall_ps)
let setup_plus_clk_to_q_ps = setup_ps + max(clk_to_q_rise_ps, clk_to_q_fall_ps)
let hold_one_min_pct = $hold_one
let hold_zero_max_pct = $hold_zero
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "setup_plus_clk_to_q_ps = $&setup_plus_clk_to_q_ps"
echo "hold_one_min_pct = $&hold_one_min_pct"
echo "hold_zero_max_pct = $&hold_zero_max_pct"
.endc

.end
