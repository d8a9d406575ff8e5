* ----------------------------------------------------------------------------
* divider.sp   Programmable divider 12 to 20 and gated cycle count
* ----------------------------------------------------------------------------

.subckt divider vdd vss clkd refs en restart ratio4 ratio3 ratio2 ratio1 ratio0
+ gate divout count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0

* ----------------------------------------------------------------------------
* Input clock gate
* ----------------------------------------------------------------------------

* Every flop below runs on gck, so en = 0 freezes the whole block. gckb
* is taken from gck so that it falls after gck rises. Taken from the NAND
* it would lead gck by about 150 ps at ss and close the masters of the
* rising-edge flops early on the half-cycle paths.
xgckn  clkd en   gckn vdd vss  divider_nand2 wn=1.0 wp=1.0
xgcki  gckn gck  vdd  vss      divider_inv   wn=1.5 wp=3.0
xgckb  gck  gckb vdd  vss      divider_inv   wn=1.5 wp=3.0
xeni   en   enb  vdd  vss      divider_inv
* estimate: gck and gckb run about 60 um across the block
cgck   gck  vss  6f
cgckb  gckb vss  6f

* ----------------------------------------------------------------------------
* Program counter, ripple down count reloaded with ratio
* ----------------------------------------------------------------------------

* stage k is clocked by bit k-1 rising, the borrow of a down count
xp0    gck  gckb s0   sb0  m0   vdd vss  divider_tff
xp1    s0   sb0  s1   sb1  m1   vdd vss  divider_tff
xp2    s1   sb1  s2   sb2  m2   vdd vss  divider_tff
xp3    s2   sb2  s3   sb3  m3   vdd vss  divider_tff
xp4    s3   sb3  s4   sb4  m4   vdd vss  divider_tff

* Load writes ratio into both latches of every stage. A transparent
* master fights the write for the length of ld only, and then rebuilds
* the next state from the held slave, so no stage needs a set or reset.
xlm0   ratio0 m0  ld ldb vdd vss  divider_tg
xls0   ratio0 s0  ld ldb vdd vss  divider_tg
xlm1   ratio1 m1  ld ldb vdd vss  divider_tg
xls1   ratio1 s1  ld ldb vdd vss  divider_tg
xlm2   ratio2 m2  ld ldb vdd vss  divider_tg
xls2   ratio2 s2  ld ldb vdd vss  divider_tg
xlm3   ratio3 m3  ld ldb vdd vss  divider_tg
xls3   ratio3 s3  ld ldb vdd vss  divider_tg
xlm4   ratio4 m4  ld ldb vdd vss  divider_tg
xls4   ratio4 s4  ld ldb vdd vss  divider_tg

* state 2 or 3
xdec   sb4 sb3 sb2 s1 db  vdd vss  divider_nand4

* ----------------------------------------------------------------------------
* Output and reload flops on gck rising
* ----------------------------------------------------------------------------

* A restart can write the counter just after the old count reached 2 or
* 3, too late for the decode to clear before the next rising edge at ff and
* 1.3 GHz. Both flops are therefore blocked by the restart pulse rf at that
* edge, and the first decode they use is the written one.

* divout: high for states 3 and 2, so it rises one edge ahead of the reload
xdm    db   rf   dm   gckb gck  vdd vss  divider_cnor2
xds    dm   dq   gck  gckb vdd vss  divider_cinv
xdo    dq   enb  divout    vdd vss  divider_nor2 wn=0.84 wp=1.68

* reload request at state 2
xfm    db   s0   rf   fm   gckb gck  vdd vss  divider_cnor3
xfs    fm   fb   gck  gckb vdd vss  divider_cinv

* ----------------------------------------------------------------------------
* Synchronous restart
* ----------------------------------------------------------------------------

* armed on refs falling, clear of the logic's output delay
xrsi   refs refsb vdd vss  divider_inv
xam    restart am  refs refsb vdd vss  divider_cinv
xas    am   arm  refsb refs vdd vss  divider_cinv

