# laostep-pll datasheet

## 1 Description

laostep-pll multiplies a 50 MHz reference to a 0.6 to 1.0 GHz core clock (N = 12 to 20) on SKY130 from one 1.8 V supply (+-5 %), -40 to 125 C. A three-stage current-starved ring with a 3-bit MIM band bank is locked by a sampling loop. The reference edge samples a buffered ring tap onto a capacitor. A gated transconductor turns the held error into a charge on the ring's control node (the proportional path), and a comparator's sign drives a 16-bit accumulator, a second-order delta-sigma modulator and a segmented 7-bit current DAC (the integral path).

At start-up and after any frequency error the loop runs in sampling mode, in which a window from the divider, retimed on two ring taps one stage apart, selects the ring edge to be locked. Once lock is detected the window comes from a matched delay of the reference, the divider stops, and the sampling instant stays where it was, so the change of mode is seamless. A duty-cycled frequency check wakes the divider every 64 reference cycles.

## 2 Ports

The IP's ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference, 1.8 V CMOS from an on-chip clock buffer |
| enable | in | starts the sequence; low closes the output gate and then resets the logic |
| ratio[4:0] | in | divide ratio, 12 to 20 |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, taken on the reference's rising edge |
| reg_rdata[7:0] | out | register read-back |
| clk_out | out | core clock, for one sky130_fd_sc_hd__clkbuf_16 input and 50 fF of wire |
| lock, ref_loss, cal_fail | out | flags |
| vdd, vss | supply | 1.8 V +-5 % |

## 3 Registers

The register block holds eight 8-bit registers, reset while enable is low. Writes are taken from the fourth reference edge after enable rises.

| Address | Name | Access | Content | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] manual calibration, [1] force a mode, [2] forced mode (1 = sub-sampling) | 0x00 |
| 1 | WAIT | rw | start wait for bias and ring, reference cycles (at least 4) | 50 |
| 2 | BAND | rw | [6:4] band, [3:0] transconductor trim; reads back the values in use | 0x48 |
| 3 | PRESET | rw | [6:0] DAC preset code | 64 |
| 4 | STEP_ACQ | rw | integral step in acquisition, 1/512 DAC LSB | 16 |
| 5 | STEP_LOCK | rw | integral step in lock, 1/512 DAC LSB | 1 |
| 6 | STATUS | r | [0] lock, [1] ref_loss, [2] cal_fail, [3] mode, [6:4] state, [7] acquisition | |
| 7 | CODE | r, w | read: [6:0] DAC code in use. write: preset fraction, loaded below PRESET | 0x00 |

With CONTROL[0] set, the band search and gain count are skipped and acquisition starts from BAND, PRESET and the written fraction. The logic's design is described in doc/blocks/logic-datasheet.md.

Enable must be low for at least eight reference cycles after power-up, with the reference running. Every logic output is then defined, whatever the other inputs are. Enable low removes the gate request at once, and band, DAC and bias reset after gate_ack falls, or four reference cycles after enable is seen low if it does not. The clock gate is held closed while bias_en is low. Every restart of the sequence closes the gate first, and STATUS shows state 7 until gate_ack falls.

Calibration takes 32-cycle ring counts at DAC code 64 for the band search, then 64-cycle counts at codes 32 and 96 and a third at code 8, 64 or 119 on the target's side, and presets the DAC on the line between the two counts either side of the target. A target beyond the count at code 8 or 119 moves to the adjacent band, and cal_fail is raised when no band holds it. Each 64-cycle count is taken as two 32-cycle halves, and halves that differ by more than N/2 ring cycles are counted again (cal_fail after three attempts). The trim is the code whose measured transconductor gain brings the gain counted between codes 32 and 96 nearest the nominal gain. A loss during calibration holds the DAC and repeats the interrupted count. An end code held for 16 cycles in acquisition starts one 32-cycle count at that code with the proportional path off. If the count shows the target outside the band the sequence restarts at the band search, and a second restart without a lock between raises cal_fail.

## 4 Blocks

The analog blocks are hand-written subcircuits in ip/, one a file, instantiated by ip/pll_core.sp. The transistor counts are those of the schematics, and the power figures come from each block's own bench at typical and 800 MHz, as given in its datasheet in doc/blocks/.

