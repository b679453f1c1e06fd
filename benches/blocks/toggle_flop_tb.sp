toggle_flop characterisation: clock-to-q rise and fall match
* ---------------------------------------------------------------------------
* toggle_flop_tb.sp  toggle_flop clock-to-q match testbench
* ---------------------------------------------------------------------------

.param vsupply = {vdd}
.param tedge   = 50p
.param width   = 200p
.param period  = 1.2n

.option method=trap

* ---- supply ---------------------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* ---- stimulus -------------------------------------------------------------
* Four pulses at m, P0 and P1 alternately. pass changes 50 ps after each
* falling edge of m, as it does in steer, so it is settled about 1 ns ahead.
Vm       m_src  0      PULSE(0 {vsupply} 1n {tedge} {tedge} {width} {period})
Vpass    pass_src 0    PULSE(0 {vsupply} {1n+tedge+width+tedge+50p} 30p 30p
+                            {period-30p} {2*period})
Vrst     rst_src 0     PWL(0 0 0.4n 0 0.45n {vsupply})

* ---- drivers --------------------------------------------------------------
* m comes from the merge gate in steer, modelled as 200 ohm with real edges
Rm       m_src  m      200
Xpassbuf pass   pass_src vdd  vss  sg13g2_buf_1
Xrstbuf  rst_n  rst_src  vdd  vss  sg13g2_buf_1

* ---- device under test ----------------------------------------------------
Xdut     m      pass   rst_n  q    vdd  vss  toggle_flop

* ---- loads ----------------------------------------------------------------
* estimated wire load on m near the flop
CWm      m      vss    2f
* out_buffer, its estimated wire and the pfd retime input
Xbuffer  q      clk_out vdd   vss  out_buffer
CWq      q      vss    2f
CLretime q      vss    2f
CLout    clk_out vss   300f

.control
set noaskquit
tran 1p 5.6n
let vmid = 0.5 * v(vdd)[0]

* second P0 and second P1, clear of the reset release
meas tran tm_set   when v(m)=vmid rise=3
meas tran tq_set   when v(q)=vmid rise=2
meas tran tm_clear when v(m)=vmid rise=4
meas tran tq_clear when v(q)=vmid fall=2

let tcq_rise_ps = (tq_set - tm_set) * 1e12
let tcq_fall_ps = (tq_clear - tm_clear) * 1e12
let tcq_diff_ps = abs(tcq_rise_ps - tcq_fall_ps)
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "tcq_diff_ps = $&tcq_diff_ps"
.endc

.end
