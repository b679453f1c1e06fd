pfd signoff testbench: offset through the steering gates, cycle clear, late and lost pulses
* ---------------------------------------------------------------------------
* pfd_tb.sp  Detector offset and cycle cases through steer
* ---------------------------------------------------------------------------

.option method=trap

.param shift  = 0
* x width of the fine line, 1.4 coarse steps at the corner, which the
* supply of the sign-off corner identifies (flat top plus 40 ps edges)
.param xwidth = {vdd < 1.17 ? 300p : (vdd > 1.23 ? 155p : 210p)}

* ---------------------------------------------------------------------------
* Testbench gates
* ---------------------------------------------------------------------------

.subckt tb_inv a y vdd vss wp=0.84u wn=0.42u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends tb_inv

* output stage of the fine line, NOR2 with its second input at rest
.subckt tb_xdriver a y vdd vss
xp1 y1 vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp2 y a y1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn1 y a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xn2 y vss vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends tb_xdriver

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------

* supply from 0 V, so the operating point is the trivial one: at full supply
* it failed at ss, 1.14 V and -40 C (make crossings)
VDD   vdd     0 PWL(0 0 0.5n {vdd})
VRST  rst_src 0 PWL(0 0 1.5n 0 1.55n {vdd})
RRST  rst_src rst_s 100
XRST1 rst_s   rst_b vdd 0 tb_inv
XRST2 rst_b   rst_n vdd 0 tb_inv
VRUN  run_src 0 {vdd}
RRUN  run_src run 1k
VACQ  acq_src 0 0
RACQ  acq_src acquire 1k
RA    a 0 1k
* clk_div4 high over the first half of every fourth input cycle
VDIV  div_src 0 PULSE(0 {vdd} 2.5n 40p 40p 3.96n 8n)
RDIV  div_src div_s 100
XDIV1 div_s   div_b vdd 0 tb_inv
XDIV2 div_b   clk_div4 vdd 0 tb_inv

* ---------------------------------------------------------------------------
* Pulse drivers
* ---------------------------------------------------------------------------

* Input pulses from pulse_gen itself, every 2 ns from 1 ns and every 2.78 ns
* (360 MHz) from 73 ns. The pulse at 1 ns only sets run_q, the cycles count
* from 3 ns.
VCLK  clk_src 0 PWL(
+ 0 0
+ 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0
+ 3n 0 3.04n {vdd} 4n {vdd} 4.04n 0
+ 5n 0 5.04n {vdd} 6n {vdd} 6.04n 0
+ 7n 0 7.04n {vdd} 8n {vdd} 8.04n 0
+ 9n 0 9.04n {vdd} 10n {vdd} 10.04n 0
+ 11n 0 11.04n {vdd} 12n {vdd} 12.04n 0
+ 13n 0 13.04n {vdd} 14n {vdd} 14.04n 0
+ 15n 0 15.04n {vdd} 16n {vdd} 16.04n 0
+ 17n 0 17.04n {vdd} 18n {vdd} 18.04n 0
+ 19n 0 19.04n {vdd} 20n {vdd} 20.04n 0
+ 21n 0 21.04n {vdd} 22n {vdd} 22.04n 0
+ 23n 0 23.04n {vdd} 24n {vdd} 24.04n 0
+ 25n 0 25.04n {vdd} 26n {vdd} 26.04n 0
+ 27n 0 27.04n {vdd} 28n {vdd} 28.04n 0
+ 29n 0 29.04n {vdd} 30n {vdd} 30.04n 0
+ 31n 0 31.04n {vdd} 32n {vdd} 32.04n 0
+ 33n 0 33.04n {vdd} 34n {vdd} 34.04n 0
+ 35n 0 35.04n {vdd} 36n {vdd} 36.04n 0
+ 37n 0 37.04n {vdd} 38n {vdd} 38.04n 0
+ 39n 0 39.04n {vdd} 40n {vdd} 40.04n 0
+ 41n 0 41.04n {vdd} 42n {vdd} 42.04n 0
+ 43n 0 43.04n {vdd} 44n {vdd} 44.04n 0
+ 45n 0 45.04n {vdd} 46n {vdd} 46.04n 0
+ 47n 0 47.04n {vdd} 48n {vdd} 48.04n 0
+ 49n 0 49.04n {vdd} 50n {vdd} 50.04n 0
+ 51n 0 51.04n {vdd} 52n {vdd} 52.04n 0
+ 53n 0 53.04n {vdd} 54n {vdd} 54.04n 0
+ 55n 0 55.04n {vdd} 56n {vdd} 56.04n 0
+ 57n 0 57.04n {vdd} 58n {vdd} 58.04n 0
+ 59n 0 59.04n {vdd} 60n {vdd} 60.04n 0
+ 61n 0 61.04n {vdd} 62n {vdd} 62.04n 0
+ 63n 0 63.04n {vdd} 64n {vdd} 64.04n 0
+ 65n 0 65.04n {vdd} 66n {vdd} 66.04n 0
+ 67n 0 67.04n {vdd} 68n {vdd} 68.04n 0
+ 69n 0 69.04n {vdd} 70n {vdd} 70.04n 0
+ 71n 0 71.04n {vdd} 72n {vdd} 72.04n 0
+ 73n 0 73.04n {vdd} 74n {vdd} 74.04n 0
+ 75.78n 0 75.82n {vdd} 76.78n {vdd} 76.82n 0
+ 78.56n 0 78.6n {vdd} 79.56n {vdd} 79.6n 0
+ 81.34n 0 81.38n {vdd} 82.34n {vdd} 82.38n 0
+ 84.12n 0 84.16n {vdd} 85.12n {vdd} 85.16n 0 )
RCLK  clk_src clk_in 100
XPG   clk_in  p_in vdd 0 pulse_gen

