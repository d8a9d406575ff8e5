# pll_logic datasheet

## 1 Design

pll_logic is the reference-rate controller of laostep-pll. It runs on refl (clk, 50 MHz) and holds the start-up sequencer, the automatic band and gain calibration, the integral accumulator with its second-order delta-sigma modulator and DAC decoder, lock and loss-of-lock detection, a band check at the end codes, the duty-cycled FLL, the reference-loss recovery and an eight-register block. The only other clock is divout, which drives a 6-bit edge counter whose Gray code is read in the reference domain. The RTL is synthesisable SystemVerilog with no latches, no initial blocks and no delays, and every reset is synchronous apart from the divout counter, the three flops that allow gate_en, which enable low clears at once, and the enable dip flag, which enable low sets at once.

The module hierarchy is given in the next table.

| Module | File | Content |
|---|---|---|
| pll_logic | rtl/pll_logic.sv | top, input capture and retiming, band, trim, step register |
| pll_seq | rtl/pll_seq.sv | enable and gate shutdown, state machine, loop outputs |
| pll_cal | rtl/pll_cal.sv | band search, gain counts, preset division, trim search |
| pll_trim_law | rtl/pll_trim_law.sv | measured Gm against trim, relative to trim 8 |
| pll_check | rtl/pll_check.sv | band check at a held end code, in two halves |
| pll_halves | rtl/pll_halves.sv | agreement and total of two half counts, for pll_cal and pll_check |
| pll_integrator | rtl/pll_integrator.sv | 20-bit saturating accumulator, end-code flag |
| pll_dsm | rtl/pll_dsm.sv | second-order error-feedback modulator, registered DAC cells |
| pll_thermo | rtl/pll_thermo.sv | code to thermometer and binary cells |
| pll_lockdet | rtl/pll_lockdet.sv | lock count, equal-sign run, end-code hold |
| pll_fll | rtl/pll_fll.sv | divout counter, Gray crossing, window timing, recount, miscount |
| pll_ratio | rtl/pll_ratio.sv | ratio synchroniser and registered copy |
| pll_regs | rtl/pll_regs.sv | register file and read-back |
| pll_sync | rtl/pll_sync.sv | two-flop synchroniser |

## 2 Ports

Every output apart from gate_en is a flop on clk rising, so it changes just after refl rises. gate_en is a flop gated by the enable pin. The ports are listed in the next table, in declaration order.

| Port | Dir | Width | Function and sampling |
|---|---|---|---|
| clk | in | 1 | refl |
| enable | in | 1 | two flops, low shuts the logic down and resets it, and takes gate_en low at once |
| ratio | in | 5 | two flops, taken after two equal samples |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 8 | register write on clk rising while enabled |
| sign, early, late | in | 1 each | taken on clk falling |
| count | in | 11 | divider's gated ring-cycle count, read 3 cycles after div_gate falls |
| divout | in | 1 | clocks the FLL counter |
| loss | in | 1 | refloss latch, two flops and a flop on clk falling |
| gate_ack | in | 1 | clock gate state, two flops |
| reg_rdata | out | 8 | read data for the reg_addr of the previous cycle |
| lock, ref_loss, cal_fail | out | 1 each | flags |
| bias_en | out | 1 | bias and ring on |
| band | out | 3 | ring capacitor bank |
| therm, bin | out | 7, 4 | DAC cells, code = 16 * (therm bits high) + bin |
| acq | out | 1 | mirror bypass |
| mode | out | 1 | 0 sampling, 1 sub-sampling |
| prop_en | out | 1 | transconductor enable |
| trim | out | 4 | transconductor trim |
| div_en, div_restart, div_gate | out | 1 each | divider on, one-cycle restart, count window |
| div_ratio | out | 5 | registered ratio |
| loss_clear | out | 1 | clears the refloss latch |
| gate_en | out | 1 | output clock gate request |

The sampling path updates sign, early and late at the sampling instant, which falls at refl rising. They are therefore taken on clk falling, in the middle of their valid time, and act on the accumulator at the next rising edge. In sampling mode early and late come from the divider's window. In sub-sampling mode they come from the ring's own sampled tap, read by the matched delay's edges either side of the sampling instant, so either one high means the ring edge has left that window (Section 3.5).

## 3 Operation

