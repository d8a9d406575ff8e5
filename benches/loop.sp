laostep-pll closed loop at N = 16 from preset codes
* ----------------------------------------------------------------------------
* loop.sp   Closed-loop transistor run with the logic in Icarus
* ----------------------------------------------------------------------------

.include $ROOT/ip/pll_core.sp

.param tref0 = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* core, logic drivers and bench parts on separate sources
vcore  vdd_core  0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* ----------------------------------------------------------------------------
* Reference from an on-chip clock buffer
* ----------------------------------------------------------------------------

vrefsrc refsrc 0 pulse(0 {vdd} {tref0} 200p 200p 9.8n 20n)
rrefsrc refsrc refin 100
xrefdrv refin 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Core and its clock load
* ----------------------------------------------------------------------------

xcore vdd_core 0 ref clk_out
+ bias_en band2 band1 band0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
+ acq mode prop_en trim3 trim2 trim1 trim0
+ div_en div_restart div_gate div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0
+ loss_clear gate_en
+ refl sign early late divout loss gate_ack
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ pll_core

* one clkbuf_16 input and 50 fF of wire
xload clk_out 0 0 vdd_bench vdd_bench clk_load sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 50f

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pll_logic.vvp"]
.model stimulus d_source(input_file="$ROOT/benches/loop_stimulus.txt")
.model tologic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

astimulus [d_enable d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_we
+          d_addr2 d_addr1 d_addr0
+          d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0] stimulus

ainputs [refl sign early late
+        count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+        divout loss gate_ack]
+       [d_clk d_sign d_early d_late
+        d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+        d_count2 d_count1 d_count0 d_divout d_loss d_gate_ack] tologic

alogic [d_clk d_enable d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_we
+       d_addr2 d_addr1 d_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+       d_sign d_early d_late
+       d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3
+       d_count2 d_count1 d_count0 d_divout d_loss d_gate_ack]
+      [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+       d_lock d_ref_loss d_cal_fail d_bias_en d_band2 d_band1 d_band0
+       d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+       d_bin3 d_bin2 d_bin1 d_bin0 d_acq d_mode d_prop_en
+       d_trim3 d_trim2 d_trim1 d_trim0 d_div_en d_div_restart d_div_gate
+       d_div_ratio4 d_div_ratio3 d_div_ratio2 d_div_ratio1 d_div_ratio0
+       d_loss_clear d_gate_en] logic

* flags
aflags [d_lock] [lock] fromlogic

* ----------------------------------------------------------------------------
* Logic output drivers, one kit buffer each
* ----------------------------------------------------------------------------

* Each output also carries the routed logic's clock-to-output delay at the
* slow corner, 2 ns, so that no block relies on the logic's timing.
.subckt logic_driver d_in out vdd
.model routed d_buffer(rise_delay=2n fall_delay=2n)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
aroute d_in d_late routed
adrive [d_late] [pin] fromlogic
xbuffer pin 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
.ends logic_driver

xd_bias_en     d_bias_en     bias_en     vdd_logic logic_driver
xd_band2       d_band2       band2       vdd_logic logic_driver
xd_band1       d_band1       band1       vdd_logic logic_driver
xd_band0       d_band0       band0       vdd_logic logic_driver
xd_therm6      d_therm6      therm6      vdd_logic logic_driver
xd_therm5      d_therm5      therm5      vdd_logic logic_driver
xd_therm4      d_therm4      therm4      vdd_logic logic_driver
xd_therm3      d_therm3      therm3      vdd_logic logic_driver
xd_therm2      d_therm2      therm2      vdd_logic logic_driver
xd_therm1      d_therm1      therm1      vdd_logic logic_driver
xd_therm0      d_therm0      therm0      vdd_logic logic_driver
xd_bin3        d_bin3        bin3        vdd_logic logic_driver
xd_bin2        d_bin2        bin2        vdd_logic logic_driver
xd_bin1        d_bin1        bin1        vdd_logic logic_driver
xd_bin0        d_bin0        bin0        vdd_logic logic_driver
xd_acq         d_acq         acq         vdd_logic logic_driver
xd_mode        d_mode        mode        vdd_logic logic_driver
xd_prop_en     d_prop_en     prop_en     vdd_logic logic_driver
xd_trim3       d_trim3       trim3       vdd_logic logic_driver
xd_trim2       d_trim2       trim2       vdd_logic logic_driver
xd_trim1       d_trim1       trim1       vdd_logic logic_driver
xd_trim0       d_trim0       trim0       vdd_logic logic_driver
xd_div_en      d_div_en      div_en      vdd_logic logic_driver
xd_div_restart d_div_restart div_restart vdd_logic logic_driver
xd_div_gate    d_div_gate    div_gate    vdd_logic logic_driver
xd_div_ratio4  d_div_ratio4  div_ratio4  vdd_logic logic_driver
xd_div_ratio3  d_div_ratio3  div_ratio3  vdd_logic logic_driver
xd_div_ratio2  d_div_ratio2  div_ratio2  vdd_logic logic_driver
xd_div_ratio1  d_div_ratio1  div_ratio1  vdd_logic logic_driver
xd_div_ratio0  d_div_ratio0  div_ratio0  vdd_logic logic_driver
xd_loss_clear  d_loss_clear  loss_clear  vdd_logic logic_driver
xd_gate_en     d_gate_en     gate_en     vdd_logic logic_driver

* estimate: each logic input pin is one standard-cell input, about 2 fF
cin_refl     refl     0 2f
cin_sign     sign     0 2f
cin_early    early    0 2f
cin_late     late     0 2f
cin_divout   divout   0 2f
cin_loss     loss     0 2f
cin_gate_ack gate_ack 0 2f

* ----------------------------------------------------------------------------
* Start of the ring
* ----------------------------------------------------------------------------

.ic v(xcore.tap0)=0 v(xcore.tap1)={vdd} v(xcore.tap2)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option method=trap klu
.save v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
.tran 25p 3.82u

.control
set num_threads=1
* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole
* circuit, which multiplies the steps. The bridges and the logic are
* event-driven, so the analog default is kept.
set xtrtol=7
run
wrdata loop.dat v(ref) v(xcore.taps) v(mode) v(lock) v(prop_en) v(clk_out) v(xcore.vctl) i(vcore)
rusage totcputime
.endc

.end
