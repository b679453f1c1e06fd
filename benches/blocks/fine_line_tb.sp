fine_line signoff testbench
* ---------------------------------------------------------------------------
* fine_line_tb.sp  Fine codes, carry, width, recovery and bias load
* ---------------------------------------------------------------------------

.include fine_line_drive.sp

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
let runs = 1
if fast > 0
  let runs = 2
end
let run = 0
while run < runs
  if run = 1
    alterparam width = 300p
    reset
  end
  tran 5p 40.2n
  rusage time

  * delay, x width and recovery of every code
  * The line is ready again once rstn is high, sum is within 10 mV of ground
  * and la, lh and lb are low, each taken at its first crossing after x rises.
  let delay = vector(32)
  let xwidth = vector(32)
  let ready = vector(32)
  meas tran ta1 when v(a)=$&half rise=1
  meas tran tx1 when v(x)=$&half rise=1
  let first = (tx1 - ta1)*1e12
  let i = 0
  while i < 32
    let n = i + 2
    meas tran ta when v(a)=$&half rise=$&n
    meas tran tx when v(x)=$&half rise=$&n
    meas tran tf when v(x)=$&half fall=$&n
    meas tran ts when v(xdut.sum)=$&near fall=1 td=$&tx
    meas tran tr when v(xdut.rstn)=$&half rise=1 td=$&tx
    meas tran tla when v(la)=$&half fall=1 td=$&tx
    meas tran tlh when v(lh)=$&half fall=1 td=$&tx
    meas tran tlb when v(lb)=$&half fall=1 td=$&tx
    let delay[i] = (tx - ta)*1e12
    let xwidth[i] = (tf - tx)*1e12
    let last = vector(5)
    let last[0] = ts
    let last[1] = tr
    let last[2] = tla
    let last[3] = tlh
    let last[4] = tlb
    let ready[i] = maximum(last) - tx
    let i = i + 1
  end

  * ramp at code 0
  * The ramp runs from the early edge at the slices (sen) to the detector's
  * decision (dn), because the late slices must join before that instant.
  * The time to half supply on sum is printed as well.
  meas tran th when v(h)=$&half rise=2
  meas tran tb when v(b)=$&half rise=2
  meas tran ta when v(a)=$&half rise=2
  meas tran te when v(xdut.sen)=$&half fall=2
  meas tran tsum when v(xdut.sum)=$&half rise=2
  meas tran tdecide when v(xdut.dn)=$&half fall=2
  * The lattice's next unit adds one coarse step to a, so the carry and the
  * split are taken against step, and the span against the delay that the
  * first pair interpolates. h and b are placed by their replicas where the
  * fine line's latches fire a half and a whole step after a's latch, which
  * is later than a's crossing because a carries the heavier load; their own
  * crossings are printed as th_ps and tb_ps.
  let coarse = coarse_step*1e12
  let span = delay[16] - delay[0]
  let th_ps = (th - ta)*1e12
  let tb_ps = (tb - ta)*1e12
  let ramp = (tdecide - te)*1e12
  let ramp_ratio = ramp/span
  let half_ramp = (tsum - te)*1e12

  * steps
  * The last step is the carry to (c+1, 0): code 0 one coarse step later.
  let steps = vector(32)
  let i = 0
  while i < 31
    let steps[i] = delay[i+1] - delay[i]
    let i = i + 1
  end
  let steps[31] = coarse + delay[0] - delay[31]
  let largest = maximum(abs(steps))
  let smallest = minimum(steps)
  let split = coarse/largest
  let monotonic = 0
  if smallest > 0
    let monotonic = 1
  end
  let code0 = delay[0]*1e-3
  let offset = first - delay[0]
  let width_min = minimum(xwidth)
  let width_max = maximum(xwidth)
  let recovery = maximum(ready)*1e9
  let recovery0 = ready[0]*1e9
  let recovery31 = ready[31]*1e9

  * bias levels and the kick the line puts on them
  meas tran vbnmax max v(vbn) from=1n to=40n
  meas tran vbnmin min v(vbn) from=1n to=40n
  meas tran vbpmax max v(vbp) from=1n to=40n
  meas tran vbpmin min v(vbp) from=1n to=40n
  let vbn_kick = (vbnmax - vbnmin)*1e3
  let vbp_kick = (vbpmax - vbpmin)*1e3
  meas tran vbnmean avg v(vbn) from=1n to=40n
  meas tran vbpmean avg v(vbp) from=1n to=40n

  * figures, with the wide pulse as a second set at the fast corner
  if run = 0
    let narrow = delay
    set tag = ""
  else
    set tag = "_w300"
  end
  echo "th_ps$tag = $&th_ps"
  echo "tb_ps$tag = $&tb_ps"
  let i = 0
  while i < 32
    let d = delay[i]
    let s = steps[i]
    echo "delay_ps_$&i$tag = $&d"
    echo "step_ps_$&i$tag = $&s"
    let i = i + 1
  end
  echo "coarse_step_ps$tag = $&coarse"
  echo "span_ps$tag = $&span"
  echo "ramp_ps$tag = $&ramp"
  echo "ramp_ratio$tag = $&ramp_ratio"
  echo "ramp_to_half_ps$tag = $&half_ramp"
  echo "largest_step_ps$tag = $&largest"
  echo "smallest_step_ps$tag = $&smallest"
  echo "split$tag = $&split"
  echo "monotonic$tag = $&monotonic"
  echo "delay_code0_ns$tag = $&code0"
  echo "first_pulse_offset_ps$tag = $&offset"
  echo "x_width_min_ps$tag = $&width_min"
  echo "x_width_max_ps$tag = $&width_max"
  echo "recovery_ns$tag = $&recovery"
  echo "recovery_code0_ns$tag = $&recovery0"
  echo "recovery_code31_ns$tag = $&recovery31"
  echo "vbn_v$tag = $&vbnmean"
  echo "vbp_v$tag = $&vbpmean"
  echo "vbn_kick_mv$tag = $&vbn_kick"
  echo "vbp_kick_mv$tag = $&vbp_kick"
  if run = 1
    let shift = maximum(abs(delay - tran1.narrow))
    echo "width_shift_ps = $&shift"
  end
  let run = run + 1
end
.endc

.end
