* ---------------------------------------------------------------------------
* code_latch.sp  Code register with its own load strobe
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates private to code_latch
* ---------------------------------------------------------------------------

.subckt code_latch_inv a y vdd vss
* delay table inverter row, wp = 2 wn
xp    y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xn    y    a      vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends code_latch_inv

.subckt code_latch_ina a y vdd vss
* the only load that code_latch puts on a, into a_p's driver. Weighted to
* its rise, it left a_p a runt on P1's 229 ps at a at the slow corner (line
* bench, loads in flight).
xp    y    a      vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xn    y    a      vss  vss  sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends code_latch_ina

.subckt code_latch_inv2 a y vdd vss
* pmos enables of units 0 to 3, three bits and a short wire
xp    y    a      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xn    y    a      vss  vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
.ends code_latch_inv2

.subckt code_latch_inv4 a y vdd vss
* a_p, about 8 um of gate; open_en into sixteen bits' nmos enables and
* their wire, about 30 fF
xp    y    a      vdd  vdd  sg13_lv_pmos w=3.36u l=0.13u ad=1.142p as=1.142p pd=7.4u ps=7.4u
xn    y    a      vss  vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends code_latch_inv4

.subckt code_latch_nand2 a b y vdd vss
* a next to the output; equal edges at wn = wp in the delay table
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna   y    a      n1   vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb   n1   b      vss  vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends code_latch_nand2

.subckt code_latch_nand3 a b c y vdd vss
* state gate; a sits next to the output
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpc   y    c      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna   y    a      n1   vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
xnb   n1   b      n2   vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
xnc   n2   c      vss  vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
.ends code_latch_nand3

.subckt code_latch_nand4 a b c d y vdd vss
* arm gate, static while a pulse is at a; due_b and first, the late
* inputs, nearest the output
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpc   y    c      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpd   y    d      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna   y    a      n1   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnb   n1   b      n2   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnc   n2   c      n3   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnd   n3   d      vss  vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends code_latch_nand4

.subckt code_latch_nand2r a b y vdd vss
* due's complement: its rise on b, into the arm, pass and due gates, about
* 9 um of gate; b next to the output
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xna   y    a      n1   vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnb   n1   b      vss  vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends code_latch_nand2r

.subckt code_latch_nand2f a b y vdd vss
* due: its fall on b, into the exit and due gates, about 5 um of gate
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna   y    a      n1   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnb   n1   b      vss  vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends code_latch_nand2f

.subckt code_latch_nand2t a b y vdd vss
* take's set, a_p next to the output; into take and the two enables of
* units 0 to 3, about 15 um of gate. Only the fall is timed.
xpa   y    a      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna   y    a      n1   vss  sg13_lv_nmos w=3.36u l=0.13u ad=1.142p as=1.142p pd=7.4u ps=7.4u
xnb   n1   b      vss  vss  sg13_lv_nmos w=3.36u l=0.13u ad=1.142p as=1.142p pd=7.4u ps=7.4u
.ends code_latch_nand2t

.subckt code_latch_nand3s a b c y vdd vss
* nmos enable of unit 0 (three bits) or units 1 to 3, with the pmos
* enable's inverter and a short wire, about 10 fF. Only the rise on a is
* timed, so the pull-ups carry the width.
xpa   y    a      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xpc   y    c      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xna   y    a      n1   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnb   n1   b      n2   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnc   n2   c      vss  vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends code_latch_nand3s

.subckt code_latch_nand2x a b y vdd vss
* take, into its own latch, done, the enable of units 4 to 14 and en,
* about 12 um of gate
xpa   y    a      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xna   y    a      n1   vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xnb   n1   b      vss  vss  sg13_lv_nmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends code_latch_nand2x

.subckt code_latch_nand2xx a b y vdd vss
* enable of units 4 to 14, eleven bits and their wire, about 35 fF
xpa   y    a      vdd  vdd  sg13_lv_pmos w=3.36u l=0.13u ad=1.142p as=1.142p pd=7.4u ps=7.4u
xpb   y    b      vdd  vdd  sg13_lv_pmos w=3.36u l=0.13u ad=1.142p as=1.142p pd=7.4u ps=7.4u
xna   y    a      n1   vss  sg13_lv_nmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xnb   n1   b      vss  vss  sg13_lv_nmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
.ends code_latch_nand2xx

