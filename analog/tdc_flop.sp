* ---------------------------------------------------------------------------
* tdc_flop.sp  True single-phase clocked flop for the TDC
* ---------------------------------------------------------------------------
.subckt tdc_flop d clk q vdd vss

* tdc_clk idles low and pulses once a capture. While clk is low the first two
* stages follow d and precharge, and only qb would float, so qb carries a weak
* keeper. Nothing in the flop is dynamic for longer than the clock pulse.

* ---- input stage, n1 = not d while clk is low ------------------------------
* The series pmos pair sets the setup for a captured 0, so it is twice the
* inverter width, with the clk device at the rail so that d charges n1 alone.
XMP1A    p1     clk    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP1B    n1     d      p1     vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN1     n1     d      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- precharge stage, n2 falls on clk when n1 is high ----------------------
* clk device on top, so that the n1 device has its source node discharged
* before the edge and n1, which floats while clk is high, sees no kick.
* Wide, because n2 must fall before stage 3 has pulled qb far on its own
* precharged input.
XMP2     n2     clk    vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMN2A    n2     clk    s2     vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMN2B    s2     n1     vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- evaluate stage, qb = not n2 while clk is high --------------------------
* Wide pull-up, because qb must rise and q fall within the clock pulse. The
* clk device sits next to qb, so that the stack node never shares charge with
* the held qb while n2 is precharged.
XMP3     qb     n2     vdd    vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMN3A    qb     clk    s3     vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN3B    s3     n2     vss    vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* ---- output and keeper -----------------------------------------------------
* drives a logic input and its wire
XMPQ     q      qb     vdd    vdd  sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNQ     q      qb     vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ad=0.34p   as=0.34p   pd=2.68u ps=2.68u

* Long devices, so stage 3 overrides the keeper within the clock pulse while
* the keeper still holds qb against junction leakage at 125 C.
XMPK     qb     q      vdd    vdd  sg13_lv_pmos w=0.15u l=0.8u  ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMNK     qb     q      vss    vss  sg13_lv_nmos w=0.15u l=0.8u  ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

* ---- wire ------------------------------------------------------------------
CW_qb    qb     vss    0.3f

.ends tdc_flop
