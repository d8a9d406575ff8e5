# laostep-pll

laostep-pll is an integer-N clock multiplier IP for SkyWater SKY130. It takes a 50 MHz reference and delivers a 0.6 to 1.0 GHz core clock (N = 12 to 20) from one 1.8 V supply, -40 to 125 C. A three-stage current-starved ring is locked by a sampling loop that switches seamlessly between a divider-windowed sampling mode, used at start-up and after any frequency error, and sub-sampling, in which no divider runs and a matched delay from the reference sets the window.

## 1 Block diagram

```
 ref ─▶ refbuf ─┬─ refs (no hysteresis) ─▶ sampling_path ◀── taps, clkr[1:0] ◀── tapbuf ◀── ring taps
                └─ refl (Schmitt) ─▶ logic clock, pulsegen, refloss
 sampling_path ─▶ vs ─▶ gm (gated by pulse, en, loss) ─▶ charge on vctl      proportional path
              └─▶ sign, early, late ─▶ logic: accumulator ─▶ ΔΣ ─▶ dac ─▶ ctrl ─▶ vctl   integral path
 vctl, band[2:0] ─▶ ring ─▶ tapbuf ─┬─ clkd ─▶ divider (restart, count) ─▶ divout ─▶ window flops
                                    └─ clko ─▶ clockgate ─▶ clk_out
```

The analog top is `ip/pll_core.sp`, one subcircuit a block in `ip/`. The logic is SystemVerilog in `rtl/`. In the loop bench the same RTL runs in Icarus through ngspice's d_cosim.

The closed loop is signed off at tt, ss and ff by the specification's two runs, made by two benches that run side by side, because the whole core on transistors costs about 100 CPU minutes a corner. The settle bench (`benches/settle.py`) fits stand-ins for the ring, tap buffers and divider to the transistor blocks at the corner and locks the loop from a 200 ps phase error with every other block on transistors, through the logic's own opening of the output gate and its switch to sub-sampling. The loop bench (`benches/loop.py`) measures the blocks, locks the sampled model, and starts every block on transistors from the model's locked state in two decks at once, one through forced switches of mode and one through a 50 ps reference step that the model runs beside it. The datasheet, Section 6, gives the details.

## 2 Results

