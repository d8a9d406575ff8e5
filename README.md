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

The closed loop is signed off at tt, ss and ff by two runs of one bench (`benches/loop.py`), because the whole core on transistors costs about 100 CPU minutes a corner. The settling run locks the loop from a 200 ps phase error with the ring, tap buffers and divider replaced by stand-ins fitted to the transistor blocks at that corner, every other block on transistors. The transistor run then starts every block on transistors from the settling run's end and goes through forced switches of mode and a 50 ps reference step. The datasheet, Section 6, gives the details.

## 2 Results

The figures below come from `signoff run signoff/pll.toml` in `.ci/run` (`make check`), on the schematics with estimated wire loads. The loop bench's figures of this table come from `signoff sim signoff/pll.toml loop` at each corner on 20 December, the same command bench that CI runs (datasheet, Section 6). A row on the pending list is open, and its reason stands in `signoff/pending`. The whole loop on transistors at typical (`make lock-full`) locks from the same start, and the datasheet, Section 6, gives its run. The loop model, the logic bench, the flow and the drawn sampling path are not built yet, so their rows are open.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| range_low, lowest frequency | at most 0.6 GHz | 0.30 to 0.56 GHz | tt, ss, ff, ss_cold, ff_hot | ring bench, transistors |
| range_high, highest frequency | at least 1.0 GHz | 1.10 to 2.16 GHz | all five | ring bench, transistors |
| band_overlap | at least 5 % | 14.7 to 33.8 % | all five | ring bench, transistors |
| static_phase_error, mean and 3 sigma of 30 samples | -40 to 40 ps | -31.7 to 13.1 (tt), -12.4 to 38.6 (ss), -38.6 to -2.0 (ff) | tt, ss, ff | phase bench, transistors |
| static_phase_error_range, at 0.6 and 1.0 GHz | -40 to 40 ps | open: the phase bench is not yet driven by the ring at fout | tt, ss, ff | phase bench, transistors |
| loss_flag_delay | at most 60 ns | 27.2 to 47.4 ns | all five | refloss bench, transistors |
| loss_no_false_flag | 0 | 0 | all five | refloss bench, transistors |
| prop_without_ref | at most 1 % | at most 0.001 % | all five | refloss bench, transistors |
| min_pulse_gate | at least 40 % | 46.8 to 48.6 % | all five | clockgate bench, transistors |
| lock_typical, settled edge error in sub-sampling | at most 20 ps | 2.41 ps | tt | loop bench, settling run (fitted oscillator and divider, other blocks transistors) |
| lock_corners | at most 20 ps | 2.41 (tt), 2.30 (ss), 2.55 ps (ff) | tt, ss, ff | loop bench, settling run |
| lock_count, lock_correction | 0, 0 | 0, 0 | tt, ss, ff | loop bench, transistor run |
| switch_to_sampling, switch_to_subsampling | at most 50 ps | 22.8 and 3.2 ps (tt), 20.6 and 12.7 ps (ff); open at ss, 93.5 and 103.5 ps | tt, ss, ff | loop bench, transistor run |
| min_pulse_loop | at least 40 % | 45.2 to 49.3 % | tt, ss, ff | loop bench, transistor run |
| power | at most 14 mW | 8.69 mW | tt | loop bench, transistor run |
| logic_reset, unknown outputs after reset | 0 | 0 | none (Icarus) | reset bench, RTL |
| lock_time, relock_time, bandwidth, peaking, jitter, model_agreement | | open | | loop model, not built |
| logic_bench, miscount_recovery | | open | | logic bench, not built |
| flow slacks and routing | | open | | OpenROAD flow, not built |


## 3 Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the divider stand-in beside the logic, because ngspice runs one Icarus instance at a time), Yosys with read_slang (for the logic's flop list), GNU make, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed stands on `signoff/pending`, which lists every open row with its reason.

## 4 Use

These commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make lock` | runs the loop bench at typical (`signoff sim signoff/pll.toml loop --corner tt`) and writes `doc/plots/lock_transient.png` from its settling run |
| `make lock-full` | runs the whole loop on transistors at typical from the preset error, about 100 CPU minutes (datasheet, Section 6) |
| `make check` | installs the Python packages, builds the logic, runs the tests (pytest and cocotb) and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that `.ci/run` calls. `make design DESIGN_BENCHES="oscgain window gm ctrl divider"` runs the blocks' design benches outside sign-off.

## 5 Layout of the repository

| Folder | Holds |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top `pll_core.sp` |
| `rtl/` | the logic |
| `benches/` | ngspice decks and their measurement code |
| `model/` | the fitted oscillator and divider stand-ins and their fits |
| `tests/` | pytest and cocotb tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