* Pulses at x, as the line would return them. Cycle k starts at 3 + 2k ns
* with a pass L: P1 at L, P2 at 2L. Cycles 0 to 5 start short (2L - T = -61 ps,
* twice the lock bound at the slow corner), 6 to 26 sweep 2L - T from -10.5 to
* +9.5 ps, 27 is short by 0.6 ns, 28 to 34 short by 50 ps with the second
* pass of cycle 30 lost (steer then sends the first pass of cycle 31 to fb,
* so that pulse has no second pass either), and 35 to 38 long by 0.6 ns at 360 MHz, where the
* loop meets that case. The long cycles come last because a pass that
* shortens by 0.3 ns in one cycle, which no code step does, would bring the
* next first pass within 0.1 ns of the late second pass.
VX    x_src 0 PWL(
+ 0 0
+ {3.9695000e-09+shift} 0 {4.0095000e-09+shift} {vdd} {4.0095000e-09+xwidth+shift} {vdd} {4.0095000e-09+4e-11+xwidth+shift} 0
+ {4.9390000e-09+shift} 0 {4.9790000e-09+shift} {vdd} {4.9790000e-09+xwidth+shift} {vdd} {4.9790000e-09+4e-11+xwidth+shift} 0
+ {5.9695000e-09+shift} 0 {6.0095000e-09+shift} {vdd} {6.0095000e-09+xwidth+shift} {vdd} {6.0095000e-09+4e-11+xwidth+shift} 0
+ {6.9390000e-09+shift} 0 {6.9790000e-09+shift} {vdd} {6.9790000e-09+xwidth+shift} {vdd} {6.9790000e-09+4e-11+xwidth+shift} 0
+ {7.9695000e-09+shift} 0 {8.0095000e-09+shift} {vdd} {8.0095000e-09+xwidth+shift} {vdd} {8.0095000e-09+4e-11+xwidth+shift} 0
+ {8.9390000e-09+shift} 0 {8.9790000e-09+shift} {vdd} {8.9790000e-09+xwidth+shift} {vdd} {8.9790000e-09+4e-11+xwidth+shift} 0
+ {9.9695000e-09+shift} 0 {1.0009500e-08+shift} {vdd} {1.0009500e-08+xwidth+shift} {vdd} {1.0009500e-08+4e-11+xwidth+shift} 0
+ {1.0939000e-08+shift} 0 {1.0979000e-08+shift} {vdd} {1.0979000e-08+xwidth+shift} {vdd} {1.0979000e-08+4e-11+xwidth+shift} 0
+ {1.1969500e-08+shift} 0 {1.2009500e-08+shift} {vdd} {1.2009500e-08+xwidth+shift} {vdd} {1.2009500e-08+4e-11+xwidth+shift} 0
+ {1.2939000e-08+shift} 0 {1.2979000e-08+shift} {vdd} {1.2979000e-08+xwidth+shift} {vdd} {1.2979000e-08+4e-11+xwidth+shift} 0
+ {1.3969500e-08+shift} 0 {1.4009500e-08+shift} {vdd} {1.4009500e-08+xwidth+shift} {vdd} {1.4009500e-08+4e-11+xwidth+shift} 0
+ {1.4939000e-08+shift} 0 {1.4979000e-08+shift} {vdd} {1.4979000e-08+xwidth+shift} {vdd} {1.4979000e-08+4e-11+xwidth+shift} 0
+ {1.5994750e-08+shift} 0 {1.6034750e-08+shift} {vdd} {1.6034750e-08+xwidth+shift} {vdd} {1.6034750e-08+4e-11+xwidth+shift} 0
+ {1.6989500e-08+shift} 0 {1.7029500e-08+shift} {vdd} {1.7029500e-08+xwidth+shift} {vdd} {1.7029500e-08+4e-11+xwidth+shift} 0
+ {1.7995250e-08+shift} 0 {1.8035250e-08+shift} {vdd} {1.8035250e-08+xwidth+shift} {vdd} {1.8035250e-08+4e-11+xwidth+shift} 0
+ {1.8990500e-08+shift} 0 {1.9030500e-08+shift} {vdd} {1.9030500e-08+xwidth+shift} {vdd} {1.9030500e-08+4e-11+xwidth+shift} 0
+ {1.9995750e-08+shift} 0 {2.0035750e-08+shift} {vdd} {2.0035750e-08+xwidth+shift} {vdd} {2.0035750e-08+4e-11+xwidth+shift} 0
+ {2.0991500e-08+shift} 0 {2.1031500e-08+shift} {vdd} {2.1031500e-08+xwidth+shift} {vdd} {2.1031500e-08+4e-11+xwidth+shift} 0
+ {2.1996250e-08+shift} 0 {2.2036250e-08+shift} {vdd} {2.2036250e-08+xwidth+shift} {vdd} {2.2036250e-08+4e-11+xwidth+shift} 0
+ {2.2992500e-08+shift} 0 {2.3032500e-08+shift} {vdd} {2.3032500e-08+xwidth+shift} {vdd} {2.3032500e-08+4e-11+xwidth+shift} 0
+ {2.3996750e-08+shift} 0 {2.4036750e-08+shift} {vdd} {2.4036750e-08+xwidth+shift} {vdd} {2.4036750e-08+4e-11+xwidth+shift} 0
+ {2.4993500e-08+shift} 0 {2.5033500e-08+shift} {vdd} {2.5033500e-08+xwidth+shift} {vdd} {2.5033500e-08+4e-11+xwidth+shift} 0
+ {2.5997250e-08+shift} 0 {2.6037250e-08+shift} {vdd} {2.6037250e-08+xwidth+shift} {vdd} {2.6037250e-08+4e-11+xwidth+shift} 0
+ {2.6994500e-08+shift} 0 {2.7034500e-08+shift} {vdd} {2.7034500e-08+xwidth+shift} {vdd} {2.7034500e-08+4e-11+xwidth+shift} 0
+ {2.7997750e-08+shift} 0 {2.8037750e-08+shift} {vdd} {2.8037750e-08+xwidth+shift} {vdd} {2.8037750e-08+4e-11+xwidth+shift} 0
+ {2.8995500e-08+shift} 0 {2.9035500e-08+shift} {vdd} {2.9035500e-08+xwidth+shift} {vdd} {2.9035500e-08+4e-11+xwidth+shift} 0
+ {2.9998250e-08+shift} 0 {3.0038250e-08+shift} {vdd} {3.0038250e-08+xwidth+shift} {vdd} {3.0038250e-08+4e-11+xwidth+shift} 0
+ {3.0996500e-08+shift} 0 {3.1036500e-08+shift} {vdd} {3.1036500e-08+xwidth+shift} {vdd} {3.1036500e-08+4e-11+xwidth+shift} 0
+ {3.1998750e-08+shift} 0 {3.2038750e-08+shift} {vdd} {3.2038750e-08+xwidth+shift} {vdd} {3.2038750e-08+4e-11+xwidth+shift} 0
+ {3.2997500e-08+shift} 0 {3.3037500e-08+shift} {vdd} {3.3037500e-08+xwidth+shift} {vdd} {3.3037500e-08+4e-11+xwidth+shift} 0
+ {3.3999250e-08+shift} 0 {3.4039250e-08+shift} {vdd} {3.4039250e-08+xwidth+shift} {vdd} {3.4039250e-08+4e-11+xwidth+shift} 0
+ {3.4998500e-08+shift} 0 {3.5038500e-08+shift} {vdd} {3.5038500e-08+xwidth+shift} {vdd} {3.5038500e-08+4e-11+xwidth+shift} 0
+ {3.5999750e-08+shift} 0 {3.6039750e-08+shift} {vdd} {3.6039750e-08+xwidth+shift} {vdd} {3.6039750e-08+4e-11+xwidth+shift} 0
+ {3.6999500e-08+shift} 0 {3.7039500e-08+shift} {vdd} {3.7039500e-08+xwidth+shift} {vdd} {3.7039500e-08+4e-11+xwidth+shift} 0
+ {3.8000250e-08+shift} 0 {3.8040250e-08+shift} {vdd} {3.8040250e-08+xwidth+shift} {vdd} {3.8040250e-08+4e-11+xwidth+shift} 0
+ {3.9000500e-08+shift} 0 {3.9040500e-08+shift} {vdd} {3.9040500e-08+xwidth+shift} {vdd} {3.9040500e-08+4e-11+xwidth+shift} 0
+ {4.0000750e-08+shift} 0 {4.0040750e-08+shift} {vdd} {4.0040750e-08+xwidth+shift} {vdd} {4.0040750e-08+4e-11+xwidth+shift} 0
+ {4.1001500e-08+shift} 0 {4.1041500e-08+shift} {vdd} {4.1041500e-08+xwidth+shift} {vdd} {4.1041500e-08+4e-11+xwidth+shift} 0
+ {4.2001250e-08+shift} 0 {4.2041250e-08+shift} {vdd} {4.2041250e-08+xwidth+shift} {vdd} {4.2041250e-08+4e-11+xwidth+shift} 0
+ {4.3002500e-08+shift} 0 {4.3042500e-08+shift} {vdd} {4.3042500e-08+xwidth+shift} {vdd} {4.3042500e-08+4e-11+xwidth+shift} 0
+ {4.4001750e-08+shift} 0 {4.4041750e-08+shift} {vdd} {4.4041750e-08+xwidth+shift} {vdd} {4.4041750e-08+4e-11+xwidth+shift} 0
+ {4.5003500e-08+shift} 0 {4.5043500e-08+shift} {vdd} {4.5043500e-08+xwidth+shift} {vdd} {4.5043500e-08+4e-11+xwidth+shift} 0
+ {4.6002250e-08+shift} 0 {4.6042250e-08+shift} {vdd} {4.6042250e-08+xwidth+shift} {vdd} {4.6042250e-08+4e-11+xwidth+shift} 0
+ {4.7004500e-08+shift} 0 {4.7044500e-08+shift} {vdd} {4.7044500e-08+xwidth+shift} {vdd} {4.7044500e-08+4e-11+xwidth+shift} 0
+ {4.8002750e-08+shift} 0 {4.8042750e-08+shift} {vdd} {4.8042750e-08+xwidth+shift} {vdd} {4.8042750e-08+4e-11+xwidth+shift} 0
+ {4.9005500e-08+shift} 0 {4.9045500e-08+shift} {vdd} {4.9045500e-08+xwidth+shift} {vdd} {4.9045500e-08+4e-11+xwidth+shift} 0
+ {5.0003250e-08+shift} 0 {5.0043250e-08+shift} {vdd} {5.0043250e-08+xwidth+shift} {vdd} {5.0043250e-08+4e-11+xwidth+shift} 0
+ {5.1006500e-08+shift} 0 {5.1046500e-08+shift} {vdd} {5.1046500e-08+xwidth+shift} {vdd} {5.1046500e-08+4e-11+xwidth+shift} 0
+ {5.2003750e-08+shift} 0 {5.2043750e-08+shift} {vdd} {5.2043750e-08+xwidth+shift} {vdd} {5.2043750e-08+4e-11+xwidth+shift} 0
+ {5.3007500e-08+shift} 0 {5.3047500e-08+shift} {vdd} {5.3047500e-08+xwidth+shift} {vdd} {5.3047500e-08+4e-11+xwidth+shift} 0
+ {5.4004250e-08+shift} 0 {5.4044250e-08+shift} {vdd} {5.4044250e-08+xwidth+shift} {vdd} {5.4044250e-08+4e-11+xwidth+shift} 0
+ {5.5008500e-08+shift} 0 {5.5048500e-08+shift} {vdd} {5.5048500e-08+xwidth+shift} {vdd} {5.5048500e-08+4e-11+xwidth+shift} 0
+ {5.6004750e-08+shift} 0 {5.6044750e-08+shift} {vdd} {5.6044750e-08+xwidth+shift} {vdd} {5.6044750e-08+4e-11+xwidth+shift} 0
+ {5.7009500e-08+shift} 0 {5.7049500e-08+shift} {vdd} {5.7049500e-08+xwidth+shift} {vdd} {5.7049500e-08+4e-11+xwidth+shift} 0
+ {5.7700000e-08+shift} 0 {5.7740000e-08+shift} {vdd} {5.7740000e-08+xwidth+shift} {vdd} {5.7740000e-08+4e-11+xwidth+shift} 0
+ {5.8400000e-08+shift} 0 {5.8440000e-08+shift} {vdd} {5.8440000e-08+xwidth+shift} {vdd} {5.8440000e-08+4e-11+xwidth+shift} 0
+ {5.9975000e-08+shift} 0 {6.0015000e-08+shift} {vdd} {6.0015000e-08+xwidth+shift} {vdd} {6.0015000e-08+4e-11+xwidth+shift} 0
+ {6.0950000e-08+shift} 0 {6.0990000e-08+shift} {vdd} {6.0990000e-08+xwidth+shift} {vdd} {6.0990000e-08+4e-11+xwidth+shift} 0
+ {6.1975000e-08+shift} 0 {6.2015000e-08+shift} {vdd} {6.2015000e-08+xwidth+shift} {vdd} {6.2015000e-08+4e-11+xwidth+shift} 0
+ {6.2950000e-08+shift} 0 {6.2990000e-08+shift} {vdd} {6.2990000e-08+xwidth+shift} {vdd} {6.2990000e-08+4e-11+xwidth+shift} 0
+ {6.3975000e-08+shift} 0 {6.4015000e-08+shift} {vdd} {6.4015000e-08+xwidth+shift} {vdd} {6.4015000e-08+4e-11+xwidth+shift} 0
+ {6.5975000e-08+shift} 0 {6.6015000e-08+shift} {vdd} {6.6015000e-08+xwidth+shift} {vdd} {6.6015000e-08+4e-11+xwidth+shift} 0
+ {6.7975000e-08+shift} 0 {6.8015000e-08+shift} {vdd} {6.8015000e-08+xwidth+shift} {vdd} {6.8015000e-08+4e-11+xwidth+shift} 0
+ {6.8950000e-08+shift} 0 {6.8990000e-08+shift} {vdd} {6.8990000e-08+xwidth+shift} {vdd} {6.8990000e-08+4e-11+xwidth+shift} 0
+ {6.9975000e-08+shift} 0 {7.0015000e-08+shift} {vdd} {7.0015000e-08+xwidth+shift} {vdd} {7.0015000e-08+4e-11+xwidth+shift} 0
+ {7.0950000e-08+shift} 0 {7.0990000e-08+shift} {vdd} {7.0990000e-08+xwidth+shift} {vdd} {7.0990000e-08+4e-11+xwidth+shift} 0
+ {7.1975000e-08+shift} 0 {7.2015000e-08+shift} {vdd} {7.2015000e-08+xwidth+shift} {vdd} {7.2015000e-08+4e-11+xwidth+shift} 0
+ {7.2950000e-08+shift} 0 {7.2990000e-08+shift} {vdd} {7.2990000e-08+xwidth+shift} {vdd} {7.2990000e-08+4e-11+xwidth+shift} 0
+ {7.4690000e-08+shift} 0 {7.4730000e-08+shift} {vdd} {7.4730000e-08+xwidth+shift} {vdd} {7.4730000e-08+4e-11+xwidth+shift} 0
+ {7.6380000e-08+shift} 0 {7.6420000e-08+shift} {vdd} {7.6420000e-08+xwidth+shift} {vdd} {7.6420000e-08+4e-11+xwidth+shift} 0
+ {7.7470000e-08+shift} 0 {7.7510000e-08+shift} {vdd} {7.7510000e-08+xwidth+shift} {vdd} {7.7510000e-08+4e-11+xwidth+shift} 0
+ {7.9160000e-08+shift} 0 {7.9200000e-08+shift} {vdd} {7.9200000e-08+xwidth+shift} {vdd} {7.9200000e-08+4e-11+xwidth+shift} 0
+ {8.0250000e-08+shift} 0 {8.0290000e-08+shift} {vdd} {8.0290000e-08+xwidth+shift} {vdd} {8.0290000e-08+4e-11+xwidth+shift} 0
+ {8.1940000e-08+shift} 0 {8.1980000e-08+shift} {vdd} {8.1980000e-08+xwidth+shift} {vdd} {8.1980000e-08+4e-11+xwidth+shift} 0
+ {8.3030000e-08+shift} 0 {8.3070000e-08+shift} {vdd} {8.3070000e-08+xwidth+shift} {vdd} {8.3070000e-08+4e-11+xwidth+shift} 0
+ {8.4720000e-08+shift} 0 {8.4760000e-08+shift} {vdd} {8.4760000e-08+xwidth+shift} {vdd} {8.4760000e-08+4e-11+xwidth+shift} 0 )
RX    x_src x_s 100
XX1   x_s   x_b vdd 0 tb_inv wp=0.6u wn=0.3u
XX2   x_b   x   vdd 0 tb_xdriver

