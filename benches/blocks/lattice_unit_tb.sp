lattice_unit characterisation: step, turn and select glitch
* ---------------------------------------------------------------------------
* lattice_unit_tb.sp  Lattice unit step, turn delay and select glitch
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.option temp=25
.include sg13g2_stdcell.spice
.include ../../analog/dflop.sp
.include ../../analog/lattice_unit.sp

.param vsupply = 1.2
.param tedge   = 50p
.param width   = 200p

.option method=trap

* ---- supply -------------------------------------------------------------------
Vdd      vdd    0      {vsupply}
Vss      vss    0      0

* ---- stimulus -----------------------------------------------------------------
* one 200 ps pulse through two kit buffers, then both select lines swapped
* at idle and swapped back
Vin      in_src 0      PWL(0 0 0.3n 0 {0.3n+tedge} {vsupply} {0.3n+width} {vsupply} {0.3n+width+tedge} 0)
Xin1     in_mid in_src vdd    vss  sg13g2_buf_1
Xin2     f0     in_mid vdd    vss  sg13g2_buf_1
Vsel1    s1_src 0      PWL(0 {vsupply} 1.5n {vsupply} {1.5n+tedge} 0 2.5n 0 {2.5n+tedge} {vsupply})
Vsel2    s2_src 0      PWL(0 0 1.5n 0 {1.5n+tedge} {vsupply} 2.5n {vsupply} {2.5n+tedge} 0)
Xs1      sel1   s1_src vdd    vss  sg13g2_buf_1
Xs2      sel2   s2_src vdd    vss  sg13g2_buf_1

* ---- units --------------------------------------------------------------------
* u0 passes and drives the passing unit under test (u1), u2 turns the pulse,
* and u3 is the forward load of u2
Xu0      f0     r1     vdd    f1     r0     tf0    tr0    vdd vss lattice_unit
Xu1      f1     r2     sel1   f2     r1     tf1    tr1    vdd vss lattice_unit
Xu2      f2     r3     sel2   f3     r2     tf2    tr2    vdd vss lattice_unit
Xu3      f3     vss    vss    f4     r3     tf3    tr3    vdd vss lattice_unit

* ---- loads --------------------------------------------------------------------
* TDC flops on the taps of u1 and u2, clock idle low as between captures
Xq1f     tf1    vss    q1f    vdd vss dflop
Xq1r     tr1    vss    q1r    vdd vss dflop
Xq2f     tf2    vss    q2f    vdd vss dflop
Xq2r     tr2    vss    q2r    vdd vss dflop
* neighbour links as in the line, and r0 loaded as a line node
Cw1      f1     vss    1f
Cw2      f2     vss    1f
Cw3      f3     vss    1f
Cr1      r1     vss    1f
Cr2      r2     vss    1f
Cr3      r3     vss    1f
Cr0      r0     vss    4f

* ---- analysis -----------------------------------------------------------------
.tran 2p 3.5n

.control
run
meas tran vsup find v(vdd) at=0.1n
let half = vsup / 2

* passing unit u1, leading (rise) and trailing (fall) edges
meas tran fi1_r when v(f1)=half rise=1
meas tran fi1_f when v(f1)=half fall=1
meas tran fo1_r when v(f2)=half rise=1
meas tran fo1_f when v(f2)=half fall=1
meas tran ri1_r when v(r2)=half rise=1
meas tran ri1_f when v(r2)=half fall=1
meas tran ro1_r when v(r1)=half rise=1
meas tran ro1_f when v(r1)=half fall=1
let step_rise_ps = ((fo1_r - fi1_r) + (ro1_r - ri1_r)) * 1e12
let step_fall_ps = ((fo1_f - fi1_f) + (ro1_f - ri1_f)) * 1e12
echo step_rise_ps = $&step_rise_ps
echo step_fall_ps = $&step_fall_ps

* turning unit u2
let turn_rise_ps = (ri1_r - fo1_r) * 1e12
let turn_fall_ps = (ri1_f - fo1_f) * 1e12
echo turn_rise_ps = $&turn_rise_ps
echo turn_fall_ps = $&turn_fall_ps

* width change through one passing unit and the turn
let width_in_ps = (fi1_f - fi1_r) * 1e12
let width_out_ps = (ro1_f - ro1_r) * 1e12
echo width_in_ps = $&width_in_ps
echo width_out_ps = $&width_out_ps

* select swap at idle: largest excursion of any fo or ro of u1 and u2
meas tran hi_f2 max v(f2) from=1.4n to=3.5n
meas tran lo_f2 min v(f2) from=1.4n to=3.5n
meas tran hi_f3 max v(f3) from=1.4n to=3.5n
meas tran lo_f3 min v(f3) from=1.4n to=3.5n
meas tran hi_r1 max v(r1) from=1.4n to=3.5n
meas tran lo_r1 min v(r1) from=1.4n to=3.5n
meas tran hi_r2 max v(r2) from=1.4n to=3.5n
meas tran lo_r2 min v(r2) from=1.4n to=3.5n
let excursion = vector(8)
let excursion[0] = abs(hi_f2)
let excursion[1] = abs(lo_f2)
let excursion[2] = abs(hi_f3)
let excursion[3] = abs(lo_f3)
let excursion[4] = abs(hi_r1)
let excursion[5] = abs(lo_r1)
let excursion[6] = abs(hi_r2)
let excursion[7] = abs(lo_r2)
let glitch_mv = vecmax(excursion) * 1000
echo glitch_mv = $&glitch_mv
.endc

.end
