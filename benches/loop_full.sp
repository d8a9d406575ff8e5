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

* The co-simulation's outputs read 0 until 1 ns after time 0, so each
* buffer input holds the logic's loaded state until then.
.subckt logic_driver d_in out vdd init=0
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
adrive [d_in] [bridge] fromlogic
bhold pin 0 v = time < 2n ? {init}*v(vdd) : v(bridge)
xbuffer pin 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
.ends logic_driver

* ----------------------------------------------------------------------------
* Start from the preset and run
* ----------------------------------------------------------------------------

.include @START@

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
.tran 25p @STOP@

.control
* see the settling run for xtrtol
set xtrtol=7
run
wrdata full.dat v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
rusage totcputime
.endc

.end
