* ----------------------------------------------------------------------------
* clockgate.sp   Glitch-free output clock gate and core-clock driver
* ----------------------------------------------------------------------------

.subckt clockgate vdd vss clko en clk_out ack bias_en

* ----------------------------------------------------------------------------
* Clock phase
* ----------------------------------------------------------------------------

* drives the five clocked stages
xcki   clko  clkob vdd vss  clockgate_inv wn=1.0 wp=2.0
* estimate: clkob runs about 30 um to the five clocked stages
cckb   clkob vss   3f

* ----------------------------------------------------------------------------
* Request retimed on clko falling
* ----------------------------------------------------------------------------

* Every storage node has a keeper. A stopped ring would otherwise let a
* floating request drift up and pass a pulse of any width.
* masters have half a period, slaves are sized to settle the request
* at least 150 ps before clko rises at ss
xf1m   en    m1    clko  clkob vdd vss  clockgate_cinv wn=0.64 wp=1.68
xf1mi  m1    m1b   vdd   vss            clockgate_inv
xf1mk  m1b   m1    vdd   vss            clockgate_keep
xf1s   m1    q1    clkob clko  vdd vss  clockgate_cinv wn=1.0 wp=2.0
xf1si  q1    q1b   vdd   vss            clockgate_inv
xf1sk  q1b   q1    vdd   vss            clockgate_keep

xf2m   q1    m2    clko  clkob vdd vss  clockgate_cinv wn=0.64 wp=1.68
xf2mi  m2    m2b   vdd   vss            clockgate_inv
xf2mk  m2b   m2    vdd   vss            clockgate_keep
xf2s   m2    q2    clkob clko  vdd vss  clockgate_cinv wn=1.5 wp=3.0
xf2si  q2    q2b   vdd   vss            clockgate_inv
xf2sk  q2b   q2    vdd   vss            clockgate_keep

* ----------------------------------------------------------------------------
* Gate latch, transparent while clko is low
* ----------------------------------------------------------------------------

* fanout about three at each stage up to the NAND
xlc    q2    lb    clkob clko  vdd vss  clockgate_cinv wn=1.5 wp=3.0
xli    lb    g     vdd   vss            clockgate_inv wn=1.0 wp=2.0
xlk    g     lb    vdd   vss            clockgate_keep
* own inverter for ack, so the logic's load stays off the gate path
xai    lb    ack   vdd   vss            clockgate_inv

* ----------------------------------------------------------------------------
* Reset while the ring's bias is off
* ----------------------------------------------------------------------------
* No clko edge comes while the ring is stopped, so each storage node is
* forced to the closed state and the gate is closed at power-up. Every force
* agrees with what en low gives a running gate, so it only overcomes the
* keepers, and minimum devices do.
xrsi   bias_en rst   vdd   vss            clockgate_inv
xrm1   m1    bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xrq1   q1    rst   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xrm2   m2    bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xrq2   q2    rst   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xrl    lb    bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

* ----------------------------------------------------------------------------
* Gate and core-clock driver
* ----------------------------------------------------------------------------

* sized for one clkbuf_16 input and 50 fF of wire, about 60 fF
xgn    clko  g     gb    vdd vss        clockgate_nand2 wn=1.0 wp=1.0
xdrv   gb    clk_out vdd vss            clockgate_inv wn=3.0 wp=6.0
* estimate: 20 um from the gate to the driver
cgb    gb    vss   2f

.ends clockgate

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

.subckt clockgate_inv a y vdd vss wn=0.42 wp=0.84
xn  y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends clockgate_inv

* Weak keeper. The nfet is twice as long as the pfet because at ff and
* -40 C a 1 um nfet held a node against the clocked pfet stack.
.subckt clockgate_keep a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=2.0 ps=2.0
xp  y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=2.0 ps=2.0
.ends clockgate_keep

* clocked inverter, drives y = !a while ck = 1
.subckt clockgate_cinv a y ck ckb vdd vss wn=0.42 wp=0.84
xn1 y  ck  n1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xn2 n1 a   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp1 y  ckb p1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
xp2 p1 a   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends clockgate_cinv

.subckt clockgate_nand2 a b y vdd vss wn=0.42 wp=0.42
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)}
xp1 y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
xp2 y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.58)} ps={2*(wp+0.58)}
.ends clockgate_nand2
