phase bench: static phase error against the transistor ring at fout
* ----------------------------------------------------------------------------
* phase.sp   Static phase error against the ring's own tap edge
* ----------------------------------------------------------------------------

.option method=trap klu
.param fout=0.8e9

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}

* 50 MHz with 100 ps edges through the kit clock buffer that drives the pin.
* The search moves this edge, so the ring runs the same in every run.
vref   rsrc  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xrdrv  rsrc  0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

* The sink stands for the dac's mean current at a fractional code, so the
* ring can be set to fout exactly. ctrl drives vctl with its own diode and
* C_ctl, the acquisition bypass on so that vctl follows within a few ns.
idac   iint  0  90u
vacq   acqs  0  {vdd}
xacq   acqs  0  0  vdd  vdd  acq    sky130_fd_sc_hd__buf_2
vb2    b2s   0  0
vb1    b1s   0  {vdd}
vb0    b0s   0  {vdd}
xb2    b2s   0  0  vdd  vdd  band2  sky130_fd_sc_hd__buf_2
xb1    b1s   0  0  vdd  vdd  band1  sky130_fd_sc_hd__buf_2
xb0    b0s   0  0  vdd  vdd  band0  sky130_fd_sc_hd__buf_2

xctrl  vdd 0 iint acq vctl                        ctrl
xring  vdd 0 vctl band2 band1 band0 tap2 tap1 tap0 ring

* estimate: pll_core route of vctl
cwvctl vctl  0  8f

* Start the ring from its DC balance, where every off band plate sits at
* its stage's mean, and kick it into oscillation, as the ring bench does. A
* rail .ic on tap0 left the plates at the rails, and the operating point it
* forced has a second, false solution that holds the ring (design note
* "Phase bench: the ring does not start in one sample at ss"). Start the
* sign latch low: its state loads on and op unequally and moves the
* comparator's balance by about 2 ps at tt, so it must not be left to the
* operating point.
.ic v(sign)=0
ikick  0  tap0  pwl(0 0 50p 1m 250p 1m 300p 0)

* The taps' nodeset lets Newton find the balance directly at tt and ss. At
* ff, -40 C, the operating point needs a homotopy, and source stepping
* takes about half the iterations of gmin stepping there.
.nodeset v(tap0)={vdd/2} v(tap1)={vdd/2} v(tap2)={vdd/2}
.option gminsteps=0

* supply and fout for the control block, which then needs no op of its own
.csparam supply_v={vdd} fout_hz={fout}

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

xrefbuf vdd 0 ref refs refl refbuf
xtapbuf vdd 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko tapbuf
xsp     vdd 0 refs taps clkr1 clkr0 divout mode vmid vs sign early late sampling_path

* sub-sampling mode, divider stopped
vmode  msrc  0  {vdd}
xmode  msrc  0  0  vdd  vdd  mode    sky130_fd_sc_hd__buf_2
vdiv   dsrc  0  0
xdiv   dsrc  0  0  vdd  vdd  divout  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Next stages and routes
* ----------------------------------------------------------------------------

* estimate: pll_core routes of refs, refl, vs, vmid, clkd, clko and divout
cwrefs  refs   0  15f
cwrefl  refl   0  20f
cwvs    vs     0  6f
cwvmid  vmid   0  6f
cwclkd  clkd   0  8f
cwclko  clko   0  8f
cwdiv   divout 0  10f
* estimate: divider refs input, three small gates
cdivr   refs   0  6f
* estimate: divider clock, clock gate input and the refl clients
cdivk   clkd   0  10f
cgate   clko   0  5f
crefl   refl   0  10f
* estimate: pll_core routes of early and late
cwearly early  0  12f
cwlate  late   0  12f
* logic inputs
xearly  early  0  0  vdd  vdd  earlyb  sky130_fd_sc_hd__inv_1
xlate   late   0  0  vdd  vdd  lateb   sky130_fd_sc_hd__inv_1
xsign   sign   0  0  vdd  vdd  signb   sky130_fd_sc_hd__inv_1

