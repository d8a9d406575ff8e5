* ----------------------------------------------------------------------------
* bias.sp   Vgs-over-R reference current with start-up
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ibias

* ----------------------------------------------------------------------------
* Core, I = Vgs(xnref) / R
* ----------------------------------------------------------------------------

xnref    ndrain ngate  vss    vss  sky130_fd_pr__nfet_01v8      w=10   l=2     ad=2.9   as=2.9   pd=21.16 ps=21.16
xnfollow pmid   ndrain ngate  vss  sky130_fd_pr__nfet_01v8_lvt  w=20   l=1     ad=5.8   as=5.8   pd=41.16 ps=41.16
* about 36 k at 2 kohm/sq, 20 uA at typical
xrref    ngate  vss    vss         sky130_fd_pr__res_xhigh_po   w=0.35 l=5

* pfet mirror, lvt for headroom at 1.71 V
xpdiode  pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=1     ad=4.64  as=4.64  pd=33.16 ps=33.16
xpref    ndrain pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=1     ad=4.64  as=4.64  pd=33.16 ps=33.16
xpout    ibias  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=1     ad=4.64  as=4.64  pd=33.16 ps=33.16

* loop compensation
xccomp   ndrain vss                sky130_fd_pr__cap_mim_m3_1   w=8    l=8

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

xnen     pgate  en     pmid   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16
xpoff    pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The sense node is pulled low by a weak nfet until the mirror runs. Keep
* that nfet at l = 4 or less, because at l = 20 the slow hot model gave a
* false operating point and a failed transient.
xpsense  sense  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=1     ad=4.64  as=4.64  pd=33.16 ps=33.16
xnsense  sense  en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4     ad=0.122 as=0.122 pd=2     ps=2
xpsoff   sense  en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15  ad=0.122 as=0.122 pd=2     ps=2
xpkick   ndrain sense  vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1     ad=0.122 as=0.122 pd=2     ps=2

.ends bias
