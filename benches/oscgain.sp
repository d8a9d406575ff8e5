oscgain design bench: oscillator gains for the loop at 800 MHz
* ----------------------------------------------------------------------------
* oscgain.sp   Oscillator gains for the loop at 800 MHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and options
* ----------------------------------------------------------------------------

.option method=trap
.param code=48 enable_a=1 enable_b=0 acq_on=1 kick=0 step_on=0
.param therms={floor(code/16)} bins={code - 16*floor(code/16)}
vdd      vdd     0  {vdd}
* ring and ctrl of chain a on their own supply for the power figure
vddosc   vddosc  0  {vdd}
vddbias  vddbias 0  {vdd}
vgndb    vss_b   0  0

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

.subckt oscgain_buf in out vdd vss
xbuf     in vss vss vdd vdd out  sky130_fd_sc_hd__buf_2
.ends oscgain_buf

* dac code of chain a
vt6      t6_in  0  {vdd*min(max(therms - 6, 0), 1)}
vt5      t5_in  0  {vdd*min(max(therms - 5, 0), 1)}
vt4      t4_in  0  {vdd*min(max(therms - 4, 0), 1)}
vt3      t3_in  0  {vdd*min(max(therms - 3, 0), 1)}
vt2      t2_in  0  {vdd*min(max(therms - 2, 0), 1)}
vt1      t1_in  0  {vdd*min(max(therms - 1, 0), 1)}
vt0      t0_in  0  {vdd*min(max(therms, 0), 1)}
vb3      b3_in  0  {vdd*floor(bins/8)}
vb2      b2_in  0  {vdd*(floor(bins/4) - 2*floor(bins/8))}
vb1      b1_in  0  {vdd*(floor(bins/2) - 2*floor(bins/4))}
vb0      b0_in  0  {vdd*(bins - 2*floor(bins/2))}
xbt6     t6_in  therm6 vdd vss_b  oscgain_buf
xbt5     t5_in  therm5 vdd vss_b  oscgain_buf
xbt4     t4_in  therm4 vdd vss_b  oscgain_buf
xbt3     t3_in  therm3 vdd vss_b  oscgain_buf
xbt2     t2_in  therm2 vdd vss_b  oscgain_buf
xbt1     t1_in  therm1 vdd vss_b  oscgain_buf
xbt0     t0_in  therm0 vdd vss_b  oscgain_buf
xbb3     b3_in  bin3   vdd vss_b  oscgain_buf
xbb2     b2_in  bin2   vdd vss_b  oscgain_buf
xbb1     b1_in  bin1   vdd vss_b  oscgain_buf
xbb0     b0_in  bin0   vdd vss_b  oscgain_buf

* band 3
vhigh    high_in 0  {vdd}
xbr2     vss_b   band2 vdd vss_b  oscgain_buf
xbr1     high_in band1 vdd vss_b  oscgain_buf
xbr0     high_in band0 vdd vss_b  oscgain_buf

vena     ena_in 0  {enable_a*vdd}
venb     enb_in 0  {enable_b*vdd}
vacq     acq_in 0  {acq_on*vdd}
xbena    ena_in ena vdd vss_b  oscgain_buf
xbenb    enb_in enb vdd vss_b  oscgain_buf
xbacq    acq_in acq vdd vss_b  oscgain_buf

* chain b code steps from 64 to 80 at 20 ns
vstep    step_in 0  pwl(0 0 20n 0 20.1n {step_on*vdd})
xbstep   step_in stepb vdd vss_b  oscgain_buf
xbhib    enb_in  hib   vdd vss_b  oscgain_buf

* ----------------------------------------------------------------------------
* Chain a, oscillator with its tap buffers
* ----------------------------------------------------------------------------

xbiasa   vddbias 0 ena ibiasa                                     bias
xdaca    vdd     0 ibiasa therm6 therm5 therm4 therm3 therm2 therm1 therm0
+        bin3 bin2 bin1 bin0 idaca                                dac
vidaca   iinta   idaca 0
xctrla   vddosc  0 iinta acq vctl                                 ctrl
xring    vddosc  0 vctl band2 band1 band0 tap2 tap1 tap0          ring

