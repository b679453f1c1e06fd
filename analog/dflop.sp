* ---------------------------------------------------------------------------
* dflop.sp  static rising-edge master-slave D flip-flop
* ---------------------------------------------------------------------------
.subckt dflop d clk q vdd vss

* ---- local clock ----------------------------------------------------------
* five gates on each phase, about 35 ps at the slow corner
XMPC     clkb   clk    vdd    vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMNC     clkb   clk    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- master, transparent while clk is low ---------------------------------
* small input gate, so the tap inverter sees under 1 fF of diffusion
XMNI     d      clkb   mb     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPI     d      clk    mb     vdd  sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* drives the slave pass gate and node s, so it is part of clock-to-q
XMPM     m      mb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNM     m      mb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* keeper of minimum devices, holds mb only. The clock devices sit at the
* rails because with them at the output the operating point of an idle flop
* converged to the balance point (q near 0.57 V) instead of a rail.
XMPK1    mkp    clkb   vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPK2    mb     m      mkp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK2    mb     m      mkn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNK1    mkn    clk    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---- slave, transparent while clk is high ---------------------------------
* pmos wide because s rises only after clkb falls
XMNT     m      clk    s      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPT     m      clkb   s      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* equal widths lower the trip point to meet the slow rise of s,
* and drive about 10 fF of logic input and wire
XMPQ     q      s      vdd    vdd  sg13_lv_pmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XMNQ     q      s      vss    vss  sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* keeper of minimum devices, holds s only, clock devices at the rails
XMPS1    skp    clk    vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPS2    s      q      skp    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS2    s      q      skn    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNS1    skn    clkb   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends dflop