### 3.1 Reset and start-up

The logic has no power-on reset. Enable low takes gate_en low at once, and the rest of the logic is reset once it has seen enable low and the gate closed (Section 3.9). Enable must therefore be low for at least eight reference cycles with the reference running, after power-up and before every restart. From then on every output is defined, whatever the other inputs do, and stays so while enable stays low. A simulation that starts with enable high keeps most outputs unknown. loss_clear is held high in reset, so the refloss latch starts cleared.

The first cycle after the reset is released starts the start wait (state START), in which bias_en is high, the divider is off, and band, trim and the accumulator follow the BAND, PRESET and CODE registers, so early writes take effect. The wait lasts WAIT cycles and at least 4. A ratio outside 12 to 20 then leads to FAIL. With MANUAL set the loop goes straight to acquisition, otherwise the calibration of Section 3.2 runs first.

### 3.2 Calibration

The calibration counts ring cycles through div_gate and count with the mirror bypassed. Every count is 4 settling cycles, a 32-cycle window on div_gate and 3 cycles before count is read.

A binary search over the three band bits starts from band 4 and counts one window at DAC code 64 for each trial band. A bit is kept while the count is at least 32 * N. The gain is then counted at codes 32 and 96, 64 cycles at each. Each of these counts is taken as two 32-cycle windows at the same code and added. A reference edge that is missing without tripping the loss detector stretches one window by about N ring cycles, so two halves that differ by more than N/2 (N/2 rounded down) are counted again. A third disagreement in a row at one code raises cal_fail. A count at code 96 that is not above the count at code 32 also raises cal_fail.

The ring frequency is concave in the DAC code, so a third 64-cycle count is taken on the target's side. The target 64 * N selects the code of that count as in the next table.

| Target | Third count | Preset segment |
|---|---|---|
| below the count at code 32 | code 8 | codes 8 to 32 |
| between the counts at codes 32 and 96, below the count at code 64 | code 64 | codes 32 to 64 |
| between the counts at codes 32 and 96, at or above the count at code 64 | code 64 | codes 64 to 96 |
| above the count at code 96 | code 119 | codes 96 to 119 |

The preset is interpolated linearly between the two counts either side of the target and rounded, by a restoring divider of one bit a cycle. Whether the preset lies within codes 8 to 119 is decided on the count at code 8 or 119, not on an extrapolation. A target beyond that count moves the calibration once to the adjacent band in the needed direction, where the three gain counts are taken again without a new band search. A second miss, or a move past band 0 or 7, raises cal_fail.

The trim is chosen over all 16 codes. For each trim the measured Gm law of pll_trim_law, relative to trim 8, is multiplied by the counted gain (count at code 96 minus count at code 32, over 64 * N), and the trim whose product lies nearest GAIN_NOMINAL / 256 is kept, the lower trim on a tie. The first crossing is not used because the law is not monotonic (trim 7 lies above trim 8). Both integral steps are then multiplied by the same law at the trim in use and rounded. A scaled step is never below one unit of its register, so the integral path acts at every trim (Section 4). With MANUAL set the trim and steps are taken from the registers unscaled.

The law is listed in the next table as scale, which is Gm relative to trim 8 times 256. It comes from the model bench at tt (held level through the sampler between -40 and +40 mV, V_ctl on the ctrl block at the lock code).

| Trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| scale | 215 | 224 | 229 | 238 | 238 | 247 | 251 | 259 | 256 | 264 | 267 | 275 | 275 | 282 | 285 | 292 |

A reference loss during calibration takes the loop to LOSS (Section 3.8). The DAC code and band hold, and a count in progress is dropped. On recovery the calibration resumes with that count from its start, both halves of a gain count included.

The cycle counts of one calibration are given in the next table. Calibration ends in the cycle after the trim search.

| Step | Counts | Reference cycles |
|---|---|---|
| band search | 3 windows | 117 |
| gain counts at codes 32, 96 and 8, 64 or 119 | 6 windows | 234 |
| preset division and rounding | | 21 |
| trim search | | 16 |
| total without a repeat | | 388 |
| band move | 6 windows | 234 more |
| repeated gain count | 2 windows | 78 more |

Two parameters of pll_cal come from the ring and model benches. They are listed in the next table.

