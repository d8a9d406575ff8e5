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
| 4 | STEP_ACQ | rw | integral step in acquisition, 1/512 DAC LSB | 4 |
| 5 | STEP_LOCK | rw | integral step in lock, 1/512 DAC LSB | 1 |
| 6 | STATUS | r | [0] lock, [1] ref_loss, [2] cal_fail, [3] mode, [6:4] state, [7] acquisition | |
| 7 | CODE | r, w | read: [6:0] DAC code in use. write: preset fraction, loaded below PRESET | 0x00 |

With CONTROL[0] set, the band search and gain count are skipped and acquisition starts from BAND, PRESET and the written fraction. The logic's design is described in doc/blocks/logic-datasheet.md.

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
| gm | 41 | 0.217 mW | refloss (`signoff sim signoff/pll.toml refloss --corner tt`) |
| pulsegen | 26 | 0.035 mW | refloss |
| refloss | 37 | 0.056 mW | refloss |
| divider | 383 | 0.246 mW on, 9.5 uW off | divider (`make design DESIGN_BENCHES=divider`) |
| clockgate | 50 | 0.35 mW open, at 1.0 GHz | clockgate (`signoff sim signoff/pll.toml clockgate --corner tt`) |

The supply power of the whole core in the locked loop is the loop bench's figure in Section 5. The logic is not in it, because it runs as RTL.

## 5 Performance

The table in README.md gives every row of the specification with its limit, result, corners and source. Rows that are open stand with their reasons in signoff/pending.

## 6 Loop bench

The closed loop is signed off by two runs at each of tt, ss and ff, both made by one command bench (benches/loop.py), because the whole core on transistors costs about 100 CPU minutes a corner. Both runs use N = 16 and the logic's own RTL in Icarus through d_cosim. The reference comes from a sky130_fd_sc_hd__clkbuf_4 fed through 100 ohm from a source with 200 ps edges, and clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 50 fF.

The bench first fits its stand-ins at the corner from the transistor blocks. The ring with its tap buffers and loads (sampling path, clock gate, divider input) is run at fixed control voltages to give the frequency against V_ctl near 800 MHz in the band whose middle code lies nearest it, and the edge phases, duties and slopes of the five tap-buffer outputs. The DAC, bias and ctrl blocks give V_ctl against the DAC code, which sets the preset code and its fraction. The divider is run on its own to give its clock-to-output delays and restart latency (model/fit_divider.py).

The settling run replaces the ring, the tap buffers and the divider by these stand-ins (model/standins/osc.sp, and model/standins/divider.sv in Verilator) and keeps every other block on transistors. The logic is taken through its register writes (manual calibration, the fitted band, trim 8, the preset code and fraction, the shortest start wait) to the edge before acquisition, alone in Icarus, and its state is loaded at the start of the run. The ring starts 200 ps late of the balance point as the fit estimates it, and the edge error at the first sampled edge is reported as start_error_ps. The run goes through acquisition, the logic's own lock detection and its switch to sub-sampling, and ends after 180 reference cycles. It gives lock_error_ps, the peak deviation from its mean of the locked edge over the last ten cycles, printed only when all ten are in sub-sampling mode with exactly 16 ring edges each.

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

The results below come from `signoff sim signoff/pll.toml loop --corner C` on 20 December, the same command bench that CI runs, with 180 settling cycles. CPU times were taken on 8 shared cores with other runs beside them. In these runs count_error counted every divider period, including the one that the divider's restart at the forced switch to sampling stretches at tt, where the FLL had the divider running. The bench now leaves out a period that overlaps a restart, and in CI's run of the same version (`.ci/run` on a fresh clone, 20 December) count_error is 0 at tt, ss and ff, with every other figure of the table unchanged. CI's CPU times were 3.6, 29.7 and 10.7 minutes at tt, 3.4, 28.6 and 9.8 at ss, and 4.2, 40.5 and 16.6 at ff, and the whole run took 70 minutes of wall time.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, preset code | 4, 83.85 | 1, 56.99 | 7, 60.60 |
| preset V_ctl | 1.0746 V | 1.0348 V | 1.0277 V |
| start error at the first sampled edge | 195 ps | 144 ps | 214 ps |
| lock declared | 2.31 us | 2.45 us | 1.35 us |
| switch to sub-sampling | 2.65 us | 2.79 us | 1.69 us |
| lock_error_ps | 2.41 ps | 2.30 ps | 2.55 ps |
| count_error, correction_errors | 4 (restart period counted), 0 | 0, 0 | 0, 0 |
| to_sampling_ps, to_subsampling_ps | 22.8 ps, 3.2 ps | 93.5 ps, 103.5 ps | 20.6 ps, 12.7 ps |
| min_pulse_pct, power_mw | 47.8 %, 8.69 mW | 49.3 %, 6.11 mW | 45.2 %, 10.99 mW |
| fit_error_ppm at the carried V_ctl | 16.6 ppm | 4.6 ppm | 10.0 ppm |
| CPU: fit, settling run, transistor run | 3.7, 27.6, 14.6 min | 3.4, 27.8, 13.0 min | 3.8, 44.8, 25.3 min |

The loop locks and settles in sub-sampling mode at every corner. At ss the transistor run does not hold the settling run's balance point: the transistor ring runs faster in the loop than the stand-in predicts, the proportional path reaches its clip against it, and the edge drifts through the run, so both forced switches read above their limit (design note "Transistor run at ss: edge drifts after the hand-over").

`make lock-full` on 20 December (the whole loop on transistors at typical, 170 cycles) declared lock at 2.45 us and switched to sub-sampling at 2.79 us, with a start error of 213 ps and lock_error_ps of 2.58 ps. The run took 71.8 CPU minutes, with 3.7 more for the fit.
