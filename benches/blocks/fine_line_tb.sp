fine_line characterisation
* ---------------------------------------------------------------------------
* fine_line_tb.sp  Delay, steps and split over fine codes 0 to 16
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Corner
* ---------------------------------------------------------------------------
* typical: mos_tt res_typ 25 C  vsup 1.20  step 150p  width 200p
* slow:    mos_ss res_wcs 125 C vsup 1.14  step 230p  width 280p
* fast:    mos_ff res_bcs -40 C vsup 1.26  step 100p  width 200p
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option temp=25
.param vsup=1.20 step=150p width=200p
.param code=0
.csparam half={vsup/2}
.csparam coarse={step}

.option method=trap
.include ../../analog/bias_ref.sp
.include ../../analog/fine_line.sp
.include sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Drivers and loads
* ---------------------------------------------------------------------------
* lattice output gate, NAND2 0.84/0.84 with one input tied high
.subckt lattice_out y in vdd vss
XMP0 y in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP1 y vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN0 y in mid vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN1 mid vdd vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends

* one NAND2 input of steer, other input high
.subckt nand_load in vdd vss
XMP0 y in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP1 y vdd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN0 y in mid vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN1 mid vdd vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends

Vdd vdd 0 {vsup}

* three pulses 1 ns apart, as at 500 MHz where a pass is 1 ns
Vpa pa 0 pulse({vsup} 0 0.3n 50p 50p {width} 1.0n 3)
Vpb pb 0 pulse({vsup} 0 {0.3n+step} 50p 50p {width} 1.0n 3)
Rsa pa ia 200
Rsb pb ib 200
Xda a ia vdd 0 lattice_out
Xdb b ib vdd 0 lattice_out

* estimated wire loads and the steer and TDC inputs on a and b
Cwa a 0 4f
Cwb b 0 4f

* fine code through kit buffers
.func level(i) {code > i ? vsup : 0}
Vc0  c0  0 {level(0)}
Vc1  c1  0 {level(1)}
Vc2  c2  0 {level(2)}
Vc3  c3  0 {level(3)}
Vc4  c4  0 {level(4)}
Vc5  c5  0 {level(5)}
Vc6  c6  0 {level(6)}
Vc7  c7  0 {level(7)}
Vc8  c8  0 {level(8)}
Vc9  c9  0 {level(9)}
Vc10 c10 0 {level(10)}
Vc11 c11 0 {level(11)}
Vc12 c12 0 {level(12)}
Vc13 c13 0 {level(13)}
Vc14 c14 0 {level(14)}
Vc15 c15 0 {level(15)}
Xe0  en0  c0  vdd 0 sg13g2_buf_1
Xe1  en1  c1  vdd 0 sg13g2_buf_1
Xe2  en2  c2  vdd 0 sg13g2_buf_1
Xe3  en3  c3  vdd 0 sg13g2_buf_1
Xe4  en4  c4  vdd 0 sg13g2_buf_1
Xe5  en5  c5  vdd 0 sg13g2_buf_1
Xe6  en6  c6  vdd 0 sg13g2_buf_1
Xe7  en7  c7  vdd 0 sg13g2_buf_1
Xe8  en8  c8  vdd 0 sg13g2_buf_1
Xe9  en9  c9  vdd 0 sg13g2_buf_1
Xe10 en10 c10 vdd 0 sg13g2_buf_1
Xe11 en11 c11 vdd 0 sg13g2_buf_1
Xe12 en12 c12 vdd 0 sg13g2_buf_1
Xe13 en13 c13 vdd 0 sg13g2_buf_1
Xe14 en14 c14 vdd 0 sg13g2_buf_1
Xe15 en15 c15 vdd 0 sg13g2_buf_1

Xbias vdd vbp vbn vdd 0 bias_ref

Xdut a b en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vbp vbn x vdd 0 fine_line

* steer recirculation and feedback gates, TDC flop input and wire
Xrecirc x vdd 0 nand_load
Xfeedback x vdd 0 nand_load
Cflop x 0 2f
Cwx x 0 2f

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* The delay is taken on the second pulse, which follows another pulse 1 ns earlier as
* in the running loop. The first pulse after a long idle is reported as an offset.
.control
let delay = vector(17)
let first = vector(17)
let width = vector(17)
let kick = vector(17)
let k = 0
while k < 17
  alterparam code = $&k
  reset
  tran 2p 3.4n
  meas tran ta1 when v(a)=$&half rise=1
  meas tran ta2 when v(a)=$&half rise=2
  meas tran tb2 when v(b)=$&half rise=2
  meas tran tx1 when v(x)=$&half rise=1
  meas tran tx2 when v(x)=$&half rise=2
  meas tran tf2 when v(x)=$&half fall=2
  meas tran tx3 when v(x)=$&half rise=3
  meas tran vbnmax max v(vbn) from=1.3n to=2.3n
  meas tran vbnmin min v(vbn) from=1.3n to=2.3n
  let delay[k] = (tx2 - ta2)*1e12
  let first[k] = (tx1 - ta1)*1e12 - delay[k]
  let width[k] = (tf2 - tx2)*1e12
  let kick[k] = (vbnmax - vbnmin)*1e3
  let separation = (tb2 - ta2)*1e12
  let this = delay[k]
  echo "delay_ps_$&k = $&this"
  let k = k + 1
end

let largest = 0
let smallest = 1e9
let i = 0
while i < 16
  let j = i + 1
  let stepsize = delay[j] - delay[i]
  echo "step_ps_$&i = $&stepsize"
  if stepsize > largest
    let largest = stepsize
  end
  if stepsize < smallest
    let smallest = stepsize
  end
  let i = i + 1
end
let split = separation / largest
let monotonic = 0
if smallest > 0
  let monotonic = 1
end
let fixed = delay[0]
let span = delay[16] - fixed
let code16_error = span - separation
let first_max = maximum(first)
let first_min = minimum(first)
let width_max = maximum(width)
let width_min = minimum(width)
let kick_max = maximum(kick)
echo "coarse_step_ps = $&separation"
echo "split = $&split"
echo "monotonic = $&monotonic"
echo "fixed_delay_ps = $&fixed"
echo "largest_step_ps = $&largest"
echo "smallest_step_ps = $&smallest"
echo "code16_minus_step_ps = $&code16_error"
echo "first_pulse_offset_min_ps = $&first_min"
echo "first_pulse_offset_max_ps = $&first_max"
echo "width_min_ps = $&width_min"
echo "width_max_ps = $&width_max"
echo "vbn_kick_mv = $&kick_max"
.endc

.end
