* ---------------------------------------------------------------------------
* pulse_gen.sp  Rising-edge pulse generator for the delay line
* ---------------------------------------------------------------------------

.subckt pulse_gen clk_in p_in vdd vss

* ---- input buffer ---------------------------------------------------------
* Two inverter inputs of load on clk_in, and clean edges for the chain
XMI1P clk_n clk_in vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMI1N clk_n clk_in vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* Same size as the first so both NAND inputs see similar edges
XMI2P clk_buf clk_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMI2N clk_buf clk_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- width chain ----------------------------------------------------------
* Four NAND2 delays with the same devices as the lattice NAND, so the
* pulse width tracks the coarse step over process and temperature. The
* signal enters the lower device, as in the lattice rows.
* delay NAND 1
XMD1P1 chain1 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD1P2 chain1 clk_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD1N1 chain1 vdd stack1 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD1N2 stack1 clk_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* delay NAND 2
XMD2P1 chain2 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD2P2 chain2 chain1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD2N1 chain2 vdd stack2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD2N2 stack2 chain1 vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* delay NAND 3
XMD3P1 chain3 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD3P2 chain3 chain2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD3N1 chain3 vdd stack3 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD3N2 stack3 chain2 vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* delay NAND 4
XMD4P1 chain4 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD4P2 chain4 chain3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD4N1 chain4 vdd stack4 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMD4N2 stack4 chain3 vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* Dummy NAND2 inputs on the first two chain nodes set the width to about
* 1.4 coarse steps. Loading all four nodes pushes the slow corner past 320 ps.
* dummy load on chain1
XML1P1 dummy1 chain1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML1P2 dummy1 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML1N1 dummy1 chain1 dummy_stack1 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML1N2 dummy_stack1 vdd vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* dummy load on chain2
XML2P1 dummy2 chain2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML2P2 dummy2 vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML2N1 dummy2 chain2 dummy_stack2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XML2N2 dummy_stack2 vdd vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- pulse gate and driver ------------------------------------------------
* Low from the clock edge until the delayed inverse falls
XMGP1 pulse_n clk_buf vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMGP2 pulse_n chain4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMGN1 pulse_n clk_buf gate_stack vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMGN2 gate_stack chain4 vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* Drives two steer NAND2 inputs and about 5 fF of wire
XMOP p_in pulse_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMON p_in pulse_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

.ends pulse_gen
