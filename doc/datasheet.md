# laostep-pll datasheet

## 1 Description

laostep-pll multiplies a 50 MHz reference to a 0.6 to 1.0 GHz core clock (N = 12 to 20) on SKY130 from one 1.8 V supply (+-5 %), -40 to 125 C. A three-stage current-starved ring with a 3-bit MIM band bank is locked by a sampling loop. The reference edge samples a buffered ring tap onto a capacitor. A gated transconductor turns the held error into a charge on the ring's control node (the proportional path), and a comparator's sign drives a 20-bit accumulator, a second-order delta-sigma modulator and a segmented 7-bit current DAC (the integral path).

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
| 4 | STEP_ACQ | rw | integral step in acquisition, 1/512 DAC LSB | 8 |
| 5 | STEP_LOCK | rw | integral step in lock, 1/8192 DAC LSB | 8 |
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

## 6 Loop benches

The closed loop is signed off at tt, ss and ff by the specification's two runs, made by two command benches that run side by side in the sign-off run, because the whole core on transistors costs about 100 CPU minutes a corner. Both use N = 16 and the logic's own RTL in Icarus through d_cosim. The reference comes from a sky130_fd_sc_hd__clkbuf_4 fed through 100 ohm from a source with 200 ps edges, and clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 50 fF. Each bench prints the CPU minutes of its parts and a line with its start time, and `make check` prints when every bench's runs started and ended after the sign-off run.

### 6.1 Settle bench

The settle bench (benches/settle.py) first fits its stand-ins at the corner from the transistor blocks. The ring with its tap buffers and loads is run at fixed control voltages to give the frequency against V_ctl near 800 MHz in the band whose middle code lies nearest it, and the edge phases, duties and slopes of the five tap-buffer outputs. The DAC, bias and ctrl blocks give V_ctl against the DAC code, which sets the preset code and its fraction. The divider is run on its own to give its delays and restart latency (model/fit_divider.py).

The settling run replaces the ring, the tap buffers and the divider by these stand-ins (model/standins/osc.sp, and model/standins/divider.sv in Verilator) and keeps every other block on transistors. The logic is taken through its register writes (manual calibration, the fitted band, trim 8, the preset code and fraction, the shortest start wait) to the edge before acquisition, and its state is loaded at the start of the run, with the clock gate closed. The ring starts 200 ps late of the balance point. The run goes through acquisition, the logic's own lock detection, its opening of the output gate and its switch to sub-sampling, and ends 16 ns after the eleventh reference edge in sub-sampling mode, or after 180 reference cycles if the switch does not come. The next table defines its figures.

| Figure | Definition |
|---|---|
| lock_error_ps | peak deviation of the locked edge from its mean over the last 10 cycles, all in sub-sampling mode with exactly 16 ring edges each |
| min_pulse_pct | shortest clk_out pulse over the run as a share of the local ring period, printed only when the run shows gate_en rising, clk_out starting within a reference period and the switch to sub-sampling after it |
| fit_error_ppm | the ring's frequency from its own edges over the last ten cycles against the stand-in's at the mean V_ctl there |

The results below come from `signoff sim` of the settle bench at each corner on 22 December, after the slip rule, the logic's retiming and the sub-sampling window. CPU times were taken on 8 shared cores with other runs beside them.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, preset code | 3, 52.15 | 1, 64.14 | 7, 70.48 |
| start error at the first sample | 167.8 ps | 126.3 ps | 203.2 ps |
| lock declared | 2.069 us | 2.769 us | 1.668 us |
| switch to sub-sampling, end of run | 2.409, 2.642 us | 3.109, 3.342 us | 2.009, 2.242 us |
| lock_error_ps | 2.56 ps | 7.26 ps | 3.28 ps |
| min_pulse_pct | 48.22 % | 49.51 % | 45.54 % |
| fit_error_ppm | -0.37 ppm | +1.74 ppm | -0.58 ppm |
| CPU: fit, settling run | 3.5, 13.5 min | 3.4, 15.8 min | 4.0, 17.8 min |