xtapbuf  vdd     0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko     tapbuf

* estimate: sampler switch pair and its route
cl_taps  taps  0  15f
* estimate: window flop clock inputs
cl_clkr1 clkr1 0  4f
cl_clkr0 clkr0 0  4f
* estimate: 80 um of wire each as in the core, and the input gates
cl_clkd  clkd  0  11f
cl_clko  clko  0  18f

* charge kick into vctl at 20 ns, 250 ps of flat top between 50 ps edges
ikick    0 vctl  pwl(0 0 20n 0 20.05n {kick} 20.25n {kick} 20.3n 0)

* Start from the ring's DC balance, where the off band plates sit close to
* their stages' mean, and kick it into oscillation.
istart   0 tap0  pwl(0 0 50p 1m 250p 1m 300p 0)

* ----------------------------------------------------------------------------
* Chain b, mirror alone
* ----------------------------------------------------------------------------

xbiasb   vdd 0 enb ibiasb                                         bias
xdacb    vdd 0 ibiasb vss_b vss_b stepb hib hib hib hib
+        vss_b vss_b vss_b vss_b iintb                            dac
xctrlb   vdd 0 iintb acq vctlb                                    ctrl

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit
let failures = 0

* --- frequency, dac current and power against code, band 3, acq = 1 ---
foreach code 0 40 48 56 63 64 127
  alterparam code = $code
  reset
  tran 5p 25n 0 5p
  let vhalf = v(vdd)[0]/2
  let tfirst = -1
  let tlast = -1
  let iosc = 1
  let idac = -1
  let ibias = 1
  meas tran tfirst when v(tap0)=$&vhalf rise=1 td=8n
  meas tran tlast when v(tap0)=$&vhalf rise=9 td=8n
  if (tfirst gt 0) and (tlast gt tfirst)
    meas tran iosc avg i(vddosc) from=$&tfirst to=$&tlast
    meas tran idac avg i(vidaca) from=$&tfirst to=$&tlast
    meas tran ibias avg i(vddbias) from=$&tfirst to=$&tlast
  end
  if (tfirst gt 0) and (tlast gt tfirst) and (iosc lt 0) and (idac gt 0) and (ibias lt 0)
    let fmhz = 8/(tlast - tfirst)/1e6
    let iua = idac*1e6
    let posc = -iosc*2*vhalf*1e3
    let pbias = -ibias*2*vhalf*1e3
    set f_$code = "$&fmhz"
    set i_$code = "$&iua"
    set p_$code = "$&posc"
    set pb_$code = "$&pbias"
  else
    let failures = failures + 1
    set f_$code = "0"
    set i_$code = "0"
    set p_$code = "0"
    set pb_$code = "0"
  end
  destroy all
end
alterparam code = 48

* --- charge kick on vctl at code 48 ---
* 32 rising edges after 20 ns, unkicked and with +2.5 fC and -2.5 fC
let edges_none = vector(32)
let edges_plus = vector(32)
let edges_minus = vector(32)
foreach kick 0 10u -10u
  alterparam kick = $kick
  reset
  tran 5p 62n 0 5p
  set simplot = $curplot
  let vhalf = v(vdd)[0]/2
  let edge = 1
  while edge le 32
    let tedge = -1
    meas tran tedge when v(tap0)=$&vhalf rise=$&edge td=20n
    if tedge le 0
      let failures = failures + 1
    end
    set value = "$&tedge"
    set slot = "$&edge"
    setplot const
    if $kick eq 0
      let edges_none[$slot - 1] = $value
    end
    if $kick eq 10u
      let edges_plus[$slot - 1] = $value
    end
    if $kick eq -10u
      let edges_minus[$slot - 1] = $value
    end
    setplot $simplot
    let edge = edge + 1
  end
  destroy all
