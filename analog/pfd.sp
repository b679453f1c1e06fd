* ---------------------------------------------------------------------------
* pfd.sp  Phase detector with order latch and retimed decision
* ---------------------------------------------------------------------------

.subckt pfd ref fb rst_n retime clear clk_div4 late seen up dn vdd vss

* ---- reset flops ----------------------------------------------------------
* Each flop is a master latch that arms while its input is low and a
* slave latch set by the input edge, both cleared by flop_clear_n. NAND2 at
* 0.84u/0.84u (over four times minimum area) on both sides for matching.
* up side, armed while ref is low
XMUAP1 arm_up ref vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUAP2 arm_up hold_arm_up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUAN1 arm_up ref ua_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUAN2 ua_x hold_arm_up vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUBP1 hold_arm_up arm_up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUBP2 hold_arm_up flop_clear_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUBN1 hold_arm_up arm_up ub_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUBN2 ub_x flop_clear_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* up side, set on the rising edge of ref
XMUSP1 set_up_n ref vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUSP2 set_up_n arm_up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUSN1 set_up_n ref us_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUSN2 us_x arm_up vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUQP1 up set_up_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUQP2 up hold_up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUQN1 up set_up_n uq_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUQN2 uq_x hold_up vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUHP1 hold_up up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUHP2 hold_up flop_clear_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUHN1 hold_up up uh_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMUHN2 uh_x flop_clear_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* dn side, armed while fb is low
XMDAP1 arm_dn fb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDAP2 arm_dn hold_arm_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDAN1 arm_dn fb da_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDAN2 da_x hold_arm_dn vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDBP1 hold_arm_dn arm_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDBP2 hold_arm_dn flop_clear_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDBN1 hold_arm_dn arm_dn db_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDBN2 db_x flop_clear_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* dn side, set on the rising edge of fb
XMDSP1 set_dn_n fb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDSP2 set_dn_n arm_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDSN1 set_dn_n fb ds_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDSN2 ds_x arm_dn vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDQP1 dn set_dn_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDQP2 dn hold_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDQN1 dn set_dn_n dq_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDQN2 dq_x hold_dn vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDHP1 hold_dn dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDHP2 hold_dn flop_clear_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDHN1 hold_dn dn dh_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMDHN2 dh_x flop_clear_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- reset path -----------------------------------------------------------
* Both flops high
XMRBP1 both_n up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRBP2 both_n dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRBN1 both_n up rb_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRBN2 rb_x dn vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* Six inverters of reset delay let the later flop fire for small phase
* errors and hold the decision latch open until the arbiter has resolved.
* Two were too few: the latch closed before a 5 ps decision settled.
XMRD1P both_d1 both_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD1N both_d1 both_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMRD2P both_d2 both_d1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD2N both_d2 both_d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMRD3P both_d3 both_d2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD3N both_d3 both_d2 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMRD4P both_d4 both_d3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD4N both_d4 both_d3 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMRD5P both_d5 both_d4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD5N both_d5 both_d4 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMRD6P both_dn both_d5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRD6N both_dn both_d5 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* External reset
XMRNP rst rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRNN rst rst_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* The flops are cleared when both are set, in reset, and once a cycle by the
* clear input (the recirculated pulse entering m). The cycle clear drops a flop
* set by a reference or feedback pulse that had no partner, so every cycle
* starts with both flops low and one lost pulse corrupts one decision only.
XMRKP clear_b clear vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRKN clear_b clear vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* NAND3, 1.26u stack for a fall time near the NAND2 it replaces
XMRCP1 flop_clear both_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRCP2 flop_clear rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRCP3 flop_clear clear_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMRCN1 flop_clear both_dn rc_x vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
XMRCN2 rc_x rst_n rc_y vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
XMRCN3 rc_y clear_b vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
* flop_clear_n drives four NAND2 inputs
XMRIP flop_clear_n flop_clear vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMRIN flop_clear_n flop_clear vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- order arbiter --------------------------------------------------------
* Cross-coupled pair: the first of up and dn pulls its own output low and
* locks the other out. Identical gates with the request on the same input
* keep the offset symmetric.
XMA1P1 won_up_n up vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA1P2 won_up_n won_dn_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA1N1 won_up_n up a1_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA1N2 a1_x won_dn_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA2P1 won_dn_n dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA2P2 won_dn_n won_up_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA2N1 won_dn_n dn a2_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMA2N2 a2_x won_up_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- decision latch -------------------------------------------------------
* The winner is written only while flop_clear is low. During the flop reset up
* and dn fall in either order, and the loser can then win for a moment.
XMLSP1 ls_x won_up_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLSP2 decide_late flop_clear ls_x vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLSN1 decide_late won_up_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLSN2 decide_late flop_clear vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLRP1 lr_x won_dn_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLRP2 decide_early flop_clear lr_x vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLRN1 decide_early won_dn_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLRN2 decide_early flop_clear vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* Cross-coupled NOR latch, cleared by rst
XMLNP1 ln_x decide_late vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLNP2 decision_n decision ln_x vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMLNN1 decision_n decide_late vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLNN2 decision_n decision vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLQP1 lq_x decide_early vdd vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMLQP2 lq_y decision_n lq_x vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMLQP3 decision rst lq_y vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMLQN1 decision decide_early vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLQN2 decision decision_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMLQN3 decision rst vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- retiming flop --------------------------------------------------------
* Falling-edge master-slave flop on retime, transmission gates at minimum
* width because the decision has settled long before the edge
XMT1P retime_n retime vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMT1N retime_n retime vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMT2P retime_buf retime_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMT2N retime_buf retime_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* master, transparent while retime is high
XMTAN master retime_buf decision vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTAP master retime_n decision vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTMP1 master_n master vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTMP2 master_n rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTMN1 master_n master tm_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTMN2 tm_x rst_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTFP master_fb master_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTFN master_fb master_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTBN master retime_n master_fb vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTBP master retime_buf master_fb vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* slave, transparent while retime is low
XMTCN slave retime_n master_n vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTCP slave retime_buf master_n vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTQP1 tq_x slave vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMTQP2 late rst tq_x vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMTQN1 late slave vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTQN2 late rst vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTGP slave_fb late vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMTGN slave_fb late vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTDN slave retime_buf slave_fb vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMTDP slave retime_n slave_fb vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- feedback seen latch --------------------------------------------------
* Set by fb while clk_div4 is low. The clear path is three inverters long
* so that seen falls about five gate delays after clk_div4 rises, which
* gives the sampling flop its hold time.
XMS1P div_n clk_div4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMS1N div_n clk_div4 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMS2P div_buf div_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMS2N div_buf div_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMS3P div_late_n div_buf vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMS3N div_late_n div_buf vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMSSP1 seen_set_n fb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSSP2 seen_set_n div_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSSN1 seen_set_n fb ss_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSSN2 ss_x div_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSQP1 seen_q seen_set_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSQP2 seen_q seen_hold vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSQN1 seen_q seen_set_n sq_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSQN2 sq_x seen_hold vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* Dummy of the set gate on ref, loaded like seen_set_n, so that ref and fb
* carry the same gates and the same Miller charge
XMSDP1 dummy_set_n ref vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSDP2 dummy_set_n div_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSDN1 dummy_set_n ref sd_x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSDN2 sd_x div_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSLP dummy_q dummy_set_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSLN dummy_q dummy_set_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* holds seen while clk_div4 is low, cleared by rst_n as well
XMSHP1 seen_hold seen_q vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSHP2 seen_hold div_late_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSHP3 seen_hold rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMSHN1 seen_hold seen_q sh_x vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
XMSHN2 sh_x div_late_n sh_y vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
XMSHN3 sh_y rst_n vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u

