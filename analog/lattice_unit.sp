* ---------------------------------------------------------------------------
* lattice_unit.sp  Glitch-free NAND lattice unit with TDC taps
* ---------------------------------------------------------------------------
.subckt lattice_unit fi ri sel fo ro tap_f tap_r vdd vss

* Every pulse node (fi, fo, ri, ro) idles low whatever sel is, and f1, t and r1
* idle high, so a change of sel at idle moves no node. The pulse input of each
* gate sits next to the output, with sel or the tied input at the bottom.

* ---- select inverter ------------------------------------------------------
* loads only the turn gate
XMPS     selb   sel    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNS     selb   sel    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

* ---- forward, f1 = nand(fi, sel) -------------------------------------------
* 1.26u keeps the tap, turn-gate and wire loads small beside the next stage.
* The delay table has equal edges near wn = wp for a nand2, but under the
* line's unequal node loads wp = wn narrowed the pulse by 1.1 ps a unit there
* and back, and wp = 1.4u brings that under 0.1 ps (typical corner).
XMPF1A   f1     fi     vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMPF1B   f1     sel    vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNF1A   f1     fi     nf1    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNF1B   nf1    sel    vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- forward, fo = nand(f1, vdd) -------------------------------------------
* same gate as f1 so that the pair cancels its edge skew, tied input kept
* so that its delay matches the return nand
XMPFOA   fo     f1     vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMPFOB   fo     vdd    vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNFOA   fo     f1     nfo    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNFOB   nfo    vdd    vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- turn gate, t = nand(fi, selb) ------------------------------------------
* Kept small because it loads fi on every forward step. The nmos is wider than
* the pmos to offset the slower pull-up of ro at the turn (with 0.42u each the
* pulse at a came out about 25 ps narrower at code 0).
XMPTA    t      fi     vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMPTB    t      selb   vdd    vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMNTA    t      fi     nt     vss  sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p  as=0.204p  pd=1.88u ps=1.88u
XMNTB    nt     selb   vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p  as=0.204p  pd=1.88u ps=1.88u

* ---- return entry, r1 = nand(ri, sel) --------------------------------------
* matches f1
XMPR1A   r1     ri     vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMPR1B   r1     sel    vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNR1A   r1     ri     nr1    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNR1B   nr1    sel    vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- return, ro = nand(r1, t) ------------------------------------------------
* matches fo, r1 on top because it switches on every passing unit
XMPROA   ro     r1     vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMPROB   ro     t      vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u ad=0.476p  as=0.476p  pd=3.48u ps=3.48u
XMNROA   ro     r1     nro    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMNROB   nro    t      vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- forward tap ------------------------------------------------------------
* One minimum inverter on f1 gives fo's polarity at fo's time and never loads
* fo itself. It also brings the load on f1 close to the load on fo.
XMPTF    tap_f  f1     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNTF    tap_f  f1     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

* ---- return tap -------------------------------------------------------------
* Two minimum inverters keep ro's polarity, so the flop holds 1 for a high
* pulse, and keep the flop's input kickback off ro.
XMPTR1   trb    ro     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNTR1   trb    ro     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPTR2   tap_r  trb    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNTR2   tap_r  trb    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

.ends lattice_unit