| Parameter | Default | Meaning |
|---|---|---|
| BAND_SLOWS | 1 | a higher band code gives a lower frequency |
| GAIN_NOMINAL | 52 | (count at code 96 - count at code 32) / (64 * N), times 256, at which trim 8 is right |

GAIN_NOMINAL is the counted gain of the model bench at tt, which gives 757.0 MHz and 918.3 MHz in band 3 at codes 32 and 96, so (918.3 - 757.0) / 800 * 256 = 51.6 at a target of 800 MHz.

### 3.3 Acquisition and lock

Acquisition (state ACQ) runs in sampling mode with the divider on, acq high and the acquisition step. Lock is declared after 64 consecutive cycles that are neither early nor late, in which no run of equal signs exceeds 16. A bang-bang integral behind a proportional path with a time constant of about five reference cycles settles into runs of up to about 12 equal signs, so 8 would hold off lock in a healthy loop. Lock then raises lock and gate_en, lowers acq and drops the integral step to the lock step. Sixteen cycles later, once the mirror filter has settled from the modulator's last unfiltered code, it sets mode and turns the divider off.

Lock is lost on any of the following, and each returns the loop to acquisition in sampling mode with a divider restart:

- 512 consecutive equal decisions (early counts as speed up, late as slow down),
- the accumulator's code held at 0 or 127 for 16 cycles,
- an FLL miscount or a slip in sub-sampling mode (Section 3.5).

The gate stays open through a loss of lock and a reference loss, so the core clock keeps running at the held DAC code.

### 3.4 End-code check

An accumulator code held at 0 or 127 for 16 cycles in acquisition starts a band check (pll_check). The accumulator is clamped at the end code, prop_en falls and the divider runs in either mode. The count is taken as two 16-cycle halves, each with 4 settling cycles before its window and 3 cycles before count is read, as in Section 3.2. Halves that differ by more than N/2 (N/2 rounded down) are counted again, because a reference edge that goes missing without tripping the loss detector stretches one half by about N ring cycles. The target is outside the band when the sum of two agreeing halves is below 32 * N at code 127, or above it at code 0. After the third disagreement in a row the target is taken as inside.

A target inside the band resumes acquisition with the lock detector cleared and a divider restart. The ring has run without the proportional path for the whole count, so the restart puts the window back on the ring edge nearest the sampling instant. A target outside the band closes the gate (Section 3.9) and restarts from START, which calibrates again unless MANUAL is set. A second such restart without a lock between them leads to FAIL with cal_fail high instead. Lock and a ratio change clear the count of restarts.

### 3.5 FLL and slips

In sub-sampling mode the FLL wakes the divider 45 cycles after entry and then every 64 cycles. The wake cycle (P0) raises div_en and div_restart. The divider loads after P1 and gives its first divout edge one ring cycle before P2. The counter is sampled on the falling edges P1.5 and P17.5, half a reference period from any divout edge in lock, and exactly 16 edges between them mean the frequency is right. div_en falls at P18, and the result is taken at P19.

A reference edge that goes missing without tripping the loss detector stretches a window to 17 reference periods, which reads 17. The N + 1 harmonic also reads 17 at every N from 12 to 20, but in every window. A count of 17 is therefore taken again at once, with a new wake at P20, and only a second wrong count is a miscount, which the logic acts on at P40. Every other wrong count is a miscount at P20. Because the restart puts the first divout edge in phase, the harmonic reads 15 for N - 1 and 17 for N + 1, and no divout edge comes within 2.3 ns of a window edge (N = 12, N + 1).

The count cannot see a frequency error between about -3 % and +2.4 %, so the sub-sampling window catches those errors instead. In sub-sampling mode the matched delay's early and late edges, 100 to 150 ps either side of the sampling instant, read the sampled ring tap, which must be low at the first and high at the second. In lock both read inside. A ring edge that leaves the window reads early or late within a cycle, and such a decision in sub-sampling mode is a slip. A slip counts as a miscount. The decision in hand was sampled in the mode that the sampling path retimed one cycle earlier, so the logic compares it with its mode output delayed by one cycle. The last sample before the switch to sub-sampling is therefore judged by the divider's window, and the first sample after it by the tap. Decisions that the loss flag masks (Section 3.8) are never slips.

