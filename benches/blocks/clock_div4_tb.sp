clock_div4 characterisation: division ratio at 500 MHz, 25% duty
* ---------------------------------------------------------------------------
* clock_div4_tb.sp  clock_div4 ratio and output period testbench
* ---------------------------------------------------------------------------

.param vsupply = {vdd}
.param period  = 2n
.param duty    = 0.25
.param tedge   = 50p

.option method=trap

* ---- supply ---------------------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* ---- stimulus -------------------------------------------------------------
Vclk     clk_src 0     PULSE(0 {vsupply} 1n {tedge} {tedge} {duty*period-tedge} {period})
Vrst     rst_src 0     PWL(0 0 0.5n 0 0.55n {vsupply})

* ---- drivers --------------------------------------------------------------
* input clock pad net, modelled as 200 ohm with real edges
Rclk     clk_src clk_in 200
Xrstbuf  rst_n  rst_src vdd   vss  sg13g2_buf_1

* ---- device under test ----------------------------------------------------
Xdut     clk_in rst_n  clk_div4 vdd  vss  clock_div4

* ---- loads ----------------------------------------------------------------
* clock root buffer of the logic, and its estimated wire
Xroot    root   clk_div4 vdd  vss  sg13g2_buf_4
CWdiv    clk_div4 vss  10f
CLroot   root   vss    20f

.control
set noaskquit
tran 2p 30n
let vmid = 0.5 * v(vdd)[0]

* first output edge follows reset release, so time the second and fourth
meas tran tout_a when v(clk_div4)=vmid rise=2
meas tran tout_b when v(clk_div4)=vmid rise=4
meas tran tin_a  when v(clk_in)=vmid rise=5
meas tran tin_b  when v(clk_in)=vmid rise=13
let tsearch = tout_b - 0.5 * (tin_b - tin_a) / 8
meas tran tin_c  when v(clk_in)=vmid rise=1 from=$&tsearch

let input_period_ns  = (tin_b - tin_a) * 1e9 / 8
let output_period_ns = (tout_b - tout_a) * 1e9 / 2
let period_ratio     = output_period_ns / input_period_ns
let div_delay_ps     = (tout_b - tin_c) * 1e12
echo "period_ratio = $&period_ratio"
echo "output_period_ns = $&output_period_ns"
echo "div_delay_ps = $&div_delay_ps"
.endc

.end