* ---------------------------------------------------------------------------
* Steering, detector and their next stages
* ---------------------------------------------------------------------------

XSTEER p_in x a acquire run rst_n m ref fb pass first clear tdc_clk done vdd 0 steer
XPFD   ref fb rst_n q clear clk_div4 late seen up dn vdd 0 pfd

* m: lattice unit 0, toggle flop and its TDC flop
XLAT   m 0 vdd lat_fo lat_ro lat_tf lat_tr vdd 0 lattice_unit
CLATF  lat_fo 0 4f
XTOG   m pass rst_n q vdd 0 toggle_flop
XOUT   q clk_out vdd 0 out_buffer
CWOUT  clk_out 0 20f
ROUT   clk_out clk_far 100
CLOUT  clk_far 0 300f
XTDCM  m    tdc_clk tdc_m vdd 0 dflop
XTDCX  x    tdc_clk tdc_x vdd 0 dflop
XTDCP  pass tdc_clk tdc_p vdd 0 dflop
* tdc_clk: the clock buffer of the coarse line
XTCK   tdc_clk tdc_ckb vdd 0 tb_inv wp=5u wn=2.5u
CTCK   tdc_ckb 0 20f
* first: strobe gate of code_latch
XFST   first first_b vdd 0 tb_inv wp=2.52u wn=1.26u
* logic inputs
XLATE  late late_b vdd 0 tb_inv
XSEEN  seen seen_b vdd 0 tb_inv
XDONE  done done_b vdd 0 tb_inv
CLATE  late 0 5f
CSEEN  seen 0 5f
CDONE  done 0 5f
CUP    up 0 2f
CDN    dn 0 2f