A slip sampled at a reference edge is taken on the falling edge after it and acted on at the next rising edge, which lowers lock and mode and restarts the divider. At 3 % and N = 20 the edge moves 600 ps a cycle, so it has slipped about 1.8 ring periods when the logic is back in sampling mode. A ring edge that has slipped exactly one period reads inside again, which is why the harmonics are left to the count.

### 3.6 Forced modes

CONTROL bit 1 forces the mode given by bit 2 while the loop is in acquisition or lock. Forced sampling sets mode low and restarts the divider. Forced sub-sampling sets mode high and stops the divider, apart from FLL windows. Clearing bit 1 returns to automatic control, with a restart if that enters sampling mode. A miscount, a loss of lock or a reference loss clears bit 1 when bit 2 is set, so the loop always returns to the divider window. This takes priority over a CONTROL write in the same cycle, so a write of bit 2 high in that cycle leaves bit 1 low.

### 3.7 Divider restart

div_restart is high for exactly one cycle, on every rise of div_en, every entry into sampling mode, every entry into acquisition, every return to acquisition after a band check and every FLL wake. It is never high while div_en is low.

### 3.8 Reference loss

The loss input is sampled on clk falling and retimed on the next rising edge, as the decisions are, as well as through two flops. The retimed sample masks the decisions, the calibration counts and the FLL from the second edge after the reference returns, the edge at which the decision sampled at the returning edge would reach the accumulator, until the synchronised flag takes the logic into LOSS. No decision sampled after the reference returns therefore reaches the accumulator, even when the latch was set too close to the returning edge for the synchroniser's first flop. The first two returning edges still add the last two decisions sampled before the reference stopped. LOSS is entered from start-up, calibration, acquisition, lock and failure.

In LOSS the accumulator holds, counts and calibration stop, prop_en and lock fall, and the DAC code, mode, acq, band and gate hold. cal_fail stays high if it was set. loss_clear is pulsed in the ninth cycle of LOSS, and the latch is checked in the twelfth. A latch that is still set starts the count again. A cleared latch returns the logic to the state it left, with lock returning to acquisition in sampling mode with a divider restart, and a calibration resuming at its interrupted count. A ratio change seen before or during the loss leads instead through the closing state to START.

### 3.9 Enable fall and closing

gate_en falls as soon as enable falls, without a clock. When enable is seen low after its two flops, the logic freezes. Band, DAC code, bias and the other outputs hold until gate_ack, through two flops, shows the gate closed, or for four reference cycles without an acknowledge, and the logic is then reset. A ring that is not running cannot produce a short pulse, so a missing acknowledge is taken as closed. gate_en can rise again only after enable has been high for two clk edges and the sequencer runs, so a short low pulse on enable cannot reopen the gate while the logic resets. Such a pulse still completes the shutdown and restarts from START. A dip that falls between two clk edges, which the synchroniser never sees, sets a flag without a clock. The flag reaches the sequencer through two flops, two edges after the dip as a longer low would, so the dip also completes the shutdown. The flag clears while the logic is in reset.

Every restart passes through the closing state (state 7). A ratio change, or an end-code check that finds the target outside the band, lowers gate_en, turns the divider and prop_en off and holds band and DAC code until the acknowledge shows the gate closed or four cycles have passed without one. The logic then enters START, or FAIL after a second end-code restart.

### 3.10 Ratio

A new ratio, after two equal synchronised samples, updates div_ratio and restarts the sequence through the closing state. A ratio outside 12 to 20 leads to FAIL at the end of the start wait. FAIL holds cal_fail high, gate_en low and the divider off until a legal ratio arrives.

## 4 Integral path

The accumulator is 20 bits, of which the top 7 are the DAC code and the lower 13 the fraction, so one DAC LSB is 8192 units. It saturates at both ends. The effective direction is speed up on early, slow down on late, and otherwise slow down when sign is 1.

The integral path is pipelined so that every stage closes in one reference period at the slow corner. Its latency is given in the next table, counted in clk rising edges from the edge at whose sampling instant the sign is taken (edge k).

| Stage | Register | Edge |
|---|---|---|
| sign, early, late and loss taken | *_fall, on clk falling | k + 1/2 |
| samples retimed | *_held | k + 1 |
| step added to the accumulator | acc | k + 2 |
| code out of the modulator | code, therm, bin | k + 3 |

