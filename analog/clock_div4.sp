* ---------------------------------------------------------------------------
* clock_div4.sp  divide-by-four clock for the logic
* ---------------------------------------------------------------------------
.subckt clock_div4 clk_in rst_n clk_div4 vdd vss

* ---- toggle stages --------------------------------------------------------
* Both stages are clocked by clk_in, so clk_div4 is one clock-to-q after the
* input edge. A ripple second stage added about 210 ps more at the slow corner.
Xhalf    clk_in   half     rst_n  half     vdd  vss  toggle_flop
Xquarter clk_in   same     rst_n  clk_div4 vdd  vss  toggle_flop

* ---- toggle enable --------------------------------------------------------
* same = xnor(half, clk_div4), so the second stage toggles after half is high.
* Minimum-area devices, because this path settles a whole period ahead.
XMPA1    both   half   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPA2    both   clk_div4 vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNA1    both   half   nand1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNA2    nand1  clk_div4 vss    vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

XMPO1    orp    half   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPO2    same   clk_div4 orp    vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPO3    same   both   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNO1    same   half   ornd   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNO2    same   clk_div4 ornd   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNO3    ornd   both   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends clock_div4
