* ---------------------------------------------------------------------------
* bias_ref.sp  Starving bias for the fine line
* ---------------------------------------------------------------------------

.subckt bias_ref en vbp vbn vdd vss

* enable inverter
XMP_inv    enb      en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_inv    enb      en       vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The resistor feeds the NMOS diode directly, so there is no second operating point
* and no start-up circuit is needed.
* supply switch, 1/20 of the resistor drop
XMP_sw     top      enb      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rppd 30/0.5 um, about 16 kohm, sets about 15 uA
XR_ref     top      vbn      vss  rppd w=0.5u l=30u
* long narrow diode so that vbn sits near 0.9 V and the banks are lightly starved
XMN_ref    vbn      vbn      vss      vss  sg13_lv_nmos w=0.3u l=1.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* mirror into the PMOS diode
XMN_mir    vbp      vbn      vss      vss  sg13_lv_nmos w=0.3u l=1.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* PMOS diode, vbp near 0.3 V
XMP_ref    vbp      vbp      vdd      vdd  sg13_lv_pmos w=0.5u l=0.52u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---------------------------------------------------------------------------
* Off state and decoupling
* ---------------------------------------------------------------------------
* clamps while en is low
XMN_off    vbn      enb      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_off    vbp      en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MOS capacitors of about 0.6 pF each. The 32 bank inputs and starve drains of the fine
* line couple charge into vbn on every edge, and at this size the kick stays under 5 mV.
* Smaller capacitors would start faster but let the kick grow in proportion.
XMC_n      vss      vbn      vss      vss  sg13_lv_nmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMC_p      vdd      vbp      vdd      vdd  sg13_lv_pmos w=10u l=5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends bias_ref
