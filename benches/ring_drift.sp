ring drift: frequency of one band at dac codes 32, 64 and 96
* ----------------------------------------------------------------------------
* ring_drift.sp   Ring frequency in one band at three codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and options
* ----------------------------------------------------------------------------

.option method=trap
.param band=3
.param t5_on=0 t4_on=0 t3_on=0 t2_on=0 t1_on=1 t0_on=1
vdd      vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

ven      en_in    0  {vdd}
vacq     acq_in   0  {vdd}
vlow     low_in   0  0
vt5      t5_in    0  {t5_on*vdd}
vt4      t4_in    0  {t4_on*vdd}
vt3      t3_in    0  {t3_on*vdd}
vt2      t2_in    0  {t2_on*vdd}
vt1      t1_in    0  {t1_on*vdd}
vt0      t0_in    0  {t0_on*vdd}
vband2   band2_in 0  {vdd*floor(band/4)}
vband1   band1_in 0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0   band0_in 0  {vdd*(band-2*floor(band/2))}

xbufen   en_in    vss_b vss_b vdd vdd en     sky130_fd_sc_hd__buf_2
xbufacq  acq_in   vss_b vss_b vdd vdd acq    sky130_fd_sc_hd__buf_2
xbuft6   low_in   vss_b vss_b vdd vdd therm6 sky130_fd_sc_hd__buf_2
xbuft5   t5_in    vss_b vss_b vdd vdd therm5 sky130_fd_sc_hd__buf_2
xbuft4   t4_in    vss_b vss_b vdd vdd therm4 sky130_fd_sc_hd__buf_2
xbuft3   t3_in    vss_b vss_b vdd vdd therm3 sky130_fd_sc_hd__buf_2
xbuft2   t2_in    vss_b vss_b vdd vdd therm2 sky130_fd_sc_hd__buf_2
xbuft1   t1_in    vss_b vss_b vdd vdd therm1 sky130_fd_sc_hd__buf_2
xbuft0   t0_in    vss_b vss_b vdd vdd therm0 sky130_fd_sc_hd__buf_2
xbufb3   low_in   vss_b vss_b vdd vdd bin3   sky130_fd_sc_hd__buf_2
xbufb2   low_in   vss_b vss_b vdd vdd bin2   sky130_fd_sc_hd__buf_2
xbufb1   low_in   vss_b vss_b vdd vdd bin1   sky130_fd_sc_hd__buf_2
xbufb0   low_in   vss_b vss_b vdd vdd bin0   sky130_fd_sc_hd__buf_2
xbufr2   band2_in vss_b vss_b vdd vdd band2  sky130_fd_sc_hd__buf_2
xbufr1   band1_in vss_b vss_b vdd vdd band1  sky130_fd_sc_hd__buf_2
xbufr0   band0_in vss_b vss_b vdd vdd band0  sky130_fd_sc_hd__buf_2
vgndb    vss_b 0 0

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

xbias    vdd    0 en ibias                                        bias
xdac     vdd    0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+        bin3 bin2 bin1 bin0 iint                                 dac
xctrl    vdd    0 iint acq vctl                                   ctrl
xring    vdd    0 vctl band2 band1 band0 tap2 tap1 tap0           ring

* ----------------------------------------------------------------------------
* Tap loads, first stage of the tap buffer
* ----------------------------------------------------------------------------

xload0   vdd tap0 tap_load
xload1   vdd tap1 tap_load
xload2   vdd tap2 tap_load

.subckt tap_load vdd tap
xn1      a    tap  0   0    sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp1      a    tap  vdd vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xn2      b    a    0   0    sky130_fd_pr__nfet_01v8  w=1.0 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xp2      b    a    vdd vdd  sky130_fd_pr__pfet_01v8  w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* estimate: 5 fF of wire to the tap buffer
cwire    tap  0    5f
.ends tap_load

.ic v(tap0)=0

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

* The acquisition bypass is held on so that V_ctl settles within 5 ns. The
* bypass shorts only the filter resistor, so the static frequency is that of
* acq low. Ten periods are timed after the settling time.
.control
set num_threads=1
set noaskquit
let failures = 0
echo "code f_hz" > ring_drift.txt

foreach code 32 64 96
  let units = $code/16
  let on0 = units ge 1
  let on1 = units ge 2
  let on2 = units ge 3
  let on3 = units ge 4
  let on4 = units ge 5
  let on5 = units ge 6
  alterparam t0_on = $&on0
  alterparam t1_on = $&on1
  alterparam t2_on = $&on2
  alterparam t3_on = $&on3
  alterparam t4_on = $&on4
  alterparam t5_on = $&on5
  reset
  tran 5p 30n 0 25p
  let vhalf = v(vdd)[0]/2
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(tap0)=$&vhalf rise=1 td=6n
  meas tran tlast when v(tap0)=$&vhalf rise=11 td=6n
  if (tfirst gt 0) and (tlast gt tfirst)
    let fhz = 10/(tlast - tfirst)
    echo "$code $&fhz" >> ring_drift.txt
  else
    let failures = failures + 1
    echo "$code failed" >> ring_drift.txt
  end
  destroy all
end
echo "measure failures $&failures"
.endc
.end
