steer characterisation: recirculation, pass state, acquisition
* ---------------------------------------------------------------------------
* steer_tb.sp  Steering testbench with an inverter-chain stand-in line
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.include sg13g2_stdcell.spice
.include ../../analog/dflop.sp
.include ../../analog/steer.sp

.param vsupply = 1.2
.param tedge   = 50p
.param period  = 4n
.param width   = 200p
.option method=trap

vdd  vdd  0 {vsupply}
vddl vddl 0 {vsupply}

* input pulses through a kit buffer, as pulse_gen would give them
vp   p_src 0 pulse(0 {vsupply} 1n {tedge} {tedge} {width} {period})
xbp  p_in p_src vddl 0 sg13g2_buf_2

* stand-in line: 32 kit buffers (about 2 ns, so two passes are near one period), a four before x
xl0 l1 m vddl 0 sg13g2_buf_1
xl1 l2 l1 vddl 0 sg13g2_buf_1
xl2 l3 l2 vddl 0 sg13g2_buf_1
xl3 l4 l3 vddl 0 sg13g2_buf_1
xl4 l5 l4 vddl 0 sg13g2_buf_1
xl5 l6 l5 vddl 0 sg13g2_buf_1
xl6 l7 l6 vddl 0 sg13g2_buf_1
xl7 l8 l7 vddl 0 sg13g2_buf_1
xl8 l9 l8 vddl 0 sg13g2_buf_1
xl9 l10 l9 vddl 0 sg13g2_buf_1
xl10 l11 l10 vddl 0 sg13g2_buf_1
xl11 l12 l11 vddl 0 sg13g2_buf_1
xl12 l13 l12 vddl 0 sg13g2_buf_1
xl13 l14 l13 vddl 0 sg13g2_buf_1
xl14 l15 l14 vddl 0 sg13g2_buf_1
xl15 l16 l15 vddl 0 sg13g2_buf_1
xl16 l17 l16 vddl 0 sg13g2_buf_1
xl17 l18 l17 vddl 0 sg13g2_buf_1
xl18 l19 l18 vddl 0 sg13g2_buf_1
xl19 l20 l19 vddl 0 sg13g2_buf_1
xl20 l21 l20 vddl 0 sg13g2_buf_1
xl21 l22 l21 vddl 0 sg13g2_buf_1
xl22 l23 l22 vddl 0 sg13g2_buf_1
xl23 l24 l23 vddl 0 sg13g2_buf_1
xl24 l25 l24 vddl 0 sg13g2_buf_1
xl25 l26 l25 vddl 0 sg13g2_buf_1
xl26 l27 l26 vddl 0 sg13g2_buf_1
xl27 a l27 vddl 0 sg13g2_buf_1
xl28 l29 a vddl 0 sg13g2_buf_1
xl29 l30 l29 vddl 0 sg13g2_buf_1
xl30 l31 l30 vddl 0 sg13g2_buf_1
xl31 x l31 vddl 0 sg13g2_buf_1

* controls: running from 6 ns, dropped at 40 ns, one acquisition request at 60 ns
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vsupply})
xbr  rst_n rst_src vddl 0 sg13g2_buf_1
vrun run_src 0 pwl(0 0 6n 0 6.05n {vsupply} 40n {vsupply} 40.05n 0)
xbn  run run_src vddl 0 sg13g2_buf_1
vacq acq_src 0 pwl(0 0 60n 0 60.05n {vsupply} 76n {vsupply} 76.05n 0)
xba  acquire acq_src vddl 0 sg13g2_buf_1

xdut p_in x a acquire run rst_n m ref fb pass strobe tdc_clk done vdd 0 steer

* loads: lattice unit 0 and toggle flop on m, pfd inputs, TDC clock tree
cm   m   0 6f
cref ref 0 4f
cfb  fb  0 4f
ctdc tdc_clk 0 10f
cstb strobe 0 4f

.tran 2p 100n 0 40p
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata steer_tb.txt v(p_in) v(m) v(x) v(pass) v(ref) v(fb) v(strobe) v(tdc_clk) v(done) v(run)
* pulses at m while running (two a period) and during the acquisition (two)
meas tran m_first  when v(m)=0.6 rise=1 from=6n
meas tran fb_first when v(fb)=0.6 rise=1 from=6n
meas tran done_at  when v(done)=0.6 rise=1
.endc
.end