* gm itself loads vs, vmid, early and late. Its pulse is held low so that
* no kick moves the ring, which leaves the pair biased as in the loop.
vgmh    gmhs   0  {vdd}
vgml    gmls   0  0
xgmh    gmhs   0  0  vdd  vdd  gmhigh  sky130_fd_sc_hd__buf_2
xgml    gmls   0  0  vdd  vdd  gmlow   sky130_fd_sc_hd__buf_2
xgm     vdd 0 vs vmid early late gmlow gmhigh gmlow gmhigh gmlow gmlow gmlow vctl gm

* ----------------------------------------------------------------------------
* Fine time step
* ----------------------------------------------------------------------------

* ngspice cannot change TMAX within a run. Inside the window the truncation
* error of these three capacitors, driven by 45 GHz sines 60 degrees apart,
* holds the step between 4.6 and 4.9 ps, and outside it the sines are zero.
* The marker's breakpoint opens the window with a short step, because a step
* already near a whole sine period would not see the sines. Nothing here
* connects to the circuit under test.
vstep1a st1a 0    sin(0 0 45g 0 0 0)
vstep1b st1b st1a sin(0 0 45g 0 0 0)
vstep2a st2a 0    sin(0 0 45g 0 0 60)
vstep2b st2b st2a sin(0 0 45g 0 0 60)
vstep3a st3a 0    sin(0 0 45g 0 0 120)
vstep3b st3b st3a sin(0 0 45g 0 0 120)
cstep1  st1b 0    2.8f
cstep2  st2b 0    2.8f
cstep3  st3b 0    2.8f
vmark   mark 0    pulse(0 0 1 5p 5p 1 2)
rmark   mark 0    1meg

* ----------------------------------------------------------------------------
* Ring at fout, then the balance search
* ----------------------------------------------------------------------------

.control
set num_threads=1

* band frequencies at code 64 against band 3, typical, a first guess only
compose ratio values 1.623 1.342 1.148 1 0.893 0.800 0.727 0.665

* Vectors made before the first run stay in the constant plot and outlive
* every run. A measure that fails leaves the 9e99 set just before it.
let alpha    = 0.45
let imin     = 40e-6
let imax     = 150e-6
let band     = 3
let current  = 90e-6
let fprev    = 0
let iprev    = 0
let bprev    = -1
let fring    = 0
let fo       = 0
let supply   = 0
let mid      = 0
let tries    = 0
let done     = 0
let stretch  = 0
let tfirst   = 0
let tsecond  = 0
let tlast    = 0
let n        = 0
let tstop    = 0
let tstep    = 0
let level    = 0

* balance search; the threshold and latch gain are typical of the latch
* starting low, first guesses only
let guess       = 0
let threshold   = 8e-3
let latch_gain  = 11
let latch_range = 0.4
let resolution  = 0.5e-12
let runs_max    = 10
let ref_delay   = 0
let clock_delay = 0
let tap_base    = 0
let tap_last    = 0
let windowed    = 0
let reuse       = 0
let runs        = 0
let target      = 0
let tedge       = 0
let tread       = 0
let fine_start  = 0
let fine_stop   = 0
let tref        = 0
let ttap        = 0
let tclock      = 0
let tlatch      = 0
let held_s      = 0
let held_m      = 0
let sgn         = 0
let split       = 0
let t_s1        = 0
let t_s2        = 0
let offset      = 0
let held        = 0
let offset_prev = 0
let held_prev   = 0
let slope       = 0
let slope_taps  = 0
let lead_found  = 0
let lag_found   = 0
let lead_off    = 0
let lag_off     = 0
let lead_held   = 0
let lag_held    = 0
let lead_split  = 0
let lag_split   = 0
let near_found  = 0
let near_held   = 0
let near_split  = 0
let gain        = 0
let aim         = 0
let width       = 0
let predicted   = 0
let shown_offset = 0
let shown_held  = 0
let shown_split = 0
let cpu_s       = -1