* ---- pairing flag ---------------------------------------------------------
* A decision is paired when both flops have been set by the time the cycle
* clear arrives. One flop set alone then had no partner (a lost or an extra
* pulse), so its decision is dropped: paired is taken on the rising edge of
* the clear and gates seen until the next clear. It changes about 0.2 ns
* before late is retimed, far from the logic's sampling edge, so the logic
* reads the two of one decision.

* Even: neither flop set, or both (OAI21 of up, dn and both_n). Counting
* both as even keeps a decision whose flop reset is still under way at the
* clear, which at the slow corner ends about 0.55 ns after the later input.
* Minimum devices, with the pmos stack split in two of opposite order, so
* that up and dn carry the same small load. With one stack of 0.84u devices,
* swapping its order moved the offset at the slow and cold crossing by 1.5 ps.
XMPIP1 pi_x up vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIP2 even dn pi_x vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIP4 pi_z dn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIP5 even up pi_z vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIP3 even both_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPIN1 even up pi_y vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIN2 even dn pi_y vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPIN3 pi_y both_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clear again, from clear_b, so the clear input keeps its one inverter load
XMPCP clear_d clear_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPCN clear_d clear_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* Master, open while clear is low. It closes as clear_b falls, four gates
* before the flops are cleared, so it holds even from before the clear.
XMPMN even clear_b pm vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPMP even clear_d pm vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPMIP pm_n pm vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPMIN pm_n pm vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* Keeper of minimum devices, on only while the master is closed. An
* unclocked one held pm at mid-rail against the pairing gate.
XMPMK1 pmk_p clear_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPMK2 pm pm_n pmk_p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPMK3 pm pm_n pmk_n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPMK4 pmk_n clear_d vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, open while clear is high
XMPSN pm_n clear_d ps_n vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPSP pm_n clear_b ps_n vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPRP paired ps_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPRN paired ps_n vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPSK1 psk_p clear_d vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPSK2 ps_n paired psk_p vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPSK3 ps_n paired psk_n vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPSK4 psk_n clear_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPUP unpaired paired vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMPUN unpaired paired vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* Seen output: the latch and the flag. In reset seen_hold is high, so seen
* is low whatever the flag holds. NOR with its pmos stack at 1.68u, for the
* logic input and 5 fF of wire.
XMSOP1 so_x seen_hold vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMSOP2 seen unpaired so_x vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMSON1 seen seen_hold vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMSON2 seen unpaired vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- estimated wire loads -------------------------------------------------
* flop_clear_n runs to both flops, about 20 um
CW_clear_n flop_clear_n vss 2f
* clear arrives from steer, about 30 um
CW_clear   clear        vss 3f

.ends pfd
