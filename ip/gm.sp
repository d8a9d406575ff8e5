* ----------------------------------------------------------------------------
* gm.sp   Gated transconductor for the proportional path
* ----------------------------------------------------------------------------

.subckt gm vdd vss vs vmid early late pulse en loss trim3 trim2 trim1 trim0 vctl

* ----------------------------------------------------------------------------
* Gate logic
* ----------------------------------------------------------------------------

* input inverters
xlin  lossb  loss   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xlip  lossb  loss   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xein  earlyb early  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xeip  earlyb early  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xnin  lateb  late   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xnip  lateb  late   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* three-input nand, on low
xgn1  onb    pulse  g1    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xgn2  g1     en     g2    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xgn3  g2     lossb  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xgp1  onb    pulse  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xgp2  onb    en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xgp3  onb    lossb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* on driver
xonn  on     onb    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xonp  on     onb    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* rbias alone sets the full scale, and each tail takes half of I(rbias). It
* is sized so that the proportional path carries about a fifth of the phase
* error a cycle at the loop's 1.7 MHz. A forced kick at trim 8 into the ctrl
* node is 16.4 fC at tt, 18.5 fC at ss and 15.3 fC at ff, about 16, 13 and
* 20 uA over the pulse.

xrb   vdd    nbias  vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.33
* two units in the diode, one in each tail, 1 um for matching
xbd   nbias  nbias  vss   vss sky130_fd_pr__nfet_01v8 w=6.0 l=1.0 ad=1.740 as=1.740 pd=13.16 ps=13.16 m=2
xta   sa     nbias  vss   vss sky130_fd_pr__nfet_01v8 w=6.0 l=1.0 ad=1.740 as=1.740 pd=13.16 ps=13.16
xtb   sb     nbias  vss   vss sky130_fd_pr__nfet_01v8 w=6.0 l=1.0 ad=1.740 as=1.740 pd=13.16 ps=13.16

* Half a tail bleeds from each diode, so neither mirror turns off when the
* sample sits at a rail. The two bleeds cancel at the output.
xea   da     nbias  vss   vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.0 ad=0.870 as=0.870 pd=6.58 ps=6.58
xeb   db     nbias  vss   vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.0 ad=0.870 as=0.870 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Input pair and degeneration
* ----------------------------------------------------------------------------

* lvt for source headroom at the held common mode near 0.75 V, narrow so the
* sources slew fast
xma   pa     vmid   sa    vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.580 as=0.580 pd=5.16 ps=5.16
xmb   pb     vs     sb    vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.580 as=0.580 pd=5.16 ps=5.16

* Degeneration. xrh alone gives trim 0, and each bit adds a binary-weighted
* conductance. The values allow for about 15 kOhm of pair and switch
* resistance in series, which compresses the top of the range.
xrh   sa     sb     vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.9
xr3   sa     k3     vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.83
xr2   sa     k2     vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.7
xr1   sa     k1     vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.4
xr0   sa     k0     vss sky130_fd_pr__res_xhigh_po w=0.35 l=62.7
* trim switches, under 2 % of their path
xk3   k3     trim3  sb    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.52 ps=3.52
xk2   k2     trim2  sb    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.52 ps=3.52
xk1   k1     trim1  sb    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.52 ps=3.52
xk0   k0     trim0  sb    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.52 ps=3.52

* ----------------------------------------------------------------------------
* Full-scale forcing
* ----------------------------------------------------------------------------
* early opens the B drain, shorts the degeneration and bypasses A, so both
* tails flow from the A diode whatever vs and vmid are. late does the same the
* other way.

* forcing switches, Lmin
xfe   sa     early  sb    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xfl   sa     late   sb    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xye   pa     early  sa    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xyl   pb     late   sb    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xcb   db     earlyb pb    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xca   da     lateb  pa    vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* The mirrors run all the time and only the sources of the two output devices
* are switched. Between pulses each output source is tied to its own gate, so
* the device is off at zero Vgs and its source charge goes back to the diode
* rather than to vctl. Each output is half its diode to shrink the dip that
* the source step couples onto the diode node at every edge.

* source path 2:1, standard Vt so the off output leaks little when hot
xpa   da     da     vdd   vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.870 as=0.870 pd=6.58 ps=6.58 m=2
xpao  vctl   da     ps    vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.870 as=0.870 pd=6.58 ps=6.58

* sink path 1:1 in lvt for headroom, then 2:1
xpb   db     db     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.5 ad=0.870 as=0.870 pd=6.58 ps=6.58
xpbo  nd     db     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.5 ad=0.870 as=0.870 pd=6.58 ps=6.58
xnd   nd     nd     vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xndo  vctl   nd     ns    vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* source switches, a few hundred ohms against the mirror
xswp  ps     onb    vdd   vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xswn  ns     on     vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* source-to-gate ties, minimum
xtp   ps     on     da    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xtn   ns     onb    nd    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00

* estimate: 30 um of route on the output, 10 um elsewhere
cwo   vctl   vss    3f
cwa   da     vss    1f
cwb   db     vss    1f
.ends gm
