dflop characterisation: setup and clock-to-q
* ---------------------------------------------------------------------------
* dflop_tb.sp  dflop setup time and clock-to-q testbench
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.include sg13g2_stdcell.spice
.include ../../analog/dflop.sp

.param vsupply = 1.2
.param tedge   = 50p
.param tclk    = 1.0n
.param offset  = 300p
.param dstart  = 1.2
.param dend    = 0

.option method=trap

* ---- supply and sources ---------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* clock: one edge to preset q, then the test edge at tclk
Vclk     clk_src 0     PWL(0 0 0.3n 0 {0.3n+tedge} {vsupply} 0.55n {vsupply} {0.55n+tedge} 0
+                          {tclk} 0 {tclk+tedge} {vsupply})
* data is inverted by the tap inverter, so dstart=vsupply presets q=0
Vd       d_src  0      PWL(0 {dstart*vsupply/1.2} {tclk-offset} {dstart*vsupply/1.2}
+                          {tclk-offset+tedge} {dend*vsupply/1.2})

* ---- drivers --------------------------------------------------------------
* tap inverter stands in for the coarse line tap
Xtap     d      d_src  vdd    vss  sg13g2_inv_1
Xclkbuf  clk    clk_src vdd   vss  sg13g2_buf_2

* ---- device under test ----------------------------------------------------
Xdut     d      clk    q      vdd  vss  dflop

* ---- loads ----------------------------------------------------------------
* estimated wire load on the clock net to this flop
CWclk    clk    vss    2f
* equivalent load of a logic input and 100 um of wire
CLq      q      vss    10f

.control
set noaskquit

* ---- clock-to-q with ample setup ------------------------------------------
alterparam offset = 300p
foreach direction 0 1
  if $direction = 0
    alterparam dstart = 1.2
    alterparam dend   = 0
  else
    alterparam dstart = 0
    alterparam dend   = 1.2
  end
  reset
  tran 2p 1.8n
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

* ---- setup by bisection on the data offset --------------------------------
* Nine halvings of 350 ps leave under 1 ps of uncertainty. Plain variables
* carry the state, because vectors do not survive into the next plot.
foreach direction 0 1
  if $direction = 0
    alterparam dstart = 1.2
    alterparam dend   = 0
  else
    alterparam dstart = 0
    alterparam dend   = 1.2
  end
  set low  = -50
  set high = 300
  foreach step 1 2 3 4 5 6 7 8 9
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let offset_now = middle * 1e-12
    alterparam offset = $&offset_now
    reset
    tran 2p 1.8n
    let vmid = 0.5 * v(vdd)[0]
    let qend = v(q)[length(v(q)) - 1]
    let captured = qend gt vmid
    if $direction = 1
      let captured = qend lt vmid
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
  tran 2p 1.8n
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

* ---- report ---------------------------------------------------------------
let clk_to_q_rise_ps = $rise_ps
let clk_to_q_fall_ps = $fall_ps
let setup_ps = max($setup_rise, $setup_fall)
let setup_plus_clk_to_q_ps = setup_ps + max(clk_to_q_rise_ps, clk_to_q_fall_ps)
echo "setup_ps = $&setup_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "setup_plus_clk_to_q_ps = $&setup_plus_clk_to_q_ps"
.endc

.end
