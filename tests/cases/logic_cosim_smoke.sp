* pll_logic d_cosim smoke deck, run with ngspice -b from the project root
* ----------------------------------------------------------------------------
* logic_cosim_smoke.sp   pll_logic through d_cosim, write and mode change
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================

* Reference at 50 MHz, rising at 10 ns + k * 20 ns
vclk   clk    0 pulse(0 1.8 10n 0.2n 0.2n 9.8n 20n)
venable enable 0 pwl(0 0 40n 0 40.2n 1.8)
vhi    hi     0 1.8
vlo    lo     0 0

* Register inputs change on clk falling: CONTROL = 0x07 at 130 ns, WAIT = 0
* at 150 ns, then reads of CONTROL and from 300 ns of STATUS
vwe    we     0 pwl(0 0 120n 0 120.1n 1.8 160n 1.8 160.1n 0)
vaddr2 addr2  0 pwl(0 0 300n 0 300.1n 1.8)
vaddr1 addr1  0 pwl(0 0 300n 0 300.1n 1.8)
vaddr0 addr0  0 pwl(0 0 140n 0 140.1n 1.8 160n 1.8 160.1n 0)
vdata  data   0 pwl(0 0 120n 0 120.1n 1.8 140n 1.8 140.1n 0)

* ============================================================================
* Logic
* ============================================================================

* Inputs in port order, ratio = 13 (01101), MSB first on every bus
aadc [clk enable lo hi hi lo hi we addr2 addr1 addr0
+     lo lo lo lo lo data data data lo lo lo
+     lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+    [d_clk d_enable d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_we d_addr2 d_addr1 d_addr0
+     d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_sign d_early d_late
+     d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+     d_divout d_loss d_gate_ack] adc

* One threshold: a gap between in_low and in_high gives X, and Icarus then
* sees two posedges on one clock edge.
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [d_clk d_enable d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_we d_addr2 d_addr1 d_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_sign d_early d_late
+       d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+       d_divout d_loss d_gate_ack]
+      [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_lock d_ref_loss d_cal_fail d_bias_en
+       d_band2 d_band1 d_band0 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+       d_bin3 d_bin2 d_bin1 d_bin0 d_acq d_mode d_prop_en d_trim3 d_trim2 d_trim1 d_trim0
+       d_div_en d_div_restart d_div_gate d_ratio_out4 d_ratio_out3 d_ratio_out2 d_ratio_out1 d_ratio_out0
+       d_loss_clear d_gate_en] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/pll_logic.vvp"]

* ============================================================================
* Outputs
* ============================================================================

adac [d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_lock d_ref_loss d_cal_fail d_bias_en
+     d_band2 d_band1 d_band0 d_acq d_mode d_prop_en d_div_en d_div_restart
+     d_ratio_out4 d_ratio_out3 d_ratio_out2 d_ratio_out1 d_ratio_out0 d_gate_en]
+    [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 lock ref_loss cal_fail bias_en
+     band2 band1 band0 acq mode prop_en div_en div_restart
+     ratio_out4 ratio_out3 ratio_out2 ratio_out1 ratio_out0 gate_en] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

* Unused outputs, driven into a bridge so every port is connected
anc [d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0
+    d_trim3 d_trim2 d_trim1 d_trim0 d_div_gate d_loss_clear]
+   [therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
+    trim3 trim2 trim1 trim0 div_gate loss_clear] dac

* ============================================================================
* Run
* ============================================================================

.tran 0.1n 600n

.control
set num_threads=1
run

meas tran mode_before find v(mode) at=100n
meas tran mode_after  find v(mode) at=560n
meas tran div_en_off  find v(div_en) at=560n
meas tran bias_on     find v(bias_en) at=560n
meas tran c7 find v(rd7) at=280n
meas tran c6 find v(rd6) at=280n
meas tran c5 find v(rd5) at=280n
meas tran c4 find v(rd4) at=280n
meas tran c3 find v(rd3) at=280n
meas tran c2 find v(rd2) at=280n
meas tran c1 find v(rd1) at=280n
meas tran c0 find v(rd0) at=280n
meas tran s7 find v(rd7) at=560n
meas tran s6 find v(rd6) at=560n
meas tran s5 find v(rd5) at=560n
meas tran s4 find v(rd4) at=560n
meas tran s3 find v(rd3) at=560n
meas tran s2 find v(rd2) at=560n
meas tran s1 find v(rd1) at=560n
meas tran s0 find v(rd0) at=560n
meas tran r4 find v(ratio_out4) at=560n
meas tran r3 find v(ratio_out3) at=560n
meas tran r2 find v(ratio_out2) at=560n
meas tran r1 find v(ratio_out1) at=560n
meas tran r0 find v(ratio_out0) at=560n
meas tran mode_rise when v(mode)=0.9 rise=1

let control = 128*(c7 gt 0.9) + 64*(c6 gt 0.9) + 32*(c5 gt 0.9) + 16*(c4 gt 0.9) + 8*(c3 gt 0.9) + 4*(c2 gt 0.9) + 2*(c1 gt 0.9) + (c0 gt 0.9)
let status  = 128*(s7 gt 0.9) + 64*(s6 gt 0.9) + 32*(s5 gt 0.9) + 16*(s4 gt 0.9) + 8*(s3 gt 0.9) + 4*(s2 gt 0.9) + 2*(s1 gt 0.9) + (s0 gt 0.9)
let ratio   = 16*(r4 gt 0.9) + 8*(r3 gt 0.9) + 4*(r2 gt 0.9) + 2*(r1 gt 0.9) + (r0 gt 0.9)
let mode_0  = mode_before gt 0.9
let mode_1  = mode_after gt 0.9
let div_on  = div_en_off gt 0.9
let bias    = bias_on gt 0.9
let mode_ns = mode_rise * 1e9
echo "control_read = $&control"
echo "status_read = $&status"
echo "div_ratio = $&ratio"
echo "mode_before = $&mode_0"
echo "mode_after = $&mode_1"
echo "mode_rise_ns = $&mode_ns"
echo "div_en_after = $&div_on"
echo "bias_en_after = $&bias"
.endc

.end