The step is registered too. The step register takes the lock step while the state is lock and the acquisition step otherwise, scaled by the trim law when calibration set the trim, so the accumulator changes to the lock step one edge after the state enters lock. A scaled step of a nonzero register value is never below one unit. The acquisition step register counts in 1/512 LSB, which the step register shifts up by four bits (16 units), and the lock step register counts in units. The scaled lock step at the reset value of 8 is 7 to 9 units over the trim law.

The modulator takes the registered accumulator and computes v = acc + 2 f1 - f2, where f1 and f2 are the last two 13-bit fractions of v, and outputs the integer part of v clipped to 0 to 127. Its noise transfer is (1 - z^-1)^2 and its mean equals the accumulator. The registered code is decoded so that therm[i] is high when code[6:4] is above i, and bin = code[3:0].

## 5 Registers

The register map is given in the next table. Every register resets while enable is low, when reg_rdata reads 0. Writes are taken from the fourth clk rising edge after enable rises.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] MANUAL, [1] FORCE, [2] FORCE_MODE (1 sub-sampling) | 0x00 |
| 1 | WAIT | rw | start wait in reference cycles | 50 |
| 2 | BAND | rw | [6:4] band, [3:0] trim, read back as the values in use | 0x48 |
| 3 | PRESET | rw | [6:0] DAC preset code | 64 |
| 4 | STEP_ACQ | rw | acquisition step in 1/512 DAC LSB (16 accumulator units) | 8 |
| 5 | STEP_LOCK | rw | lock step in 1/8192 DAC LSB (accumulator units) | 8 |
| 6 | STATUS | r | [0] lock, [1] ref_loss, [2] cal_fail, [3] mode, [6:4] state, [7] acq | |
| 7 | CODE | r, w | read: [6:0] accumulator code. write: preset fraction, loaded below PRESET into accumulator bits [12:5] | 0 |

The state field is coded as in the next table.

| Code | State |
|---|---|
| 0 | reset |
| 1 | start wait |
| 2 | calibration |
| 3 | acquisition |
| 4 | lock |
| 5 | reference loss |
| 6 | failure |
| 7 | closing the gate, before every restart and after enable fell |

## 6 Timing

The logic has two clocks, clk (20 ns) and divout (about 110 MHz at most, at N = 12 in the fastest band). They are asynchronous. The only crossing is the Gray-coded 6-bit count, sampled by two flops on clk falling. The divout counter is cleared asynchronously from the run flop while the logic is in reset, when the divider is off. Flops on clk falling take sign, early, late and loss, and flops on the next rising edge take them again, so the only half-cycle paths there run from flop to flop. The Gray synchroniser's flops on clk falling feed the FLL's window logic directly, a half-cycle path of 10 ns. Before placement and with no wire load, every path but the calibration's preset division closes at ss_100C_1v60 with a 5 % derate (design note on integral path timing at the slow corner), and `make sta` repeats that run. count is read only after it has been stable for 3 cycles. enable, ratio, loss and gate_ack enter through two-flop synchronisers. enable also reaches gate_en through one AND gate and clears the three flops that allow gate_en asynchronously, so gate_en falls without a clock edge. enable low sets the dip flag asynchronously, and the flag crosses into the clk domain through two flops.

## 7 Co-simulation

In transistor runs the RTL runs in Icarus through d_cosim. Vector ports map bit by bit in declaration order, most significant bit first, so no wrapper is needed. The image is built from the project root by this command:

```
iverilog -g2012 -s pll_logic -o build/rtl/pll_logic.vvp rtl/*.sv
```

Every file carries `timescale 1ns/1ps`. The instance's 36 inputs are, in order:

```
clk enable ratio4 ratio3 ratio2 ratio1 ratio0 reg_we reg_addr2 reg_addr1 reg_addr0
reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
sign early late count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
divout loss gate_ack
```

Its 43 outputs are, in order:

```
reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
lock ref_loss cal_fail bias_en band2 band1 band0
therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0
acq mode prop_en trim3 trim2 trim1 trim0 div_en div_restart div_gate
div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0 loss_clear gate_en
```