.control
set noaskquit

* ---- calibration ------------------------------------------------------------
* The paths from the two sources to the detector differ, so fb - ref is
* measured on the first short cycle and every x pulse is shifted so that it
* reads -61 ps at the detector's pins.
tran 5p 6.5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran cal_ref when v(ref)=half rise=1 from=4.5n to=5.5n
meas tran cal_fb  when v(fb)=half rise=1 from=4.5n to=5.5n
let skew = cal_fb - cal_ref - (-61e-12)
let centre = -skew
alterparam shift = $&centre
reset

* ---- full run ---------------------------------------------------------------
tran 5p 85n
let half = v(vdd)[length(v(vdd)) - 1] / 2
* Decision j is retimed as P1 of cycle j enters m, up to 1.0 ns after L at the
* slow corner, and read 2.7 ns after ref j (3.2 ns in the 360 MHz cycles).
* paired is taken at the cycle clear of the same decision, so it is read with
* late; a decision that is not paired is dropped from seen.
let decisions = vector(39)
let paired = vector(39)
let index = 0
while index < 39
  let sample = 3e-9 + 2e-9 * index + 2.7e-9
  if index ge 35
    let sample = 73e-9 + 2.78e-9 * (index - 35) + 3.2e-9
  end
  meas tran late_now find v(late) at=$&sample
  meas tran paired_now find v(xpfd.paired) at=$&sample
  let decisions[index] = late_now gt half
  let paired[index] = paired_now gt half
  let index = index + 1
