* ----------------------------------------------------------------------------
* refbuf.sp   Reference receiver and Schmitt logic clock
* ----------------------------------------------------------------------------

.subckt refbuf vdd vss ref refs refl

* ----------------------------------------------------------------------------
* Sampling receiver, no hysteresis
* ----------------------------------------------------------------------------

* first stage is a copy of the ring tap load, so its trip point is replicated
xrx1n  rx1  ref  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrx1p  rx1  ref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* same as the tap second stage
xrx2n  refs rx1  vss  vss  sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrx2p  refs rx1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: 50 um route to the tap-matched first stage
cref   ref  vss  5f
* estimate: 20 um between the two stages
crx1   rx1  vss  2f

* ----------------------------------------------------------------------------
* Schmitt receiver for refl
* ----------------------------------------------------------------------------

* stacked pull-down and pull-up
xst1n  sn   ref  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xst2n  st   ref  sn   vss  sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xst1p  sp   ref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xst2p  st   ref  sp   vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* feedback pair, about 0.5 V of hysteresis around mid-rail
xstfn  sn   st   vdd  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xstfp  sp   st   vss  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16

* restore polarity, then drive the logic clock
xsbn   sb   st   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=2.16 ps=2.16
xsbp   sb   st   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsdrv  sb   vss  vss  vdd  vdd  refl  sky130_fd_sc_hd__clkbuf_4

.ends refbuf
