fine signoff testbench
* ---------------------------------------------------------------------------
* fine.sp  Fine steps of the drawn line in one coarse step
* ---------------------------------------------------------------------------

* bias_ref is not drawn, so its schematic is taken from the project
.include ../../analog/bias_ref.sp
.include ../blocks/fine_line_drive.sp

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
* past fine_line_tb's 40.2 ns, so that the drawn line's last x pulse, 0.6 ns
* after a and 0.62 ns wide at the slow corner, ends inside the run
tran 5p 41.5n
  rusage time

  * delay and x width of every code
  * The recovery is fine_line_tb's, on the schematic. Here a line that is not
  * ready for the next pass shows as a step out of line.
  let delay = vector(32)
  let xwidth = vector(32)
  meas tran ta1 when v(a)=$&half rise=1
  meas tran tx1 when v(x)=$&half rise=1
  let first = (tx1 - ta1)*1e12
  let i = 0
  while i < 32
    let n = i + 2
    meas tran ta when v(a)=$&half rise=$&n
    meas tran tx when v(x)=$&half rise=$&n
    meas tran tf when v(x)=$&half fall=$&n
    let delay[i] = (tx - ta)*1e12
    let xwidth[i] = (tf - tx)*1e12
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

  * bias levels and the kick the line puts on them
  meas tran vbnmax max v(vbn) from=1n to=40n
  meas tran vbnmin min v(vbn) from=1n to=40n
  meas tran vbpmax max v(vbp) from=1n to=40n
  meas tran vbpmin min v(vbp) from=1n to=40n
  let vbn_kick = (vbnmax - vbnmin)*1e3
  let vbp_kick = (vbpmax - vbpmin)*1e3
  meas tran vbnmean avg v(vbn) from=1n to=40n
  meas tran vbpmean avg v(vbp) from=1n to=40n

  * figures
  let i = 0
  while i < 32
    let d = delay[i]
    let s = steps[i]
    echo "delay_ps_$&i = $&d"
    echo "step_ps_$&i = $&s"
    let i = i + 1
  end
  echo "th_ps = $&th_ps"
  echo "tb_ps = $&tb_ps"
  echo "coarse_step_ps = $&coarse"
  echo "span_ps = $&span"
  echo "ramp_ratio = $&ramp_ratio"
  echo "largest_step_ps = $&largest"
  echo "smallest_step_ps = $&smallest"
  echo "split = $&split"
  echo "monotonic = $&monotonic"
  echo "delay_code0_ns = $&code0"
  echo "x_width_min_ps = $&width_min"
  echo "x_width_max_ps = $&width_max"
  echo "vbp_kick_mv = $&vbp_kick"
.endc

.end