| Block | Transistors | Power | Bench, run at typical |
|---|---|---|---|
| ring and ctrl | 32 | 5.71 mW, with the DAC's current | oscgain (`make design DESIGN_BENCHES=oscgain`) |
| dac | 37 | about 0.15 mW, inside the ring's figure | oscgain |
| bias | 11 | 0.13 mW | oscgain |
| refbuf | 12, and one kit clkbuf_4 | 0.017 mW | window (`make design DESIGN_BENCHES=window`) |
| tapbuf | 64 | 1.13 mW | window |
| sampling_path | 123 | 0.092 mW | window |
| gm | 44 | 0.217 mW | refloss (`signoff sim signoff/pll.toml refloss --corner tt`) |
| pulsegen | 26 | 0.035 mW | refloss |
| refloss | 37 | 0.056 mW | refloss |
| divider | 383 | 0.246 mW on, 9.5 uW off | divider (`make design DESIGN_BENCHES=divider`) |
| clockgate | 57 | 0.35 mW open, at 1.0 GHz | clockgate (`signoff sim signoff/pll.toml clockgate --corner tt`) |

The supply power of the whole core in the locked loop is the loop bench's figure in Section 5. The logic is not in it, because it runs as RTL.

## 5 Performance

The table in README.md gives every row of the specification with its limit, result, corners and source. Rows that are open stand with their reasons in signoff/pending.

## 6 Loop bench

The closed loop is signed off by two runs at each of tt, ss and ff, both made by one command bench (benches/loop.py), because the whole core on transistors costs about 100 CPU minutes a corner. Both runs use N = 16 and the logic's own RTL in Icarus through d_cosim. The reference comes from a sky130_fd_sc_hd__clkbuf_4 fed through 100 ohm from a source with 200 ps edges, and clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 50 fF.

The bench first fits its stand-ins at the corner from the transistor blocks. The ring with its tap buffers and loads (sampling path, clock gate, divider input) is run at fixed control voltages to give the frequency against V_ctl near 800 MHz in the band whose middle code lies nearest it, and the edge phases, duties and slopes of the five tap-buffer outputs. The DAC, bias and ctrl blocks give V_ctl against the DAC code, which sets the preset code and its fraction. The divider is run on its own to give its clock-to-output delays and restart latency (model/fit_divider.py).

The settling run replaces the ring, the tap buffers and the divider by these stand-ins (model/standins/osc.sp, and model/standins/divider.sv in Verilator) and keeps every other block on transistors. The logic is taken through its register writes (manual calibration, the fitted band, trim 8, the preset code and fraction, the shortest start wait) to the edge before acquisition, alone in Icarus, and its state is loaded at the start of the run. The ring starts 200 ps late of the balance point as the fit estimates it, and the edge error at the first sampled edge is reported as start_error_ps. The run goes through acquisition, the logic's own lock detection and its switch to sub-sampling, and ends 16 ns after the eleventh reference edge in sub-sampling mode, when the logic has saved its state (the logic's wrapper counts those edges, and `stop when` on a node that a copy of the count raises ends the transient), or after 180 reference cycles if the switch does not come. It gives lock_error_ps, the peak deviation from its mean of the locked edge over the last ten cycles, printed only when all ten are in sub-sampling mode with exactly 16 ring edges each.

The transistor run starts from the settling run's end. The logic's registers, V_ctl, the mirror's filter node and every node of the transistor blocks are carried over, the ring and tap buffers are set to the state of a transistor ring at the carried V_ctl at the carried phase, and the divider starts from its own operating point. The logic's outputs reach the core through one sky130_fd_sc_hd__buf_1 each, with 2 ns of routed delay. The run has ten cycles in sub-sampling mode, a register-forced switch to sampling mode, ten cycles, a forced switch back, eleven cycles, a 50 ps delay of the reference edge through its source, and four cycles more. The figures are defined in the table below.

| Figure | Run | Definition |
|---|---|---|
| lock_error_ps | settling | peak deviation of the locked edge from its mean over the last 10 cycles in sub-sampling mode |
| count_error | transistor | largest difference from 16 of the ring's rising edges in a reference cycle, and in a divider period while the divider runs, leaving out a period that overlaps a restart |
| correction_errors | transistor | cycles among the three after the 50 ps step whose proportional charge, against its mean over four cycles before the step, does not oppose the step |
| to_sampling_ps, to_subsampling_ps | transistor | peak edge error in the ten cycles after each forced switch, from the mean of the three cycles before it |
| min_pulse_pct | transistor | shortest clk_out pulse over the run, as a share of the local ring period |
| power_mw | transistor | core supply power over the first ten cycles, in sub-sampling mode |
| fit_error_ppm | transistor | stand-in frequency against the transistor ring's at the carried V_ctl |

The bench prints the CPU time of each run. `make lock` runs it at typical and writes doc/plots/lock_transient.png from the settling run.

