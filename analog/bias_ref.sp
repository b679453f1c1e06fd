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
* The resistor feeds the NMOS diode directly, so there is no second operating point.
* The boost below is there for speed only.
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
* Start-up boost
* ---------------------------------------------------------------------------
* Copies of the reference built from the same units (10 for vbn, 20 for vbp) sit at
* exactly its levels. For about 30 ns after enable they drive vbn and vbp through
* transmission gates, which carry no current once the levels agree, so opening them
* moves nothing. The copies lose their supply only after the gates have opened.
* The boost draws 0.3 to 0.9 mA while it lasts. Charging both 0.6 pF nodes to 1 % in
* 10 ns cannot be done within the 150 uA of the reference.
XMP_bsw    btop     cut      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XR_boost   btop     bvbn     vss  rppd w=0.5u l=30u m=10
XMN_bref   bvbn     bvbn     vss      vss  sg13_lv_nmos w=0.3u l=1.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=10
XMN_bmir   bvbp     bvbn     vss      vss  sg13_lv_nmos w=0.3u l=1.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=20
XMP_bref   bvbp     bvbp     vdd      vdd  sg13_lv_pmos w=0.5u l=0.52u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=20
* clamps the copy off
XMN_bclr   bvbn     cut      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* estimated wire loads, 20 um of Metal2 from the copies to the gates
CW_bvbn    bvbn     vss      2f
CW_bvbp    bvbp     vss      2f

* Gate widths are equal on each node so that the overlap charge of the NMOS and PMOS
* cancels. vbn near 0.9 V passes mainly through the PMOS, vbp near 0.3 V through the NMOS.
XMP_tgn    vbn      gatep    bvbn     vdd  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMN_tgn    vbn      gaten    bvbn     vss  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMP_tgp    vbp      gatep    bvbp     vdd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN_tgp    vbp      gaten    bvbp     vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---------------------------------------------------------------------------
* Boost timer
* ---------------------------------------------------------------------------
* boost = en and not done, where done follows en through an RC of about 60 ns
XMP_ent    ent      enb      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_ent    ent      enb      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rhigh 90/0.5 um, about 245 kohm
XR_timer   ent      timer    vss  rhigh w=0.5u l=90u
* MOS capacitor, about 0.24 pF in inversion
XMC_t      vss      timer    vss      vss  sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* clears the timer at once when en falls, so a short low pulse restarts the boost
XMN_tclr   timer    enb      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* long devices to limit the crowbar current while the timer ramps through the threshold
XMP_td     doneb    timer    vdd      vdd  sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_td     doneb    timer    vss      vss  sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_dn     done     doneb    vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_dn     done     doneb    vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* NOR of enb and done
XMP_b0     boost1   enb      vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_b1     boost    done     boost1   vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_b0     boost    enb      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_b1     boost    done     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_bs     boostb   boost    vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_bs     boostb   boost    vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_bd     boostd   boostb   vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN_bd     boostd   boostb   vss      vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Gate drives of the transmission gates. They close fast and open over about 5 ns
* through long devices, so the copies, still on, absorb the gates' charge.
XMP_gn     gaten    boostb   vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_gn     gaten    boostb   vss      vss  sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_gp     gatep    boostd   vdd      vdd  sg13_lv_pmos w=0.4u l=8u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_gp     gatep    boostd   vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* estimated wire loads, 30 um of Metal2 each
CW_gaten   gaten    vss      3f
CW_gatep   gatep    vss      3f

* The copies are cut only once gatep is near vdd, which a high threshold (weak NMOS)
* detects. gatep opens the last of the four gates, the PMOS on vbn.
XMP_st     stopb    gatep    vdd      vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN_st     stopb    gatep    vss      vss  sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* NAND with en, so the copies are also held off while the reference is disabled
XMP_cut0   cut      stopb    vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_cut1   cut      en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_cut0   cut      stopb    cut1     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_cut1   cut1     en       vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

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
