* ---------------------------------------------------------------------------
* fine_line.sp  Interpolating fine delay between coarse taps a and b
* ---------------------------------------------------------------------------

.subckt fine_line a b
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ vbp vbn x vdd vss

* ---------------------------------------------------------------------------
* Input buffers
* ---------------------------------------------------------------------------
* a and b also feed steer and a TDC flop, so the first stage stays near 2.5 um of gate.
* The second stage drives 16 bank inputs (6.4 um) and the wire across the banks.
XMP_a1     a1       a        vdd      vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMN_a1     a1       a        vss      vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP_ad     ad       a1       vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN_ad     ad       a1       vss      vss  sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP_b1     b1       b        vdd      vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XMN_b1     b1       b        vss      vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP_bd     bd       b1       vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN_bd     bd       b1       vss      vss  sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* estimated wire loads, 30 um of Metal2 along each bank
CW_ad      ad       vss      3f
CW_bd      bd       vss      3f

* ---------------------------------------------------------------------------
* Reset of the summing node
* ---------------------------------------------------------------------------
* The banks only pull down. sum is recharged by one shared PMOS, and only once a and b
* are both low and the output pulse has run its length, so no pull-up fights the
* early bank while the late one is still idle. That fight is what crowds the upper codes.
* done: NAND2 of rise and w1, high while idle and once the width delay has expired
XMP_d0     done     rise     vdd      vdd  sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMP_d1     done     w1       vdd      vdd  sg13_lv_pmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMN_d0     done     rise     done1    vss  sg13_lv_nmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
XMN_d1     done1    w1       vss      vss  sg13_lv_nmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
* hold: NAND3, wide NMOS so the reset starts early enough at the slow corner
XMP_h0     hold     a1       vdd      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP_h1     hold     b1       vdd      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMP_h2     hold     done     vdd      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN_h0     hold     a1       hold1    vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_h1     hold1    b1       hold2    vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN_h2     hold2    done     vss      vss  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* sized to recharge sum well before the next pulse 1 ns later at the slow corner
XMP_up     sum      hold     vdd      vdd  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Keeper biased from vbp, a few uA and far weaker than one bank unit. It fixes sum high
* at the operating point, where the reset loop otherwise settles at mid-rail.
XMP_keep   sum      vbp      vdd      vdd  sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------------------
* Slices 0 to 15
* ---------------------------------------------------------------------------
* Each slice has one pull-down unit on a and one on b, enabled by en low and en high.
* Enable is next to sum so that a disabled unit adds only one drain to it.
* Units: enable 0.5 um, input 0.4 um, starve 0.5/0.26 um at vbn.
* slice 0
XMP_e0     enb0     en0      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e0     enb0     en0      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a0e    sum      enb0     ae0      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a0i    ae0      ad       as0      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a0s    as0      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b0e    sum      en0      be0      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b0i    be0      bd       bs0      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b0s    bs0      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 1
XMP_e1     enb1     en1      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e1     enb1     en1      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a1e    sum      enb1     ae1      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a1i    ae1      ad       as1      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a1s    as1      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b1e    sum      en1      be1      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b1i    be1      bd       bs1      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b1s    bs1      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 2
XMP_e2     enb2     en2      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e2     enb2     en2      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a2e    sum      enb2     ae2      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a2i    ae2      ad       as2      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a2s    as2      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b2e    sum      en2      be2      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b2i    be2      bd       bs2      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b2s    bs2      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 3
XMP_e3     enb3     en3      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e3     enb3     en3      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a3e    sum      enb3     ae3      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a3i    ae3      ad       as3      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a3s    as3      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b3e    sum      en3      be3      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b3i    be3      bd       bs3      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b3s    bs3      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 4
XMP_e4     enb4     en4      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e4     enb4     en4      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a4e    sum      enb4     ae4      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a4i    ae4      ad       as4      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a4s    as4      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b4e    sum      en4      be4      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b4i    be4      bd       bs4      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b4s    bs4      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 5
XMP_e5     enb5     en5      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e5     enb5     en5      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a5e    sum      enb5     ae5      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a5i    ae5      ad       as5      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a5s    as5      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b5e    sum      en5      be5      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b5i    be5      bd       bs5      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b5s    bs5      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 6
XMP_e6     enb6     en6      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e6     enb6     en6      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a6e    sum      enb6     ae6      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a6i    ae6      ad       as6      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a6s    as6      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b6e    sum      en6      be6      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b6i    be6      bd       bs6      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b6s    bs6      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 7
XMP_e7     enb7     en7      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e7     enb7     en7      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a7e    sum      enb7     ae7      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a7i    ae7      ad       as7      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a7s    as7      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b7e    sum      en7      be7      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b7i    be7      bd       bs7      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b7s    bs7      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 8
XMP_e8     enb8     en8      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e8     enb8     en8      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a8e    sum      enb8     ae8      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a8i    ae8      ad       as8      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a8s    as8      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b8e    sum      en8      be8      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b8i    be8      bd       bs8      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b8s    bs8      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 9
XMP_e9     enb9     en9      vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e9     enb9     en9      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a9e    sum      enb9     ae9      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a9i    ae9      ad       as9      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a9s    as9      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b9e    sum      en9      be9      vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b9i    be9      bd       bs9      vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b9s    bs9      vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 10
XMP_e10    enb10    en10     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e10    enb10    en10     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a10e   sum      enb10    ae10     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a10i   ae10     ad       as10     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a10s   as10     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b10e   sum      en10     be10     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b10i   be10     bd       bs10     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b10s   bs10     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 11
XMP_e11    enb11    en11     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e11    enb11    en11     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a11e   sum      enb11    ae11     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a11i   ae11     ad       as11     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a11s   as11     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b11e   sum      en11     be11     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b11i   be11     bd       bs11     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b11s   bs11     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 12
XMP_e12    enb12    en12     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e12    enb12    en12     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a12e   sum      enb12    ae12     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a12i   ae12     ad       as12     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a12s   as12     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b12e   sum      en12     be12     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b12i   be12     bd       bs12     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b12s   bs12     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 13
XMP_e13    enb13    en13     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e13    enb13    en13     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a13e   sum      enb13    ae13     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a13i   ae13     ad       as13     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a13s   as13     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b13e   sum      en13     be13     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b13i   be13     bd       bs13     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b13s   bs13     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 14
XMP_e14    enb14    en14     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e14    enb14    en14     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a14e   sum      enb14    ae14     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a14i   ae14     ad       as14     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a14s   as14     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b14e   sum      en14     be14     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b14i   be14     bd       bs14     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b14s   bs14     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slice 15
XMP_e15    enb15    en15     vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN_e15    enb15    en15     vss      vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN_a15e   sum      enb15    ae15     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_a15i   ae15     ad       as15     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_a15s   as15     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b15e   sum      en15     be15     vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN_b15i   be15     bd       bs15     vss  sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN_b15s   bs15     vbn      vss      vss  sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* estimated wire load, 40 um of Metal2 across the slices
CW_sum     sum      vss      4f

* ---------------------------------------------------------------------------
* Output and width
* ---------------------------------------------------------------------------
* x is a NOR of sum and a delayed copy of its complement, so every code leaves with
* the same width (about 1.4 coarse steps at each corner) whatever the input width.
* rise: small inverter, it only starts the width delay
XMP_r      rise     sum      vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_r      rise     sum      vss      vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* width delay: slow fall through a weak NMOS, fast recovery through the PMOS
XMP_w1     w1       rise     vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN_w1     w1       rise     vss      vss  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP_w2     wide     w1       vdd      vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN_w2     wide     w1       vss      vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* NOR2 output drives two NAND2 inputs and a TDC flop. Its PMOS gates are part of the sum
* capacitance.
XMP_x0     x1       sum      vdd      vdd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP_x1     x        wide     x1       vdd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN_x0     x        sum      vss      vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XMN_x1     x        wide     vss      vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

.ends fine_line
