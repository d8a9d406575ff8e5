window bench: early, inside and late over the ring phase in both modes
* ----------------------------------------------------------------------------
* window.sp   Window qualifier over the ring phase
* ----------------------------------------------------------------------------

.option method=trap
.param tper=1n tdel=0 mval=0
.param ramp={0.32*tper}
.param ttgt={3.67n+tdel}
.param dclk=0.7n

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vddrb  vddrb 0  {vdd}
vddtb  vddtb 0  {vdd}
vddsp  vddsp 0  {vdd}

* ref starts high so refs falls once and retimes mode before the sampled edge
vref   rsrc  0  pulse({vdd} 0 0.3n 100p 100p 3.1n 20n)
xrdrv  rsrc  0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Ring taps, target edge of tap0 at ttgt
* ----------------------------------------------------------------------------

.param t0={ttgt-ramp/2-tper*floor((ttgt-ramp/2)/tper)}
.param t1={ttgt-tper/3-ramp/2-tper*floor((ttgt-tper/3-ramp/2)/tper)}
.param t2={ttgt+tper/3-ramp/2-tper*floor((ttgt+tper/3-ramp/2)/tper)}
v0     s0    0  pulse(0 {vdd} {t0} {ramp} {ramp} {tper/2-ramp} {tper})
v1     s1    0  pulse(0 {vdd} {t1} {ramp} {ramp} {tper/2-ramp} {tper})
v2     s2    0  pulse(0 {vdd} {t2} {ramp} {ramp} {tper/2-ramp} {tper})
r0     s0    tap0  500
r1     s1    tap1  500
r2     s2    tap2  500

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

xrefbuf vddrb 0 ref refs refl refbuf
xtapbuf vddtb 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko tapbuf
xsp     vddsp 0 refs taps clkr1 clkr0 divout mode vmid vs sign early late sampling_path

* ----------------------------------------------------------------------------
* Divider output and mode
* ----------------------------------------------------------------------------

* A kit flop on clkd launches divout one ring cycle before the target edge and
* holds it for four cycles. Its data changes half a cycle away from clkd.
vdivd  dsrc  0  pulse(0 {vdd} {ttgt-1.5*tper+dclk} 50p 50p {4*tper} 20n)
xdivb  dsrc  0  0  vdd  vdd  divd  sky130_fd_sc_hd__buf_2
xdivf  clkd  divd  0  0  vdd  vdd  divout  sky130_fd_sc_hd__dfxtp_1

vmode  msrc  0  {mval}
xmode  msrc  0  0  vdd  vdd  mode  sky130_fd_sc_hd__buf_2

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
* gm input pair, gates only
xgmvs   0  vs    0  0  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xgmvm   0  vmid  0  0  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
* estimate: divider clock, clock gate input and the refl clients
cdivk   clkd   0  10f
cgate   clko   0  5f
crefl   refl   0  10f
* estimate: pll_core routes of early and late
cwearly early  0  12f
cwlate  late   0  12f
xearly  early  0  0  vdd  vdd  earlyb  sky130_fd_sc_hd__inv_1
xlate   late   0  0  vdd  vdd  lateb   sky130_fd_sc_hd__inv_1
xsign   sign   0  0  vdd  vdd  signb   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1
set failed = 0

