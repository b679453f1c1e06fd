* ---------------------------------------------------------------------------
* fine_line_drive.sp  Drive, codes and loads of the fine line benches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Corner figures
* ---------------------------------------------------------------------------
* The deck only sees the supply of the sign-off header, which tells the three
* corners apart. step is the coarse step of the integrated lattice and width
* the pulse that pulse_gen makes at that corner.
.param corner = {vdd < 1.17 ? 2 : (vdd > 1.23 ? 0 : 1)}
.param step   = {corner > 1.5 ? 236p : (corner > 0.5 ? 168p : 123p)}
.param width  = {corner > 1.5 ? 301p : (corner > 0.5 ? 214p : 155p)}
.param period = 1.2n
.param start  = 0.5n
.param edge   = 40p
.csparam half = {vdd/2}
.csparam near = 0.01
.csparam fast = {corner < 0.5 ? 1 : 0}
.csparam coarse_step = {step}

.option method=trap

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Lattice outputs and their loads
* ---------------------------------------------------------------------------
* a comes from the return gate (ro) of lattice unit 0, fed from a source
* through 1 kohm with 40 ps edges, and h and b from a copy of the coarse
* line's replica, which puts them half a step and a whole step after a.
.subckt nand_high y in vdd vss wp=1.4u wn=1.26u
XMPA y   in  vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMPB y   vdd vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMNA y   in  mid vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMNB mid vdd vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends

* one TDC tap inverter
.subckt tap in vdd vss
XMP y in vdd vdd sg13_lv_pmos w=0.3u  l=0.15u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN y in vss vss sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* one gate input, other inputs held so that the output can move
.subckt gate_input in vdd vss wp=0.84u wn=0.84u
XMP y   in  vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMN y   in  vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68u} ps={2*wn+0.68u}
Cy  y   vss 0.5f
.ends

* a also drives code_latch's input inverter and a tap
Xca1  a vdd 0 gate_input wp=1.2u wn=0.6u
Xta   a vdd 0 tap

* wire, a about 30 um, the others about 10 um
Cwa   a  0 3f
Cwhf  hf 0 1f
Cwh   h  0 1f
Cwbf  bf 0 1f
Cwb   b  0 1f

* 34 pulses: one after idle at code 0, then codes 0 to 31, one a period
Vpa pa 0 pulse({vdd} 0 {start} {edge} {edge} {width-edge} {period} 33)
Rpa pa ia 1k
Xga a  ia vdd 0 nand_high
Xr1 hf a  vdd 0 nand_high wp=1.4u wn=2u
Xr2 h  hf vdd 0 nand_high wp=2.8u wn=1.4u
Xr3 bf h  vdd 0 nand_high wp=1.3u wn=1.12u
Xr4 b  bf vdd 0 nand_high wp=1.6u wn=1.2u

* ---------------------------------------------------------------------------
* Fine code
* ---------------------------------------------------------------------------
* Each enable changes at idle, half a period before the pulse of its code.
* en0 to en14 hold the thermometer of the code modulo 16, en15 the pair.
Ve0  c0  0 pulse(0 {vdd} {start+(0+1.5)*period} {edge} {edge} {(15)*period-edge} {16*period} 2)
Ve1  c1  0 pulse(0 {vdd} {start+(1+1.5)*period} {edge} {edge} {(14)*period-edge} {16*period} 2)
Ve2  c2  0 pulse(0 {vdd} {start+(2+1.5)*period} {edge} {edge} {(13)*period-edge} {16*period} 2)
Ve3  c3  0 pulse(0 {vdd} {start+(3+1.5)*period} {edge} {edge} {(12)*period-edge} {16*period} 2)
Ve4  c4  0 pulse(0 {vdd} {start+(4+1.5)*period} {edge} {edge} {(11)*period-edge} {16*period} 2)
Ve5  c5  0 pulse(0 {vdd} {start+(5+1.5)*period} {edge} {edge} {(10)*period-edge} {16*period} 2)
Ve6  c6  0 pulse(0 {vdd} {start+(6+1.5)*period} {edge} {edge} {(9)*period-edge} {16*period} 2)
Ve7  c7  0 pulse(0 {vdd} {start+(7+1.5)*period} {edge} {edge} {(8)*period-edge} {16*period} 2)
Ve8  c8  0 pulse(0 {vdd} {start+(8+1.5)*period} {edge} {edge} {(7)*period-edge} {16*period} 2)
Ve9  c9  0 pulse(0 {vdd} {start+(9+1.5)*period} {edge} {edge} {(6)*period-edge} {16*period} 2)
Ve10 c10 0 pulse(0 {vdd} {start+(10+1.5)*period} {edge} {edge} {(5)*period-edge} {16*period} 2)
Ve11 c11 0 pulse(0 {vdd} {start+(11+1.5)*period} {edge} {edge} {(4)*period-edge} {16*period} 2)
Ve12 c12 0 pulse(0 {vdd} {start+(12+1.5)*period} {edge} {edge} {(3)*period-edge} {16*period} 2)
Ve13 c13 0 pulse(0 {vdd} {start+(13+1.5)*period} {edge} {edge} {(2)*period-edge} {16*period} 2)
Ve14 c14 0 pulse(0 {vdd} {start+(14+1.5)*period} {edge} {edge} {(1)*period-edge} {16*period} 2)
Ve15 c15 0 pulse(0 {vdd} {start+16.5*period} {edge} {edge} {20*period} {40*period} 1)
Re0  c0  en0  1k
Re1  c1  en1  1k
Re2  c2  en2  1k
Re3  c3  en3  1k
Re4  c4  en4  1k
Re5  c5  en5  1k
Re6  c6  en6  1k
Re7  c7  en7  1k
Re8  c8  en8  1k
Re9  c9  en9  1k
Re10 c10 en10 1k
Re11 c11 en11 1k
Re12 c12 en12 1k
Re13 c13 en13 1k
Re14 c14 en14 1k
Re15 c15 en15 1k

* ---------------------------------------------------------------------------
* Bias and line
* ---------------------------------------------------------------------------
Xbias vdd vbp vbn vdd 0 bias_ref

Xdut a h b en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vbp vbn x la lh lb vdd 0 fine_line

* latched edges to the coarse line's TDC, 10 um of wire each
Xtla la vdd 0 tap
Xtlh lh vdd 0 tap
Xtlb lb vdd 0 tap
Cwla la 0 1f
Cwlh lh 0 1f
Cwlb lb 0 1f

* x to steer's inverter and recirculation and feedback gates, code_latch's
* NAND2, a TDC tap and 40 um of wire
Xsx     x vdd 0 gate_input wp=0.84u wn=0.42u
Xrecirc x vdd 0 gate_input
Xfeed   x vdd 0 gate_input
Xcx     x vdd 0 gate_input wp=1.68u wn=1.68u
Xtx     x vdd 0 tap
Cwx     x 0 4f

* latches clear and sum restored at the start
.ic v(xdut.sen)={vdd} v(xdut.sln)={vdd} v(xdut.tan)={vdd} v(xdut.thn)={vdd} v(xdut.tbn)={vdd}
+ v(xdut.sum)=0 v(xdut.rstn)={vdd}
