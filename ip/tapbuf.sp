* ----------------------------------------------------------------------------
* tapbuf.sp   Fixed-load ring tap buffers and clock taps
* ----------------------------------------------------------------------------

.subckt tapbuf vdd vss tap2 tap1 tap0 taps clkr1 clkr0 clkd clko

* ----------------------------------------------------------------------------
* Tap loads, identical on all three taps
* ----------------------------------------------------------------------------

* receiver replica head: exactly the contract tap load
xh0n   a0   tap0 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xh0p   a0   tap0 vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xh1n   a1   tap1 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xh1p   a1   tap1 vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xh2n   a2   tap2 vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xh2p   a2   tap2 vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* estimate: 50 um from each ring tap
ctap0  tap0 vss  5f
ctap1  tap1 vss  5f
ctap2  tap2 vss  5f
* estimate: 20 um head to second stage
ca0    a0   vss  2f
ca1    a1   vss  2f
ca2    a2   vss  2f

* second stage, same as the refs driver in refbuf
xs0n   b0   a0   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs0p   b0   a0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs1n   b1   a1   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs1p   b1   a1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xs2n   b2   a2   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs2p   b2   a2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ----------------------------------------------------------------------------
* Sampled tap, mirrors the matched delay
* ----------------------------------------------------------------------------

* copy of the mode retime inverter on refs
xrln   rl   b0   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrlp   rl   b0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* copy of the refs route (15 fF) and the divider refs input (6 fF), on all three
cb0    b0   vss  21f
cb1    b1   vss  21f
cb2    b2   vss  21f

xt1    vdd vss b0 t1 tapbuf_inv2
* stands for the sampling clock driver in the matched delay
xt2    vdd vss t1 t2 tapbuf_inv2
xt3    vdd vss t2 t3 tapbuf_inv2
xt4    vdd vss t3 t4 tapbuf_inv2
xt5    vdd vss t4 t5 tapbuf_inv2

* output stage, copied in the sampling path as the sampling clock replica
xton   taps t5   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtop   taps t5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: 30 um to the sampler
ctaps  taps vss  3f
* copy of the window pick-off on the sampling clock replica
xtqn   tq   taps vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtqp   tq   taps vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xtqn2  vss  tq   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtqp2  vdd  tq   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* estimate: same 20 um as the window pick-off
ctq    tq   vss  2f

* ----------------------------------------------------------------------------
* Divider clock
* ----------------------------------------------------------------------------

* small pick-off, then the divider clock driver
xkn    k5   t5   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xkp    k5   t5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xkd1   vdd vss k5 k6 tapbuf_inv
xkd2n  clkd k6   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xkd2p  clkd k6   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ----------------------------------------------------------------------------
* Window clocks, one ring stage either side of the sampled tap
* ----------------------------------------------------------------------------

xr01   vdd vss b1 r01 tapbuf_inv
xr02   vdd vss r01 r02 tapbuf_inv
xr03   vdd vss r02 r03 tapbuf_inv
xr04   vdd vss r03 r04 tapbuf_inv
xr05   vdd vss r04 r05 tapbuf_inv
xr06   vdd vss r05 clkr0 tapbuf_inv

xr11   vdd vss b2 r11 tapbuf_inv
xr12   vdd vss r11 r12 tapbuf_inv
xr13   vdd vss r12 r13 tapbuf_inv
xr14   vdd vss r13 r14 tapbuf_inv
xr15   vdd vss r14 r15 tapbuf_inv
xr16   vdd vss r15 clkr1 tapbuf_inv

* estimate: 40 um to the window flops
cclkr0 clkr0 vss 4f
cclkr1 clkr1 vss 4f

* ----------------------------------------------------------------------------
* Clock gate tap
* ----------------------------------------------------------------------------

* buffer into the clock gate input
xo1    vdd vss b2 o1 tapbuf_inv
xo2n   clko o1   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xo2p   clko o1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16

.ends tapbuf

* ----------------------------------------------------------------------------
* Chain inverter, same cell as the matched delay
* ----------------------------------------------------------------------------

.subckt tapbuf_inv vdd vss in out
xn     out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp     out  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* estimate: 20 um between chain stages
cw     out  vss  2f
.ends tapbuf_inv

* ----------------------------------------------------------------------------
* Double-width chain inverter for a small delay spread
* ----------------------------------------------------------------------------

.subckt tapbuf_inv2 vdd vss in out
xn     out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xp     out  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: 20 um between chain stages
cw     out  vss  2f
.ends tapbuf_inv2
