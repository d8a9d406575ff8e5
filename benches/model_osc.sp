model oscillator bench: loaded ring with its control, sampler and proportional path
* ----------------------------------------------------------------------------
* model_osc.sp   Loaded ring, sampler and gm kick for the model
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
* Reference through the kit clock buffer
* ----------------------------------------------------------------------------

vref     rsrc   0  pwl(@REFERENCE@)
xrdrv    rsrc   0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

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
* Reference path, sampler and proportional path
* ----------------------------------------------------------------------------

xrefbuf   vdd 0 ref refs refl                                     refbuf
xsampling vdd 0 refs taps clkr1 clkr0 divout mode vmid vs sign early late
+                                                                 sampling_path
xpulsegen vdd 0 refl pulse                                        pulsegen

* meter of the proportional charge into vctl
vprop     gmout vctl 0
xgm       vdd 0 vs vmid early late pulse prop_en loss
+         trim3 trim2 trim1 trim0 gmout                           gm

xgate     vdd 0 clko gate_en clk_out gate_ack bias_en             clockgate

* ----------------------------------------------------------------------------
* Wire loads and next stages
* ----------------------------------------------------------------------------

* estimate: routes as in pll_core
cw_refs   refs   0  15f
cw_refl   refl   0  20f
cw_vctl   vctl   0  8f
cw_vs     vs     0  6f
cw_vmid   vmid   0  6f
cw_pulse  pulse  0  6f
cw_divout divout 0  10f
cw_clkd   clkd   0  8f
cw_clko   clko   0  8f
* estimate: divider clock input and refs input, a few small gates each
cdiv_clkd clkd   0  3f
cdiv_refs refs   0  6f
* estimate: core clock load, a clkbuf_16 input and 50 fF of wire
cclk_out  clk_out 0 55f
* logic inputs
xlsign    sign     0 0 vdd vdd sign_l    sky130_fd_sc_hd__inv_1
xlack     gate_ack 0 0 vdd vdd gate_ack_l sky130_fd_sc_hd__inv_1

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