* supply and fout of this run
let supply = supply_v
let fo = fout_hz
let mid = supply/2
let tstop = 1n + 2.2/fo
let tstep = 0.02/fo

* ----------------------------------------------------------------------------
* Frequency search
* ----------------------------------------------------------------------------
* Each run starts the ring from its kick and takes its period over whole cycles
* from 1 ns to the end, at 50 steps a cycle. The first run, at the typical
* code-64 current in band 3, picks the band as the logic's search does, the
* slowest whose code-64 frequency reaches fout. The later runs move the sink
* by the ring's power law, refitted from the last two runs in the same band.
* Its first exponent, and the balance search's first guess, follow the
* first run's frequency f, which tells the corner: the exponent is about
* 0.29 at ss, 0.43 at tt and 0.58 at ff, and the balance offset is about
* -24 ps at 0.6 GHz and rises (1 GHz/f)^2 * 28 ps a GHz of fout (fitted to
* the runs of 21 December).
*
* The reference edge does not reach the ring. The first run places it at
* 2 ns to time the reference path. A run in the band of the last one, which
* came within 10 % of fout, will likely be the last, so it also places the
* edge at the guessed offset and steps finely around it, and then serves as
* the first balance run.

while done = 0
  let tries = tries + 1
  let level = supply*(band % 2)
  alter vb0 dc = $&level
  let level = supply*(floor(band/2) % 2)
  alter vb1 dc = $&level
  let level = supply*(floor(band/4) % 2)
  alter vb2 dc = $&level
  alter idac dc = $&current

  * A run lengthened for a slow ring is not kept long once the ring is
  * near fout.
  if (fring > 0) and (abs(fring/fo - 1) < 0.1) and (stretch = 0)
    let tstop = 1n + 2.2/fo
  end
  let windowed = 0
  let tedge = 2n
  if (tries > 1) and (fring > 0) and (bprev = band) and (abs(fring/fo - 1) < 0.1)
    let windowed = 1
    let tap_base = tap_last*fring/fo - ref_delay
    let tedge = tap_base - guess
    let fine_start = tedge
    if tap_last*fring/fo - 80p < fine_start
      let fine_start = tap_last*fring/fo - 80p
    end
    let fine_stop = tedge + clock_delay + 50p
  end
  alter @vref[pulse] = [ 0 $&supply $&tedge 100p 100p 9.9n 20n ]
  let fine_stop = fine_start + ceil((fine_stop - fine_start)*45e9)/45e9
  let level = fine_start
  if windowed = 0
    let level = 1
  end
  alter @vmark[pulse] = [ 0 $&windowed $&level 5p 5p 1 2 ]
  alter @vstep1a[sin] = [ 0 $&windowed 45g $&fine_start 0 0 ]
  alter @vstep1b[sin] = [ 0 -$&windowed 45g $&fine_stop 0 0 ]
  alter @vstep2a[sin] = [ 0 $&windowed 45g $&fine_start 0 60 ]
  alter @vstep2b[sin] = [ 0 -$&windowed 45g $&fine_stop 0 60 ]
  alter @vstep3a[sin] = [ 0 $&windowed 45g $&fine_start 0 120 ]
  alter @vstep3b[sin] = [ 0 -$&windowed 45g $&fine_stop 0 120 ]
  tran 2p $&tstop 0 $&tstep

  let tfirst = 9e99
  let tsecond = 9e99
  let tlast = 9e99
  let tap_last = 9e99
  meas tran tfirst when v(tap0)=$&mid rise=1 td=1n
  meas tran tlast when v(tap0)=$&mid rise=last
  meas tran tap_last when v(tap0)=$&mid rise=2
  * A ring that starts slowly can miss the short run's second
  * edge, so that run is repeated longer, and later runs keep the length.
  if ((tfirst > 1) or (tlast > 1) or (tap_last > 1)) and (tstop < 12n)
    let stretch = 1
    let tstop = 1.5*tstop
    let tries = tries - 1
    continue
  end
  if (tfirst > 1) or (tlast > 1) or (tap_last > 1) or (tstop > 12n)
    echo "error: the ring does not run at band $&band, sink $&current A"
    quit 1
  end
  if tries = 1
    let tref = 9e99
    let tclock = 9e99
    let level = 0.1*supply
    meas tran tref when v(ref)=$&mid rise=1
    meas tran tclock when v(xsp.ckc)=$&level rise=1 td=2n
    if (tref > 1) or (tclock > 1)
      echo "error: no reference or comparator clock edge in the first run"
      quit 1
    end
    let ref_delay = tref - 2n
    let clock_delay = tclock - 2n
  end

  * A ring far below fout shows one edge only, so that run is repeated
  * longer. The second edge is measured only where it exists, because a
  * failed measure voids the run.
  let fring = 0
  if tlast > tfirst + 10p
    meas tran tsecond when v(tap0)=$&mid rise=2 td=1n
    let n = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
    let fring = n/(tlast - tfirst)
    echo "run $&tries: band $&band, sink $&current A, $&fring Hz"
  end
  if fring = 0
    let tstop = 1.5*tstop
    let tries = tries - 1
  end
  if (tries = 1) and (fring > 0)
    let guess = -24e-12 + 28e-21*(fo - 600e6)*(1e9/fring)^2
  end
  if (fring > 0) and (abs(fring/fo - 1) < 0.005)
    let done = 1
  end

  if (fring > 0) and (done = 0)
    if tries = 1
      let alpha = 0.29 + 0.67e-9*(fring - 623e6)
      let est = fring*ratio/ratio[band]
      let best = 0
      let k = 0
      repeat 8
        if est[k] >= fo
          let best = k
        end
        let k = k + 1
      end
      let fband = est[best]
      let bprev = band
      let band = best
      let iprev = current
      let fprev = fring
      let current = current*exp(ln(fo/fband)/alpha)
    else
      if (bprev = band) and (abs(ln(current/iprev)) > 0.01)
        let alpha = ln(fring/fprev)/ln(current/iprev)
        if alpha < 0.2
          let alpha = 0.2
        end
      end
      let bprev = band
      let iprev = current
      let fprev = fring
      let current = current*exp(ln(fo/fring)/alpha)
    end
    if current < imin
      let current = imin
    end
    if current > imax
      let current = imax
    end
    if tries = 6
      echo "error: the ring does not reach fout within six runs"
      quit 1
    end
  end
