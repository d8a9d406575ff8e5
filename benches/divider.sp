divider bench: ratio, restart latency, gated count and power
* ----------------------------------------------------------------------------
* divider.sp   Divider division, restart, count and power bench
* ----------------------------------------------------------------------------

.param period      = 1.6667n
.param nratio      = 16
.param r4          = {floor(nratio/16)}
.param r3          = {floor(nratio/8)  - 2*floor(nratio/16)}
.param r2          = {floor(nratio/4)  - 2*floor(nratio/8)}
.param r1          = {floor(nratio/2)  - 2*floor(nratio/4)}
.param r0          = {nratio - 2*floor(nratio/2)}
.param logic_delay = 0.7n
.param clock_delay = 0
.param en_level    = 1
.param gate_on     = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdut   vdut  0 {vdd}
vsup   vsup  0 {vdd}

* ----------------------------------------------------------------------------
* Ring clock through a tap-buffer output stage
* ----------------------------------------------------------------------------

vck    cksrc 0 pulse(0 {vdd} {clock_delay} 40p 40p {period/2-40p} {period})
xckn   clkd cksrc 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xckp   clkd cksrc vsup vsup sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimate: clkd route, as in the core
cclkd  clkd 0 8f

* ----------------------------------------------------------------------------
* Reference and logic outputs through kit buffers
* ----------------------------------------------------------------------------

vref   refsrc 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
xrefb  refsrc 0 0 vsup vsup refs sky130_fd_sc_hd__clkbuf_4
* estimate: refs route, as in the core
crefs  refs 0 15f

* logic outputs change logic_delay after a reference rising edge
ven    ensrc 0 {en_level*vdd}
xenb   ensrc 0 0 vsup vsup en sky130_fd_sc_hd__buf_2
vrst   rstsrc 0 pulse(0 {vdd} {25n+logic_delay} 100p 100p 19.8n 1)
xrstb  rstsrc 0 0 vsup vsup restart sky130_fd_sc_hd__buf_2
* A 64-cycle window, then a 4-cycle window that must clear the first count.
* The gap of 280 ns between them tests the hold of the dynamic count.
vgate  gatesrc 0 pwl(0 0 {65n+logic_delay} 0 {65.1n+logic_delay} {gate_on*vdd}
+                    {1345n+logic_delay} {gate_on*vdd} {1345.1n+logic_delay} 0
+                    {1625n+logic_delay} 0 {1625.1n+logic_delay} {gate_on*vdd}
+                    {1705n+logic_delay} {gate_on*vdd} {1705.1n+logic_delay} 0)
xgateb gatesrc 0 0 vsup vsup gate sky130_fd_sc_hd__buf_2

vr4    r4src 0 {r4*vdd}
vr3    r3src 0 {r3*vdd}
vr2    r2src 0 {r2*vdd}
vr1    r1src 0 {r1*vdd}
vr0    r0src 0 {r0*vdd}
xr4b   r4src 0 0 vsup vsup ratio4 sky130_fd_sc_hd__buf_2
xr3b   r3src 0 0 vsup vsup ratio3 sky130_fd_sc_hd__buf_2
xr2b   r2src 0 0 vsup vsup ratio2 sky130_fd_sc_hd__buf_2
xr1b   r1src 0 0 vsup vsup ratio1 sky130_fd_sc_hd__buf_2
xr0b   r0src 0 0 vsup vsup ratio0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------

xdut   vdut 0 clkd refs en restart ratio4 ratio3 ratio2 ratio1 ratio0 gate divout
+      count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+      divider

* divout feeds a window flop and the logic: one kit inverter and the route
xdl    divout 0 0 vsup vsup divl sky130_fd_sc_hd__inv_1
cdiv   divout 0 10f
* count bits feed logic inputs
xq10   count10 0 0 vsup vsup q10 sky130_fd_sc_hd__inv_1
xq9    count9  0 0 vsup vsup q9  sky130_fd_sc_hd__inv_1
xq8    count8  0 0 vsup vsup q8  sky130_fd_sc_hd__inv_1
xq7    count7  0 0 vsup vsup q7  sky130_fd_sc_hd__inv_1
xq6    count6  0 0 vsup vsup q6  sky130_fd_sc_hd__inv_1
xq5    count5  0 0 vsup vsup q5  sky130_fd_sc_hd__inv_1
xq4    count4  0 0 vsup vsup q4  sky130_fd_sc_hd__inv_1
xq3    count3  0 0 vsup vsup q3  sky130_fd_sc_hd__inv_1
xq2    count2  0 0 vsup vsup q2  sky130_fd_sc_hd__inv_1
xq1    count1  0 0 vsup vsup q1  sky130_fd_sc_hd__inv_1
xq0    count0  0 0 vsup vsup q0  sky130_fd_sc_hd__inv_1

.option method=trap
.control
set num_threads=1
set noaskquit
let failures = 0

* ----------------------------------------------------------------------------
* Ratio and restart latency
* ----------------------------------------------------------------------------

