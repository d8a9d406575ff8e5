* ----------------------------------------------------------------------------
* ctrl.sp   Control-node master diode and integral low-pass mirror
* ----------------------------------------------------------------------------

.subckt ctrl vdd vss iint acq vctl

* ----------------------------------------------------------------------------
* Integral mirror
* ----------------------------------------------------------------------------

* input diode, takes the dac current
xpin     iint  iint vdd vdd   sky130_fd_pr__pfet_01v8_lvt  w=40   l=1     ad=11.6  as=11.6  pd=81.16  ps=81.16

* Low-pass, pole near 1 MHz with the output gate. It tracks the diode in
* every state, so that when acquisition ends the output gate moves onto a
* node already at the modulator's mean rather than at its last code.
* high_po, whose temperature coefficient the simulator applies
xrlp     iint  filt vss       sky130_fd_pr__res_high_po    w=0.35 l=31
* 4.5 pF, about six times the output gate, which shares its charge at release
xclp     filt  vdd            sky130_fd_pr__cap_mim_m3_1   w=47.4 l=47.4

* ----------------------------------------------------------------------------
* Output gate select
* ----------------------------------------------------------------------------

* acq inverter
xian     acqb  acq  vss vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=2.00   ps=2.00
xiap     acqb  acq  vdd vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.84   ps=2.84

* Acquisition: the output gate on the diode, so the dac steps reach V_ctl
* within a few ns. The pfet carries the on-resistance at a 1 V source, and
* the nfet of equal area takes back most of its channel charge at release.
xsan     iint  acq  lpg vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58   ps=3.58
xsap     iint  acqb lpg vdd   sky130_fd_pr__pfet_01v8      w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* lock: the output gate on the filter
xsln     filt  acqb lpg vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58   ps=3.58
xslp     filt  acq  lpg vdd   sky130_fd_pr__pfet_01v8      w=3    l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* output, 2.6 times the dac current
xpout    vctl  lpg  vdd vdd   sky130_fd_pr__pfet_01v8_lvt  w=104  l=1     ad=30.16 as=30.16 pd=209.16 ps=209.16

* ----------------------------------------------------------------------------
* Control node
* ----------------------------------------------------------------------------

* master of the ring's starving nfets, same length and current density,
* 1/17.7 of one stage
xndiode  vctl  vctl vss vss   sky130_fd_pr__nfet_01v8_lvt  w=2.6  l=0.3   ad=0.754 as=0.754 pd=6.36   ps=6.36

* C_ctl, about 3 ns with the diode
xcctl    vctl  vss            sky130_fd_pr__cap_mim_m3_1   w=26.6 l=26.6

* estimate: 40 um of route on the filter and gate nodes
cwf      filt  vss  4f
cwg      lpg   vss  4f
.ends ctrl