.subckt code_latch_oai211 a b c d y vdd vss
* y = not ((a or b) and c or d): pmos enable of the sixteen fine bits and
* open_en's driver, about 50 fF, with x on a (4.2 um of gate, as the
* earlier gate on x). Only the fall (a with c) is timed. At short fine codes
* take (c) comes last, just after x, so it sits next to the output and is
* wider: its fall took 106 ps at the typical corner with c at the bottom.
xpa   y    a      p1   vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xpb   p1   b      p2   vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xpc   y    c      p2   vdd  sg13_lv_pmos w=1.68u l=0.13u ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xpd   p2   d      vdd  vdd  sg13_lv_pmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xnc   y    c      n1   vss  sg13_lv_nmos w=5.04u l=0.13u ad=1.714p as=1.714p pd=10.76u ps=10.76u
xna   n1   a      vss  vss  sg13_lv_nmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xnb   n1   b      vss  vss  sg13_lv_nmos w=2.52u l=0.13u ad=0.8568p as=0.8568p pd=5.72u ps=5.72u
xnd   y    d      vss  vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
.ends code_latch_oai211

.subckt code_latch_bit d e q vdd vss
* Register bit on a single enable, for units 4 to 14 and load, whose windows
* are a coarse step or more longer than unit 0's. d goes into q and its
* complement into qb through two nmos gates while e is high; the side that
* falls is pulled down and the pair finishes the other, one enable line and
* eight devices against the clocked bit's two lines and ten.
xpd   db   d      vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd   db   d      vss  vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* write gates: into q against its 0.84 um pmos, into qb against a minimum one
xwq   q    e      d    vss  sg13_lv_nmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
xwb   qb   e      db   vss  sg13_lv_nmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
* q drives one lattice select input and its wire, about 10 fF
xpq   q    qb     vdd  vdd  sg13_lv_pmos w=0.84u l=0.13u ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnq   q    qb     vss  vss  sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xpb   qb   q      vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
xnb   qb   q      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p  as=0.102p  pd=1.28u ps=1.28u
.ends code_latch_bit

* ---------------------------------------------------------------------------
* Code latch
* ---------------------------------------------------------------------------

.subckt code_latch
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ load load_now a x first
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ vdd vss

* The fine line is free from the first pass at x until P1 reaches a, and
* the lattice from the first pass at a until P1 enters m. On this line P1
* enters m only 73 to 108 ps after the first pass has left a (fast and
* typical corners), less than the register needs, so units 0 to 3 are
* opened from the first pass's arrival at a, not from its departure. They
* change 0.19 to 0.39 ns after a rises (fast to slow), after m has fallen,
* so no forward gate sees the change. A unit that stops passing may then
* cut the tail of the pulse at a, which the fine line does not see, since
* it takes a's rising edge. Units 4 to 14 are written once a has fallen,
* en as the first pass reaches x, and all close as P1 reaches a. A pulse at
* a is a first pass when first is high and no P1 is due in the lattice.
* When 2L is well above T the last P1 is still at a as the next P0 enters
* m; due clears four stages after it has left, inside the gap of
* L - (2L - T) before that P0 reaches a.

* ---- inputs -----------------------------------------------------------------
* a is the lattice's output and carries the fine line, the replicas and a
* TDC tap, so it sees one 1.8 um inverter and a_p is taken behind it
xai      a          a_b0       vdd vss code_latch_ina
xap      a_b0       a_p        vdd vss code_latch_inv4
xfirsti  first      first_b    vdd vss code_latch_inv
xnowi    load_now   now_b      vdd vss code_latch_inv

* ---- load, taken as P0 enters m -----------------------------------------------
* armed also holds first and no P1 due, so that it has settled before the
* first pass reaches a and take's set is a single nand on a_p
xlq      load first_b lq                vdd vss code_latch_bit
xarms    due_b first lq done_b armed_b  vdd vss code_latch_nand4
xarm     armed_b armed                  vdd vss code_latch_inv