end
print decisions paired

* ---- offset -----------------------------------------------------------------
* Decision j compares ref j with the second pass of cycle j - 1. Sweep
* decisions are 7 to 27. Skews are taken at steer's pins (x - p_in) and at
* the detector's pins (fb - ref).
let pin_skew = vector(21)
let pfd_skew = vector(21)
let index = 0
while index < 21
  let decision = index + 7
  let window_start = 3e-9 + 2e-9 * decision - 0.3e-9
  let window_end = window_start + 1.2e-9
  meas tran t_pin when v(p_in)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_x   when v(x)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_ref when v(ref)=half rise=1 from=$&window_start to=$&window_end
  meas tran t_fb  when v(fb)=half rise=1 from=$&window_start to=$&window_end
  let pin_skew[index] = (t_x - t_pin) * 1e12
  let pfd_skew[index] = (t_fb - t_ref) * 1e12
  let index = index + 1
end
print pin_skew pfd_skew

let flips = 0
let offset = 99
let offset_pfd = 99
let index = 1
while index < 21
  if decisions[index + 7] ne decisions[index + 6]
    let flips = flips + 1
    if flips eq 1
      let offset = (pin_skew[index] + pin_skew[index - 1]) / 2
      let offset_pfd = (pfd_skew[index] + pfd_skew[index - 1]) / 2
    end
  end
  let index = index + 1
