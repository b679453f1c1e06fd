* ---------------------------------------------------------------------------
* fine_line.sp  Latched-edge starved interpolator over half a step
* ---------------------------------------------------------------------------

.subckt fine_line a h b
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vbp vbn x la lh lb vdd vss

* ---------------------------------------------------------------------------
* Edge latches
* ---------------------------------------------------------------------------
* pair select, buffered here so that both branches see a stiff gate
XMN_pb     pb      en15    vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_pb     pb      en15    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN_ps     ps      pb      vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_ps     ps      pb      vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* e: set by a with en15 low, by h with en15 high
* The select device sits at vss, so its gate is not kicked when the latch falls.
* The a branch at 2.2u and 4.5u takes 26 ps off a to x at code 0 at the slow
* corner (1.5u and 3u gave 0.322 ns) and widens the first pair by 29 ps, which
* the replica's first stage gives back by placing h earlier.
* The en15 branch sets code 16 against code 15 (all slices from h, through
* this latch or the l latch): at 1.8u the step was 13.2 ps at the slow
* corner, at 2.4u 1.6 ps at the fast (fine_line_tb).
XMN_e0     sen     a       e0      vss  sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u
XMN_e1     e0      pb      vss     vss  sg13_lv_nmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u
XMN_e2     sen     h       e2      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_e3     e2      ps      vss     vss  sg13_lv_nmos w=2.2u l=0.13u ad=0.748p as=0.748p pd=5.08u ps=5.08u
* reset; 3u clears sen sooner in the precharge (2u took 58 ps, typical).
* Every input has fallen before rstn ends, 0.24 to 0.45 ns after x rises
* (fine_line_tb, fast to slow), so the set stack need not win against it.
XMP_er     sen     rstn    vdd     vdd  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* keeper. The nmos half regenerates: a narrow input that takes sen only
* part way down (0.4 V at the typical corner with 0.15/0.5 keepers) is
* completed in one keeper delay instead of leaving the slices half on.
XMP_ef     eq      sen     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_ef     eq      sen     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_ek     sen     eq      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_ek     sen     eq      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* l: set by h with en15 low, by b with en15 high
* The selects are wider than the e latch's, so that the late edge from h and
* b latches sooner. On the core the pair switch and the carry came 3 to 6 ps
* under fine_line_tb's, and at 4u and 3.5u the carry was -2.7 to -0.4 ps at
* the typical corner (line bench); 5.5u and 5u raise both by about 3 ps at
* the typical corner and 4 to 5 ps at the slow.
XMN_l0     sln     h       l0      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_l1     l0      pb      vss     vss  sg13_lv_nmos w=5.5u l=0.13u ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMN_l2     sln     b       l2      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_l3     l2      ps      vss     vss  sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* reset, as the e latch's
XMP_lr     sln     rstn    vdd     vdd  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* keeper, regenerating as the e latch's
XMP_lf     lq      sln     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_lf     lq      sln     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_lk     sln     lq      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_lk     sln     lq      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* a and b carry the second set input that h has, a with its drain high as the
* idle l latch that h sees with en15 high, b with it low as the set e latch
XMN_da     vdd     a       dx      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_dx     dx      vss     vss     vss  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN_db     vss     b       dy      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_dy     dy      vss     vss     vss  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---------------------------------------------------------------------------
* TDC copies
* ---------------------------------------------------------------------------
* The 1u reset and 0.6u pull-down turn a copy round within the recovery: with
* 0.5u and 0.3u, lb was still high when rstn ended at the fast corner and its
* keeper set it again for three periods (fine_line_tb, fast).
* la, one TDC tap inverter and 10 um of wire
XMN_tas    tan     a       vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_tar    tan     rstn    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP_taf    la      tan     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_taf    la      tan     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_tak    tan     la      vdd     vdd  sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_tak    tan     la      vss     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* lh, one TDC tap inverter and 10 um of wire
XMN_ths    thn     h       vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_thr    thn     rstn    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP_thf    lh      thn     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_thf    lh      thn     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_thk    thn     lh      vdd     vdd  sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_thk    thn     lh      vss     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* lb, one TDC tap inverter and 10 um of wire
XMN_tbs    tbn     b       vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_tbr    tbn     rstn    vdd     vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP_tbf    lb      tbn     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_tbf    lb      tbn     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_tbk    tbn     lb      vdd     vdd  sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_tbk    tbn     lb      vss     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Slices
* ---------------------------------------------------------------------------
* Every slice charges sum from one path at a time (early or late), so the
* late edge adds exactly the current of the slices it moves. The 0.15u
* switches set most of the current, and the current source, at vbp from the
* lattice replica, trims it. At 0.75u the ramp is 1.13 to 1.34 times the
* span at the corners and crossings (fine_line_tb). The 31 switch drains are
* most of sum's capacitance.
* slice 0
XMP_u0     pu0     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i0     enb0    en0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i0     enb0    en0     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c0     pe0     en0     pu0     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v0     sum     sen     pe0     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b0     pl0     enb0    pu0     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w0     sum     sln     pl0     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 1
XMP_u1     pu1     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i1     enb1    en1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i1     enb1    en1     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c1     pe1     en1     pu1     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v1     sum     sen     pe1     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b1     pl1     enb1    pu1     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w1     sum     sln     pl1     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 2
XMP_u2     pu2     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i2     enb2    en2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i2     enb2    en2     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c2     pe2     en2     pu2     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v2     sum     sen     pe2     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b2     pl2     enb2    pu2     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w2     sum     sln     pl2     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 3
XMP_u3     pu3     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i3     enb3    en3     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i3     enb3    en3     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c3     pe3     en3     pu3     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v3     sum     sen     pe3     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b3     pl3     enb3    pu3     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w3     sum     sln     pl3     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 4
XMP_u4     pu4     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i4     enb4    en4     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i4     enb4    en4     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c4     pe4     en4     pu4     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v4     sum     sen     pe4     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b4     pl4     enb4    pu4     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w4     sum     sln     pl4     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 5
XMP_u5     pu5     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i5     enb5    en5     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i5     enb5    en5     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c5     pe5     en5     pu5     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v5     sum     sen     pe5     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b5     pl5     enb5    pu5     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w5     sum     sln     pl5     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 6
XMP_u6     pu6     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i6     enb6    en6     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i6     enb6    en6     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c6     pe6     en6     pu6     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v6     sum     sen     pe6     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b6     pl6     enb6    pu6     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w6     sum     sln     pl6     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 7
XMP_u7     pu7     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i7     enb7    en7     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i7     enb7    en7     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c7     pe7     en7     pu7     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v7     sum     sen     pe7     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b7     pl7     enb7    pu7     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w7     sum     sln     pl7     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 8
XMP_u8     pu8     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i8     enb8    en8     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i8     enb8    en8     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c8     pe8     en8     pu8     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v8     sum     sen     pe8     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b8     pl8     enb8    pu8     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w8     sum     sln     pl8     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 9
XMP_u9     pu9     vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i9     enb9    en9     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i9     enb9    en9     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c9     pe9     en9     pu9     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v9     sum     sen     pe9     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b9     pl9     enb9    pu9     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w9     sum     sln     pl9     vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 10
XMP_u10    pu10    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i10    enb10   en10    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i10    enb10   en10    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c10    pe10    en10    pu10    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v10    sum     sen     pe10    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b10    pl10    enb10   pu10    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w10    sum     sln     pl10    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 11
XMP_u11    pu11    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i11    enb11   en11    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i11    enb11   en11    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c11    pe11    en11    pu11    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v11    sum     sen     pe11    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b11    pl11    enb11   pu11    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w11    sum     sln     pl11    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 12
XMP_u12    pu12    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i12    enb12   en12    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i12    enb12   en12    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c12    pe12    en12    pu12    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v12    sum     sen     pe12    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b12    pl12    enb12   pu12    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w12    sum     sln     pl12    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 13
XMP_u13    pu13    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i13    enb13   en13    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i13    enb13   en13    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c13    pe13    en13    pu13    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v13    sum     sen     pe13    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b13    pl13    enb13   pu13    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w13    sum     sln     pl13    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 14
XMP_u14    pu14    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_i14    enb14   en14    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_i14    enb14   en14    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_c14    pe14    en14    pu14    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v14    sum     sen     pe14    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_b14    pl14    enb14   pu14    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w14    sum     sln     pl14    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slice 15 follows the early edge at every code, so it has no late path
XMP_u15    pu15    vbp     vdd     vdd  sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMP_c15    pe15    vss     pu15    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_v15    sum     sen     pe15    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* restore, on only while both latches are clear, so sum is pulled low once
* the whole pass has left the line and is held low at idle. The sen device
* sits on sum at 1.5u, because its gate kicks sum down as sen falls.
XMN_ra     sum     sen     pr      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_rb     pr      sln     vss     vss  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---------------------------------------------------------------------------
* Output pulse and precharge
* ---------------------------------------------------------------------------
* The output x and the precharge run apart. x rises as the detector fires
* and falls a fixed width later, so that every pass leaves as a full pulse.
* The precharge (rstn low) starts three stages after sum crosses the second
* detector. sum drains only once both input latches have cleared, and rstn
* ends three stages after sum is low, so the precharge ends as soon as the
* inputs allow, and a TDC copy clears within it.

