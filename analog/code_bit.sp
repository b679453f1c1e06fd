* ---------------------------------------------------------------------------
* code_bit.sp  Static code register bit, one stage from its enables
* ---------------------------------------------------------------------------
.subckt code_bit d wn wp q vdd vss

* A clocked inverter of the complement drives q straight from the enables
* (wn high, wp low), so a load costs one stage after them. A weak feedback
* pair holds q at rest. A cross-coupled pair behind a driver was tried
* first and took three stages, too slow for unit 0's window.

* ---- data complement ---------------------------------------------------------
XMPD     db     d      vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMND     db     d      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ---- clocked inverter ---------------------------------------------------------
* into one lattice select input (about 6.5 fF) or one bit of fine slices and
* their wire; enables next to q, data devices at the rails
XMPW     q      wp     pq     vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMPD2    pq     db     vdd    vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
XMNW     q      wn     nq     vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u
XMND2    nq     db     vss    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u  ps=3.2u

* ---- hold ---------------------------------------------------------------------
* long feedback devices, under a twentieth of the write current
XMPK     qk     q      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
XMNK     qk     q      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMPH     q      qk     vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u  ad=0.051p  as=0.051p  pd=0.98u ps=0.98u
XMNH     q      qk     vss    vss  sg13_lv_nmos w=0.15u l=0.5u  ad=0.051p  as=0.051p  pd=0.98u ps=0.98u

.ends code_bit