end
let late_at_end = decisions[27]
let early_at_start = 1 - decisions[7]

* Gate error on sweep cycle 17: 2L - T at lock is the detector offset plus
* (x to m - x to fb) - (p_in to m - p_in to ref).
let window_start = 3e-9 + 2e-9 * 17 - 0.3e-9
let window_end = window_start + 1.2e-9
meas tran t_pin when v(p_in)=half rise=1 from=$&window_start to=$&window_end
meas tran t_x   when v(x)=half rise=1 from=$&window_start to=$&window_end
meas tran t_ref when v(ref)=half rise=1 from=$&window_start to=$&window_end
meas tran t_fb  when v(fb)=half rise=1 from=$&window_start to=$&window_end
meas tran t_m0  when v(m)=half rise=1 from=$&window_start to=$&window_end
let window_start = window_start + 1.2e-9
let window_end = window_start + 1.2e-9
meas tran t_x1  when v(x)=half rise=1 from=$&window_start to=$&window_end
meas tran t_m1  when v(m)=half rise=1 from=$&window_start to=$&window_end
let ref_delay = (t_ref - t_pin) * 1e12
let fb_delay = (t_fb - t_x) * 1e12
let gate_error = ((t_m1 - t_x1) - (t_fb - t_x) - (t_m0 - t_pin) + (t_ref - t_pin)) * 1e12

