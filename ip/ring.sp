* ----------------------------------------------------------------------------
* ring.sp   Current-starved three-stage ring with band bank
* ----------------------------------------------------------------------------

.subckt ring vdd vss vctl band2 band1 band0 tap2 tap1 tap0

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

xstage0  vdd vss vctl vpb  tap2 tap0  band2 band1 band0  ring_stage
xstage1  vdd vss vctl vpb  tap0 tap1  band2 band1 band0  ring_stage
xstage2  vdd vss vctl vpb  tap1 tap2  band2 band1 band0  ring_stage

* estimate: each tap runs about 40 um to the next stage and the tap buffer
ctap0    tap0  vss  4f
ctap1    tap1  vss  4f
ctap2    tap2  vss  4f

* ----------------------------------------------------------------------------
* PMOS starving bias
* ----------------------------------------------------------------------------

* same current density as the starving pair, 1/17.7 of one stage
xnbias   vpb vctl vss vss  sky130_fd_pr__nfet_01v8_lvt  w=2.6  l=0.3   ad=0.754 as=0.754 pd=6.36   ps=6.36
xpbias   vpb vpb  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.45 l=0.35  ad=1.871 as=1.871 pd=14.06  ps=14.06

* estimate: vpb and vctl each run about 100 um along the three stages
cvpb     vpb   vss  10f
cvctl    vctl  vss  10f

.ends ring

* ----------------------------------------------------------------------------
* One starved inverter with its three-bit bank
* ----------------------------------------------------------------------------

.subckt ring_stage vdd vss vctl vpb in out band2 band1 band0

* starving pair, light starving so the band bank sets the range
xpstarve top  vpb  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=114  l=0.35  ad=33.06 as=33.06 pd=229.16 ps=229.16
xnstarve bot  vctl vss vss  sky130_fd_pr__nfet_01v8_lvt  w=46   l=0.3   ad=13.34 as=13.34 pd=93.16  ps=93.16

* inverter, 2*Lmin nfet for flicker, pfet_01v8_lvt is already at its Lmin
xpinv    out  in   top vdd  sky130_fd_pr__pfet_01v8_lvt  w=57   l=0.35  ad=16.53 as=16.53 pd=115.16 ps=115.16
xninv    out  in   bot vss  sky130_fd_pr__nfet_01v8_lvt  w=23   l=0.3   ad=6.67  as=6.67  pd=47.16  ps=47.16

* fixed load, sets the top of band 0
xcfix    out  vss  sky130_fd_pr__cap_mim_m3_1  w=5.18 l=5.18

* Band bank, 86 fF unit. Band 7 at ff must reach 600 MHz at code 8 or
* below with margin, which an 81 fF unit missed by 3 MHz.
xcap0    out  sw0  sky130_fd_pr__cap_mim_m3_1  w=6.57 l=6.57
xcap1    out  sw1  sky130_fd_pr__cap_mim_m3_1  w=6.57 l=13.14
xcap2    out  sw2  sky130_fd_pr__cap_mim_m3_1  w=13.14 l=13.14

* Switches, 22 ohm per 345 fF at ss (8 ps). Standard Vt, because an lvt
* switch leaks 85 nA at ff_hot and would hold its plate 5 mV off the mean.
xsw0     sw0  band0 vss vss sky130_fd_pr__nfet_01v8      w=12.5 l=0.15  ad=3.625 as=3.625 pd=26.16  ps=26.16
xsw1     sw1  band1 vss vss sky130_fd_pr__nfet_01v8      w=25   l=0.15  ad=7.25  as=7.25  pd=51.16  ps=51.16
xsw2     sw2  band2 vss vss sky130_fd_pr__nfet_01v8      w=50   l=0.15  ad=14.5  as=14.5  pd=101.16 ps=101.16

* Plate hold, so that an off plate sits at the stage output's mean instead
* of floating on the switch's leakage. 250, 125 and 62.5 kohm give about
* 23 ns with each capacitor, and 62.5 kohm is still 100 times the largest
* one's reactance at 0.8 GHz. xhigh_po keeps the body near 1 fF, but
* ngspice drops its temperature coefficient, so the true time constant
* spans about 13 to 35 ns.
xhold0   sw0  out  vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=34
xhold1   sw1  out  vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=17
xhold2   sw2  out  vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=8.5

.ends ring_stage
