* ----------------------------------------------------------------------------
* pulsegen.sp   Fixed-width gate pulse after the reference edge
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* Inverter of the tap-buffer kind with a gate-oxide load. The stage delay
* follows gate delay over the corners, while the held slope at the sampler
* is an RC edge into C_s that moves much less, so the pulse width does not
* track the slope.

.subckt pulsegen_stage vdd vss a y lc=1.5
* inverter, Lmin as in tapbuf
xn   y   a   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.00 ps=2.00
xp   y   a   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
* gate loads, about 17 fF per um of lc each way
xcn  vss y   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l={lc} ad=0.580 as=0.580 pd=5.16 ps=5.16
xcp  vdd y   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l={lc} ad=0.580 as=0.580 pd=5.16 ps=5.16
.ends pulsegen_stage

* ----------------------------------------------------------------------------
* Pulse generator
* ----------------------------------------------------------------------------

.subckt pulsegen vdd vss refl pulse

* start delay, 0.93 ns at tt, 1.30 ns at ss and 0.71 ns at ff
x1   vdd vss refl  d1    pulsegen_stage lc=2.12
x2   vdd vss d1    start pulsegen_stage lc=2.12

* width delay, odd count for the inverted copy. The pulse is 1.02 ns wide at
* tt, 1.41 ns at ss and 0.78 ns at ff.
x3   vdd vss start w1    pulsegen_stage lc=1.2
x4   vdd vss w1    w2    pulsegen_stage lc=1.2
x5   vdd vss w2    stopb pulsegen_stage lc=1.2

* start and not stop
xna1 pulseb start vss1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xna2 vss1   stopb vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpa1 pulseb start vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpa2 pulseb stopb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* output driver, gm gate logic and route
xno  pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpo  pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* estimate: 20 um of internal route at 0.1 fF/um
cw1  start vss 2f
cw2  stopb vss 2f
.ends pulsegen