* ---- detector and x --------------------------------------------------------
* The detector is a NAND of sum and wn, which falls a fixed width after the
* decision, and x is a single inverter on it, so x rises two stages after sum
* with one pull-up device. With x = NOR(detector, width) its series pull-ups
* took 0.1 ns at the slow corner.
XMP_f      dn      sum     vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP_fw     dn      wn      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_f      dn      sum     fm      vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN_fw     fm      wn      vss     vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* x into two NAND2 inputs, an inverter, code_latch's x gate, a tap and 5 fF,
* about 15 fF. The NAND's series pull-down is 1u so that it trips near half
* supply beside the 0.8u pull-up.
XMP_x      x       dn      vdd     vdd  sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN_x      x       dn      vss     vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- precharge and width ---------------------------------------------------
* A second detector starts the precharge and the width delay, so that dn
* rising at the end of x cannot end them. wide is high from the decision
* until sum is low again.
XMP_s      sn      sum     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN_s      sn      sum     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP_w      wide    sn      vdd     vdd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN_w      wide    sn      vss     vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rstn clears both latches and the TDC copies, about 9 um of gate and 2 fF
XMP_r      rstn    wide    vdd     vdd  sg13_lv_pmos w=4.5u l=0.13u ad=1.53p as=1.53p pd=9.68u ps=9.68u
XMN_r      rstn    wide    vss     vss  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* width delay, started by the second detector and ended with it. The pull-up
* runs through rppd, whose corner spread partly offsets the transistors, so
* that x is at least 1.2 coarse steps and at most 320 ps wide at every corner.
* The pull-down bypasses it, so the delay is ready again as soon as sum is
* low. One inverter squares the ramp before wn, because every stage in this
* chain costs about 50 ps at the slow corner. l = 5u gives 300 to 318 ps at
* the slow corner and 152 to 162 ps at the fast (fine_line_tb); with the
* faster a latch, 8u gave up to 327 ps at the slow corner.
XMP_d      lr      sn      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XR_w       lr      late    vss     rppd w=0.5u l=5u
XMN_d      late    sn      vss     vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP_wn     wn      late    vdd     vdd  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN_wn     wn      late    vss     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* estimated wire loads, sum runs 40 um of Metal2 across the slices
CW_sum     sum     vss     4f
CW_sen     sen     vss     3f
CW_sln     sln     vss     3f
CW_rstn    rstn    vss     2f
CD_late    late    vss     1f

.ends fine_line
