* ----------------------------------------------------------------------------
* refloss.sp   Reference-loss detector with set-reset flag
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Delay stage for the reset pulse
* ----------------------------------------------------------------------------

.subckt refloss_stage vdd vss a y
xn   y   a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xp   y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
* gate loads, about 25 fF each way
xcn  vss y   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=1.5  ad=0.580 as=0.580 pd=5.16 ps=5.16
xcp  vdd y   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=1.5  ad=0.580 as=0.580 pd=5.16 ps=5.16
.ends refloss_stage

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

.subckt refloss vdd vss refl clear loss

* ----------------------------------------------------------------------------
* Reset pulse on each refl rising edge
* ----------------------------------------------------------------------------

xi1   r1    refl  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xi1p  r1    refl  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
x2    vdd vss r1 r2 refloss_stage
x3    vdd vss r2 r3 refloss_stage
x4    vdd vss r3 r4 refloss_stage

* reset = refl and not r4, about 0.8 ns wide
xrn1  rst   r1    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrn2  rst   r4    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xrp1  rp    r1    vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=7.16 ps=7.16
xrp2  rst   r4    rp   vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=7.16 ps=7.16

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* The ramp charges through rch from vdd and trips at vdd/2 from an equal
* divider, so the delay is ln(2)*R*C and free of vdd and devices. rch is
* high_po, whose temperature coefficient the simulator applies. It moves by
* about +6 % at 125 C and -3 % at -40 C, where xhigh_po would move by about
* -22 % and +17 % without the simulator showing it.

* about 105 kOhm, centres the delay between 25 and 50 ns over the corners
xrch  vdd   ramp  vss sky130_fd_pr__res_high_po w=0.35 l=104.5
xcr   ramp  vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* discharge, 0.2 ns against the 0.4 pF ramp
xdis  ramp  rst   vss  vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=7.16 ps=7.16

* trip level, 3.2 uA
xrd1  vdd   trip  vss sky130_fd_pr__res_xhigh_po w=0.35 l=38
xrd2  trip  vss   vss sky130_fd_pr__res_xhigh_po w=0.35 l=38

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* bias, about 2 uA
xrb   vdd   nb    vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xbd   nb    nb    vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.580 as=0.580 pd=5.16 ps=5.16
xtl   tail  nb    vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.580 as=0.580 pd=5.16 ps=5.16

* lvt pair for headroom at mid-rail, 0.5 um for offset
xm1   dl    ramp  tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.580 as=0.580 pd=5.16 ps=5.16
xm2   co    trip  tail vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.580 as=0.580 pd=5.16 ps=5.16
* mirror load
xl1   dl    dl    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.290 as=0.290 pd=3.16 ps=3.16
xl2   co    dl    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.290 as=0.290 pd=3.16 ps=3.16

* restore edges
xs1n  setb  co    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xs1p  setb  co    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xs2n  set   setb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xs2p  set   setb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* ----------------------------------------------------------------------------
* Flag latch
* ----------------------------------------------------------------------------
* Cross-coupled nor pair. Only clear resets it, so a returning edge that
* restarts the ramp leaves the flag set.

* loss = nor(clear, lossb)
xq1n  loss  clear vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xq2n  loss  lossb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xq1p  lq    clear vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=7.16 ps=7.16
xq2p  loss  lossb lq   vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.870 as=0.870 pd=7.16 ps=7.16
* lossb = nor(set, loss)
xb1n  lossb set   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xb2n  lossb loss  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xb1p  lb    set   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xb2p  lossb loss  lb   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* estimate: 20 um on the ramp and trip nets
cwr   ramp  vss   2f
cwt   trip  vss   2f
.ends refloss