* first gck falling edge after refs rises
xpm    arm  refs pm   gck  gckb vdd vss  divider_cnand2
xps    pm   p1   gckb gck  vdd vss  divider_cinv
xp1i   p1   p1b  vdd  vss  divider_inv

* The restart load ends on the next rising edge, so ld is gone a whole
* cycle before the first counted edge. Ended on the next falling edge it
* would still be high at that edge at ss and 1.1 GHz.
xqm    p1   qm   gckb gck  vdd vss  divider_cinv
xqs    qm   p2   gck  gckb vdd vss  divider_cinv

* restart pulse, and ld = reload or restart
xrf    p1b  p2   rf   vdd  vss  divider_nor2
xld    fb   p1b  p2   ldr  vdd vss  divider_oai21
xldi   ldr  ldb  vdd  vss  divider_inv   wn=0.84 wp=1.68
xldb   ldb  ld   vdd  vss  divider_inv   wn=0.84 wp=1.68

* ----------------------------------------------------------------------------
* Gated ring-cycle count
* ----------------------------------------------------------------------------

* gate retimed on gck falling, then rising, then falling again
xg1m   gate g1m  gck  gckb vdd vss  divider_cinv
xg1s   g1m  g1   gckb gck  vdd vss  divider_cinv
xg1i   g1   g1b  vdd  vss  divider_inv
xgrm   g1   grm  gckb gck  vdd vss  divider_cinv
xgrs   grm  g1r  gck  gckb vdd vss  divider_cinv
xg2m   g1r  g2m  gck  gckb vdd vss  divider_cinv
xg2s   g2m  g2   gckb gck  vdd vss  divider_cinv

* Clear runs from g1 rising to g1r rising, half a cycle, and ends a whole
* cycle before g2 lets the first edge through to the count.
xclr   g1b  g1r  enb  clr  vdd vss  divider_nor3
xclri  clr  clrb vdd  vss  divider_inv
xccn   gck  g2   ccb  vdd  vss  divider_nand2 wn=0.84 wp=0.84
xcci   ccb  cc   vdd  vss  divider_inv

* up count, each stage clocked by bit k-1 falling
xn0    cc   ccb    count0  cb0  n0   vdd vss  divider_stff
xn1    cb0  count0 count1  cb1  n1   vdd vss  divider_stff
xn2    cb1  count1 count2  cb2  n2   vdd vss  divider_stff
xn3    cb2  count2 count3  cb3  n3   vdd vss  divider_stff
xn4    cb3  count3 count4  cb4  n4   vdd vss  divider_stff
xn5    cb4  count4 count5  cb5  n5   vdd vss  divider_stff
xn6    cb5  count5 count6  cb6  n6   vdd vss  divider_stff
xn7    cb6  count6 count7  cb7  n7   vdd vss  divider_stff
xn8    cb7  count7 count8  cb8  n8   vdd vss  divider_stff
xn9    cb8  count8 count9  cb9  n9   vdd vss  divider_stff
xn10   cb9  count9 count10 cb10 n10  vdd vss  divider_stff

* Clear pulls every slave low. Stage 0 has its clock low, so its master
* follows. The others have their clocks high once bit k-1 is low, so
* their masters are pulled high, which is the cleared state of this cell.
xr0    count0  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr1n   count1  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr2n   count2  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr3n   count3  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr4n   count4  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr5n   count5  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr6n   count6  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr7n   count7  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr8n   count8  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr9n   count9  clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr10n  count10 clr  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr1p   n1   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr2p   n2   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr3p   n3   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr4p   n4   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr5p   n5   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr6p   n6   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr7p   n7   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr8p   n8   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr9p   n9   clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xr10p  n10  clrb vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0

* estimate: about 40 um of route on each count bit to the logic
cq0    count0  vss 4f
cq1    count1  vss 4f
cq2    count2  vss 4f
cq3    count3  vss 4f
cq4    count4  vss 4f
cq5    count5  vss 4f
cq6    count6  vss 4f
cq7    count7  vss 4f
cq8    count8  vss 4f
cq9    count9  vss 4f
cq10   count10 vss 4f

