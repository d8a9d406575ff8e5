phase bench: static phase error against the transistor ring at fout
* ----------------------------------------------------------------------------
* phase.sp   Static phase error against the ring's own tap edge
* ----------------------------------------------------------------------------

.option method=trap
.param fout=0.8e9

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}

* fout in GHz, read back by the control block
vfout  fsel  0  {fout*1e-9}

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

* start the ring away from its balance point
.ic v(tap0)=0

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
let tfirst   = 0
let tsecond  = 0
let tlast    = 0
let n        = 0
let tref     = 0
let ttap     = 0
let sgn      = 0
let lo       = 0
let hi       = 0
let tmid     = 0
let tedge    = 0
let tstop    = 0
let tread    = 0
let moved_lo = 0
let moved_hi = 0
let off_lo   = 0
let off_hi   = 0
let t_s1     = 0
let t_s2     = 0
let level    = 0

* supply and fout of this run
op
let supply = v(vdd)
let fo = v(fsel)*1e9
let mid = supply/2
let tstop = 1n + 2.2/fo

* ----------------------------------------------------------------------------
* Frequency search
* ----------------------------------------------------------------------------
* Each run starts the ring from .ic and takes its period over whole cycles
* from 1 ns to the end. The first run, at the typical code-64 current in
* band 3, picks the band as the logic's search does, the slowest whose
* code-64 frequency reaches fout. The later runs move the sink by the ring's
* power law, refitted from the last two runs in the same band. A 20 ps step
* is fine for the period.

while done = 0
  let tries = tries + 1
  let level = supply*(band % 2)
  alter vb0 dc = $&level
  let level = supply*(floor(band/2) % 2)
  alter vb1 dc = $&level
  let level = supply*(floor(band/4) % 2)
  alter vb2 dc = $&level
  alter idac dc = $&current
  tran 2p $&tstop 0 20p
  let tfirst = 9e99
  let tsecond = 9e99
  let tlast = 9e99
  meas tran tfirst when v(tap0)=$&mid rise=1 td=1n
  meas tran tlast when v(tap0)=$&mid rise=last
  if (tfirst > 1) or (tlast > 1) or (tstop > 12n)
    echo "error: the ring does not run at band $&band, sink $&current A"
    quit 1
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
  if (fring > 0) and (abs(fring/fo - 1) < 0.005)
    let done = 1
  end

  if (fring > 0) and (done = 0)
    if tries = 1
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
* The sampled edge is the second tap0 rising edge, one whole period after
* the start. The reference edge moves within a tenth of a period of it, well
* away from the falling-edge balance, and the sign 1.8 ns after the source
* edge decides each step. The comparator resolves late near balance at ss,
* so the sign must be within a tenth of the supply of a rail there, and
* both ends of the bracket must have moved.
*
* A 10 ps step moves the balance by about 1 ps against 5 and 2.5 ps, so the
* search runs at 5 ps.

let tref = 9e99
let ttap = 9e99
meas tran tref when v(ref)=$&mid rise=1
meas tran ttap when v(tap0)=$&mid rise=2
if (tref > 1) or (ttap > 1)
  echo "error: no reference or tap edge in the last frequency run"
  quit 1
end
let lo = ttap - tref - 0.1/fo
let hi = ttap - tref + 0.1/fo

repeat 9
  let tmid = (lo + hi)/2
  let tedge = 2n + tmid
  alter @vref[pulse] = [ 0 $&supply $&tedge 100p 100p 9.9n 20n ]
  let tread = tedge + 1.8n
  let tstop = tread + 20p
  tran 2p $&tstop 0 5p
  let tref = 9e99
  let ttap = 9e99
  let sgn = 9e99
  meas tran tref when v(ref)=$&mid rise=1
  meas tran ttap when v(tap0)=$&mid rise=2
  meas tran sgn find v(sign) at=$&tread
  if (tref > 1) or (ttap > 1) or (sgn > 9)
    echo "error: a measure failed in the balance search"
    quit 1
  end
  if abs(sgn - mid) < 0.4*supply
    echo "error: the sign has not settled 1.8 ns after the reference edge"
    quit 1
  end
  if sgn > mid
    let hi = tmid
    let moved_hi = 1
    let off_hi = ttap - tref
  else
    let lo = tmid
    let moved_lo = 1
    let off_lo = ttap - tref
  end
end
if (moved_lo = 0) or (moved_hi = 0)
  echo "error: the balance point lies outside the bracket"
  quit 1
end

* edge slope at the sampler, last run
let t_s1 = 9e99
let t_s2 = 9e99
let tedge = ttap - 0.25/fo
let level = mid - 0.1
meas tran t_s1 when v(taps)=$&level rise=1 td=$&tedge
let level = mid + 0.1
meas tran t_s2 when v(taps)=$&level rise=1 td=$&tedge
if (t_s1 > 1) or (t_s2 > 1)
  echo "error: no taps edge in the last run"
  quit 1
end

let offset_ps = (off_lo + off_hi)/2*1e12
let slope_taps_mv_ps = 0.2e-9/(t_s2 - t_s1)
echo "offset_ps = $&offset_ps"
echo "slope_taps_mv_ps = $&slope_taps_mv_ps"
.endc

.end
