* ----------------------------------------------------------------------------
* ctrl.sp   Control-node master diode and integral low-pass mirror
* ----------------------------------------------------------------------------

.subckt ctrl vdd vss iint acq vctl

* ----------------------------------------------------------------------------
* Integral mirror
* ----------------------------------------------------------------------------

* input diode, takes the dac current
xpin     iint  iint vdd vdd   sky130_fd_pr__pfet_01v8_lvt  w=40   l=1     ad=11.6  as=11.6  pd=81.16  ps=81.16

* low-pass, pole near 1 MHz with the output gate
xrlp     iint  lpg  vss       sky130_fd_pr__res_xhigh_po   w=0.35 l=8.4
xclp     lpg   vdd            sky130_fd_pr__cap_mim_m3_1   w=31.6 l=31.6

* Acquisition bypass across the resistor. Its source sits near 1 V, so the
* gate has only about 0.7 V of drive, and the device is made wide to settle
* the filter capacitor within a few ns.
xbypass  iint  acq  lpg  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.15  ad=3.48  as=3.48  pd=25.16  ps=25.16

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

.ends ctrl
