phase bench: static phase error of the reference and sampled tap paths
* ----------------------------------------------------------------------------
* phase.sp   Static phase error at the comparator balance point
* ----------------------------------------------------------------------------

.option method=trap
.param tper=1.25n tdel=0

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}

* 50 MHz with 100 ps edges through the kit clock buffer that drives the pin
vref   rsrc  0  pulse(0 {vdd} 1.6n 100p 100p 9.9n 20n)
xrdrv  rsrc  0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Ring taps
* ----------------------------------------------------------------------------

* A three-stage ring at 800 MHz is close to a sine at its crossing, about
* 4.5 mV/ps. Linear 400 ps ramps through 500 ohm give that slope at every
* corner, where a kit inverter would change its edge with the corner.
v0     s0    0  pulse(0 {vdd} {0.32n+tdel}        400p 400p {tper/2-400p} {tper})
v1     s1    0  pulse(0 {vdd} {0.32n+tdel-tper/3} 400p 400p {tper/2-400p} {tper})
v2     s2    0  pulse(0 {vdd} {0.32n+tdel+tper/3} 400p 400p {tper/2-400p} {tper})
r0     s0    tap0  500
r1     s1    tap1  500
r2     s2    tap2  500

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
* gm input pair, gates only
xgmvs   0  vs    0  0  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xgmvm   0  vmid  0  0  sky130_fd_pr__nfet_01v8_lvt  w=1.0 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
* estimate: divider clock, clock gate input and the refl clients
cdivk   clkd   0  10f
cgate   clko   0  5f
crefl   refl   0  10f
xearly  early  0  0  vdd  vdd  earlyb  sky130_fd_sc_hd__inv_1
xlate   late   0  0  vdd  vdd  lateb   sky130_fd_sc_hd__inv_1
xsign   sign   0  0  vdd  vdd  signb   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Balance search
* ----------------------------------------------------------------------------

.control
set num_threads=1
set lo = -200e-12
set hi = 200e-12

* the ends must bracket the rising crossing
alterparam tdel = $lo
reset
tran 5p 3.5n 0 10p
meas tran sign_lo find v(sign) at=3.45n
alterparam tdel = $hi
reset
tran 5p 3.5n 0 10p
meas tran sign_hi find v(sign) at=3.45n
if sign_hi > 0.9
  echo "error: the tap edge 200 ps late still leads"
  quit 1
end
setplot tran1
if sign_lo < 0.9
  echo "error: the tap edge 200 ps early still lags"
  quit 1
end

* bisection to 0.2 ps
repeat 11
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam tdel = $midv
  reset
  tran 5p 3.5n 0 10p
  meas tran sign_mid find v(sign) at=3.45n
  if sign_mid > 0.9
    set lo = "$midv"
  else
    set hi = "$midv"
  end
end

* balance point
let mid = ($lo + $hi)/2
set midv = "$&mid"
alterparam tdel = $midv
reset
tran 5p 3.5n 0 10p
meas tran t_ref when v(ref)=0.9 rise=1
meas tran t_tap when v(tap0)=0.9 rise=2
meas tran t_s1 when v(taps)=0.8 rise=2
meas tran t_s2 when v(taps)=1.0 rise=2
let offset_ps = (t_tap - t_ref)*1e12
let slope_taps_mv_ps = 0.2e-9/(t_s2 - t_s1)
echo "offset_ps = $&offset_ps"
echo "slope_taps_mv_ps = $&slope_taps_mv_ps"
.endc

.end