end
alterparam kick = 0

* --- integral mirror step, chain b alone ---
alterparam enable_a = 0
alterparam enable_b = 1
alterparam step_on = 1
foreach acq 0 1
  alterparam acq_on = $acq
  reset
  if $acq eq 0
    tran 100p 1220n 0 1n
    let tend = 1200n
  else
    tran 10p 120n 0 100p
    let tend = 110n
  end
  let vstart = -1
  let vend = -1
  meas tran vstart find v(vctlb) at=19n
  meas tran vend find v(vctlb) at=$&tend
  let t63 = -1
  let t10 = -1
  let t90 = -1
  if (vstart gt 0) and (vend gt vstart)
    let v63 = vstart + 0.632*(vend - vstart)
    let v10 = vstart + 0.1*(vend - vstart)
    let v90 = vstart + 0.9*(vend - vstart)
    meas tran t63 when v(vctlb)=$&v63 rise=1 td=20n
    meas tran t10 when v(vctlb)=$&v10 rise=1 td=20n
    meas tran t90 when v(vctlb)=$&v90 rise=1 td=20n
  end
  if (t63 gt 0) and (t10 gt 0) and (t90 gt t10)
    let tau = (t63 - 20.05e-9)*1e9
    let rise = (t90 - t10)*1e9
    let dv = (vend - vstart)*1e3
    set tau_$acq = "$&tau"
    set rise_$acq = "$&rise"
    set dv_$acq = "$&dv"
  else
    let failures = failures + 1
  end
  destroy all
end

* --- figures ---
if failures eq 0
  let f800 = $f_48
  let lsb = ($f_56 - $f_40)/16
  let step64 = $f_64 - $f_63
  let ioff = $i_0
  let ilsb = ($i_56 - $i_40)/16
  let imax = $i_127
  let posc = $p_48
  let pbias = $pb_48
  let span = 100*($f_127/$f_0 - 1)

  * edge advance after the kick settles, mean of edges 29 to 32
  setplot const
  let advance_plus = edges_plus - edges_none
  let advance_minus = edges_minus - edges_none
  let plus = mean(advance_plus[28,31])
  let minus = mean(advance_minus[28,31])
  let kplus = -plus/2.5e-15*1e-3
  let kminus = minus/2.5e-15*1e-3

  * time at which the advance reaches 63 % of its final value
  let tau_phase = -1
  let before = 0
  let tbefore = 20.15e-9
  let edge = 0
  while edge lt 28
    let shift = advance_plus[edge]/plus
    let tnow = edges_none[edge]
    if (shift ge 0.632) and (tau_phase lt 0)
      let tcross = tbefore + (0.632 - before)/(shift - before)*(tnow - tbefore)
      let tau_phase = (tcross - 20.15e-9)*1e9
    end
    let before = shift
    let tbefore = tnow
    let edge = edge + 1
  end

  if tau_phase gt 0
    echo "f_code48_mhz = $&f800"
    echo "span_b3_pct = $&span"
    echo "lsb_step_mhz = $&lsb"
    echo "step_63_64_mhz = $&step64"
    echo "i_off_ua = $&ioff"
    echo "i_lsb_ua = $&ilsb"
    echo "i_max_ua = $&imax"
    echo "p_osc_mw = $&posc"
    echo "p_bias_mw = $&pbias"
    echo "k_plus_ps_per_fc = $&kplus"
    echo "k_minus_ps_per_fc = $&kminus"
    echo "vctl_tau_ns = $&tau_phase"
    echo "mirror_tau_acq0_ns = $tau_0"
    echo "mirror_rise_acq0_ns = $rise_0"
    echo "mirror_tau_acq1_ns = $tau_1"
    echo "mirror_rise_acq1_ns = $rise_1"
    echo "mirror_step_mv = $dv_0"
  else
    echo "oscgain: no 63 % point in the kick response"
  end
else
  echo "oscgain: $&failures measures failed, no figures"
end
.endc
.end
