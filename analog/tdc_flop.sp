* ---------------------------------------------------------------------------
* tdc_flop.sp  True single-phase clocked flop for the TDC
* ---------------------------------------------------------------------------
.subckt tdc_flop d clk q vdd vss

* tdc_clk idles low and pulses once a capture. While clk is low the first two
* stages follow d and precharge, and qb floats with the value of the last
* capture. The logic takes the word within two logic cycles of the capture;
* without a keeper qb held 99.99 % of either level over 30 ns at the slow
* corner (tdc_flop_tb), so the two keeper devices are left out.

* ---- input stage, n1 = not d while clk is low ------------------------------
* The series pmos pair sets the setup for a captured 0 and the nmos that for
* a captured 1, so both are wider than a minimum inverter, with the clk
* device at the rail so that d charges n1 alone. 1.26u and 0.6u with the
* lighter stage 2 below took the setup at the slow corner from 54 / 93 ps
* to 41 / 80 ps (rise / fall, tdc_flop_tb).
XMP1A    p1     clk    vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMP1B    n1     d      p1     vdd  sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMN1     n1     d      vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p  as=0.204p  pd=1.88u ps=1.88u

* ---- precharge stage, n2 falls on clk when n1 is high ----------------------
* clk device on top, so that the n1 device has its source node discharged
* before the edge and n1, which floats while clk is high, sees no kick.
* 0.84u keeps n1's load small; n2 still falls before stage 3 has pulled qb
* far on its own precharged input.
XMP2     n2     clk    vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMN2A    n2     clk    s2     vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN2B    s2     n1     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- evaluate stage, qb = not n2 while clk is high --------------------------
* Wide pull-up, because qb must rise and q fall within the clock pulse. The
* clk device sits next to qb, so that the stack node never shares charge with
* the held qb while n2 is precharged.
XMP3     qb     n2     vdd    vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMN3A    qb     clk    s3     vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN3B    s3     n2     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- output ------------------------------------------------------------------
* drives a logic input and its wire
XMPQ     q      qb     vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNQ     q      qb     vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ad=0.34p   as=0.34p   pd=2.68u ps=2.68u

* ---- wire ------------------------------------------------------------------
CW_qb    qb     vss    0.3f

.ends tdc_flop