foreach fname 600 1000
  let per = 1e-6/$fname
  set period = "$&per"
  alterparam tper = $period

  * balance point, mode 0
  alterparam mval = 0
  let lo = -0.2*$period
  let hi = 0.2*$period
  set lo = "$&lo"
  set hi = "$&hi"
  repeat 10
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam tdel = $midv
    reset
    tran 5p 5.05n 0 10p
    meas tran s_mid find v(sign) at=5.0n
    if s_mid > 0.9
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  let bal = ($lo + $hi)/2
  set balv = "$&bal"

  * Clock taps against the sampled taps edge at the balance point, the first
  * one later than half a period before the sampling instant. A fixed edge
  * count lands a period early at 1 GHz, where more edges precede it.
  alterparam tdel = $balv
  reset
  tran 5p 5.05n 0 10p
  meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
  let tw = t_ckn - $period/2
  meas tran t_taps when v(taps)=0.9 rise=1 td=$&tw
  let tw = t_taps - 0.6*$period
  meas tran t_r0 when v(clkr0)=0.9 rise=1 td=$&tw
  meas tran t_r1 when v(clkr1)=0.9 rise=1 td=$&t_taps
  let tw = t_taps - 0.3*$period
  meas tran t_kd when v(clkd)=0.9 rise=1 td=$&tw
  let clkr0_dev = (t_r0 - t_taps + $period/3)*1e12
  let clkr1_dev = (t_r1 - t_taps - $period/3)*1e12
  let clkd_dev = (t_kd - t_taps)*1e12
  echo "clkr0_dev_{$fname}_ps = $&clkr0_dev"
  echo "clkr1_dev_{$fname}_ps = $&clkr1_dev"
  echo "clkd_dev_{$fname}_ps = $&clkd_dev"

  * sub-sampling window edges against the sampling instant
  meas tran t_wa when v(xsp.wa)=0.9 rise=1
  meas tran t_wb when v(xsp.wb)=0.9 rise=1
  let sub_a = (t_ckn - t_wa)*1e12
  let sub_b = (t_wb - t_ckn)*1e12
  echo "sub_a_before_{$fname}_ps = $&sub_a"
  echo "sub_b_after_{$fname}_ps = $&sub_b"

  foreach modev 0 1.8
    alterparam mval = $modev

    * the ring phase moves only the sampling-mode window
    if $modev = 0
      * early edge: inside at the balance point, early half a period later
      set lo = "$balv"
      let hi = $balv + $period/2
      set hi = "$&hi"
      repeat 8
        let mid = ($lo + $hi)/2
        set midv = "$&mid"
        alterparam tdel = $midv
        reset
        tran 5p 5.05n 0 10p
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + 0.6e-9
        meas tran q_early find v(early) at=$&t_read
        if q_early > 0.9
          set hi = "$midv"
        else
          set lo = "$midv"
        end
      end
      let edge_a = (($lo + $hi)/2 - $balv)*1e12
      set edge_a = "$&edge_a"

      * late edge: inside at the balance point, late half a period earlier
      set hi = "$balv"
      let lo = $balv - $period/2
      set lo = "$&lo"
      repeat 8
        let mid = ($lo + $hi)/2
        set midv = "$&mid"
        alterparam tdel = $midv
        reset
        tran 5p 5.05n 0 10p
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + 0.6e-9
        meas tran q_late find v(late) at=$&t_read
        if q_late > 0.9
          set lo = "$midv"
        else
          set hi = "$midv"
        end
      end
      let edge_b = ($balv - ($lo + $hi)/2)*1e12
      set edge_b = "$&edge_b"

      let half = $period/2*1e12
      let margin_a = half - $edge_a
      let margin_b = half - $edge_b
      echo "a_before_{$fname}_ps = $edge_a"
      echo "b_after_{$fname}_ps = $edge_b"
      echo "margin_a_{$fname}_ps = $&margin_a"
      echo "margin_b_{$fname}_ps = $&margin_b"
    end

    * coarse sweep over 1.5 periods, states read 0.6 ns after the sampling instant
    set step = 0
    repeat 13
      let e = $balv + ($step - 6)*$period/8
      set ev = "$&e"
      alterparam tdel = $ev
      reset
      tran 5p 5.05n 0 10p
      meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
      let t_read = t_ckn + 0.6e-9
      meas tran q_early find v(early) at=$&t_read
      meas tran q_late find v(late) at=$&t_read
      meas tran q_sign find v(sign) at=$&t_read
      let e_ps = (e - $balv)*1e12
      set e_ps = "$&e_ps"
      if q_early > 0.9
        if q_late > 0.9
          echo "sweep: $fname MHz mode $modev at $e_ps ps both early and late"
          set failed = 1
        else
          echo "sweep: $fname MHz mode $modev at $e_ps ps early"
        end
      else
        if q_late > 0.9
          echo "sweep: $fname MHz mode $modev at $e_ps ps late"
        else
          echo "sweep: $fname MHz mode $modev at $e_ps ps inside"
        end
      end
      let stp = $step + 1
      set step = "$&stp"
    end
  end
end

* block power at 800 MHz in sampling mode over one reference period
alterparam tper = 1.25e-9
alterparam mval = 0
alterparam tdel = 0
reset
tran 10p 25.0n 0 20p
let prb = -v(vddrb)*i(vddrb)*1e3
let ptb = -v(vddtb)*i(vddtb)*1e3
let psp = -v(vddsp)*i(vddsp)*1e3
meas tran p_rb avg prb from=4.5n to=24.5n
meas tran p_tb avg ptb from=4.5n to=24.5n
meas tran p_sp avg psp from=4.5n to=24.5n
echo "power_refbuf_mw = $&p_rb"
echo "power_tapbuf_mw = $&p_tb"
echo "power_sampling_path_mw = $&p_sp"

if $failed = 1
  echo "error: a state read early and late at once"
  quit 1
end
.endc

.end
