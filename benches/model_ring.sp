model ring bench: ring frequency at one band and DAC code, and start from enable
* ----------------------------------------------------------------------------
* model_ring.sp   Ring with tap buffers, DAC, ctrl and bias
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
* Oscillator and control
* ----------------------------------------------------------------------------

xbias     vdd 0 bias_en ibias                                     bias
xdac      vdd 0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0 iint                                dac
xctrl     vdd 0 iint acq vctl                                     ctrl
xring     vdd 0 vctl band2 band1 band0 tap2 tap1 tap0             ring
xtapbuf   vdd 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko         tapbuf

* ----------------------------------------------------------------------------
* Wire loads and next stages
* ----------------------------------------------------------------------------
* The tap buffers isolate the ring, so their outputs carry only estimated
* loads here. The loaded oscillator bench has the sampler and clock gate.

* estimate: routes as in pll_core
cw_vctl   vctl   0  8f
cw_clkd   clkd   0  8f
cw_clko   clko   0  8f
* estimate: gm's output on vctl
cgm_vctl  vctl   0  3f
* estimate: sampler, window flops, divider and clock gate inputs
cl_taps   taps   0  15f
cl_clkr0  clkr0  0  4f
cl_clkr1  clkr1  0  4f
cl_clkd   clkd   0  3f
cl_clko   clko   0  5f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

@START@
.tran @STEP@ @STOP@ 0 @TMAX@

.control
run
wrdata @DATA@ @VECTORS@
.endc
.end
