laostep-pll whole loop on transistors from the preset
* ----------------------------------------------------------------------------
* loop_full.sp   Whole transistor loop from the preset error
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
vrefsrc  refsrc    0 pulse(0 {vdd} @REF_DELAY@ 200p 200p 9.8n 20n)

.include @COMMON@

* ----------------------------------------------------------------------------
* Logic outputs through kit buffers
* ----------------------------------------------------------------------------

.include @BUFFERED_DRIVER@

* ----------------------------------------------------------------------------
* Start from the preset and run
* ----------------------------------------------------------------------------

.include @START@

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore) v(gate_en)
.tran 25p @STOP@

.control
* see the settling run for xtrtol
set xtrtol=7
run
wrdata full.dat v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
wrdata gate.dat v(gate_en)
rusage totcputime
.endc

.end
