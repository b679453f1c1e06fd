pfd characterisation
* ---------------------------------------------------------------------------
* pfd_tb.sp  Detector offset, decision and seen testbench
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.option method=trap
.include ../../analog/pfd.sp
.include sg13g2_stdcell.spice

.param vsup   = 1.2
.param period = 2n

VDD vdd 0 {vsup}

* ---- offset sweep instance ------------------------------------------------
* fb runs 1 ps slower per cycle than ref, so its delay steps from -10.5 ps
* to +9.5 ps over 21 cycles of 2 ns. The half step keeps the fb edge off
* the ref edge, where the fast corner stopped with a timestep too small.
VREFS ref_sweep_src 0 PULSE(0 {vsup} 0.5n 50p 50p 150p {period})
VFBS  fb_sweep_src  0 PULSE(0 {vsup} 489.5p 50p 50p 150p {period+1p})
RREFS ref_sweep_src ref_sweep 200
RFBS  fb_sweep_src  fb_sweep  200

XSWEEP ref_sweep fb_sweep rst_n_sweep retime clk_div4 late_sweep seen_sweep up_sweep dn_sweep vdd 0 pfd
XLATES late_sweep_out late_sweep vdd 0 sg13g2_buf_1
XSEENS seen_sweep_out seen_sweep vdd 0 sg13g2_buf_1
CUPS   up_sweep 0 2f
CDNS   dn_sweep 0 2f

* ---- case instance --------------------------------------------------------
* Cycle by cycle (ref every 2 ns from 0.5 ns): fb +50 ps, fb -50 ps, no fb,
* fb -50 ps (pairs with the stale up), fb -50 ps, fb +50 ps, fb +50 ps, no fb
VREFC ref_case_src 0 PWL(0 0
+ 500p   0  550p   {vsup}  700p   {vsup}  750p   0
+ 2500p  0  2550p  {vsup}  2700p  {vsup}  2750p  0
+ 4500p  0  4550p  {vsup}  4700p  {vsup}  4750p  0
+ 6500p  0  6550p  {vsup}  6700p  {vsup}  6750p  0
+ 8500p  0  8550p  {vsup}  8700p  {vsup}  8750p  0
+ 10500p 0  10550p {vsup}  10700p {vsup}  10750p 0
+ 12500p 0  12550p {vsup}  12700p {vsup}  12750p 0
+ 14500p 0  14550p {vsup}  14700p {vsup}  14750p 0 )
VFBC fb_case_src 0 PWL(0 0
+ 550p   0  600p   {vsup}  750p   {vsup}  800p   0
+ 2450p  0  2500p  {vsup}  2650p  {vsup}  2700p  0
+ 6450p  0  6500p  {vsup}  6650p  {vsup}  6700p  0
+ 8450p  0  8500p  {vsup}  8650p  {vsup}  8700p  0
+ 10550p 0  10600p {vsup}  10750p {vsup}  10800p 0
+ 12550p 0  12600p {vsup}  12750p {vsup}  12800p 0 )
RREFC ref_case_src ref_case 200
RFBC  fb_case_src  fb_case  200

XCASE ref_case fb_case rst_n retime clk_div4 late_case seen_case up_case dn_case vdd 0 pfd
XLATEC late_case_out late_case vdd 0 sg13g2_buf_1
XSEENC seen_case_out seen_case vdd 0 sg13g2_buf_1
CUPC   up_case 0 2f
CDNC   dn_case 0 2f

* ---- logic inputs through kit buffers -------------------------------------
* retime stands in for the toggle flop q: high 0.3 ns to 1.3 ns after ref
VRT  retime_src 0 PULSE(0 {vsup} 0.8n 50p 50p 0.95n {period})
XRT  retime retime_src vdd 0 sg13g2_buf_1
VDIV div_src 0 PULSE(0 {vsup} 4.3n 50p 50p 3.95n 8n)
XDIV clk_div4 div_src vdd 0 sg13g2_buf_1
VRST rst_src 0 PWL(0 {vsup} 17n {vsup} 17.05n 0 17.3n 0 17.35n {vsup})
XRST rst_n rst_src vdd 0 sg13g2_buf_1
* The sweep instance has its own reset, held released
XRSTS rst_n_sweep vdd vdd 0 sg13g2_buf_1

.tran 2p 42.5n

.control
run
let supply = v(vdd)[0]
let half   = supply / 2

* ---- decisions, sampled 0.5 ns after each retime fall ---------------------
meas tran late_fb_late    find v(late_case) at=2.3n
meas tran late_fb_early   find v(late_case) at=4.3n
meas tran late_fb_missing find v(late_case) at=6.3n
meas tran late_recovered  find v(late_case) at=10.3n
meas tran late_reset      find v(late_case) at=17.6n
meas tran up_reset        find v(up_case)   at=17.6n
let late_after_fb_late    = late_fb_late    gt half
let late_after_fb_early   = late_fb_early   gt half
let late_after_fb_missing = late_fb_missing gt half
let late_after_recovery   = late_recovered  gt half
let late_after_rst_n      = late_reset      gt half
let up_after_rst_n        = up_reset        gt half
echo "late_fb_50ps_after = $&late_after_fb_late"
echo "late_fb_50ps_before = $&late_after_fb_early"
echo "late_fb_missing = $&late_after_fb_missing"
echo "late_after_recovery = $&late_after_recovery"
echo "late_after_rst_n = $&late_after_rst_n"
echo "up_after_rst_n = $&up_after_rst_n"

* ---- seen -----------------------------------------------------------------
meas tran seen_low1   find v(seen_case) at=4.25n
meas tran seen_high1  find v(seen_case) at=4.8n
meas tran seen_high2  find v(seen_case) at=8.25n
meas tran seen_low2   find v(seen_case) at=12.25n
meas tran seen_clear  trig v(clk_div4) val=$&half rise=1 targ v(seen_case) val=$&half fall=1
let seen_fb_while_low   = seen_low1  gt half
let seen_after_rise     = seen_high1 gt half
let seen_fb_while_high  = seen_high2 gt half
let seen_fb_after_fall  = seen_low2  gt half
let seen_clear_ps       = seen_clear * 1e12
echo "seen_fb_while_low = $&seen_fb_while_low"
echo "seen_after_clk_div4_rise = $&seen_after_rise"
echo "seen_fb_while_high = $&seen_fb_while_high"
echo "seen_fb_next_low = $&seen_fb_after_fall"
echo "seen_clear_ps = $&seen_clear_ps"

* ---- offset sweep ---------------------------------------------------------
* The offset is the middle of the 1 ps step at which late first reads 1.
let count   = 0
let offset  = 99
let flips   = 0
let before  = 0
while count < 21
  let sample = 2.3e-9 + 2e-9 * count
  meas tran late_now find v(late_sweep) at=$&sample
  let now = late_now gt half
  if now ne before
    let flips = flips + 1
    if flips eq 1
      let offset = count - 10.5 - 0.5
    end
  end
  let before = now
  let count = count + 1
end
echo "offset_ps = $&offset"
echo "offset_flips = $&flips"
.endc

.end