* ---- first pass at a --------------------------------------------------------
xpas     a_p first due_b pass_set_b     vdd vss code_latch_nand3
xpa      pass_set_b passed_b passed     vdd vss code_latch_nand2
xpab     passed due_b passed_b          vdd vss code_latch_nand2

* ---- P1 due in the lattice ----------------------------------------------------
* Set as first falls (P1 enters m), cleared once P1 has left a. The clear is
* taken from a_b0, a stage after a, and the latch is weighted to the clear:
* three stages later through minimum gates, due fell 0.53 ns after P1 had
* left a at the slow corner with 2L - T at +0.45 ns, after the next first
* pass had reached a, and from a_b0 0.43 ns after (line bench, loads in
* flight).
xdues    first_b passed due_set_b       vdd vss code_latch_nand2
xdue     due_set_b due_b due            vdd vss code_latch_nand2f
xdueb    due due_clear_b due_b          vdd vss code_latch_nand2r
xduec    exit a_b0 due_clear_b          vdd vss code_latch_nand2

* ---- P1 at a ----------------------------------------------------------------
xexs     a_p due exit_set_b             vdd vss code_latch_nand2
xex      exit_set_b exit_b exit         vdd vss code_latch_nand2
xexb     exit due exit_b                vdd vss code_latch_nand2

* ---- take: a first pass at a with a load pending -----------------------------
xtks     a_p armed take_set_b           vdd vss code_latch_nand2t
xtk      take_set_b take_b take         vdd vss code_latch_nand2x
* also cleared as load is seen low, so that a P1 missed at a leaves the
* register open for two cycles at most, not until the next load
xtkb     take done_b lq take_b          vdd vss code_latch_nand3

* ---- done: P1 at a after a take -----------------------------------------------
* cleared only once load has been seen low as a P0 entered
xdns     exit take done_set_b           vdd vss code_latch_nand2
xdn      done_set_b done_b done         vdd vss code_latch_nand2
xdnb     done lq done_b                 vdd vss code_latch_nand2

* ---- enables ----------------------------------------------------------------
* Units 0 to 3 open one stage after take's set, in parallel with take's own
* latch gate, whose two inputs they repeat, and their pmos enables a stage
* later. Each further unit fills one forward step later, so units 4 to 14
* take a single enable from take itself; from a's fall, unit 4 settled only
* 4 ps before P1 reached it at the fast corner (code_latch_tb). en opens as
* the armed first pass reaches x and stays open as first falls, until done
* clears take. Units 4 to 14 hold shut from P1's arrival at a (exit) while
* take is being cleared.
xen0n    take_set_b take_b now_b open_sel0  vdd vss code_latch_nand3s
xen0p    open_sel0 open_sel0_b          vdd vss code_latch_inv2
xen1n    take_set_b take_b now_b open_sel1  vdd vss code_latch_nand3s
xen1p    open_sel1 open_sel1_b          vdd vss code_latch_inv2
xens0    take exit_b open_sel_b         vdd vss code_latch_nand2
xens     open_sel_b now_b open_sel      vdd vss code_latch_nand2xx
xenep    x first_b take load_now open_en_b  vdd vss code_latch_oai211
xenen    open_en_b open_en              vdd vss code_latch_inv4

* ---------------------------------------------------------------------------
* Register
* ---------------------------------------------------------------------------

