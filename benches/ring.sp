ring bench: frequency of every band at dac codes 0 and 127, and drift in band 3
* ----------------------------------------------------------------------------
* ring.sp   Ring range over bands and its drift at 800 MHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and options
* ----------------------------------------------------------------------------

.option method=trap
.param low_on=0 high_on=0 band2_on=0 band1_on=0 band0_on=0
vdd      vdd    0  {vdd}
* ring and ctrl on their own supply for the power figure
vddosc   vddosc 0  {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* The dac code is 127 * low_on when high_on = low_on, and 48 (three unary
* cells) with low_on = 1 and high_on = 0. Two buffers drive all eleven cells
* because the drift run is long and the inputs are static.
ven      en_in    0  {vdd}
vacq     acq_in   0  {vdd}
vlow     low_in   0  {low_on*vdd}
vhigh    high_in  0  {high_on*vdd}
vband2   band2_in 0  {band2_on*vdd}
vband1   band1_in 0  {band1_on*vdd}
vband0   band0_in 0  {band0_on*vdd}

xbufen   en_in    vss_b vss_b vdd vdd en     sky130_fd_sc_hd__buf_2
xbufacq  acq_in   vss_b vss_b vdd vdd acq    sky130_fd_sc_hd__buf_2
xbuflow  low_in   vss_b vss_b vdd vdd low    sky130_fd_sc_hd__buf_2
xbufhigh high_in  vss_b vss_b vdd vdd high   sky130_fd_sc_hd__buf_2
xbufr2   band2_in vss_b vss_b vdd vdd band2  sky130_fd_sc_hd__buf_2
xbufr1   band1_in vss_b vss_b vdd vdd band1  sky130_fd_sc_hd__buf_2
xbufr0   band0_in vss_b vss_b vdd vdd band0  sky130_fd_sc_hd__buf_2
vgndb    vss_b 0 0

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

xbias    vdd    0 en ibias                                        bias
xdac     vdd    0 ibias high high high high low low low
+        high high high high iint                                 dac
xctrl    vddosc 0 iint acq vctl                                   ctrl
xring    vddosc 0 vctl band2 band1 band0 tap2 tap1 tap0           ring

* ----------------------------------------------------------------------------
* Tap buffers and their loads
* ----------------------------------------------------------------------------

xtapbuf  vdd 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko          tapbuf

* estimate: sampler switch pair and its route
cl_taps  taps  0  15f
* estimate: window flop clock inputs
cl_clkr1 clkr1 0  4f
cl_clkr0 clkr0 0  4f
* estimate: 80 um of wire each as in the core, and the input gates
cl_clkd  clkd  0  11f
cl_clko  clko  0  18f

* Start from the ring's DC balance, where every off band plate sits close to
* its stage's mean, and kick it into oscillation. A start from .ic puts the
* plates 0.9 V off and the drift run would show their settling.
ikick    0 tap0  pwl(0 0 50p 1m 250p 1m 300p 0)

* ----------------------------------------------------------------------------
* Range sweep
* ----------------------------------------------------------------------------

* The acquisition bypass is held on so that each run settles in a few ns.
* The bypass only shorts the filter resistor, so the static current and
* frequency are those of acq = 0.
.control
set num_threads=1
set noaskquit
let failures = 0
echo "band code f_ghz p_osc_mw" > ring_freq.txt
let fbottom = -1
let ftop = -1
let ftop3 = -1

foreach band 0 1 2 3 4 5 6 7
  let bit0 = $band % 2
  let bit1 = floor($band/2) % 2
  let bit2 = floor($band/4) % 2
  alterparam band0_on = $&bit0
  alterparam band1_on = $&bit1
  alterparam band2_on = $&bit2
  * Each run lasts 5 ns for vctl to settle plus six periods of the band at
  * its slowest corner, or at 0.7 of the bottom of the band above when that
  * is shorter (a band's bottom is at least 0.78 of the one above at every
  * corner). The step limit is 1/50 of the band's fastest period, which the
  * top of the band above bounds.
  let tstop = 5e-9 + 6*(1 + 0.21*$band)/0.69e9
  let tmax = (1 + 0.18*$band)/2.1e9/50
  if fbottom gt 0
    let tstop = min(tstop, 5e-9 + 6/(0.7*fbottom*1e9))
  end
  if ftop gt 0
    let tmax = 1/(ftop*1e9)/50
  end
  foreach code 0 127
    let level = $code/127
    alterparam low_on = $&level
    alterparam high_on = $&level
    reset
    tran 5p $&tstop 0 $&tmax
    let vhalf = v(vdd)[0]/2
    let tfirst = -1
    let tlast = -1
    let iosc = 1
    meas tran tfirst when v(tap0)=$&vhalf rise=1 td=5n
    meas tran tlast when v(tap0)=$&vhalf rise=5 td=5n
    if tfirst gt 0
      if tlast gt tfirst
        meas tran iosc avg i(vddosc) from=$&tfirst to=$&tlast
      end
    end
    if (tfirst gt 0) and (tlast gt tfirst) and (iosc lt 0)
      let fghz = 4/(tlast - tfirst)/1e9
      let posc = -iosc*vhalf*2e3
      echo "$band $code $&fghz $&posc" >> ring_freq.txt
      if $code eq 0
        let fbottom = fghz
      end
      if $code eq 127
        let ftop = fghz
      end
      if ($band eq 3) and ($code eq 127)
        let ftop3 = fghz
      end
    else
      let failures = failures + 1
      echo "$band $code failed" >> ring_freq.txt
    end
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Drift run, band 3 at code 48
* ----------------------------------------------------------------------------

* 400 ns with the step limit at 1/50 of the band's top period. The whole
* tap0 waveform goes to ring_drift_wave.txt and ring_post.py takes the
* crossings. The status line is written only after a complete run.
echo "drift failed" > ring_drift.txt
if ftop3 gt 0
  alterparam band2_on = 0
  alterparam band1_on = 1
  alterparam band0_on = 1
  alterparam low_on = 1
  alterparam high_on = 0
  reset
  let tmax = 1/(ftop3*1e9)/50
  tran 5p 400n 0 $&tmax
  let vhalf = v(vdd)[0]/2
  let tend = time[length(time) - 1]
  if tend ge 399.9e-9
    wrdata ring_drift_wave.txt v(tap0)
    echo "threshold_v $&vhalf tstop_s $&tend" > ring_drift.txt
  else
    let failures = failures + 1
  end
  destroy all
else
  let failures = failures + 1
end
echo "measure failures $&failures"
.endc
.end
