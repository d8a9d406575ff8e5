model gm bench: proportional charge against the held error at the loop's operating point
* ----------------------------------------------------------------------------
* model_gm.sp   Held error to charge on V_ctl, one reference edge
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
* Reference and sampled level
* ----------------------------------------------------------------------------

vref     rsrc   0  pwl(@REFERENCE@)
xrdrv    rsrc   0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* The sampler tracks a level that stands for the tap edge at the sampling
* instant, through about the output resistance of the tap buffer.
vtaps    tsrc   0  @TAPS@
rtaps    tsrc   taps  1k

* ----------------------------------------------------------------------------
* Control node at the loop's operating point
* ----------------------------------------------------------------------------

xbias     vdd 0 bias_en ibias                                     bias
xdac      vdd 0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0
+         bin3 bin2 bin1 bin0 iint                                dac
xctrl     vdd 0 iint acq vctl                                     ctrl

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
* estimate: divider refs input, a few small gates
cdiv_refs refs   0  6f
* estimate: gates of the ring's starving nfets, about 42 um2 of oxide
cring     vctl   0  0.3p
xlsign    sign   0 0 vdd vdd sign_l  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran @STEP@ @STOP@ 0 @TMAX@

.control
run
wrdata @DATA@ @VECTORS@
.endc
.end
