* ---------------------------------------------------------------------------
* bias_ref.sp  Lattice-replica bias for the fine line
* ---------------------------------------------------------------------------

.subckt bias_ref en vbp vbn vdd vss

* enable inverter
XMP_inv    enb      en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_inv    enb      en       vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The current is set by a copy of the lattice NAND's pull-down stack with both
* gates at the supply, so it follows the lattice's drive over process, supply
* and temperature and no resistor enters it. The PMOS diode turns it into vbp
* for the slices' current sources, whose length it shares. The slices'
* switches set most of their current, so vbp trims it by under 10 %.
* Nothing here has a second operating point, so the boost is for speed only.

* lattice pull-down stack, the NAND's two series devices at four times the
* minimum area, so that the hand-off step stays a few mV. With l = 0.34u the
* mean current during the boost is 130 uA at the fast corner.
XMN_rt     vbp      en       rm       vss  sg13_lv_nmos w=0.3u l=0.34u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_rb     rm       en       vss      vss  sg13_lv_nmos w=0.3u l=0.34u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* PMOS diode; 0.6u puts vbp at 0.28 to 0.30 V over the corners
XMP_dp     vbp      vbp      vdd      vdd  sg13_lv_pmos w=0.6u l=0.26u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* vbn, the same current at an eighth into an NMOS diode. The fine line leaves
* it unused, and with no decoupling it follows vbp within 1 ns.
XMP_mn     vbn      vbp      vdd      vdd  sg13_lv_pmos w=0.15u l=0.52u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_dn     vbn      vbn      vss      vss  sg13_lv_nmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---------------------------------------------------------------------------
* Start-up boost
* ---------------------------------------------------------------------------
* The boost leg, a whole copy of the reference at 1.5 times its width (stack
* and diode on its own node bq), is joined to vbp by a transmission gate
* while boost is high. It raises the current and the diode alike, so vbp's
* level is the same with and without it but for the mismatch between the
* two, and opening the gate moves vbp by that alone. At twice the width the
* boost drew 150 to 155 uA at the fast corner; at 1.5 times the slow corner
* still settles within 10 ns (bias_ref_tb, 16 mismatch samples). With the
* stack and diode copies on vbp itself, whichever of the two turned off first
* left the other acting alone for a gate delay, and vbp moved 20 mV at the
* hand-off (bias_ref_tb, slow).
XMN_bt     bq       boost    bm       vss  sg13_lv_nmos w=0.45u l=0.34u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN_bb     bm       boost    vss      vss  sg13_lv_nmos w=0.45u l=0.34u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP_bd     bq       bq       vdd      vdd  sg13_lv_pmos w=0.9u l=0.26u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* gate to vbp; the PMOS passes while vbp is still high after enable, the NMOS
* at its working level near 0.2 V
XMN_bg     vbp      boost    bq       vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_bg     vbp      boostb   bq       vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- boost timer -----------------------------------------------------------
* boost = en and not done, where done follows en through an RC of about
* 11 ns. The boost must outlast vbp's slew, so that turning it off moves vbp
* only by the leg's mismatch: at 3.8 ns, vbp at the slow corner was still
* 10 % off when it ended.
* The timer has its own driver, because the replica stack's gates sit on en:
* with the resistor on en, en crept up by 30 mV over 30 ns through its
* buffer, and vbp with it.
XMP_ent    ent      enb      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_ent    ent      enb      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rhigh 40/0.5 um, about 110 kohm
XR_timer   ent      timer    vss  rhigh w=0.5u l=40u
* MOS capacitor, about 0.1 pF in inversion
XMC_t      vss      timer    vss      vss  sg13_lv_nmos w=2.6u l=2.6u ad=0.884p as=0.884p pd=5.88u ps=5.88u
* clears the timer at once when en falls, so a short low pulse restarts the boost
XMN_tclr   timer    enb      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* long devices to limit the crowbar current while the timer ramps through the threshold
XMP_td     doneb    timer    vdd      vdd  sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_td     doneb    timer    vss      vss  sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* boostb = NAND(en, doneb), boost its inverse
XMP_g0     boostb   en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_g1     boostb   doneb    vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_g0     boostb   en       gm       vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_g1     gm       doneb    vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_gb     boost    boostb   vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_gb     boost    boostb   vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Off state and decoupling
* ---------------------------------------------------------------------------
* clamps while en is low
XMN_off    vbn      enb      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP_off    vbp      en       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* MOS capacitor on vbp to vdd, about 0.1 pF. The slices' current-source drains
* kick vbp by about 6 mV on every pass, but their switches set most of the
* current: moving vbp by 46 mV moved the ramp by 0.3 ps at the slow corner
* (fine_line_tb). More capacitance would add to the charge that the boost
* must bring at enable.
XMC_p      vdd      vbp      vdd      vdd  sg13_lv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u

.ends bias_ref
