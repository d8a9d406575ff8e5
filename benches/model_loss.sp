model loss bench: last reference edge to the loss flag
* ----------------------------------------------------------------------------
* model_loss.sp   Loss flag delay after the reference stops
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
* Detector and the other refl clients
* ----------------------------------------------------------------------------

xrefbuf   vdd 0 ref refs refl                                     refbuf
xrefloss  vdd 0 refl loss_clear loss                              refloss
xpulsegen vdd 0 refl pulse                                        pulsegen

* estimate: routes as in pll_core
cw_refs   refs   0  15f
cw_refl   refl   0  20f
cw_pulse  pulse  0  6f
* estimate: sampler and divider refs inputs
cdiv_refs refs   0  6f
* estimate: gm's loss inverter, the logic's input and 10 um of route
closs     loss   0  3f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran @STEP@ @STOP@ 0 @TMAX@

.control
run
wrdata @DATA@ @VECTORS@
.endc
.end
