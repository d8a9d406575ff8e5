* ----------------------------------------------------------------------------
* sampling_path.sp   Sampler, comparator, window qualifier and matched delay
* ----------------------------------------------------------------------------

.subckt sampling_path vdd vss refs taps clkr1 clkr0 divout mode vmid vs sign early late

* ----------------------------------------------------------------------------
* Matched delay
* ----------------------------------------------------------------------------

* same first stage as the sampled tap path in tapbuf, double width for a small delay spread
xm1n   m1   refs vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm1p   m1   refs vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: 20 um to the replica driver
cm1    m1   vss  2f

* replica of the tap output stage and of its sampler load
xron   rp   m1   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrop   rp   m1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: same 30 um as the taps route
crp    rp   vss  3f
xrswn  rp   vdd  rs   vss  sky130_fd_pr__nfet_01v8_lvt  w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xrswp  rp   vss  rs   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.0 l=0.35 ad=1.74 as=1.74 pd=13.16 ps=13.16
xrcs   rs   vss  sky130_fd_pr__cap_mim_m3_1  w=3.2 l=3.2
* gm input and the vs route to gm
xrgm   vss  rs   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
* estimate: same 60 um as the vs route to gm
crw    rs   vss  6f

* early window edge, D - 100 ps
xwq    vdd vss rp   wq   sampling_path_inv
xwa    vdd vss wq   wa   sampling_path_inv

* sampling clock; the switches open as ckn falls
* wide first stage for a small trip point spread
xsd1n  sd1  rs   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsd1p  sd1  rs   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* weak middle stage, its size centres the static phase error over corners
xsd2n  sd2  sd1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.76 ps=3.76
xsd2p  sd2  sd1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.6 l=0.15 ad=0.75 as=0.75 pd=6.36 ps=6.36
xsd3n  ckn  sd2  vss  vss  sky130_fd_pr__nfet_01v8  w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsd3p  ckn  sd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.0 l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
* estimate: 20 um to the switches
cckn   ckn  vss  2f

* p switches open just after the n switches
xckpn  ckp  ckn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.0 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xckpp  ckp  ckn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
* estimate: 20 um to the p switches
cckp   ckp  vss  2f

* qualifier clock
xckn2  ck   ckn  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xckp2  ck   ckn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* comparator clock, two stages after the switches open
xl1    vdd vss ck   l1  sampling_path_inv

* late window edge, four stages after the qualifier clock, which puts the late
* flip about as far after the sampling instant as the early flip lies before it
* abutted, no route between these two
xwd1n  wd1  l1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xwd1p  wd1  l1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xwd2n  wd2  wd1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xwd2p  wd2  wd1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xwb    vdd vss wd2  wb  sampling_path_inv
xccn   ckc  l1   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xccp   ckc  l1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------

* vmid is sampled by a twin switch so both pedestals cancel
xswsn  taps ckn  vs   vss  sky130_fd_pr__nfet_01v8_lvt  w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswsp  taps ckp  vs   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.0 l=0.35 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswmn  vmr  ckn  vmid vss  sky130_fd_pr__nfet_01v8_lvt  w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswmp  vmr  ckp  vmid vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.0 l=0.35 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcss   vs   vss  sky130_fd_pr__cap_mim_m3_1  w=3.2 l=3.2
xcsm   vmid vss  sky130_fd_pr__cap_mim_m3_1  w=3.2 l=3.2
* gate copies of the clock driver input, so vs, vmid and the replica carry equal load
xdsn   vss  vs   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdsp   vdd  vs   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdmn   vss  vmid vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdmp   vdd  vmid vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* mid-rail reference, about 8 uA
xrm1   vdd  vmr  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=20
xrm2   vmr  vss  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=20
xcmd   vmr  vss  sky130_fd_pr__cap_mim_m3_1  w=14 l=14

* ----------------------------------------------------------------------------
* Comparator and sign latch
* ----------------------------------------------------------------------------

* input pair, low Vt for the held common mode, sized for 3 sigma offset near 25 mV
xctl   ct   ckc  vss  vss  sky130_fd_pr__nfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xci1   c1   vs   ct   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.0 l=0.2  ad=1.16 as=1.16 pd=9.16 ps=9.16
xci2   c2   vmid ct   vss  sky130_fd_pr__nfet_01v8_lvt  w=4.0 l=0.2  ad=1.16 as=1.16 pd=9.16 ps=9.16
* regenerative pair
xcn1   on   op   c1   vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcn2   op   on   c2   vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcp1   on   op   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcp2   op   on   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* reset
xcr1   on   ckc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xcr2   op   ckc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xcr3   c1   ckc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xcr4   c2   ckc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16

* on falls when vs > vmid
xsr1   vdd vss on  signb sign  sampling_path_nand
xsr2   vdd vss op  sign  signb sampling_path_nand

* ----------------------------------------------------------------------------
* Window flops, mode retime and window mux
* ----------------------------------------------------------------------------

xrfn   vdd vss refs   refsn  sampling_path_inv
xfm    vdd vss mode   refsn  moder  sampling_path_flop
xmdn   vdd vss moder  modern sampling_path_inv

* entry mask, maskn low for one reference cycle after moder falls
* The divider's first edge comes about 40 ns after its restart, so the first
* sample in sampling mode would find A0 and B0 low and read early. The mask
* holds them at the retime flops' inputs, which keeps gates out of the paths
* to the qualifier, and it ends on refs falling, after the logic has taken
* early and late.
* load: one flop clock on refsn (3.5 um of gate), one flop input on moder
xfd    vdd vss moder  refsn  moderd sampling_path_flop
xmkn   vdd vss moderd modern maskn  sampling_path_nand
* estimate: 20 um to the two window gates
cmaskn maskn vss 2f