* ---- cycle cases ------------------------------------------------------------
* short start: decision 0 has no feedback pulse, 1 to 6 must read early
let short_early = 0
let index = 1
while index < 7
  let short_early = short_early + (1 - decisions[index])
  let index = index + 1
end
let early_600ps = 1 - decisions[28]
let late_600ps = decisions[36] * decisions[37] * decisions[38]
* Lost pulse: decision 31 has no feedback pulse, 32 to 35 should read early.
* Count the decisions from 31 to 35 that read late, and those of them that
* stay paired and so reach the logic.
let lost_wrong = 0
let lost_counted = 0
let index = 31
while index < 36
  let lost_wrong = lost_wrong + decisions[index]
  let lost_counted = lost_counted + decisions[index] * paired[index]
  let index = index + 1
end
* every decision of the sweep, the short start after its first and the late
* cycles has its feedback pulse, so none may be dropped
let dropped_good = 0
let index = 1
while index < 39
  if index lt 31
    let dropped_good = dropped_good + 1 - paired[index]
  end
  if index ge 36
    let dropped_good = dropped_good + 1 - paired[index]
  end
  let index = index + 1
end
let first_dropped = 1 - paired[0]

* pulses in the 360 MHz cycles, P2 0.6 ns after the next P0 has entered m
let points = length(time)
let later = time[1,points - 1]
let window = (later ge 73.9e-9) * (later lt 81.2e-9)
let above = v(m) gt half
let m_up = above[1,points - 1] * (1 - above[0,points - 2])
let above = v(fb) gt half
let fb_up = above[1,points - 1] * (1 - above[0,points - 2])
let late_m = floor(mean(m_up * window) * length(window) + 0.5)
let late_fb = floor(mean(fb_up * window) * length(window) + 0.5)

echo "offset_ps = $&offset_pfd"
echo "threshold_steer_pins_ps = $&offset"
echo "offset_flips = $&flips"
echo "sweep_early_at_minus_10ps = $&early_at_start"
echo "sweep_late_at_plus_10ps = $&late_at_end"
echo "ref_path_ps = $&ref_delay"
echo "fb_path_ps = $&fb_delay"
echo "gate_error_ps = $&gate_error"
echo "short_start_early = $&short_early"
echo "late_fb_600ps_after = $&late_600ps"
echo "late_case_m_pulses = $&late_m"
echo "late_case_fb_pulses = $&late_fb"
echo "early_fb_600ps_before = $&early_600ps"
echo "lost_pulse_wrong_decisions = $&lost_wrong"
echo "lost_pulse_counted_decisions = $&lost_counted"
echo "paired_decisions_dropped = $&dropped_good"
echo "unpaired_start_dropped = $&first_dropped"
.endc

.end