Inputs must come through adc_bridge with in_low equal to in_high, because a threshold gap makes X and Icarus then sees two rising edges on one clock edge. Outputs go through dac_bridge with explicit t_rise and t_fall. tests/cases/logic_cosim_smoke.sp shows the hookup, and is run from the project root with `ngspice -b`.

## 8 Verification

The cocotb benches drive the ports of pll_logic directly in Icarus and are run from pytest. Each test file runs the cases of one module under tests/cocotb, as listed in the next table.

| Test | Cases |
|---|---|
| tests/test_logic_dsm.py | mean_follows_accumulator, second_order_shaping, thermometer_decode, decision_direction |
| tests/test_logic_pipeline.py | accumulator_has_thirteen_fraction_bits, dac_follows_the_registered_accumulator, sample_reaches_the_dac_three_edges_later, step_follows_the_state_one_edge_late |
| tests/test_logic_lock.py | lock_after_64_toggling, runs_of_seventeen_never_lock, runs_of_sixteen_lock, early_restarts_lock_count, run_of_512_loses_lock, limit_hold_loses_lock, fll_counts_and_miscount, fll_slow_miscount, early_in_subsampling_is_a_slip, late_in_subsampling_is_a_slip, early_on_last_sampling_sample_is_no_slip, early_on_first_subsampling_sample_is_a_slip, fll_extra_edge_counts_again |
| tests/test_logic_modes.py | forced_modes_from_lock, forced_sampling_in_fll_window, forced_modes_in_acquisition, miscount_ends_forced_subsampling, miscount_beats_control_write, register_read_back, preset_fraction_loads_below_the_code |
| tests/test_logic_enable.py | gate_closes_before_reset, gate_timeout_without_ring, short_enable_dip_restarts, enable_dip_between_edges_restarts |
| tests/test_logic_ratio.py | skewed_bits_never_taken, illegal_ratio_fails_and_gates, new_ratio_gates_and_restarts |
| tests/test_logic_loss.py | dropout_in_lock, loss_set_again_waits, dropout_in_calibration_resumes, returning_decisions_masked, loss_cleared_in_failure |
| tests/test_logic_cal.py | search_and_preset, preset_out_of_range_moves_band, unreachable_target_fails, low_target_in_slowest_band, high_target_in_fastest_band, middle_target_off_the_line, high_gain_keeps_lock_step, low_gain_scales_steps_up, missing_edge_repeats_gain_count, loss_in_gain_count_holds_dac |
| tests/test_logic_endcode.py | target_above_band_restarts_then_fails, target_inside_band_resumes, lock_clears_restart_count, missing_edge_repeats_end_code_count |
| tests/test_logic_reset.py | parsing of the reset test's log, known answers and malformed logs |
| tests/test_logic_bench.py | parsing of the logic bench's results, the cases target_above_every_band, dropout_in_lock, harmonics_n16, ring_step_half_percent and missing_edge_in_fll_window on the RTL, harmonics_n16 on the RTL with the planted fault fll_miscount_ignored and ring_step_half_percent with the planted fault slip_ignored, each of which must fail with miscount escapes |
| tests/test_logic_cosim.py | register write, read-back and mode change through d_cosim in ngspice |

The reset test (benches/reset.py with benches/reset_tb.sv) builds eight instances of the RTL, each from the unknown power-up state, and holds enable low in all of them with the reference running. The other inputs are all low, all high, gate_ack high, gate_ack and loss high, two alternating bit patterns, and two random patterns that change twice a cycle from fixed seeds. After eight reference cycles the 43 output bits of every instance are checked on each of the next 24 falling edges of clk, and the test prints `unknown_outputs = N`, the number of instance and bit pairs that were unknown on any of them.

The logic bench (benches/logic.py with tests/cocotb/logic_bench.py) runs the RTL in Icarus against the sampled loop model on the measured block table at tt (tests/cases/model_parameters_tt.json). In sub-sampling mode the model reads the ring's tap 100 ps either side of the sampling instant (subsampling_window_s), which stands for the sampling path's window until its bench gives the figure. The missing-edge cases take the loss delay of the ss table (47.2 ns), under which one missing edge (40 ns) does not trip the detector. Its 46 cases are listed in the next table.