* three bits in parallel on unit 0, whose window is the shortest. One bit at
* three times the width holds sel0 more softly against the pulse through
* unit 0's nands, and the carry from (0, 31) to (1, 0) came out 0.9 to 2.9 ps
* short at the slow corner (line bench).
xsel0a   coarse0  open_sel0 open_sel0_b sel0  vdd vss code_bit
xsel0b   coarse0  open_sel0 open_sel0_b sel0  vdd vss code_bit
xsel0c   coarse0  open_sel0 open_sel0_b sel0  vdd vss code_bit
xsel1    coarse1  open_sel1 open_sel1_b sel1  vdd vss code_bit
xsel2    coarse2  open_sel1 open_sel1_b sel2  vdd vss code_bit
xsel3    coarse3  open_sel1 open_sel1_b sel3  vdd vss code_bit
xsel4    coarse4  open_sel  sel4  vdd vss code_latch_bit
xsel5    coarse5  open_sel  sel5  vdd vss code_latch_bit
xsel6    coarse6  open_sel  sel6  vdd vss code_latch_bit
xsel7    coarse7  open_sel  sel7  vdd vss code_latch_bit
xsel8    coarse8  open_sel  sel8  vdd vss code_latch_bit
xsel9    coarse9  open_sel  sel9  vdd vss code_latch_bit
xsel10   coarse10 open_sel  sel10 vdd vss code_latch_bit
xsel11   coarse11 open_sel  sel11 vdd vss code_latch_bit
xsel12   coarse12 open_sel  sel12 vdd vss code_latch_bit
xsel13   coarse13 open_sel  sel13 vdd vss code_latch_bit
xsel14   coarse14 open_sel  sel14 vdd vss code_latch_bit
* coarse[15] is always 0 (the last unit always turns), so sel15 is tied low
XMT15    sel15    vdd       vss   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

xen0     fine0    open_en   open_en_b   en0   vdd vss code_bit
xen1     fine1    open_en   open_en_b   en1   vdd vss code_bit
xen2     fine2    open_en   open_en_b   en2   vdd vss code_bit
xen3     fine3    open_en   open_en_b   en3   vdd vss code_bit
xen4     fine4    open_en   open_en_b   en4   vdd vss code_bit
xen5     fine5    open_en   open_en_b   en5   vdd vss code_bit
xen6     fine6    open_en   open_en_b   en6   vdd vss code_bit
xen7     fine7    open_en   open_en_b   en7   vdd vss code_bit
xen8     fine8    open_en   open_en_b   en8   vdd vss code_bit
xen9     fine9    open_en   open_en_b   en9   vdd vss code_bit
xen10    fine10   open_en   open_en_b   en10  vdd vss code_bit
xen11    fine11   open_en   open_en_b   en11  vdd vss code_bit
xen12    fine12   open_en   open_en_b   en12  vdd vss code_bit
xen13    fine13   open_en   open_en_b   en13  vdd vss code_bit
xen14    fine14   open_en   open_en_b   en14  vdd vss code_bit
xen15    fine15   open_en   open_en_b   en15  vdd vss code_bit

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* enables: unit 0's bits sit beside unit 0, the rest run along the lattice
cw_en0n    open_sel0    vss 2f
cw_en0p    open_sel0_b  vss 2f
cw_en1n    open_sel1    vss 3f
cw_en1p    open_sel1_b  vss 3f
cw_enrn    open_sel     vss 12f
cw_enen    open_en      vss 5f
cw_enep    open_en_b    vss 5f
* stubs of a, x and first to the taps here
cw_a       a            vss 1f
cw_ap      a_p          vss 1f
cw_x       x            vss 1f
cw_first   first        vss 1f
* sel: about 30 um from each bit to its unit
cw_sel0    sel0    vss 3f
cw_sel1    sel1    vss 3f
cw_sel2    sel2    vss 3f
cw_sel3    sel3    vss 3f
cw_sel4    sel4    vss 3f
cw_sel5    sel5    vss 3f
cw_sel6    sel6    vss 3f
cw_sel7    sel7    vss 3f
cw_sel8    sel8    vss 3f
cw_sel9    sel9    vss 3f
cw_sel10   sel10   vss 3f
cw_sel11   sel11   vss 3f
cw_sel12   sel12   vss 3f
cw_sel13   sel13   vss 3f
cw_sel14   sel14   vss 3f
cw_sel15   sel15   vss 3f
* en: about 20 um from each bit to the fine line's slice inputs
cw_en0     en0     vss 2f
cw_en1     en1     vss 2f
cw_en2     en2     vss 2f
cw_en3     en3     vss 2f
cw_en4     en4     vss 2f
cw_en5     en5     vss 2f
cw_en6     en6     vss 2f
cw_en7     en7     vss 2f
cw_en8     en8     vss 2f
cw_en9     en9     vss 2f
cw_en10    en10    vss 2f
cw_en11    en11    vss 2f
cw_en12    en12    vss 2f
cw_en13    en13    vss 2f
cw_en14    en14    vss 2f
cw_en15    en15    vss 2f

.ends code_latch
