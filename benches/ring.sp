ring bench: frequency of every band at dac codes 0 and 127
* ----------------------------------------------------------------------------
* ring.sp   Ring frequency over bands at codes 0 and 127
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and options
* ----------------------------------------------------------------------------

.option method=trap
.param code_on=0 band2_on=0 band1_on=0 band0_on=0
vdd      vdd    0  {vdd}
* ring and ctrl on their own supply for the power figure
vddosc   vddosc 0  {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

ven      en_in    0  {vdd}
vacq     acq_in   0  {vdd}
vtherm   therm_in 0  {code_on*vdd}
vbin     bin_in   0  {code_on*vdd}
vband2   band2_in 0  {band2_on*vdd}
vband1   band1_in 0  {band1_on*vdd}
vband0   band0_in 0  {band0_on*vdd}

xbufen   en_in    vss_b vss_b vdd vdd en     sky130_fd_sc_hd__buf_2
xbufacq  acq_in   vss_b vss_b vdd vdd acq    sky130_fd_sc_hd__buf_2
xbuft6   therm_in vss_b vss_b vdd vdd therm6 sky130_fd_sc_hd__buf_2
xbuft5   therm_in vss_b vss_b vdd vdd therm5 sky130_fd_sc_hd__buf_2
xbuft4   therm_in vss_b vss_b vdd vdd therm4 sky130_fd_sc_hd__buf_2
xbuft3   therm_in vss_b vss_b vdd vdd therm3 sky130_fd_sc_hd__buf_2
xbuft2   therm_in vss_b vss_b vdd vdd therm2 sky130_fd_sc_hd__buf_2
xbuft1   therm_in vss_b vss_b vdd vdd therm1 sky130_fd_sc_hd__buf_2
xbuft0   therm_in vss_b vss_b vdd vdd therm0 sky130_fd_sc_hd__buf_2
xbufb3   bin_in   vss_b vss_b vdd vdd bin3   sky130_fd_sc_hd__buf_2
xbufb2   bin_in   vss_b vss_b vdd vdd bin2   sky130_fd_sc_hd__buf_2
xbufb1   bin_in   vss_b vss_b vdd vdd bin1   sky130_fd_sc_hd__buf_2
xbufb0   bin_in   vss_b vss_b vdd vdd bin0   sky130_fd_sc_hd__buf_2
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
xctrl    vddosc 0 iint acq vctl                                   ctrl
xring    vddosc 0 vctl band2 band1 band0 tap2 tap1 tap0           ring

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

* start the ring away from its balance point
.ic v(tap0)=0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* The acquisition bypass is held on so that each run settles in a few ns.
* The bypass only shorts the filter resistor, so the static current and
* frequency are those of acq = 0.
.control
set num_threads=1
set noaskquit
let failures = 0
echo "band code f_ghz p_osc_mw" > ring_freq.txt

foreach band 0 1 2 3 4 5 6 7
  let bit0 = $band % 2
  let bit1 = floor($band/2) % 2
  let bit2 = floor($band/4) % 2
  alterparam band0_on = $&bit0
  alterparam band1_on = $&bit1
  alterparam band2_on = $&bit2
  * Each run lasts 5 ns for vctl to settle plus six periods of the band at
  * its slowest corner. The step limit is 1/50 of its fastest period.
  let tstop = 5e-9 + 6*(1 + 0.21*$band)/0.69e9
  let tmax = (1 + 0.18*$band)/2.1e9/50
  foreach code 0 127
    let level = $code/127
    alterparam code_on = $&level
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
    else
      let failures = failures + 1
      echo "$band $code failed" >> ring_freq.txt
    end
    destroy all
  end
end
echo "measure failures $&failures"
.endc
.end