| Group | Cases |
|---|---|
| cold start | cold_start_n12_band_edges, cold_start_n16_band_edges, cold_start_n20_band_edges |
| unreachable target | target_above_every_band, target_below_every_band, target_in_band_gap |
| reference loss | dropout_in_band_search, dropout_in_low_gain_count, dropout_in_high_gain_count, dropout_in_lock |
| harmonic lock | harmonics_n12 to harmonics_n20 |
| ratio change | ratio_change_in_fll_count, ratio_change_in_gain_count |
| enable | enable_toggled_in_band_search, enable_toggled_in_fll_count, enable_fall_around_gate_request |
| miscount | control_write_in_miscount_cycle |
| mode entry | forced_sampling_entry |
| end codes | drift_to_top_code, drift_to_bottom_code, relock_near_top_code, relock_near_bottom_code |
| trim | trim_at_high_gain_end, trim_at_low_gain_end |
| jitter and drift | lock_held_with_ring_jitter, calibrated_cold_running_hot, calibrated_hot_running_cold |
| slips | ring_step_half_percent, ring_step_one_percent, ring_step_two_percent, ring_step_three_percent, reference_step_half_percent, reference_step_one_percent, reference_step_two_percent, reference_step_three_percent, ring_ramp_one_percent |
| missing edge | missing_edge_in_fll_window, missing_edge_in_end_code_count |

Each step case steps the ring or the reference by the named share in both directions, each from its own cold start after 100 cycles of sub-sampling lock. The ramp slows the ring by 1 % over 1,000 cycles from lock. The logic must be back in sampling mode with lock low before the ring edge has slipped two ring periods from its place at the last sample inside the window, and must then relock and hold lock for 200 cycles. missing_edge_in_fll_window drops one edge in the middle of an FLL window, and lock and sub-sampling must hold. missing_edge_in_end_code_count drifts the ring in lock until the code is held at 0, then moves the target to code 4, 2.6 % above code 0, and drops one edge in the first half of the band check. The check must resume acquisition in the same band with the gate open, and the loop must relock.

The bench prints `failures = N`, the number of failed cases, each listed as a miss with its reason, and `miscount_escapes = N`. The escapes are the FLL windows with a wrong count after which the logic stayed in sub-sampling mode (past P20, or past P40 for a count of 17), and the slips, samples outside the sub-sampling window while the logic runs acquisition or lock with the loss latch clear, after which the logic still showed lock or sub-sampling one edge later. The run of `signoff sim signoff/pll.toml logic` on 21 December gave failures = 0 and miscount_escapes = 0. The step cases of that run are given in the next table, with the slip in ring periods when the logic was back in sampling mode and the cycles from there to sub-sampling lock. Every step left sub-sampling 3 or 4 cycles after it. The ramp left sub-sampling four times, each time with the edge slipped at most 0.02 ring periods past its last sample inside the window, and was locked when the ramp ended. missing_edge_in_fll_window read 17 in the stretched window and held lock, and missing_edge_in_end_code_count relocked at code 4 of band 3, 720 cycles after the check.

| Step | Ring slip, + | Ring slip, - | Ring relock, + | Ring relock, - | Reference slip, + | Reference slip, - | Reference relock, + | Reference relock, - |
|---|---|---|---|---|---|---|---|---|
| 0.5 % | 0.13 | 0.13 | 197  | 173  | 0.12 | 0.14 | 172  | 177  |
| 1 %   | 0.29 | 0.29 | 386  | 391  | 0.28 | 0.30 | 388  | 396  |
| 2 %   | 0.61 | 0.60 | 1146 | 1213 | 0.59 | 0.63 | 1173 | 1172 |
| 3 %   | 0.99 | 0.92 | 2239 | 2668 | 0.90 | 1.02 | 2412 | 2457 |

The relocks after 2 and 3 % steps take 1,100 to 2,700 cycles in the model, whose sampling-mode window keeps the whole phase error accumulated since the last divider restart. The divider's window in silicon repeats every divider period, so these relock times are not yet a property of the circuit.

forced_sampling_entry forces sampling mode twice from a sub-sampling lock and checks the first 32 samples after each entry. The sampling path masks the first of them, whose divider window is not yet running, so every sample reads inside. The RTL takes the masked sample like any sample inside the window, as a decision by sign alone. On the loop model without the mask the case fails at the first sample of each entry.