The figures below come from `signoff run signoff/pll.toml` in `.ci/run` (`make check`), on the schematics with estimated wire loads, and from the same benches run with `signoff sim` on 21 and 22 December (the loop, model, settle, phase and logic benches after the slip rule, the logic's retiming and the sub-sampling window of 22 December). The phase rows and static_phase_error_steady are from `.ci/run` on 23 December. A row on the pending list is open, and its reason stands in `signoff/pending`. The datasheet gives each bench's runs (settle and loop benches, Section 6; loop model, Section 7; logic bench, Section 8; model against transistors, Section 9). The flow, the jitter budget and the drawn sampling path are not built yet, so their rows are open.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| range_low, lowest frequency | at most 0.6 GHz | 0.29 to 0.55 GHz | tt, ss, ff, ss_cold, ff_hot | ring bench, transistors |
| range_high, highest frequency | at least 1.0 GHz | 1.09 to 2.14 GHz | all five | ring bench, transistors |
| band_overlap | at least 5 % | 14.3 to 33.1 % | all five | ring bench, transistors |
| static_phase_error, mean -+ 3 sigma, transistor ring at 0.8 GHz | -40 to 40 ps | -37.1 to -5.3 (tt, the steady case of row static_phase_error_steady, 50 samples; the phase bench's fresh start from the ring's kick gives -37.9 to -1.0 over 30), -32.5 to 13.6 (ss), -36.4 to -5.8 (ff), 30 samples each | tt, ss, ff | steady phase bench at tt, phase bench, transistors |
| static_phase_error_steady, the same after 100 ns of running and edges 20 ns apart | -40 to 40 ps | -37.1 to -5.3 ps (50 samples), met with 2.9 ps to spare | tt | steady phase bench, transistors |
| static_phase_error_range, at 0.6 and 1.0 GHz | -40 to 40 ps | open at 0.6 GHz: -52.6 (tt), -50.6 (ss), -46.2 ps (ff); 1.0 GHz within -31.5 to 25.3 ps at all three | tt, ss, ff | phase bench, transistors |
| loss_flag_delay | at most 60 ns | 26.8 to 46.9 ns | all five | refloss bench, transistors |
| loss_no_false_flag | 0 | 0 | all five | refloss bench, transistors |
| prop_without_ref | at most 1 % | at most 0.19 % | all five | refloss bench, transistors |
| min_pulse_gate | at least 40 % | 44.1 to 46.3 % | all five | clockgate bench, transistors |
| lock_typical, settled edge error in sub-sampling | at most 20 ps | 2.56 ps | tt | settle bench, settling run (fitted oscillator and divider, other blocks transistors) |
| lock_corners | at most 20 ps | 2.56 (tt), 7.26 (ss), 3.28 ps (ff) | tt, ss, ff | settle bench, settling run |
| lock_count, lock_correction | 0, 0 | 0, 0 (tt, ss); open at ff, where the fit-error gate holds every loop figure back after the restart | tt, ss, ff | loop bench, transistors from the model's lock |
| switch_to_sampling, switch_to_subsampling | at most 50 ps | 6.1 and 5.7 ps (tt), 14.1 and 4.2 ps (ss); open at ff (fit-error gate) | tt, ss, ff | loop bench, switch deck |
| min_pulse_loop | at least 40 % | 48.1 (tt), 49.3 % (ss); open at ff (fit-error gate) | tt, ss, ff | loop bench, both decks |
| min_pulse_settle, as the logic opens the gate | at least 40 % | 48.2 (tt), 49.5 (ss), 45.5 % (ff) | tt, ss, ff | settle bench, settling run |
| power, every supply with 0.5 mW estimated for the logic | at most 14 mW | 8.71 mW (sampling mode), 8.47 mW (sub-sampling) | tt | loop bench, switch deck |
| lock_time | at most 20 us | 15.9 (tt), 18.9 us (ss); open at ff, 22.9 us | tt, ss, ff | model bench, sampled model on measured blocks |
| relock_time, after a 5 us dropout | at most 8 us | 3.4 (tt), 4.9 (ss), 6.5 us (ff) | tt, ss, ff | model bench |
| bandwidth, after trim | 1 to 3 MHz | 2.93 (tt), 1.83 (ss), 2.88 MHz (ff) | tt, ss, ff | model bench |
| peaking, after trim | at most 2 dB | 0.99 (tt), 1.98 (ss), 1.14 dB (ff) | tt, ss, ff | model bench |
| jitter | at most 12 ps | open: noise budget not built | ss | model bench |
| model_agreement | at most 20 % | open: 27.7 % (tt), 31.3 % (ss); ff held back by the fit-error gate | tt, ss, ff | loop bench, step deck |
| logic_bench, failed cases | 0 | open: 2 of 46, the 3 % steps do not relock within 5,000 edges | none (Icarus) | logic bench, RTL against the model |
| miscount_recovery | 0 | 0 | none (Icarus) | logic bench |
| logic_reset, unknown outputs after reset | 0 | 0 | none (Icarus) | reset bench, RTL |
| flow slacks and routing | | open | | OpenROAD flow, not built |


## 3 Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the divider stand-in beside the logic, because ngspice runs one Icarus instance at a time), Yosys with read_slang (for the logic's flop list), GNU make, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed stands on `signoff/pending`, which lists every open row with its reason.

## 4 Use

These commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make lock` | runs the settle bench at typical (`signoff sim signoff/pll.toml settle --corner tt`) and writes `doc/plots/lock_transient.png` from its settling run |
| `make lock-full` | runs the whole loop on transistors at typical from the preset error, about 100 CPU minutes (datasheet, Section 6) |
| `make agreement CORNER=tt` | runs the loop bench alone at one corner: the model against the whole transistor core on a 50 ps phase step, and the forced switches (datasheet, Sections 6.2 and 9) |
| `make sta` | maps the logic with Yosys to sky130_fd_sc_hd and times it with OpenSTA at the slow and fast Liberty, with no wires (`flow/run_sta.sh`, design note "Logic: integral path timing at the slow corner"); it exits 1 while a setup slack is negative |
| `make acquisition-steps` | runs the model on the stored tables of tt, ss and ff at acquisition steps of 6 to 10 and prints lock and relock time (design note "Model: acquisition step of 16 limit-cycles with the retimed integral path") |
| `make model-cases` | runs the model bench at tt, ss and ff and writes the measured tables in `tests/cases/` that the logic bench and the tests read |
| `make check` | installs the Python packages, builds the logic, runs the tests (pytest and cocotb) and then `signoff run` on every configuration in `signoff/` with one worker a core, prints when each bench run started and ended with the CPU minutes the heavy benches give (`.ci/bench_times.py`), and prints `signoff/pending` |

`make check` is the test command that `.ci/run` calls. `make design DESIGN_BENCHES="oscgain window gm ctrl divider"` runs the blocks' design benches outside sign-off.

## 5 Layout of the repository

| Folder | Holds |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top `pll_core.sp` |
| `rtl/` | the logic |
| `benches/` | ngspice decks and their measurement code |
| `model/` | the sampled loop model, its parameter table, and the fitted oscillator and divider stand-ins |
| `tests/` | pytest and cocotb tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