end
let fring_mhz = fring*1e-6
let idac_ua = current*1e6
echo "fring_mhz = $&fring_mhz"
echo "band = $&band"
echo "idac_ua = $&idac_ua"

* ----------------------------------------------------------------------------
* Balance search
* ----------------------------------------------------------------------------
* The sampled edge is the second tap0 rising edge. Every run starts the ring
* as the last frequency run did, so the tap edge stays put while the
* reference edge moves, and the offset is ttap - tref of each run. The held
* difference vs - vmid is read as the comparator clock starts to rise, and
* falls as the offset grows. When the latch's common mode has fallen 0.5 V,
* on - op is about linear in the held difference within 0.4 V of zero, and
* its zero lies within a few mV of the comparator's threshold.
*
* Each run aims at the offset where the held difference meets the threshold
* estimate, bounded by the signs seen so far: the usual threshold at first,
* then the zero of on - op, by secant once two runs are in range. A run is
* placed half the resolution past that offset, or within the resolution of
* a bracket end near it, so that the next sign can close the bracket. Both
* ends of the final bracket, the largest offset with sign high and the
* smallest with sign low, are sign runs. The step is fine from the start of
* the reference source's edge, so that the kit buffer's delay is the same in
* every run, or from 60 ps before the tap crossing if that comes first, to
* 50 ps after the comparator clock.

