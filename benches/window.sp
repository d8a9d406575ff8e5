window bench: early, inside and late over the ring phase in both modes and on entry to sampling
* ----------------------------------------------------------------------------
* window.sp   Window qualifier over the ring phase and at mode entry
* ----------------------------------------------------------------------------

.option method=trap
.param tper=1n tdel=0 mval=0
.param tsw=1 msw=0 tdiv=0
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
vdivd  dsrc  0  pulse(0 {vdd} {ttgt-1.5*tper+dclk+tdiv} 50p 50p {4*tper} 20n)
xdivb  dsrc  0  0  vdd  vdd  divd  sky130_fd_sc_hd__buf_2
xdivf  clkd  divd  0  0  vdd  vdd  divout  sky130_fd_sc_hd__dfxtp_1

* mode steps from mval to msw at tsw, once the entry case sets tsw
vmode  msrc  0  pwl(0 {mval} {tsw} {mval} {tsw+100p} {msw})
xmode  msrc  0  0  vdd  vdd  mode  sky130_fd_sc_hd__buf_2

* moder starts at the level of mode, so the first refs falling edge leaves
* the entry mask low in both steady modes
.ic v(xsp.xfm.qn)={mval > 0.9 ? 0 : vdd}

* divout starts low, as after a restart. Its flop's operating point can
* otherwise settle near mid-rail, and when the taps start late in the run no
* clkd edge comes before divd rises, so divout stays high and B0 reads high
* a whole window early (seen at ff, 0.6 GHz).
.ic v(xdivf.a_891_413#)=0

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

* A measure that fails keeps the value that its name held, so each one is
* preceded by 9e99 and checked before use.

* States are read 0.9 ns after ckn falls. The logic takes them on refs
* falling, about 10 ns later, and the sub-sampling path settles in about
* 0.65 ns at ss, so the settle figures below give the margin to gm's pulse.
set read_delay = 0.9e-9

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
    let s_mid = 9e99
    meas tran s_mid find v(sign) at=5.0n
    if s_mid > 9
      echo "error: no sign in the balance search at $fname MHz"
      quit 1
    end
    if s_mid > 0.9
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  let bal = ($lo + $hi)/2
  set balv = "$&bal"
  let bal_ps = bal*1e12
  echo "balance_{$fname}_ps = $&bal_ps"
  set settle_max = 0
  set flip_settle_max = 0
  set sub_early = 0
  set sub_late = 0

  * Clock taps against the sampled taps edge at the balance point, the first
  * one later than half a period before the sampling instant. A fixed edge
  * count lands a period early at 1 GHz, where more edges precede it.
  alterparam tdel = $balv
  reset
  tran 5p 5.05n 0 10p
  let t_ckn = 9e99
  meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
  let tw = t_ckn - $period/2
  let t_taps = 9e99
  meas tran t_taps when v(taps)=0.9 rise=1 td=$&tw
  let tw = t_taps - 0.6*$period
  let t_r0 = 9e99
  let t_r1 = 9e99
  let t_kd = 9e99
  meas tran t_r0 when v(clkr0)=0.9 rise=1 td=$&tw
  meas tran t_r1 when v(clkr1)=0.9 rise=1 td=$&t_taps
  let tw = t_taps - 0.3*$period
  meas tran t_kd when v(clkd)=0.9 rise=1 td=$&tw

  * sub-sampling window edges against the sampling instant
  let t_wa = 9e99
  let t_wb = 9e99
  meas tran t_wa when v(xsp.wa)=0.9 rise=1
  meas tran t_wb when v(xsp.wb)=0.9 rise=1
  if (t_ckn > 1) or (t_taps > 1) or (t_r0 > 1) or (t_r1 > 1) or (t_kd > 1) or (t_wa > 1) or (t_wb > 1)
    echo "error: a clock or window edge is missing at $fname MHz"
    quit 1
  end
  let clkr0_dev = (t_r0 - t_taps + $period/3)*1e12
  let clkr1_dev = (t_r1 - t_taps - $period/3)*1e12
  let clkd_dev = (t_kd - t_taps)*1e12
  echo "clkr0_dev_{$fname}_ps = $&clkr0_dev"
  echo "clkr1_dev_{$fname}_ps = $&clkr1_dev"
  echo "clkd_dev_{$fname}_ps = $&clkd_dev"
  let sub_a = (t_ckn - t_wa)*1e12
  let sub_b = (t_wb - t_ckn)*1e12
  echo "sub_a_before_{$fname}_ps = $&sub_a"
  echo "sub_b_after_{$fname}_ps = $&sub_b"

  foreach modev 0 1.8
    alterparam mval = $modev

    * sampling-mode window edges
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
        tran 5p 5.5n 0 10p
        let t_ckn = 9e99
        let q_early = 9e99
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + $read_delay
        meas tran q_early find v(early) at=$&t_read
        if q_early > 9
          echo "error: early not read in the A edge search at $fname MHz"
          quit 1
        end
        * last move of early or late after the sampling instant
        let n_pts = length(time)
        let i_hi = n_pts - 1
        let i_lo = n_pts - 2
        let e_hi = v(early) gt 0.9
        let l_hi = v(late) gt 0.9
        let moves = abs(e_hi[1,$&i_hi] - e_hi[0,$&i_lo]) + abs(l_hi[1,$&i_hi] - l_hi[0,$&i_lo])
        let s_run = vecmax(time[1,$&i_hi]*(moves gt 0)) - t_ckn
        if s_run > $flip_settle_max
          set flip_settle_max = "$&s_run"
        end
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
        tran 5p 5.5n 0 10p
        let t_ckn = 9e99
        let q_late = 9e99
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + $read_delay
        meas tran q_late find v(late) at=$&t_read
        if q_late > 9
          echo "error: late not read in the B edge search at $fname MHz"
          quit 1
        end
        * last move of early or late after the sampling instant
        let n_pts = length(time)
        let i_hi = n_pts - 1
        let i_lo = n_pts - 2
        let e_hi = v(early) gt 0.9
        let l_hi = v(late) gt 0.9
        let moves = abs(e_hi[1,$&i_hi] - e_hi[0,$&i_lo]) + abs(l_hi[1,$&i_hi] - l_hi[0,$&i_lo])
        let s_run = vecmax(time[1,$&i_hi]*(moves gt 0)) - t_ckn
        if s_run > $flip_settle_max
          set flip_settle_max = "$&s_run"
        end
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

    * ------------------------------------------------------------------------
    * Sub-sampling window on taps
    * ------------------------------------------------------------------------
    * The window must read late a quarter period before the balance point,
    * inside at it and early a quarter period after it. Each flip is then
    * found between those points, so no search can land on the falling taps
    * edge half a period away.
    if $modev > 0.9
      set ends = ""
      foreach quarter -1 0 1
        let e = $balv + $quarter*$period/4
        set ev = "$&e"
        alterparam tdel = $ev
        reset
        tran 5p 5.5n 0 10p
        let t_ckn = 9e99
        let q_early = 9e99
        let q_late = 9e99
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + $read_delay
        meas tran q_early find v(early) at=$&t_read
        meas tran q_late find v(late) at=$&t_read
        if (q_early > 9) or (q_late > 9)
          echo "error: early or late not read at a quarter period in sub-sampling at $fname MHz"
          quit 1
        end
        let state = (q_early gt 0.9) + 2*(q_late gt 0.9)
        set ends = "$ends $&state"
        if $quarter = -1
          set state_m4 = "$&state"
        end
        if $quarter = 0
          set state_0 = "$&state"
        end
        if $quarter = 1
          set state_p4 = "$&state"
        end
      end
      if ($state_m4 ne 2) or ($state_0 ne 0) or ($state_p4 ne 1)
        echo "error: the sub-sampling window at $fname MHz reads$ends (early + 2 late) at -T/4, 0 and +T/4, not late, inside and early"
        quit 1
      end

      * early flip: inside at the balance point, early a quarter period later
      set lo = "$balv"
      let hi = $balv + $period/4
      set hi = "$&hi"
      repeat 8
        let mid = ($lo + $hi)/2
        set midv = "$&mid"
        alterparam tdel = $midv
        reset
        tran 5p 5.5n 0 10p
        let t_ckn = 9e99
        let q_early = 9e99
        let q_late = 9e99
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + $read_delay
        meas tran q_early find v(early) at=$&t_read
        meas tran q_late find v(late) at=$&t_read
        if (q_early > 9) or (q_late > 9)
          echo "error: early or late not read in the sub-sampling early search at $fname MHz"
          quit 1
        end
        * last move of early or late after the sampling instant
        let n_pts = length(time)
        let i_hi = n_pts - 1
        let i_lo = n_pts - 2
        let e_hi = v(early) gt 0.9
        let l_hi = v(late) gt 0.9
        let moves = abs(e_hi[1,$&i_hi] - e_hi[0,$&i_lo]) + abs(l_hi[1,$&i_hi] - l_hi[0,$&i_lo])
        let s_run = vecmax(time[1,$&i_hi]*(moves gt 0)) - t_ckn
        if s_run > $flip_settle_max
          set flip_settle_max = "$&s_run"
        end
        if q_late > 0.9
          echo "error: late read after the balance point in sub-sampling at $fname MHz"
          quit 1
        end
        if q_early > 0.9
          set hi = "$midv"
        else
          set lo = "$midv"
        end
      end
      let sub_early = (($lo + $hi)/2 - $balv)*1e12
      set sub_early = "$&sub_early"

      * late flip: late a quarter period before the balance point, inside at it
      let lo = $balv - $period/4
      set lo = "$&lo"
      set hi = "$balv"
      repeat 8
        let mid = ($lo + $hi)/2
        set midv = "$&mid"
        alterparam tdel = $midv
        reset
        tran 5p 5.5n 0 10p
        let t_ckn = 9e99
        let q_early = 9e99
        let q_late = 9e99
        meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
        let t_read = t_ckn + $read_delay
        meas tran q_early find v(early) at=$&t_read
        meas tran q_late find v(late) at=$&t_read
        if (q_early > 9) or (q_late > 9)
          echo "error: early or late not read in the sub-sampling late search at $fname MHz"
          quit 1
        end
        * last move of early or late after the sampling instant
        let n_pts = length(time)
        let i_hi = n_pts - 1
        let i_lo = n_pts - 2
        let e_hi = v(early) gt 0.9
        let l_hi = v(late) gt 0.9
        let moves = abs(e_hi[1,$&i_hi] - e_hi[0,$&i_lo]) + abs(l_hi[1,$&i_hi] - l_hi[0,$&i_lo])
        let s_run = vecmax(time[1,$&i_hi]*(moves gt 0)) - t_ckn
        if s_run > $flip_settle_max
          set flip_settle_max = "$&s_run"
        end
        if q_early > 0.9
          echo "error: early read before the balance point in sub-sampling at $fname MHz"
          quit 1
        end
        if q_late > 0.9
          set lo = "$midv"
        else
          set hi = "$midv"
        end
      end
      let sub_late = ($balv - ($lo + $hi)/2)*1e12
      set sub_late = "$&sub_late"

      echo "sub_early_{$fname}_ps = $sub_early"
      echo "sub_late_{$fname}_ps = $sub_late"
    end

    * coarse sweep over 1.5 periods
    set step = 0
    repeat 13
      let e = $balv + ($step - 6)*$period/8
      set ev = "$&e"
      alterparam tdel = $ev
      reset
      tran 5p 5.5n 0 10p
      let t_ckn = 9e99
      let q_early = 9e99
      let q_late = 9e99
      let q_sign = 9e99
      meas tran t_ckn when v(xsp.ckn)=0.9 fall=1
      let t_read = t_ckn + $read_delay
      meas tran q_early find v(early) at=$&t_read
      meas tran q_late find v(late) at=$&t_read
      meas tran q_sign find v(sign) at=$&t_read
      if (q_early > 9) or (q_late > 9) or (q_sign > 9)
        echo "error: a state not read in the sweep at $fname MHz"
        quit 1
      end
      * last move of early or late after the sampling instant
      let n_pts = length(time)
      let i_hi = n_pts - 1
      let i_lo = n_pts - 2
      let e_hi = v(early) gt 0.9
      let l_hi = v(late) gt 0.9
      let moves = abs(e_hi[1,$&i_hi] - e_hi[0,$&i_lo]) + abs(l_hi[1,$&i_hi] - l_hi[0,$&i_lo])
      let s_run = vecmax(time[1,$&i_hi]*(moves gt 0)) - t_ckn
      if s_run > $settle_max
        set settle_max = "$&s_run"
      end
      * in sub-sampling every phase outside the flips must read out of the
      * window, the falling edge's half period included, and every phase
      * between them inside
      if $modev > 0.9
        let x_ps = (e - $balv)*1e12 - $period*1e12*floor(((e - $balv)/$period) + 0.5)
        let outside = (x_ps gt $sub_early) | (x_ps lt -$sub_late)
        let inside_read = (q_early lt 0.9) & (q_late lt 0.9)
        if outside and inside_read
          echo "error: sub-sampling reads inside $&x_ps ps from the balance point at $fname MHz"
          set failed = 1
        end
        if (outside = 0) and (inside_read = 0)
          echo "error: sub-sampling reads out of the window $&x_ps ps from the balance point at $fname MHz"
          set failed = 1
        end
      end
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

  * Latest move of early or late after ckn, in the sweeps and in the edge
  * searches, whose last runs lie within a picosecond or two of a flip
  let settle_ps = $settle_max*1e12
  let flip_settle_ps = $flip_settle_max*1e12
  echo "settle_{$fname}_ps = $&settle_ps"
  echo "flip_settle_{$fname}_ps = $&flip_settle_ps"

  * --------------------------------------------------------------------------
  * Entry to sampling mode
  * --------------------------------------------------------------------------
  * Three samples 20 ns apart at one ring phase. mode falls 3.4 ns after the
  * first, as the logic drives it, and divout starts before the third, as
  * after a divider restart. The second must read inside with divout still
  * low, and the third must read as the steady sweep does. States are coded
  * as early + 2 late. Offsets: balance, mid-way into the early region and
  * mid-way into the late region. The first sample reads the sub-sampling
  * window: inside at balance, and out of the window in both regions, which
  * lie near half a period from balance, where the falling taps edge meets
  * the window and either reading can come.
  alterparam mval = 1.8
  alterparam msw = 0
  alterparam tsw = 6.9e-9
  alterparam tdiv = 40e-9
  foreach kind 0 1 2
    if $kind = 0
      let e = $balv
    end
    if $kind = 1
      let e = $balv + ($edge_a*1e-12 + $period/2)/2
    end
    if $kind = 2
      let e = $balv - ($edge_b*1e-12 + $period/2)/2
    end
    set ev = "$&e"
    let e_ps = (e - $balv)*1e12
    set e_ps = "$&e_ps"
    alterparam tdel = $ev
    reset
    tran 5p 45.5n 0 10p

    set states = ""
    set signs = ""
    foreach shift 0 20e-9 40e-9
      let t_ckn = 9e99
      let q_early = 9e99
      let q_late = 9e99
      let q_sign = 9e99
      let q_div = 9e99
      let q_mode = 9e99
      meas tran t_ckn when v(xsp.ckn)=0.9 fall=1 td=$shift
      let t_read = t_ckn + $read_delay
      meas tran q_early find v(early) at=$&t_read
      meas tran q_late find v(late) at=$&t_read
      meas tran q_sign find v(sign) at=$&t_read
      * divout over the cycle before the sample, from the switch on
      if $shift = 0
        let q_div = 0
      else
        let t_from = t_ckn - 17.1e-9
        meas tran q_div max v(divout) from=$&t_from to=$&t_ckn
      end
      meas tran q_mode find v(xsp.moder) at=$&t_ckn
      if (t_ckn > 1) or (q_early > 9) or (q_late > 9) or (q_sign > 9) or (q_div > 9) or (q_mode > 9)
        echo "error: a state not read in the entry case at $fname MHz"
        quit 1
      end
      let state = (q_early gt 0.9) + 2*(q_late gt 0.9)
      let sign_bit = q_sign gt 0.9
      set states = "$states $&state"
      set signs = "$signs $&sign_bit"
      if $shift = 0
        if q_mode < 0.9
          echo "error: mode retimed to sampling before the first sample at $fname MHz"
          quit 1
        end
        let state_sub = state
        set state_sub = "$&state_sub"
      end
      if $shift = 20e-9
        if (q_mode > 0.9) or (q_div > 0.9)
          echo "error: the entry sample at $fname MHz is not in sampling mode with divout low"
          quit 1
        end
        let state_entry = state
        let sign_entry = sign_bit
        set state_entry = "$&state_entry"
        set sign_entry = "$&sign_entry"
      end
      if $shift = 40e-9
        if q_div < 0.9
          echo "error: divout does not run before the third sample at $fname MHz"
          quit 1
        end
        let state_next = state
        let sign_next = sign_bit
        set state_next = "$&state_next"
        set sign_next = "$&sign_next"
      end
    end
    echo "entry: $fname MHz at $e_ps ps, states$states, signs$signs"
    if ($kind = 0) and ($state_sub ne 0)
      set sub_wrong = 1
    else
      set sub_wrong = 0
    end
    if ($kind > 0) and ($state_sub = 0)
      set sub_wrong = 1
    end
    if ($sub_wrong = 1) or ($state_entry ne 0) or ($state_next ne $kind)
      echo "entry: $fname MHz at $e_ps ps reads otherwise than expected"
      set failed = 1
    end
    if ($kind > 0) and ($sign_entry ne $sign_next)
      echo "entry: $fname MHz at $e_ps ps, the comparator decided otherwise at the entry sample"
      set failed = 1
    end
  end
  alterparam tsw = 1
  alterparam tdiv = 0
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
let p_rb = 9e99
let p_tb = 9e99
let p_sp = 9e99
meas tran p_rb avg prb from=4.5n to=24.5n
meas tran p_tb avg ptb from=4.5n to=24.5n
meas tran p_sp avg psp from=4.5n to=24.5n
if (p_rb > 1e9) or (p_tb > 1e9) or (p_sp > 1e9)
  echo "error: a power measure failed"
  quit 1
end
echo "power_refbuf_mw = $&p_rb"
echo "power_tapbuf_mw = $&p_tb"
echo "power_sampling_path_mw = $&p_sp"

if $failed = 1
  echo "error: a state read early and late at once, a sub-sampling reading disagreed with its flips, or the entry case failed"
  quit 1
end
.endc

.end
