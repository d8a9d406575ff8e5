ctrl design bench: mirror pole, acquisition settling and the step at release
* ----------------------------------------------------------------------------
* ctrl.sp   Integral mirror pole, bypass settling and release step
* ----------------------------------------------------------------------------

.option method=trap

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------

vdd      vdd    0  {vdd}

* Code 84 (unary 0 to 4 on, binary 0100) with bin0 toggling every reference
* cycle, a mean of 84.5 LSB whose instantaneous code is half an LSB off.
* acq falls at 1402 ns, 2 ns after a code change, as the logic drives it,
* when the filter has settled from the start. At 2 us the code steps to 100
* (binary 0100 to unary 5 and binary 0100).
* The bias is enabled at 10 ns, as the sequencer does after reset.
ven      en_in    0  pwl(0 0 10n 0 10.2n {vdd})
vacq     acq_in   0  pwl(0 {vdd} 1402n {vdd} 1402.1n 0)
vunit    unit_in  0  {vdd}
vunit5   unit5_in 0  pwl(0 0 2000n 0 2000.1n {vdd})
vbin2    bin2_in  0  {vdd}
vbin0    bin0_in  0  pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
vzero    zero_in  0  0
vstop    stop_in  0  pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
vgndb    vss_b    0  0

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

xbufen   en_in    vss_b vss_b vdd vdd en     sky130_fd_sc_hd__buf_2
xbufacq  acq_in   vss_b vss_b vdd vdd acq    sky130_fd_sc_hd__buf_2
xbuft6   zero_in  vss_b vss_b vdd vdd therm6 sky130_fd_sc_hd__buf_2
xbuft5   unit5_in vss_b vss_b vdd vdd therm5 sky130_fd_sc_hd__buf_2
xbuft4   unit_in  vss_b vss_b vdd vdd therm4 sky130_fd_sc_hd__buf_2
xbuft3   unit_in  vss_b vss_b vdd vdd therm3 sky130_fd_sc_hd__buf_2
xbuft2   unit_in  vss_b vss_b vdd vdd therm2 sky130_fd_sc_hd__buf_2
xbuft1   unit_in  vss_b vss_b vdd vdd therm1 sky130_fd_sc_hd__buf_2
xbuft0   unit_in  vss_b vss_b vdd vdd therm0 sky130_fd_sc_hd__buf_2
xbufb3   zero_in  vss_b vss_b vdd vdd bin3   sky130_fd_sc_hd__buf_2
xbufb2   bin2_in  vss_b vss_b vdd vdd bin2   sky130_fd_sc_hd__buf_2
xbufb1   zero_in  vss_b vss_b vdd vdd bin1   sky130_fd_sc_hd__buf_2
xtoggle  bin0_in  stop_in vss_b vss_b vdd vdd bin0 sky130_fd_sc_hd__and2_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The ring's gates on vctl set only that node's own few-ns settling, so the
* bench leaves the ring out and runs in seconds.

xbias    vdd 0 en ibias                                           bias
xdac     vdd 0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+        bin3 bin2 bin1 bin0 iint                                 dac
xctrl    vdd 0 iint acq vctl                                      ctrl

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The release step is the output gate's move from the filter node just
* before release, in LSB of the gate voltage at the 84 to 85 toggle.

.control
set num_threads=1
tran 20p 2.8u 0 0.2n

* A failed meas leaves its vector as it was, so each starts at a sentinel
* and any sentinel left makes the run print measure_failures above 0.
let failures = 0
let g84 = 9e99
let g85 = 9e99
let t_half = 9e99
let f_before = 9e99
let g_after = 9e99
let g_start = 9e99
let g_end = 9e99
let t_tau = 9e99

* LSB of the gate voltage from the toggle in acquisition
meas tran g84 find v(xctrl.lpg) at=1379n
meas tran g85 find v(xctrl.lpg) at=1399n
if (g84 > 10) or (g85 > 10)
  let failures = failures + 1
end
let lsb_mv = abs(g84 - g85)*1e3
echo "lsb_mv = $&lsb_mv"

* settling of the gate to a code change in acquisition
let target = (g84 + g85)/2
meas tran t_half when v(xctrl.lpg)=$&target cross=1 td=1380n
if t_half > 1
  let failures = failures + 1
end
let settle_ns = (t_half - 1380e-9)*1e9
echo "acq_half_settle_ns = $&settle_ns"

* step at release
meas tran f_before find v(xctrl.filt) at=1401n
meas tran g_after find v(xctrl.lpg) at=1420n
if (f_before > 10) or (g_after > 10)
  let failures = failures + 1
end
let release_lsb = (g_after - f_before)*1e3/lsb_mv
echo "release_step_lsb = $&release_lsb"

* mirror pole from the 84.5 to 100 step
meas tran g_start avg v(xctrl.lpg) from=1960n to=2000n
meas tran g_end find v(xctrl.lpg) at=2790n
if (g_start > 10) or (g_end > 10)
  let failures = failures + 1
end
let g_tau = g_start + (g_end - g_start)*0.632
meas tran t_tau when v(xctrl.lpg)=$&g_tau cross=1 td=2000n
if t_tau > 1
  let failures = failures + 1
end
let tau_ns = (t_tau - 2000e-9)*1e9
echo "pole_tau_ns = $&tau_ns"
echo "measure_failures = $&failures"
.endc
.end