* Restart is armed on refs falling near 35 ns and loads on the first clkd
* falling edge after refs rises near 45.25 ns. clkd is phased as in lock,
* rising about 200 ps after refs, where the sampling instant lies.
foreach fghz 0.6 1.1
  foreach nn 12 16 20
    let tper = 1e-9 / $fghz
    let tstep = tper / 50
    let tstop = 47e-9 + (3 * $nn + 2) * tper
    let lead = 45.415e-9 - tper / 2
    let cdel = lead - tper * floor(lead / tper)
    alterparam period = $&tper
    alterparam clock_delay = $&cdel
    alterparam nratio = $nn
    reset
    tran $&tstep $&tstop 0 $&tstep
    let tper = 1e-9 / $fghz
    let trefs = -1
    let tload = -1
    let trise = -1
    let td1 = -1
    let td2 = -1
    let td3 = -1
    let tf2 = -1
    meas tran trefs when v(refs)=0.9 rise=3
    meas tran tload when v(clkd)=0.9 fall=1 from=$&trefs
    meas tran trise when v(clkd)=0.9 rise=1 from=$&tload
    meas tran td1 when v(divout)=0.9 rise=1 from=$&tload
    let tnext = td1 + 1e-10
    meas tran td2 when v(divout)=0.9 rise=1 from=$&tnext
    let tnext = td2 + 1e-10
    meas tran td3 when v(divout)=0.9 rise=1 from=$&tnext
    meas tran tf2 when v(divout)=0.9 fall=1 from=$&td2
    if (trefs < 0) | (tload < 0) | (trise < 0) | (td1 < 0) | (td2 < 0) | (td3 < 0) | (tf2 < 0)
      echo "error: a measure failed at $fghz GHz, N = $nn"
      let failures = failures + 1
    else
      let restart_edges = floor((td1 - trise) / tper) + 1
      let ratio_meas = (td3 - td2) / tper
      let high_cycles = (tf2 - td2) / tper
      echo "restart_edges_n{$nn}_f{$fghz} = $&restart_edges"
      echo "ratio_n{$nn}_f{$fghz} = $&ratio_meas"
      echo "high_cycles_n{$nn}_f{$fghz} = $&high_cycles"
    end
  end
end

* ----------------------------------------------------------------------------
* Restart against the logic's output delay
* ----------------------------------------------------------------------------

* the slow routed logic of 2 ns must give the same latency as 0.7 ns
let tper = 1e-9 / 1.1
let tstep = tper / 50
let tstop = 47e-9 + 20 * tper
let lead = 45.415e-9 - tper / 2
let cdel = lead - tper * floor(lead / tper)
alterparam period = $&tper
alterparam clock_delay = $&cdel
alterparam nratio = 16
alterparam logic_delay = 2n
reset
tran $&tstep $&tstop 0 $&tstep
let tper = 1e-9 / 1.1
let trefs = -1
let tload = -1
let trise = -1
let td1 = -1
meas tran trefs when v(refs)=0.9 rise=3
meas tran tload when v(clkd)=0.9 fall=1 from=$&trefs
meas tran trise when v(clkd)=0.9 rise=1 from=$&tload
meas tran td1 when v(divout)=0.9 rise=1 from=$&tload
if (trefs < 0) | (tload < 0) | (trise < 0) | (td1 < 0)
  echo "error: a measure failed with the slow logic delay"
  let failures = failures + 1
else
  let restart_edges = floor((td1 - trise) / tper) + 1
  echo "restart_edges_slow_logic = $&restart_edges"
end

* ----------------------------------------------------------------------------
* Power on and off at 800 MHz
* ----------------------------------------------------------------------------

let tper = 1e-9 / 0.8
let tstep = tper / 50
alterparam period = $&tper
alterparam logic_delay = 0.7n
reset
tran $&tstep 150n 0 $&tstep
let pon = -1
let pdut = -v(vdut) * i(vdut)
meas tran pon avg pdut from=50n to=150n
if pon < 0
  echo "error: the power measure failed with en = 1"
  let failures = failures + 1
else
  let power_on_mw = pon * 1e3
  echo "power_on_mw = $&power_on_mw"
end

alterparam en_level = 0
reset
tran $&tstep 60n 0 $&tstep
let poff = -1
let pdut = -v(vdut) * i(vdut)
meas tran poff avg pdut from=20n to=60n
if poff < 0
  echo "error: the power measure failed with en = 0"
  let failures = failures + 1
else
  let power_off_uw = poff * 1e6
  echo "power_off_uw = $&power_off_uw"
end

* ----------------------------------------------------------------------------
* Gated count at the top clock
* ----------------------------------------------------------------------------

* Windows of 64 and 4 reference cycles. The count is read one reference
* cycle after each window closes, and the first count again 254 ns after
* its window closed to show that it holds.
let tper = 1e-9 / 1.1
let tstep = tper / 50
alterparam period = $&tper
alterparam en_level = 1
alterparam gate_on = 1
reset
tran $&tstep 1760n 0 $&tstep
let tper = 1e-9 / 1.1
let held = -1
foreach tread 1370e-9 1600e-9 1730e-9
  let value = 0
  let weight = 1
  let bad = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let vbit = -1
    meas tran vbit find v(count$bit) at=$tread
    if vbit < -0.5
      let bad = bad + 1
    end
    if (vbit > 0.3 * 1.8) & (vbit < 0.7 * 1.8)
      let bad = bad + 1
    end
    if vbit > 0.9
      let value = value + weight
    end
    let weight = weight * 2
  end
  if bad > 0
    echo "error: count unreadable at $tread"
    let failures = failures + 1
  else
    echo "count_at_{$tread} = $&value"
  end
  if $tread = 1370e-9
    let count_first = value
  end
  if ($tread = 1600e-9) & (bad = 0)
    let held = value
  end
end
if held < 0
  echo "error: the held count was not read"
  let failures = failures + 1
else
  if held = count_first
    echo "count_held_ns = 254"
  else
    echo "error: the count changed after the window closed"
    let failures = failures + 1
  end
end
let count_expected_64 = 1280e-9 / tper
let count_expected_4 = 80e-9 / tper
echo "count_expected_64 = $&count_expected_64"
echo "count_expected_4 = $&count_expected_4"

echo "failures = $&failures"
.endc
.end
