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

The analog top is `ip/pll_core.sp`, one subcircuit a block in `ip/`. The logic is SystemVerilog in `rtl/`. In the loop bench the same RTL runs in Icarus through ngspice's d_cosim, and each of its outputs drives the core through a kit buffer.

## 2 Results

RESULTS_TABLE

## 3 Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed stands on `signoff/pending`, which lists every open row with its reason.

## 4 Use

Two commands do all the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make lock` | runs the typical transistor loop (`signoff sim signoff/pll.toml loop --corner tt`) and writes `doc/plots/lock_transient.png` |
| `make check` | installs the Python packages, builds the logic, runs the tests (pytest and cocotb) and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make check` is the test command that `.ci/run` calls. `make standins TRANSISTORS="ring ctrl"` runs the same loop bench with the behavioural stand-ins of `model/standins/` for every block not named.

## 5 Layout of the repository

| Folder | Holds |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top `pll_core.sp` |
| `rtl/` | the logic |
| `benches/` | ngspice decks and their measurement code |
| `model/` | behavioural stand-ins of the blocks |
| `tests/` | pytest and cocotb tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
