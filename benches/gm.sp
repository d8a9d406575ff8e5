gm design bench: charge per kick against vs - vmid, trim, forcing and gating
* ----------------------------------------------------------------------------
* gm.sp   Transconductor kick charge, trim and gating
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vdd   vdd   0     {vdd}

* reference edge at 4 ns through a kit buffer into the pulse generator
vref  refin 0     pulse(0 {vdd} 4n 0.2n 0.2n 9.8n 20n)
xbr   refin 0 0 vdd vdd refl sky130_fd_sc_hd__buf_2
xpg   vdd 0 refl pulse pulsegen

* held sample and comparator reference at the loop's held common mode,
* through a source impedance. vs can step at 4.3 ns, where the sampler would
* go from track to hold.
vvs   vssrc 0     pulse(0.75 0.75 4.3n 50p 50p 100n 200n)
rvs   vssrc vs    1k
vvm   vmsrc 0     dc 0.75
rvm   vmsrc vmid  1k

* logic inputs through kit buffers, as from the logic
vea   ea    0     dc 0
vla   la    0     dc 0
vena  ena   0     dc {vdd}
vlsa  lsa   0     dc 0
vt3   t3a   0     dc {vdd}
vt2   t2a   0     dc 0
vt1   t1a   0     dc 0
vt0   t0a   0     dc 0
xbe   ea    0 0 vdd vdd early sky130_fd_sc_hd__buf_2
xbl   la    0 0 vdd vdd late  sky130_fd_sc_hd__buf_2
xben  ena   0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
xbls  lsa   0 0 vdd vdd loss  sky130_fd_sc_hd__buf_2
xb3   t3a   0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb2   t2a   0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb1   t1a   0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb0   t0a   0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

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

* the meter's current is the kick into vctl
xdut  vdd 0 vs vmid early late pulse en loss trim3 trim2 trim1 trim0 gmout gm
vkick gmout vctl  0

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Each case is its own 20 ns transient from the operating point, so no case
* inherits charge from the one before. Vectors live in the plot of their own
* run, so each value is set after its tran, and a sentinel left in place
* marks a failed measure.

.control
set num_threads=1
set failed = 0

* supply of this corner for the logic levels
op
let supply = v(vdd)
set high = $&supply
let vctl_op = v(vctl)
echo "vctl_v = $&vctl_op"

* pulse width, once
tran 5p 20n
let mid = $high/2
let width = 9e99
let delay = 9e99
meas tran width trig v(pulse) val=$&mid rise=1 targ v(pulse) val=$&mid fall=1
meas tran delay trig v(refl) val=$&mid rise=1 targ v(pulse) val=$&mid rise=1
if (width > 1) or (delay > 1)
  set failed = 1
end
let tpns = width*1e9
let tdns = delay*1e9
echo "tp_ns = $&tpns"
echo "pulse_delay_ns = $&tdns"

* vs - vmid sweep at trim 0, 8 and 15
foreach code 0 8 15
  let c = $code
  let b3 = floor(c/8)
  let b2 = floor((c - 8*b3)/4)
  let b1 = floor((c - 8*b3 - 4*b2)/2)
  let b0 = c - 8*b3 - 4*b2 - 2*b1
  let v3 = $high*b3
  let v2 = $high*b2
  let v1 = $high*b1
  let v0 = $high*b0
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  foreach mv -750 -600 -450 -300 -150 0 150 300 450 600 750
    let vsv = 0.75 + $mv/1000
    alter @vvs[pulse] = [ $&vsv $&vsv 4.3n 50p 50p 100n 200n ]
    tran 5p 20n 0 20p
    let charge = 9e99
    meas tran charge integ i(vkick) from=0 to=20n
    if charge > 1
      set failed = 1
    end
    let qfc = charge*1e15
    let amv = abs($mv)
    set sign = p
    if $mv < 0
      set sign = m
    end
    echo "q_trim{$code}_vd{$sign}$&amv = $&qfc"
  end
end

* forcing and gating at trim 8, vs = vmid - 0.45
alter vt3 dc = $high
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter @vvs[pulse] = [ 0.3 0.3 4.3n 50p 50p 100n 200n ]

alter vea dc = $high
alter vla dc = 0
alter vlsa dc = 0
alter vena dc = $high
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_early = $&qfc"

alter vea dc = 0
alter vla dc = $high
alter vlsa dc = 0
alter vena dc = $high
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_late = $&qfc"

alter vea dc = $high
alter vla dc = 0
alter vlsa dc = $high
alter vena dc = $high
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_early_loss = $&qfc"

alter vea dc = 0
alter vla dc = $high
alter vlsa dc = $high
alter vena dc = $high
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_late_loss = $&qfc"

alter vea dc = 0
alter vla dc = 0
alter vlsa dc = $high
alter vena dc = $high
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_input_loss = $&qfc"

alter vea dc = $high
alter vla dc = 0
alter vlsa dc = 0
alter vena dc = 0
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_early_en0 = $&qfc"

alter vea dc = 0
alter vla dc = 0
alter vlsa dc = 0
alter vena dc = 0
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_input_en0 = $&qfc"

* sample steps from the far rail 1 ns before the pulse, against the held cases
alter vea dc = 0
alter vla dc = 0
alter vlsa dc = 0
alter vena dc = $high
alter @vvs[pulse] = [ 1.8 0.6 4.3n 50p 50p 100n 200n ]
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_step_fall = $&qfc"

alter @vvs[pulse] = [ 0 0.9 4.3n 50p 50p 100n 200n ]
tran 5p 20n 0 20p
let charge = 9e99
meas tran charge integ i(vkick) from=0 to=20n
if charge > 1
  set failed = 1
end
let qfc = charge*1e15
echo "q_step_rise = $&qfc"

if $failed = 1
  echo "gm bench: a measure failed"
  quit 1
end
.endc
.end