let reuse = windowed
if windowed = 0
  let tap_base = tap_last - ref_delay
end
let target = guess
let done = 0
while done = 0
  let runs = runs + 1
  if runs > runs_max
    echo "error: the balance search did not close within $&runs_max runs"
    quit 1
  end

  * reference edge, fine-step window and stop, unless the last frequency
  * run already made this one
  if reuse = 0
    let tedge = tap_base - target
    alter @vref[pulse] = [ 0 $&supply $&tedge 100p 100p 9.9n 20n ]
    let fine_start = tedge
    if tap_base + ref_delay - 60p < fine_start
      let fine_start = tap_base + ref_delay - 60p
    end
    let fine_stop = tedge + clock_delay + 50p
    let fine_stop = fine_start + ceil((fine_stop - fine_start)*45e9)/45e9
    alter @vmark[pulse] = [ 0 1 $&fine_start 5p 5p 1 2 ]
    alter @vstep1a[sin] = [ 0 1 45g $&fine_start 0 0 ]
    alter @vstep1b[sin] = [ 0 -1 45g $&fine_stop 0 0 ]
    alter @vstep2a[sin] = [ 0 1 45g $&fine_start 0 60 ]
    alter @vstep2b[sin] = [ 0 -1 45g $&fine_stop 0 60 ]
    alter @vstep3a[sin] = [ 0 1 45g $&fine_start 0 120 ]
    alter @vstep3b[sin] = [ 0 -1 45g $&fine_stop 0 120 ]
    let tstop = tedge + clock_delay + 0.82n
    tran 2p $&tstop 0 $&tstep
  end
  let tread = tedge + clock_delay + 0.8n

  let tref = 9e99
  let ttap = 9e99
  let tclock = 9e99
  let level = 0.1*supply
  meas tran tref when v(ref)=$&mid rise=1
  meas tran ttap when v(tap0)=$&mid rise=2
  meas tran tclock when v(xsp.ckc)=$&level rise=1 td=$&tedge
  if (tref > 1) or (ttap > 1) or (tclock > 1)
    echo "error: a reference, tap or comparator clock edge is missing in balance run $&runs"
    quit 1
  end

  * A frequency run whose window missed an edge, or that ended before the
  * sign settled, is not used; the search then starts with a run of its own.
  if (fine_start > tref - 20p) or (fine_start > ttap - 20p) or (fine_stop < tclock + 20p) or (tread + 10p > tstop)
    if reuse = 1
      let reuse = 0
      let runs = runs - 1
      let ref_delay = tref - tedge
      let clock_delay = tclock - tedge
      let tap_base = ttap - ref_delay
      continue
    end
    echo "error: the fine-step window misses an edge in balance run $&runs"
    quit 1
  end
  let reuse = 0
  let sgn = 9e99
  meas tran sgn find v(sign) at=$&tread

  let held_s = 9e99
  let held_m = 9e99
  let tlatch = 9e99
  let split = 9e99
  let t_s1 = 9e99
  let t_s2 = 9e99
  meas tran held_s find v(vs) at=$&tclock
  meas tran held_m find v(vmid) at=$&tclock
  let latch_cm = (v(xsp.on) + v(xsp.op))/2
  let latch_dm = v(xsp.on) - v(xsp.op)
  let level = supply - 0.5
  meas tran tlatch when latch_cm=$&level fall=1 td=$&tclock
  meas tran split find latch_dm at=$&tlatch
  let level = mid - 0.1
  meas tran t_s1 when v(taps)=$&level rise=1 td=$&ttap
  let level = mid + 0.1
  meas tran t_s2 when v(taps)=$&level rise=1 td=$&ttap
  if (held_s > 9) or (held_m > 9) or (sgn > 9) or (split > 9) or (t_s1 > 1) or (t_s2 > 1)
    echo "error: a measure failed in balance run $&runs"
    quit 1
  end
  if abs(sgn - mid) < 0.4*supply
    echo "error: the sign has not settled 0.8 ns after the comparator clock in balance run $&runs"
    quit 1
  end

  * this run
  let offset = ttap - tref
  let held = held_s - held_m
  let ref_delay = tref - tedge
  let clock_delay = tclock - tedge
  let tap_base = ttap - ref_delay
  let slope_taps = 0.2/(t_s2 - t_s1)
  if runs = 1
    let slope = 0.75*slope_taps
  end
  if (runs > 1) and (abs(offset - offset_prev) > 0.05e-12)
    let slope = (held_prev - held)/(offset - offset_prev)
  end
  if slope < 0.2*slope_taps
    let slope = 0.2*slope_taps
  end
  let offset_prev = offset
  let held_prev = held
  let shown_offset = offset*1e12
  let shown_held = held*1e3
  let shown_split = split*1e3
  echo "balance run $&runs: offset $&shown_offset ps, held $&shown_held mV, latch $&shown_split mV, sign $&sgn V"

  * bracket, the ring leading below the balance offset
  if sgn > mid
    if (lead_found = 0) or (offset > lead_off)
      let lead_off = offset
      let lead_held = held
      let lead_split = split
      let lead_found = 1
    end
  else
    if (lag_found = 0) or (offset < lag_off)
      let lag_off = offset
      let lag_held = held
      let lag_split = split
      let lag_found = 1
    end
  end
  if (lead_found = 1) and (lag_found = 1) and (lead_off >= lag_off)
    echo "error: the comparator decided against the order of the offsets"
    quit 1
  end
  let width = lag_off - lead_off
  if (lead_found = 1) and (lag_found = 1) and (width <= resolution)
    let done = 1
    continue
  end

  * threshold estimate
  let aim = threshold
  if abs(split) < latch_range
    let aim = held + split/latch_gain
    if (near_found = 1) and (abs(near_held - held) > 1e-3)
      let gain = (near_split - split)/(held - near_held)
      if gain > 0.2*latch_gain
        let aim = held + split/gain
      end
    end
    if (near_found = 0) or (abs(split) < abs(near_split) + 0.05)
      let near_found = 1
      let near_held = held
      let near_split = split
    end
  end
  if (lead_found = 1) and (aim > lead_held - 0.5e-3)
    let aim = lead_held - 0.5e-3
  end
  if (lag_found = 1) and (aim < lag_held + 0.5e-3)
    let aim = lag_held + 0.5e-3
  end

  * next offset
  let width = lag_off - lead_off
  let predicted = offset + (held - aim)/slope
  if lead_found = 1
    let target = predicted + resolution/2
  else
    let target = predicted - resolution/2
  end
  if (lead_found = 1) and (predicted - lead_off < 0.8*resolution)
    let target = lead_off + 0.9*resolution
  end
  if (lag_found = 1) and (lag_off - predicted < 0.8*resolution)
    let target = lag_off - 0.9*resolution
  end
  if (lead_found = 1) and (lag_found = 1) and (width <= 2*resolution)
    let target = (lead_off + lag_off)/2
  end
  if abs(target - offset) > 0.1/fo
    let target = offset + 0.1/fo*(target - offset)/abs(target - offset)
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

let offset_ps = (lead_off + lag_off)/2*1e12
let resolution_ps = (lag_off - lead_off)*1e12
let slope_taps_mv_ps = slope_taps*1e-9
echo "offset_ps = $&offset_ps"
echo "resolution_ps = $&resolution_ps"
echo "slope_taps_mv_ps = $&slope_taps_mv_ps"
echo "balance_runs = $&runs"
echo "cpu_s = $&cpu_s"
.endc

.end