xdvn   vdd vss divout  divoutn sampling_path_inv
xdva   vdd vss divoutn maskn   diva    sampling_path_nand
xfa    vdd vss diva    clkr0   a0      sampling_path_flop
xamn   vdd vss a0      maskn   a0n     sampling_path_nand
xam    vdd vss a0n     a0m     sampling_path_inv
xfb    vdd vss a0m     clkr1   b0      sampling_path_flop

* sub-sampling reads inside here and is qualified on taps below
xmxa   vdd vss moder modern a0 vdd wina sampling_path_mux
xmxb   vdd vss moder modern b0 vss winb sampling_path_mux

* ----------------------------------------------------------------------------
* Qualifier flops
* ----------------------------------------------------------------------------

* sampling mode
xqa    vdd vss wina ck qa  sampling_path_flop
xqb    vdd vss winb ck qb  sampling_path_flop

* sub-sampling, taps through a small pick-off at the early and late window
* edges
* At balance taps crosses only about 20 ps before ckn, and wa rises two
* stages after rp, about 80 ps before ckn. The pick-off delays the early
* flop's input, which puts its flip about 140 ps before the sampling instant
* at tt.
xtp1n  tpn  taps vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xtp1p  tpn  taps vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xtp2   vdd vss tpn  tpd  sampling_path_inv
xqe    vdd vss tpd  wa te  sampling_path_flop
* the late flop reads taps two stages further on, on an edge that it alone
* loads
xtp3   vdd vss tpd  tpen sampling_path_inv
xtp4   vdd vss tpen tpe  sampling_path_inv
xql    vdd vss tpe  wb tl  sampling_path_flop

* copy of the pick-off and its load on the replica node, so rp and taps
* carry the same gates and the sampling instant does not move
xrp1n  rpn  rp   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84
xrp1p  rpn  rp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52
xrp2   vdd vss rpn  rpd  sampling_path_inv
xrp3   vdd vss rpd  rpen sampling_path_inv
xrp4   vdd vss rpen rpe  sampling_path_inv
* input of xqe
xrdn   vss  rpd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xrdp   vdd  rpd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* input of xql
xren   vss  rpe  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xrep   vdd  rpe  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* mode at the comparator clock, so the select moves after the logic has
* taken early and late on refs falling, and with the sub-sampling reading
xfq    vdd vss moder ckc modeq sampling_path_flop

* ----------------------------------------------------------------------------
* Qualifier outputs
* ----------------------------------------------------------------------------

xmqn   vdd vss modeq modeqn sampling_path_inv

* early: A low at ck, or in sub-sampling taps still low at wb
xeo    vdd vss qa modeqn tl early sampling_path_oai21

* late: B high at ck, or in sub-sampling taps high at wa and at wb
* A falling taps edge inside the window (taps high at wa, low at wb) reads
* early only, so early and late are never high together.
xlo    vdd vss qb modeq te tl laten sampling_path_aoi31
xlon   vdd vss laten late sampling_path_inv

.ends sampling_path

* ----------------------------------------------------------------------------
* Chain inverter, same cell as tapbuf_inv
* ----------------------------------------------------------------------------

.subckt sampling_path_inv vdd vss in out
xn     out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp     out  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* estimate: 20 um between chain stages
cw     out  vss  2f
.ends sampling_path_inv

* ----------------------------------------------------------------------------
* Two-input NAND for the sign latch
* ----------------------------------------------------------------------------

.subckt sampling_path_nand vdd vss a b y
xna    y    a    nm   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnb    nm   b    vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpa    y    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpb    y    b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends sampling_path_nand

* ----------------------------------------------------------------------------
* Qualifier output gates, y = !(a & (b | c)) and y = !(a | b & c & d)
* ----------------------------------------------------------------------------

.subckt sampling_path_oai21 vdd vss a b c y
xna    y    a    nm   vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnb    nm   b    vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnc    nm   c    vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpa    y    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpb    y    b    pm   vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpc    pm   c    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends sampling_path_oai21

.subckt sampling_path_aoi31 vdd vss a b c d y
xna    y    a    vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnb    y    b    n1   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnc    n1   c    n2   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnd    n2   d    vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpa    y    a    pm   vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpb    pm   b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpc    pm   c    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpd    pm   d    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends sampling_path_aoi31

* ----------------------------------------------------------------------------
* TSPC flop, rising edge
* ----------------------------------------------------------------------------

.subckt sampling_path_flop vdd vss d clk q
* input latch, transparent while clk is low
xi1    i1   d    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xi2    x    clk  i1   vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xi3    x    d    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
* precharged stage
xp1    y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp2    y    x    p2   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp3    p2   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* output stage kept slower than the precharged stage to avoid a glitch on qn
xo1    qn   y    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xo2    qn   clk  o2   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xo3    o2   y    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xqn    q    qn   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xqp    q    qn   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends sampling_path_flop

* ----------------------------------------------------------------------------
* Transmission-gate mux, sel high picks in1
* ----------------------------------------------------------------------------

.subckt sampling_path_mux vdd vss sel seln in0 in1 out
xn0    in0  seln out  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xp0    in0  sel  out  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xn1    in1  sel  out  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xp1    in1  seln out  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends sampling_path_mux
