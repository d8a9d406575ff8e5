laostep-pll settling run on the fitted oscillator and divider
* ----------------------------------------------------------------------------
* loop_settle.sp   Settling run of the settle bench
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @STANDINS@

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vcore    vdd_core  0 {vdd}
vlogic   vdd_logic 0 {vdd}
vbench   vdd_bench 0 {vdd}
vrefsrc  refsrc    0 pulse(0 {vdd} @REF_DELAY@ 200p 200p 9.8n 20n)

.include @COMMON@

* ----------------------------------------------------------------------------
* Logic outputs
* ----------------------------------------------------------------------------

* In this run alone the logic drives the pins without a kit buffer, which
* keeps the run's device count down. The logic's routed delay stays. The
* co-simulation's outputs read 0 until 1 ns after time 0, so each pin holds
* the logic's loaded state until then.
* The bridge node has no element of its own but the bridge's output, and
* KLU lost convergence on such nodes once the entry mask was added to the
* sampling path. 1 Mohm on each bridge restores it without moving any level.
.subckt logic_driver d_in out vdd init=0
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
adrive [d_in] [bridge] fromlogic
rbridge bridge 0 1meg
bhold out 0 v = time < 2n ? {init}*v(vdd) : v(bridge)
.ends logic_driver

* ----------------------------------------------------------------------------
* Run end
* ----------------------------------------------------------------------------

@RUN_END@
* ----------------------------------------------------------------------------
* Start and run
* ----------------------------------------------------------------------------

.include @START@

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
+ v(gate_en) v(done)
.tran 25p @STOP@

.control
* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole
* circuit, which multiplies the steps. The bridges and the logic are
* event-driven, so the analog default is kept.
set xtrtol=7
* done rises 1 ns after the logic has saved its state, and the transient
* pauses there, so the lines below write the data as at the stop time
stop when v(done) > 0.5
run
wrdata settle.dat v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
wrdata gate.dat v(gate_en)
rusage totcputime
.endc

.end