.ends divider

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
xn  y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends divider_inv

* Weak keeper. The nfet is twice as long as the pfet because at ff and
* -40 C a 1 um nfet can hold a node against a clocked pfet stack.
.subckt divider_keep a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=2.0 ps=2.0
.ends divider_keep

* clocked inverter, drives y = !a while ck = 1
.subckt divider_cinv a y ck ckb vdd vss
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn2 n1 a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp2 p1 a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends divider_cinv

* clocked NAND2, drives y = !(a & b) while ck = 1
.subckt divider_cnand2 a b y ck ckb vdd vss
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn2 n1 a   n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn3 n2 b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp2 p1 a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp3 p1 b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends divider_cnand2

* clocked NOR3, drives y = !(a | b | c) while ck = 1
.subckt divider_cnor3 a b c y ck ckb vdd vss
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn2 n1 a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn3 n1 b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn4 n1 c   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xp2 p1 a   p2  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xp3 p2 b   p3  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xp4 p3 c   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
.ends divider_cnor3

* clocked NOR2, drives y = !(a | b) while ck = 1
.subckt divider_cnor2 a b y ck ckb vdd vss
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn2 n1 a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn3 n1 b   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.68 ps=3.68
xp2 p1 a   p2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.68 ps=3.68
xp3 p2 b   vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.68 ps=3.68
.ends divider_cnor2

.subckt divider_tg a b ck ckb vdd vss
xn  a ck  b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp  a ckb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends divider_tg

.subckt divider_nand2 a b y vdd vss wn=0.42 wp=0.42
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends divider_nand2

.subckt divider_nor2 a b y vdd vss wn=0.42 wp=0.84
xn1 y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xn2 y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp1 y  a p1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
xp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends divider_nor2

* slow path, settles within a ring cycle
.subckt divider_nor3 a b c y vdd vss
xn1 y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn2 y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xn3 y  c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp1 y  a p1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp2 p1 b p2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp3 p2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends divider_nor3

* on the reload path, so the stack is widened
.subckt divider_nand4 a b c d y vdd vss
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn2 n1 b n2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn3 n2 c n3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp3 y  c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp4 y  d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
.ends divider_nand4

* y = !(a & (b | c))
.subckt divider_oai21 a b c y vdd vss
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn3 n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp2 y  b p1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xp3 p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
.ends divider_oai21

* Dynamic toggle flop for the program counter, which is reloaded every
* division period. Master m = !s while ck is low, slave s = m while ck
* is high, so the new state sits in the slave. The slave and its output
* inverter have lvt nfets and wide pfets because the borrow ripples through
* them from 4 to 3, and the decode must settle within one ring cycle at ss
* and 1.1 GHz.
.subckt divider_tff ck ckb s sb m vdd vss
xmc  s  m  ckb ck  vdd vss  divider_cinv
xmi  m  mb vdd vss          divider_inv
xsc  mb s  ck  ckb vdd vss  divider_cinvf
xsi  s  sb vdd vss          divider_invf
.ends divider_tff

* fast clocked inverter
.subckt divider_cinvf a y ck ckb vdd vss
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xn2 n1 a   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xp2 p1 a   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
.ends divider_cinvf

.subckt divider_invf a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
.ends divider_invf

* Static toggle flop for the count, which must hold after the gate
* closes. Master m = s while ck is low, slave s = !m while ck is high.
.subckt divider_stff ck ckb s sb m vdd vss
xmc  sb m  ckb ck  vdd vss  divider_cinv
xmi  m  mb vdd vss          divider_inv
xmk  mb m  vdd vss          divider_keep
xst  mb s  ck  ckb vdd vss  divider_tg
xsi  s  sb vdd vss          divider_inv
xsk  sb s  vdd vss          divider_keep
.ends divider_stff