`make lock-full` runs the same logic and core with every block on transistors, the whole loop at typical from the preset error, for 170 reference cycles. It starts the ring and tap buffers from a transistor ring at the preset V_ctl at the phase that puts the first sampled edge 200 ps late, the control path at the preset, the loss detector cleared and the divider from its own operating point, and the logic's outputs reach the core through sky130_fd_sc_hd__buf_1 cells. It prints the settling run's figures with the prefix full_ and its CPU time.

The results below come from `signoff sim signoff/pll.toml loop --corner C` on 21 December, the same command bench that CI runs, with the settling run ended by the logic. The ff run was made with a fit that started the ring's floating bank nodes at 0.91 of vdd, which makes no difference in band 7, where no band capacitor is switched off. CPU times were taken on 8 shared cores with other runs beside them.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, preset code | 4, 83.85 | 1, 56.99 | 7, 60.60 |
| start error at the first sampled edge | 194 ps | 149 ps | 216 ps |
| lock declared | 2.31 us | 2.45 us | 1.35 us |
| switch to sub-sampling, end of the settling run | 2.65, 2.88 us | 2.79, 3.02 us | 1.69, 1.92 us |
| lock_error_ps | 0.79 ps | 2.40 ps | 3.75 ps |
| count_error, correction_errors | 0, 0 | 0, 0 | 0, 0 |
| to_sampling_ps, to_subsampling_ps | 16.7 ps, 2.8 ps | 120.3 ps, 74.8 ps | 23.2 ps, 15.3 ps |
| min_pulse_pct, power_mw | 47.8 %, 8.44 mW | 49.3 %, 5.99 mW | 45.2 %, 11.00 mW |
| fit_error_ppm at the carried V_ctl | 2.2 ppm | 6.3 ppm | 9.5 ppm |
| CPU: fit, settling run, transistor run | 2.5, 15.8, 11.2 min | 3.5, 17.9, 10.9 min | 3.5, 19.8, 21.5 min |

The loop locks and settles in sub-sampling mode at every corner. At ss both forced switches read above their limit. The transistor ring's switched-off band capacitors float, and the fit's short ring runs leave them unsettled, so the stand-in is fitted up to 0.5 % slow at ss and the transistor ring speeds up through the run. A fit with those nodes settled met both switch rows at ss (13.9 and 28.9 ps) but left the transistor ring 450 to 650 ppm off the stand-in under gm's kicks and reversed one correction after the step, so it is held back (design note "Transistor run at ss: edge drifts after the hand-over").

`make lock-full` on 20 December (the whole loop on transistors at typical, 170 cycles) declared lock at 2.45 us and switched to sub-sampling at 2.79 us, with a start error of 213 ps and lock_error_ps of 2.58 ps. The run took 71.8 CPU minutes, with 3.7 more for the fit.

## 7 Loop model

