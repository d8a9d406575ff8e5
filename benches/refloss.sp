refloss bench: loss flag delay, false flags and proportional charge without reference
* ----------------------------------------------------------------------------
* refloss.sp   Reference-loss detector with gm and pulsegen
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* 50 MHz from 4 ns, last full edge at 444 ns. A 0.5 ns runt at 540 ns, then
* three full cycles from 580 ns with clear held low.

vref  refsrc 0 pwl(
+ 0 0 4n 0 4.2n {vdd} 14n {vdd} 14.2n 0
+ 24n 0 24.2n {vdd} 34n {vdd} 34.2n 0
+ 44n 0 44.2n {vdd} 54n {vdd} 54.2n 0
+ 64n 0 64.2n {vdd} 74n {vdd} 74.2n 0
+ 84n 0 84.2n {vdd} 94n {vdd} 94.2n 0
+ 104n 0 104.2n {vdd} 114n {vdd} 114.2n 0
+ 124n 0 124.2n {vdd} 134n {vdd} 134.2n 0
+ 144n 0 144.2n {vdd} 154n {vdd} 154.2n 0
+ 164n 0 164.2n {vdd} 174n {vdd} 174.2n 0
+ 184n 0 184.2n {vdd} 194n {vdd} 194.2n 0
+ 204n 0 204.2n {vdd} 214n {vdd} 214.2n 0
+ 224n 0 224.2n {vdd} 234n {vdd} 234.2n 0
+ 244n 0 244.2n {vdd} 254n {vdd} 254.2n 0
+ 264n 0 264.2n {vdd} 274n {vdd} 274.2n 0
+ 284n 0 284.2n {vdd} 294n {vdd} 294.2n 0
+ 304n 0 304.2n {vdd} 314n {vdd} 314.2n 0
+ 324n 0 324.2n {vdd} 334n {vdd} 334.2n 0
+ 344n 0 344.2n {vdd} 354n {vdd} 354.2n 0
+ 364n 0 364.2n {vdd} 374n {vdd} 374.2n 0
+ 384n 0 384.2n {vdd} 394n {vdd} 394.2n 0
+ 404n 0 404.2n {vdd} 414n {vdd} 414.2n 0
+ 424n 0 424.2n {vdd} 434n {vdd} 434.2n 0
+ 444n 0 444.2n {vdd} 454n {vdd} 454.2n 0
+ 540n 0 540.2n {vdd} 540.5n {vdd} 540.7n 0
+ 580n 0 580.2n {vdd} 590n {vdd} 590.2n 0
+ 600n 0 600.2n {vdd} 610n {vdd} 610.2n 0
+ 620n 0 620.2n {vdd} 630n {vdd} 630.2n 0 )
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xrefb vdd 0 ref refs refl refbuf

* estimate: sampler and divider inputs with about 150 um of route
crefs refs  0     15f
* estimate: refl runs about 200 um to pulsegen, refloss and the logic
crefl refl  0     20f

* ----------------------------------------------------------------------------
* Logic side
* ----------------------------------------------------------------------------
* clear for one cycle after the edge at 44 ns, early held for a full-scale
* input, en high throughout

vclr  clrsrc 0 pwl(0 0 44.5n 0 44.7n {vdd} 64.5n {vdd} 64.7n 0)
xbclr clrsrc 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
vea   ea    0     dc {vdd}
xbea  ea    0 0 vdd vdd early sky130_fd_sc_hd__buf_2
vla   la    0     dc 0
xbla  la    0 0 vdd vdd late  sky130_fd_sc_hd__buf_2
vena  ena   0     dc {vdd}
xben  ena   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
vtr   tra   0     dc {vdd}
xbt3  tra   0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
vtz   tza   0     dc 0
xbt2  tza   0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1  tza   0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0  tza   0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* estimate: pll_core route of loss to gm and the logic
closs loss  0     15f

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------

* each block on its own zero-volt supply meter
vipg  vdd   vpg   0
vigm  vdd   vgm   0
virl  vdd   vrl   0

xpg   vpg 0 refl pulse pulsegen
* estimate: pulse runs about 60 um to gm
cpul  pulse 0     6f

* held sample and comparator reference at the loop's held common mode,
* through a source impedance
vvs   vssrc 0     dc 0.75
rvs   vssrc vs    1k
vvm   vmsrc 0     dc 0.75
rvm   vmsrc vmid  1k

xgm   vgm 0 vs vmid early late pulse en loss trim3 trim2 trim1 trim0 gmout gm

* gm drives the ctrl block's node through a meter, whose current is the kick
vkick gmout vctl  0

* ----------------------------------------------------------------------------
* Control node
* ----------------------------------------------------------------------------
* ctrl in lock, output gate on its filter. The sink stands for the dac's
* mean current at code 64 and holds vctl near 1.0 V at tt, inside the loop's
* 0.9 to 1.25 V.

idac  iint  0     90u
vacq  acqs  0     dc 0
xbacq acqs  0 0 vdd vdd acq sky130_fd_sc_hd__buf_2
xctrl vdd 0 iint acq vctl ctrl

* estimate: pll_core route of vctl
cwvctl vctl 0     8f
* gate copies of the ring's three starving nfets
xrload vctl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=46 l=0.3 ad=13.34 as=13.34 pd=93.16 ps=93.16 m=3

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut  vrl 0 refl clear loss refloss

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 660n 0 50p
wrdata refloss.txt v(vdd) v(refl) v(clear) v(loss) i(vkick)

* supply power over 15 running cycles, skipped if a measure fails
let supply = v(vdd)[0]
let current_pulsegen = 9e99
let current_gm = 9e99
let current_refloss = 9e99
meas tran current_pulsegen avg i(vipg) from=104n to=404n
meas tran current_gm avg i(vigm) from=104n to=404n
meas tran current_refloss avg i(virl) from=104n to=404n
let vctl_mean = 9e99
meas tran vctl_mean avg v(vctl) from=104n to=404n
if vctl_mean < 9
  echo "vctl_v = $&vctl_mean"
end
if (current_pulsegen < 1) and (current_gm < 1) and (current_refloss < 1)
  let power_pulsegen = current_pulsegen*supply*1e6
  let power_gm = current_gm*supply*1e6
  let power_refloss = current_refloss*supply*1e6
  echo "power_pulsegen_uw = $&power_pulsegen"
  echo "power_gm_uw = $&power_gm"
  echo "power_refloss_uw = $&power_refloss"
end
.endc
.end
