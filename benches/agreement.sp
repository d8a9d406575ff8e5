laostep-pll reference phase step on transistors started in lock
* ----------------------------------------------------------------------------
* agreement.sp   Phase step of the whole transistor loop
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vcore    vdd_core  0 {vdd}
vlogic   vdd_logic 0 {vdd}
vbench   vdd_bench 0 {vdd}

* The reference is a list of edges, so the phase step goes through its
* real source and buffer.
vrefsrc  refsrc    0 pwl(@REF_EDGES@)

.include @COMMON@

* ----------------------------------------------------------------------------
* Logic outputs through kit buffers
* ----------------------------------------------------------------------------

.include @BUFFERED_DRIVER@

* ----------------------------------------------------------------------------
* Start in lock and run
* ----------------------------------------------------------------------------

.include @START@

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(lock) v(div_en) v(xcore.vctl) i(vcore) v(xcore.tap0)
.tran 25p @STOP@

.control
* xtrtol as in the loop bench's runs
set xtrtol=7
run
wrdata agreement.dat v(ref) v(xcore.taps) v(mode) v(lock) v(div_en) v(xcore.vctl) i(vcore)
+ v(xcore.tap0)
rusage totcputime
.endc

.end