The sampled loop model (model/loop_model.py) steps the analog blocks and a reference-cycle copy of the logic once a reference cycle, in both modes, with the frequency check every 64 cycles, the loss latch and start-up. The edge error moves each cycle by N/f - T_ref at the ring's mean frequency, less the advance of the proportional kick. The kick is the transconductor's measured charge against the held error (the sampled slope, clipped at the sampler's rails), scaled by the trim, and the ring advances by the measured edge advance per charge. The DAC code reaches the ring through the bypass in acquisition and through the mirror pole in lock, and the frequency against code is the measured curve of the preset band. The logic's constants (counts, lock detection, steps, trim law and nominal gain) are those of the RTL.

The model bench (benches/model_bench.py, bench model) measures every block through the sign-off netlist at the corner, writes the parameter table and runs the model. Lock time is the worst from enable into sub-sampling mode over N = 12, 16 and 20, 31 start phases across a reference period and the calibration's worst preset error in the band that each phase calibrates to. Relock time is timed from the first returning edge after a 5 us dropout. Bandwidth and peaking come from the linear loop after the logic's own trim, worst over N, with the comparator and accumulator linearised as a bang-bang detector behind 8.7 ps rms of edge jitter (the total of the jitter budget). The block parameters of the next table come from `make model-cases` on 21 December, which runs the model bench at tt, ss and ff and writes tests/cases/model_parameters_tt.json, _ss.json and _ff.json (schematics with estimated wire loads).

| Parameter | tt | ss | ff |
|---|---|---|---|
| preset band | 3 | 1 | 6 |
| ring at codes 0 and 127, preset band | 624 to 968 MHz | 637 to 902 MHz | 615 to 1026 MHz |
| mean DAC gain, codes 32 to 96 | 2.52 MHz a code | 1.92 MHz a code | 3.08 MHz a code |
| 63-to-64 step | 0.75 LSB | 1.34 LSB | -0.11 LSB |
| V_ctl at 800 MHz | 0.998 V | 1.036 V | 0.986 V |
| mirror pole and bypass, time constants | 172 ns, 4.29 ns | 218 ns, 4.91 ns | 133 ns, 3.20 ns |
| V_ctl decay of a kick | 3.50 ns | 4.82 ns | 2.58 ns |
| edge advance per charge | 2.24 ps/fC | 1.85 ps/fC | 2.24 ps/fC |
| held slope at 0.8 GHz | 5.07 mV/ps | 4.19 mV/ps | 7.16 mV/ps |
| gm pulse start and width | 0.77, 1.01 ns | 1.10, 1.41 ns | 0.59, 0.77 ns |
| gm small-signal charge, trim 8 | 31.1 fC/V | 32.2 fC/V | 27.3 fC/V |
| gm charge at zero error, trim 8 | -0.72 fC | -0.32 fC | -1.14 fC |
| gm at trims 0 and 15 against trim 8 | 0.84, 1.14 | 0.94, 1.02 | 0.78, 1.20 |
| window edges A and B from the target edge | 327, 495 ps | 285, 536 ps | 348, 475 ps |
| loss delay | 35.7 ns | 47.2 ns | 26.9 ns |
| enable to first ring edge | 30.5 ns | 30.5 ns | 25.6 ns |

The same runs give the model's figures in the next table, worst over N (the N in parentheses).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_time_us | 13.48 (16) | 13.86 (12) | 15.06 (12) | at most 20 |
| relock_time_us | 3.06 (12) | 3.76 (12) | 3.94 (12) | at most 8 |
| bandwidth_mhz | 3.21 (12) | 2.10 (20) | 3.39 (16) | 1 to 3 |
| peaking_db | 1.64 (20) | 2.81 (12) | 2.14 (12) | at most 2 |
| beta_trimmed at N = 16, trim | 0.330, 7 | 0.236, 15 | 0.352, 2 | |

Lock and relock are met at every corner. Bandwidth misses at tt and ff and peaking at ss and ff, because gm's small-signal gain is about 1.7 times what the plan needs and its trim spans far less than the corners move (design note "Model: proportional gain above the plan, trim too narrow to correct it"). The model bench takes 5.4 to 7.2 CPU minutes a corner. The trim law in rtl/pll_trim_law.sv and the nominal gain in rtl/pll_cal.sv are typed from the tt table.

## 8 Logic bench

The logic bench (benches/logic.py, bench logic) runs the RTL in Icarus under cocotb against the model's analog blocks at tt (tests/cases/model_parameters_tt.json). The bench drives the reference itself, so it can stop it and return with a runt edge, and makes divout from the model's ring. Every case checks its own outcome, and the bench counts the divout edges of every frequency-check window itself and prints failures and miscount_escapes (a count other than 16 not followed by sampling mode in the next cycle). It checks in every case that band, DAC and bias change only after the gate's acknowledge. Its 34 cases are cold start at N = 12, 16 and 20 with targets at band edges; targets above every band, below every band and in a gap (cal_fail, gate closed); a 5 us dropout in the band search, in each gain count and in lock, each with a runt returning edge; N - 1 and N + 1 at every N in sub-sampling; the ratio changed in a count with skewed bits; enable toggled in a count; a register write in the miscount cycle; the ring drifting to each end code and relocks from codes within 16 of each end; enable falling at every phase of the gate request; lock held for 20,000 cycles with 7 ps rms on every edge; calibration at one temperature extreme and running at the other, with the drift of tests/cases/ring_drift.json (written by benches/ring_drift.py from ring runs at ss_cold and ss); and the trim at each end of the gain spread. `python3 benches/logic.py` on 21 December gave failures = 0 and miscount_escapes = 0 in about 3 CPU minutes.

## 9 Agreement run

The agreement bench (benches/agreement.py, `make agreement CORNER=tt`) compares the model with the whole transistor loop on a 50 ps reference phase step at N = 16. The logic is taken to lock in sub-sampling mode at the model's band, trim, code and fraction (benches/agreement_lock.sv). V_ctl and the filter node are set from the transistor DAC at that code, and the ring's phase from a ring run at that V_ctl. Ten cycles settle, the reference source moves by 50 ps, and 30 cycles follow. The edge error is the ring's own tap against the reference pin, from the mean of the three cycles before the step, and model_error_pct is the largest difference from the model's response as a share of the step. From the model's own lock at tt the transistor ring starts about 2600 ppm off and slips a ring cycle, so the bench gives no figure (design note "Agreement run: the model's ring is fitted with unsettled bank nodes"). From a lock code set by hand so that the transistor ring runs at 800 MHz it read 44.0 % at tt on 21 December, with the transistor loop correcting about twice as fast as the model near lock. The bench is not in CI, and ss and ff were not run.
