rc_pulse  pulse source into an RC, wrdata sample for the reader tests
* ---------------------------------------------------------------------------
* rc_pulse.sp  pulse and RC deck that wrote rc_pulse.dat
* ---------------------------------------------------------------------------
* rc_pulse.dat was written by ngspice-45 with `ngspice -b rc_pulse.sp` run in
* this folder. Run it again only if the reader's format changes.

* 400 MHz, 38% at half swing, 50 ps edges
v1 in 0 pulse(0 1.2 0.1n 50p 50p 0.9n 2.5n)

* tau 100 ps
r1 in out 1k
c1 out 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 20p 5.5n
wrdata rc_pulse.dat v(in) v(out) i(v1)
.endc
.end