`make lock` runs the settle bench at typical and writes doc/plots/lock_transient.png from its settling run. `make lock-full` runs the same logic and core with every block on transistors, the whole loop at typical from the preset error, for 170 reference cycles (`benches/settle.py --stage full`). It printed lock at 2.45 us, sub-sampling at 2.79 us, a start error of 213 ps and lock_error_ps of 2.58 ps in 71.8 CPU minutes on 20 December, before the ring's plate hold and the qualifier mask, and it has not been rerun since.

### 6.2 Loop bench

The loop bench (benches/loop.py) is the model bench's script gone on to the whole transistor core. It measures the blocks that the model's lock at N = 16 needs through the sign-off netlist at the corner (benches/model_bench.py, the lock subset), locks the model, and takes the logic alone in Icarus to lock in sub-sampling mode at the model's band, trim, code and fraction (benches/loop_lock.sv). Every block then starts on transistors in sub-sampling mode from that state: V_ctl and the filter node from the transistor DAC at the locked code, the ring's phase from a transistor ring run at that V_ctl, the divider from its own operating point, and the output gate open as the locked state has it. The logic's outputs reach the core through one sky130_fd_sc_hd__buf_1 each, with 2 ns of routed delay.

Two decks run at once from that state, each one ngspice thread in its own folder. The switch deck runs ten cycles, a register-forced switch to sampling mode, ten cycles, a forced switch back and ten cycles. The step deck runs ten cycles, a 50 ps delay of the reference edge through its source, and 30 cycles. Both decks pause after their first ten cycles, and the figures count only when the fit error over those cycles is within 100 ppm. Otherwise both decks start again once. The start code moves by the ring's own frequency error over those cycles, over the counted gain, and the model takes the first start's fit error as an offset of the ring's frequency, so the restart's fit error is the ring's offset from that model. A move by the fit error itself, as the design review first gave it (R52), cannot change a fit error taken at the same mean V_ctl, and in four recorded pairs of starts at ss and ff it moved the ring away from the target. If the restart misses the limit too, both decks stop and the bench fails. The model runs the step from the transistors' state at the step with both fit errors. The next table defines the figures.

| Figure | Deck | Definition |
|---|---|---|
| count_error | both | largest difference from 16 of the ring's rising edges in a reference cycle, and in a divider period while the divider runs, leaving out a period that overlaps a restart |
| correction_errors | step | cycles among the three after the step in which gm's charge into V_ctl (source current less sink current, as ngspice signs them), against its mean before the step, lacks the sign or half the size of Q(v + S e) - Q(v), gm's table charge for that cycle's own edge error e at the held voltage v and slope S measured before the step |
| to_sampling_ps, to_subsampling_ps | switch | peak error of clk_out's edge in the ten cycles after each forced switch, from the mean of the three cycles before it |
| min_pulse_pct | both | shortest clk_out pulse, as a share of the local ring period |
| power_mw | switch | every supply of the IP over ten cycles in each mode, the larger of the two, with 0.5 mW for the logic (the plan's estimate, printed as power_logic_mw, until the flow gives its power) |
| fit_error_ppm | both | the ring's frequency from its own edges over the first ten cycles against the model's at the mean V_ctl there, with the first start's error carried after a restart (fit_error_first_ppm is the first start's) |
| ring_error_ppm | both | the ring's frequency over the first ten cycles against 800 MHz (ring_error_first_ppm for the first start) |
| model_error_pct | step | largest difference between model and transistors in edge error over the 30 cycles after the step, as a share of the step |

The results below come from `signoff sim` of the loop bench on 22 December, after the slip rule, the logic's retiming and the sub-sampling window. At tt the first start met the fit limit. At ss the first start read +258.8 ppm with the ring 182 ppm slow, and the restart from code 64.587 read -8.2 ppm against the model carrying that error. At ff the first start read -645.9 ppm with the ring 387 ppm fast, and the restart from code 46.839 read +391.1 ppm, so both decks stopped and the bench failed there (design note "Loop bench at ss: the fit error holds every figure back").

