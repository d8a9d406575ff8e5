model ctrl bench: integral path from a DAC code step to V_ctl
* ----------------------------------------------------------------------------
* model_ctrl.sp   DAC code step through the integral mirror
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.option method=trap

vdd      vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

@DRIVERS@

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------

xbias     vdd 0 bias_en ibias                                     bias
xdac      vdd 0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0 iint                                dac
xctrl     vdd 0 iint acq vctl                                     ctrl

* estimate: route as in pll_core
cw_vctl   vctl   0  8f
* estimate: gates of the ring's starving nfets, about 42 um2 of oxide
cring     vctl   0  0.3p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran @STEP@ @STOP@ 0 @TMAX@

.control
run
wrdata @DATA@ @VECTORS@
.endc
.end
