laostep-pll transistor run started in lock
* ----------------------------------------------------------------------------
* loop_transistor.sp   Transistor run of the loop bench
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* core, logic drivers and bench parts on separate sources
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
* Start from the settling run and run
* ----------------------------------------------------------------------------

.include @START@

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(div_en) v(divout) v(clk_out) v(xcore.vctl) i(vcore)
+ @PROP_CURRENTS@ v(div_restart)
.tran 25p @STOP@

.control
* see the settling run for xtrtol
set xtrtol=7
run
let iprop = @PROP_EXPRESSION@
wrdata transistor.dat v(ref) v(xcore.taps) v(mode) v(div_en) v(divout) v(clk_out) v(xcore.vctl) i(vcore) iprop
+ v(div_restart)
rusage totcputime
.endc

.end