| Figure | tt | ss |
|---|---|---|
| band, trim, lock code | 3, 10, 52.20 | 1, 15, 64.51 (restart 64.587) |
| fit_error_ppm (first start) | -26.5 ppm | -8.2 ppm (+258.8 ppm) |
| ring_error_ppm | +7.4 ppm | -158.8 ppm |
| count_error, correction_errors | 0, 0 | 0, 0 |
| to_sampling_ps, to_subsampling_ps | 6.09 ps, 5.74 ps | 14.14 ps, 4.20 ps |
| min_pulse_pct | 48.1 % | 49.3 % |
| power in sub-sampling and sampling mode, with the logic | 8.47, 8.71 mW | 6.70, 6.93 mW |
| held error before the step | +14.2 mV | +48.0 mV |
| model_error_pct | 27.7 % | 31.3 % |
| CPU: blocks, switch deck, step deck, whole bench | 4.3, 9.3, 11.5, 25.5 min | 4.0, 8.4, 10.4, 29.2 min, with 2.9 and 2.9 for the stopped first start |

`make agreement CORNER=C` runs the loop bench alone at corner C.

## 7 Loop model

The sampled loop model (model/loop_model.py) steps the analog blocks and a reference-cycle copy of the logic once a reference cycle, in both modes, with the frequency check every 64 cycles, the loss latch and start-up. The edge error moves each cycle by N/f - T_ref at the ring's mean frequency, less the advance of the proportional kick. The kick is the transconductor's measured charge against the held error (the sampled slope, clipped at the sampler's rails), scaled by the trim, and the ring advances by the measured edge advance per charge. The DAC code reaches the ring through the bypass in acquisition and through the mirror pole in lock, and the frequency against code is the measured curve of the preset band. The logic's constants (counts, lock detection, steps, trim law and nominal gain) are those of the RTL.

The model bench (benches/model_bench.py, bench model) measures every block through the sign-off netlist at the corner, writes the parameter table and runs the model. Lock time is the worst from enable into sub-sampling mode over N = 12, 16 and 20, 31 start phases across a reference period and the calibration's worst preset error in the band that each phase calibrates to. Relock time is timed from the first returning edge after a 5 us dropout. Bandwidth and peaking come from the linear loop after the logic's own trim, worst over N, with the comparator and accumulator linearised as a bang-bang detector behind 8.7 ps rms of edge jitter (the total of the jitter budget). The block parameters of the next table come from `make model-cases` on 22 December, after the sub-sampling window was added and with gm measured in sampling mode with the divider's window set inside, which runs the model bench at tt, ss and ff and writes tests/cases/model_parameters_tt.json, _ss.json and _ff.json (schematics with estimated wire loads).

| Parameter | tt | ss | ff |
|---|---|---|---|
| preset band | 3 | 1 | 6 |
| ring at codes 0 and 127, preset band | 609 to 944 MHz | 625 to 886 MHz | 597 to 992 MHz |
| mean DAC gain, codes 32 to 96 | 2.46 MHz a code | 1.89 MHz a code | 2.96 MHz a code |
| 63-to-64 step | 0.75 LSB | 1.35 LSB | -0.09 LSB |
| V_ctl at 800 MHz | 1.012 V | 1.051 V | 1.001 V |
| mirror pole and bypass, time constants | 172 ns, 4.22 ns | 217 ns, 4.85 ns | 133 ns, 3.11 ns |
| V_ctl decay of a kick | 3.47 ns | 4.77 ns | 2.56 ns |
| edge advance per charge | 2.06 ps/fC | 1.72 ps/fC | 2.03 ps/fC |
| held slope at 0.8 GHz | 4.89 mV/ps | 4.02 mV/ps | 6.92 mV/ps |
| gm pulse start and width | 0.76, 1.01 ns | 1.09, 1.41 ns | 0.59, 0.77 ns |
| gm small-signal charge within 20 mV, trim 8 | 31.3 fC/V | 32.5 fC/V | 27.6 fC/V |
| gm charge at zero error, trim 8 | -0.72 fC | -0.33 fC | -1.15 fC |
| gm at trims 0 and 15 against trim 8 | 0.84, 1.14 | 0.94, 1.02 | 0.79, 1.19 |
| window edges A and B from the target edge | 331, 491 ps | 291, 531 ps | 350, 471 ps |
| loss delay | 35.7 ns | 47.2 ns | 26.9 ns |
| enable to first ring edge | 31.8 ns | 31.0 ns | 26.4 ns |

The same runs give the model's figures in the next table, worst over N.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock_time_us | 15.94 | 18.88 | 22.90 | at most 20 |
| relock_time_us | 3.42 | 4.88 | 6.54 | at most 8 |
| bandwidth_mhz | 2.93 | 1.83 | 2.88 | 1 to 3 |
| peaking_db | 0.99 | 1.98 | 1.14 | at most 2 |
| beta_trimmed at N = 16, trim | 0.304, 10 | 0.211, 15 | 0.302, 1 | |

Bandwidth and peaking are met at every corner, now that the lock step is 8 units of 1/8192 LSB and the model counts both extra cycles of the integral path. Peaking at ss keeps only 0.02 dB, with the trim at the end of its range, because gm's small-signal gain is still about 1.7 times what the plan needs (design note "Model: proportional gain above the plan, trim too narrow to correct it"). Lock time misses at ff (N = 16), because the two extra cycles made the acquisition step of 16 limit-cycle and the step of 8 acquires more slowly (design note "Model: acquisition step of 16 limit-cycles with the retimed integral path"). The model bench takes 7.3 to 9.3 CPU minutes a corner, and runs three of its ngspice runs at once, so at tt it took 3.2 minutes of wall time. The trim law in rtl/pll_trim_law.sv and the nominal gain in rtl/pll_cal.sv are typed from the tt table of an earlier ring and were not retyped.

## 8 Logic bench

The logic bench (benches/logic.py, bench logic) runs the RTL in Icarus under cocotb against the model's analog blocks at tt (tests/cases/model_parameters_tt.json). The bench drives the reference itself, so it can stop it and return with a runt edge, and makes divout from the model's ring. Every case checks its own outcome, and the bench counts the divout edges of every frequency-check window itself and prints failures and miscount_escapes (a count other than 16 not followed by sampling mode in the next cycle, or a sample outside the sub-sampling window not followed by sampling mode and lock low two edges later). It checks in every case that band, DAC and bias change only after the gate's acknowledge. Its 46 cases are cold start at N = 12, 16 and 20 with targets at band edges; targets above every band, below every band and in a gap (cal_fail, gate closed); a 5 us dropout in the band search, in each gain count and in lock, each with a runt returning edge; N - 1 and N + 1 at every N in sub-sampling; the ratio changed in a count with skewed bits; enable toggled in a count; a register write in the miscount cycle; the ring drifting to each end code and relocks from codes within 16 of each end; enable falling at every phase of the gate request; lock held for 20,000 cycles with 7 ps rms on every edge; calibration at one temperature extreme and running at the other, with the drift of tests/cases/ring_drift.json (written by benches/ring_drift.py from ring runs at ss_cold and ss); and the trim at each end of the gain spread; ring steps and reference steps of +-0.5, +-1, +-2 and +-3 % in sub-sampling lock and a 1 % ring ramp, each of which must leave sub-sampling with lock low before the edge has slipped two ring periods and then relock within 5,000 edges; and one missing reference edge in the end-code count and in an FLL window. `signoff sim signoff/pll.toml logic` on 22 December, on the tables of `make model-cases` of the same day, gave failures = 2 and miscount_escapes = 0. The two failed cases, ring_step_three_percent and reference_step_three_percent, leave sub-sampling in time but do not relock within 5,000 edges of sampling mode, because the acquisition step is now 8 (row logic_bench, pending).

## 9 Model against transistors

The model's agreement with the transistors is taken by the loop bench's step deck (Section 6.2) on a 50 ps reference phase step at N = 16, from the model's own lock. The model runs the step from the transistor state at the step, with the fit error measured over the deck's first ten cycles. The edge error is the ring's own tap against the reference pin, from the mean of the three cycles before the step, and model_error_pct is the largest difference as a share of the step. With the 86 fF ring bank, at tt on 21 December it read 25.8 % (21.2 % on taps, which the sampler loads while it holds), over the limit of 20 %. The model takes the step out in about the same eight cycles as the transistors, at most 9.4 ps apart there, and the largest difference comes at cycle 14, in the bang-bang dither that follows, where the model runs about 5 ps above the transistors with the measured fit error of -50.6 ppm. With the 81 fF bank the fit error was +6.3 ppm and the figure 13.9 %. At ss and ff the figure is not counted, because the fit error stays beyond 100 ppm (Section 6.2).
