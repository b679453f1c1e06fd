behavioural closed loop of the duty-cycle corrector, logic in d_cosim
* ---------------------------------------------------------------------------
* behav_loop.sp  Behavioural core and logic in one d_cosim instance
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option temp=25
.option method=trap

.param vsupply = 1.2
.param fin     = 400e6
.param duty    = 0.25
.param tedge   = 50p
.param treset  = 20n
.param cycles  = 100
.param tstop   = {treset + cycles / fin}

vdd  vdd 0 {vsupply}

* ---------------------------------------------------------------------------
* Input clock and reset
* ---------------------------------------------------------------------------

* pulse source through 200 ohm into a kit buffer
vclk clk_src 0 pulse(0 {vsupply} 1n {tedge} {tedge} {duty / fin - tedge} {1 / fin})
rclk clk_src clk_drive 200
xclk clk_in clk_drive vdd 0 sg13g2_buf_8

* Reset falls after start-up, because the logic's asynchronous reset needs
* an edge that the co-simulator can deliver.
vrst rst_in 0 pwl(0 {vsupply} 1n {vsupply} {1n + tedge} 0 {treset} 0 {treset + tedge} {vsupply})

* ---------------------------------------------------------------------------
* Core and logic
* ---------------------------------------------------------------------------

* Thresholds at half supply. Every bridge delay is set to 1 ps, because the
* XSPICE default of 1 ns would sit inside the clock path.
aclk [clk_in rst_in] [clk_d rst_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* The vvp file is found relative to the run folder.
adut [clk_d rst_d] [out_d locked_d] dut
.model dut d_cosim(simulation="ivlng" sim_args=["behav_dut.vvp"] delay=1p)

aout [out_d locked_d] [clk_out locked_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vsupply} out_undef={vsupply / 2} input_load=1f
+ t_rise=50p t_fall=50p)

* output load
cload clk_out 0 300f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.tran 5p {tstop} 0 20p uic

* last 16 output cycles, and the logic's locked flag at the end
.meas tran high_avg avg v(clk_out) from={tstop - 16 / fin} to={tstop}
.meas tran locked_v find v(locked_out) at={tstop}
.meas tran duty_pct param='100 * high_avg / vsupply'
.meas tran locked   param='locked_v > vsupply / 2'

.end
