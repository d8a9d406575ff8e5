steady phase bench: static phase error with the ring and the sampler in steady state
* ----------------------------------------------------------------------------
* phase_steady.sp   Static phase error after 100 ns of running, edges 20 ns apart
* ----------------------------------------------------------------------------

.option method=trap klu
.param fout=0.8e9

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}

* 50 MHz into the kit clock buffer through 100 ohm, as the loop benches
* drive the pin. The script places every edge against the ring's own tap0
* edge by moving the times tr and tf of the next rise and fall. The edges
* are raised cosines of 314 ps, as steep at mid-rail as a 200 ps ramp, and
* have no corner, because a source moved during the run gets no breakpoints
* at its new corners: with a pulse source so moved, the buffer's delay read
* up to 1.3 ps apart from edge to edge.
.func rc(x) {x < 0 ? 0 : (x > 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
vtr    tr    0  1
vtf    tf    0  1
bref   rsrc  0  v = {vdd}*(rc((time - v(tr))/314p) - rc((time - v(tf))/314p))
rref   rsrc  rin 100
xrdrv  rin   0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Oscillator and its control, as pll_core connects them
* ----------------------------------------------------------------------------

* The sink stands for the dac's mean current, as in the phase bench, so
* the ring can be set within 0.3 % of fout by a continuous current. A search
* over dac codes, 8 ns a step, left half of 24 samples outside 0.5 % after
* six steps, because the ring's frequency settles over tens of ns after a
* step and the dac steps unevenly at its 16-code boundaries. A copy with
* bias and dac at code 52 and a trim sink gave the same spread (design note
* "Phase: static error with the ring and sampler in steady state"). Static
* pins come from kit buffers: acquisition bypass on, so that vctl follows
* the sink, and band 3.
vhi    hi    0  {vdd}
vlo    lo    0  0
xacq   hi    0  0  vdd  vdd  acq      sky130_fd_sc_hd__buf_2
xb2    lo    0  0  vdd  vdd  band2    sky130_fd_sc_hd__buf_2
xb1    hi    0  0  vdd  vdd  band1    sky130_fd_sc_hd__buf_2
xb0    hi    0  0  vdd  vdd  band0    sky130_fd_sc_hd__buf_2
idac   iint  0  78u

xctrl  vdd 0 iint acq vctl                                   ctrl
xring  vdd 0 vctl band2 band1 band0 tap2 tap1 tap0           ring

* Start the ring from its DC balance and kick it, as the phase bench does,
* with the sign latch low.
.ic v(sign)=0
ikick  0  tap0  pwl(0 0 50p 1m 250p 1m 300p 0)
.nodeset v(tap0)={vdd/2} v(tap1)={vdd/2} v(tap2)={vdd/2}
.option gminsteps=0

* supply, fout and the longest step for the script
.csparam supply_v={vdd} fout_hz={fout} tstep_max={0.02/fout}

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

xrefbuf vdd 0 ref refs refl refbuf
xtapbuf vdd 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko tapbuf
xsp     vdd 0 refs taps clkr1 clkr0 divout mode vmid vs sign early late sampling_path

* sub-sampling mode, divider output low
xmode  hi  0  0  vdd  vdd  mode    sky130_fd_sc_hd__buf_2
xdiv   lo  0  0  vdd  vdd  divout  sky130_fd_sc_hd__buf_2

* gm loads vs, vmid, early and late with its pair biased as in the loop,
* its pulse and loss low and trim 8, so no kick moves the ring
xgmh   hi  0  0  vdd  vdd  gmhigh  sky130_fd_sc_hd__buf_2
xgml   lo  0  0  vdd  vdd  gmlow   sky130_fd_sc_hd__buf_2
xgm    vdd 0 vs vmid early late gmlow gmhigh gmlow gmhigh gmlow gmlow gmlow vctl gm

* ----------------------------------------------------------------------------
* pll_core's routes and the next stages' inputs
* ----------------------------------------------------------------------------

cwvctl  vctl   0  8f
cwiint  iint   0  10f
cwrefs  refs   0  15f
cwrefl  refl   0  20f
cwvs    vs     0  6f
cwvmid  vmid   0  6f
cwclkd  clkd   0  8f
cwclko  clko   0  8f
cwdiv   divout 0  10f
cwearly early  0  12f
cwlate  late   0  12f
* estimate: divider refs input, three small gates
cdivr   refs   0  6f
* estimate: divider clock, clock gate input and the refl clients
cdivk   clkd   0  10f
cgate   clko   0  5f
crefl   refl   0  10f
* logic inputs
xearly  early  0  0  vdd  vdd  earlyb  sky130_fd_sc_hd__inv_1
xlate   late   0  0  vdd  vdd  lateb   sky130_fd_sc_hd__inv_1
xsign   sign   0  0  vdd  vdd  signb   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Fine time step around each reference edge
* ----------------------------------------------------------------------------

* Capacitors driven by sines 60 degrees apart hold the step near 4.5 ps
* inside a window from ws to we, which the script moves for each edge; the
* sines enter over 50 ps. The 30 GHz sines set the step. A step of half
* their period sees them as constant, and a step shrinking from 25 ps
* through 16.7 ps left two windows of thirteen at the coarse step, so the
* 11 GHz sines, whose half period is longer than the 25 ps longest step,
* first bring the step well below 16.7 ps. Nothing here connects to the
* circuit under test.
.func win(t) {rc((t - v(ws))/50p) - rc((t - v(we))/50p)}
vws     ws   0    1
vwe     we   0    1
bstep1  fs1  0    v = win(time)*sin(2*pi*30e9*time)
bstep2  fs2  0    v = win(time)*sin(2*pi*30e9*time + pi/3)
bstep3  fs3  0    v = win(time)*sin(2*pi*30e9*time + 2*pi/3)
bslow1  fs4  0    v = win(time)*sin(2*pi*11e9*time)
bslow2  fs5  0    v = win(time)*sin(2*pi*11e9*time + pi/3)
bslow3  fs6  0    v = win(time)*sin(2*pi*11e9*time + 2*pi/3)
cstep1  fs1  0    10f
cstep2  fs2  0    10f
cstep3  fs3  0    10f
cslow1  fs4  0    10f
cslow2  fs5  0    10f
cslow3  fs6  0    10f

.save v(tap0) v(ref) v(sign) v(vs) v(vmid) v(taps) v(xsp.on) v(xsp.op) v(xsp.ckc)

* ----------------------------------------------------------------------------
* One run: reference edges every 20 ns, the ring held at fout meanwhile
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Everything runs in one transient, which stops 4 ns before each reference
* edge and after each decision, and resumes once the script has read the
* last edge and placed the next. Vectors made before the run stay in the
* constant plot.
*
* Until the ring has run for 100 ns, and for 40 ns after the sink last
* moved, every edge lies 3 ps late of the median of the last three balance
* estimates, so the comparator decides low while the ring, the held nodes
* and vmid's divider settle. Then a staircase steps 1 ps an edge from 1.5 ps
* late of that median, begun after a low decision, and the first high
* decision closes the bracket with the low one before it: the balance after
* a low decision, as the datasheet defines it. A first step already high,
* or a high later than the last low, begins the staircase again after a low
* edge, at least 3 ps later. Eighteen edges end the run without a figure.
let supply  = supply_v
let fo      = fout_hz
let mid     = supply/2

* ring frequency: the sink and the ring's power law, first guesses at tt
let current = 78e-6
let i_prev  = 0
let f_prev  = 0
let imin    = 40e-6
let imax    = 150e-6
let alpha   = 0.43
let fring   = 0
let tchange = 0
let quiet   = 40e-9
let warm    = 100e-9

* balance: the threshold and latch gain are the phase bench's first
* guesses, the first estimate its fitted offset at tt
let estimate    = -24e-12 + 28e-21*(fo - 600e6)
let threshold   = 8e-3
let latch_gain  = 11
let latch_range = 0.4
let margin      = 3e-12
let step        = 1e-12
let edges_max   = 18
let ref_delay   = 300e-12
let clock_delay = 840e-12

let edges = 0
let probes = 0
let staircases = 0
let stepping = 0
let start = 0
let target = 0
let lag_found = 0
let lag_off = 0
let lead_off = 0
let first_estimate = 0
let decision = 0
let read_n = 0
let have_prev = 0
let offset_prev = 0
let held_prev = 0
let slope = 0
let done = 0
let inverted = 0
let steady = 0
let offset = 0
let placement = 0
let e1 = 0
let e2 = 0
let e3 = 0
let median = -24e-12 + 28e-21*(fout_hz - 600e6)
let tstart = 0
let cpu_s = -1

let tnom = 20n
let level = tnom - 4n
stop when time > $&level
tran 2p 2u 0 $&tstep_max
while done = 0
  let edges = edges + 1
  if edges > edges_max
    echo "error: the bracket did not close within $&edges_max edges"
    quit 1
  end

  * ------------------------------------------------------------------------
  * The ring's frequency over whole cycles of the last 12 ns, or from 4 ns
  * after the sink last moved. Outside 0.3 % of fout the sink moves by the
  * power law, its exponent refitted from the last two moves, and the probes
  * wait 40 ns more. The sink's effect on the ring settles over tens of ns,
  * so a move is read no sooner than 8 ns after it.
  * ------------------------------------------------------------------------
  let ts = tnom - 4n
  let level = ts - 12n
  if tchange + 4n > level
    let level = tchange + 4n
  end
  let tp = 9e99
  let t2 = 9e99
  let tl = 9e99
  meas tran tp when v(tap0)=$&mid rise=1 td=$&level
  meas tran t2 when v(tap0)=$&mid rise=2 td=$&level
  meas tran tl when v(tap0)=$&mid rise=last
  if (tp > 1) or (t2 > 1) or (tl > 1) or (tl < tp + 2n)
    echo "error: the ring does not run before edge $&edges, sink $&current A"
    quit 1
  end
  let n = floor((tl - tp)/(t2 - tp) + 0.5)
  let fring = n/(tl - tp)
  let period = 1/fring
  if (abs(fring/fo - 1) > 0.003) and (ts - tchange >= 8n) and (stepping = 0)
    * both sides of an 'and' are evaluated, so the refit is nested
    if i_prev > 0
      if abs(ln(current/i_prev)) > 0.005
        let alpha = ln(fring/f_prev)/ln(current/i_prev)
        if alpha < 0.2
          let alpha = 0.2
        end
        if alpha > 0.8
          let alpha = 0.8
        end
      end
    end
    let i_prev = current
    let f_prev = fring
    let current = current*exp(ln(fo/fring)/alpha)
    if current < imin
      let current = imin
    end
    if current > imax
      let current = imax
    end
    alter idac dc = $&current
    let tchange = ts
    let shown = fring*1e-6
    echo "edge $&edges: ring at $&shown MHz, sink moved to $&current A"
  end

  * ------------------------------------------------------------------------
  * The target offset: late of the estimate while the ring warms up, then a
  * staircase from the late side, a step an edge, begun after a low decision
  * ------------------------------------------------------------------------
  let steady = 0
  if (tnom >= warm) and (tnom - tchange >= quiet) and (abs(fring/fo - 1) < 0.005)
    let steady = 1
  end
  let target = median + margin
  if (stepping = 1) or (steady = 1)
    if stepping = 1
      let target = offset - step
    else
      let level = median + 1.5e-12
      if (staircases > 0) and (level < start + margin)
        let level = start + margin
      end
      let start = level
      let target = start + margin
      if decision < mid
        let target = start
        let stepping = 1
        let staircases = staircases + 1
        if staircases = 1
          let tstart = tnom
        end
      end
    end
  end

  * The next tap0 crossing, from the last crossing and period before this
  * stop. These crossings are taken at the coarse step, whose interpolation
  * errs by up to about 2 ps, and the error changes little from one edge to
  * the next, so the placement errors of the edges after the first, offset
  * less target, are taken off. The first edge's error is mostly the
  * reference delay's first guess, which its read-back replaces.
  let tcross = tl + period*floor((tnom + ref_delay - tl)/period + 0.5)
  let tedge = tcross - target - ref_delay + placement
  alter vtr dc = $&tedge
  let level = tedge + 10n
  alter vtf dc = $&level
  let fine_start = tedge - 150p
  if tcross - 210p < fine_start
    let fine_start = tcross - 210p
  end
  let fine_stop = tedge + clock_delay + 50p
  alter vws dc = $&fine_start
  alter vwe dc = $&fine_stop
  let ts = tedge + clock_delay + 0.85n
  delete all
  stop when time > $&ts
  resume

  * ------------------------------------------------------------------------
  * Read the edge back as the phase bench reads its balance runs
  * ------------------------------------------------------------------------
  let tread = tedge + clock_delay + 0.8n
  let tref = 9e99
  let ttap = 9e99
  let tclock = 9e99
  meas tran tref when v(ref)=$&mid rise=1 td=$&tedge
  let level = tref - period/2
  meas tran ttap when v(tap0)=$&mid rise=1 td=$&level
  let level = 0.1*supply
  meas tran tclock when v(xsp.ckc)=$&level rise=1 td=$&tedge
  if (tref > 1) or (ttap > 1) or (tclock > 1)
    echo "error: a reference, tap or comparator clock edge is missing at edge $&edges"
    quit 1
  end
  let ref_delay = tref - tedge
  let clock_delay = tclock - tedge
  let offset = ttap - tref
  if edges > 1
    let placement = placement + offset - target
  end
  let read_n = read_n + 1

  * A warm-up edge whose fine-step window missed an edge only times the
  * reference path; a staircase edge's is an error.
  if (fine_start + 150p > tref - 20p) or (fine_start + 150p > ttap - 20p) or (fine_stop < tclock + 20p) or (tread + 10p > ts)
    if stepping = 1
      echo "error: the fine-step window misses an edge at edge $&edges"
      quit 1
    end
    echo "edge $&edges: the fine-step window missed an edge, the edge only times the reference path"
    let tnom = tnom + 20n
    delete all
    let level = tnom - 4n
    stop when time > $&level
    resume
    continue
  end

  let decision = 9e99
  let held_s = 9e99
  let held_m = 9e99
  let tlatch = 9e99
  let split = 9e99
  let t_s1 = 9e99
  let t_s2 = 9e99
  meas tran decision find v(sign) at=$&tread
  meas tran held_s find v(vs) at=$&tclock
  meas tran held_m find v(vmid) at=$&tclock
  let latch_cm = (v(xsp.on) + v(xsp.op))/2
  let latch_dm = v(xsp.on) - v(xsp.op)
  let level = supply - 0.5
  meas tran tlatch when latch_cm=$&level fall=1 td=$&tclock
  meas tran split find latch_dm at=$&tlatch
  let level = mid - 0.1
  meas tran t_s1 when v(taps)=$&level rise=1 td=$&tedge
  let level = mid + 0.1
  meas tran t_s2 when v(taps)=$&level rise=1 td=$&tedge
  if (held_s > 9) or (held_m > 9) or (decision > 9) or (split > 9) or (t_s1 > 1) or (t_s2 > 1)
    echo "error: a measure failed at edge $&edges"
    quit 1
  end
  if abs(decision - mid) < 0.4*supply
    echo "error: the sign has not settled 0.8 ns after the comparator clock at edge $&edges"
    quit 1
  end

  * the balance estimate from this edge: the held difference at the
  * comparator clock against the threshold that the latch difference gives
  let held = held_s - held_m
  let slope_taps = 0.2/(t_s2 - t_s1)
  if have_prev = 0
    let slope = 0.75*slope_taps
  end
  if (have_prev = 1) and (abs(offset - offset_prev) > 0.05e-12)
    let slope = (held_prev - held)/(offset - offset_prev)
  end
  if slope < 0.2*slope_taps
    let slope = 0.2*slope_taps
  end
  let have_prev = 1
  let offset_prev = offset
  let held_prev = held
  let aim = threshold
  if abs(split) < latch_range
    let aim = held + split/latch_gain
  end
  let estimate = offset + (held - aim)/slope
  if edges = 1
    let first_estimate = estimate
  end
  let e3 = e2
  let e2 = e1
  let e1 = estimate
  let median = e1
  if read_n >= 3
    let hi = e1
    let lo = e1
    if e2 > hi
      let hi = e2
    end
    if e3 > hi
      let hi = e3
    end
    if e2 < lo
      let lo = e2
    end
    if e3 < lo
      let lo = e3
    end
    let median = e1 + e2 + e3 - hi - lo
  end
  let shown = offset*1e12
  let shown_e = estimate*1e12
  let shown_t = tnom*1e9
  echo "edge $&edges at $&shown_t ns: offset $&shown ps, sign $&decision V, estimate $&shown_e ps"

  * the staircase: the last low and the first high after it close the
  * bracket; a first step already high starts again later
  if stepping = 1
    let probes = probes + 1
    if decision < mid
      let lag_off = offset
      let lag_found = 1
    else
      if (lag_found = 1) and (offset < lag_off)
        let lead_off = offset
        let done = 1
      else
        * A first step already high, or a high later than the last low,
        * which the balance's drift from edge to edge can give: the
        * staircase starts again after a low edge.
        if lag_found = 1
          let inverted = inverted + 1
          let shown = (offset - lag_off)*1e12
          echo "edge $&edges: high $&shown ps later than the last low, the staircase starts again"
        end
        let stepping = 0
        let lag_found = 0
      end
    end
  end

  let tnom = tnom + 20n
  if done = 0
    delete all
    let level = tnom - 4n
    stop when time > $&level
    resume
  end
end

* CPU time of this ngspice process; rusage in ngspice gives wall time only
set cpu = -1
set cpu = `python3 -c "import os; st = lambda p: open('/proc/%d/stat' % p).read().split(); s = st(os.getppid()); s = s if s[1] == '(ngspice)' else st(int(s[3])); print((int(s[13]) + int(s[14])) / os.sysconf('sc_clk_tck'.upper()) if s[1] == '(ngspice)' else -1)"`
let cpu_s = $cpu
if cpu_s < 0
  echo "error: no CPU time for this run"
  quit 1
end

if abs(fring/fo - 1) > 0.005
  echo "error: the ring left 0.5 % of fout during the staircase"
  quit 1
end
let offset_ps = (lead_off + lag_off)/2*1e12
let resolution_ps = (lag_off - lead_off)*1e12
let first_estimate_ps = first_estimate*1e12
let fring_mhz = fring*1e-6
let idac_ua = current*1e6
let staircase_ns = tstart*1e9
let settled_ns = (tstart - tchange)*1e9
echo "offset_ps = $&offset_ps"
echo "resolution_ps = $&resolution_ps"
echo "first_estimate_ps = $&first_estimate_ps"
echo "fring_mhz = $&fring_mhz"
echo "idac_ua = $&idac_ua"
echo "staircase_ns = $&staircase_ns"
echo "settled_ns = $&settled_ns"
echo "edges = $&edges"
echo "probes = $&probes"
echo "staircases = $&staircases"
echo "inverted = $&inverted"
echo "cpu_s = $&cpu_s"
.endc

.end
