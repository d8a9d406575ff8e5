# pll_logic datasheet

## 1 Design

pll_logic is the reference-rate controller of laostep-pll. It runs on refl (clk, 50 MHz) and holds the start-up sequencer, the automatic band and gain calibration, the integral accumulator with its second-order delta-sigma modulator and DAC decoder, lock and loss-of-lock detection, the duty-cycled FLL, the reference-loss recovery and an eight-register block. The only other clock is divout, which drives a 6-bit edge counter whose Gray code is read in the reference domain. The RTL is synthesisable SystemVerilog with no latches, no initial blocks and no delays, and every reset is synchronous apart from the divout counter.

The module hierarchy is given in the next table.

| Module | File | Content |
|---|---|---|
| pll_logic | rtl/pll_logic.sv | top, input capture, band, trim and step in use |
| pll_seq | rtl/pll_seq.sv | enable and gate shutdown, state machine, loop outputs |
| pll_cal | rtl/pll_cal.sv | band search, gain counts, preset division, trim search |
| pll_integrator | rtl/pll_integrator.sv | 16-bit saturating accumulator, end-code flag |
| pll_dsm | rtl/pll_dsm.sv | second-order error-feedback modulator, registered DAC cells |
| pll_thermo | rtl/pll_thermo.sv | code to thermometer and binary cells |
| pll_lockdet | rtl/pll_lockdet.sv | lock count, equal-sign run, end-code hold |
| pll_fll | rtl/pll_fll.sv | divout counter, Gray crossing, window timing, miscount |
| pll_ratio | rtl/pll_ratio.sv | ratio synchroniser and registered copy |
| pll_regs | rtl/pll_regs.sv | register file and read-back |
| pll_sync | rtl/pll_sync.sv | two-flop synchroniser |

## 2 Ports

Every output is a flop on clk rising, so it changes just after refl rises. The ports are listed in the next table, in declaration order.

| Port | Dir | Width | Function and sampling |
|---|---|---|---|
| clk | in | 1 | refl |
| enable | in | 1 | two flops, low shuts the logic down and resets it |
| ratio | in | 5 | two flops, taken after two equal samples |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 8 | register write on clk rising while enabled |
| sign, early, late | in | 1 each | taken on clk falling |
| count | in | 11 | divider's gated ring-cycle count, read 3 cycles after div_gate falls |
| divout | in | 1 | clocks the FLL counter |
| loss | in | 1 | refloss latch, two flops |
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

The sampling path updates sign, early and late at the sampling instant, which falls at refl rising. They are therefore taken on clk falling, in the middle of their valid time, and act on the accumulator at the next rising edge.

## 3 Operation

### 3.1 Start-up

While enable is low every register is held in reset. The logic has no power-on reset, so enable must be low for at least 4 clk rising edges after power-up, and outputs are known from the fourth of them. A simulation that starts with enable high keeps most outputs unknown. loss_clear is held high in reset, so the refloss latch starts cleared. The first cycle after enable is seen starts the start wait (state START), in which bias_en is high, the divider is off, and band, trim and the accumulator follow the BAND and PRESET registers, so early writes take effect. The wait lasts WAIT cycles and at least 4. A ratio outside 12 to 20 then leads to FAIL. With MANUAL set the loop goes straight to acquisition, otherwise the calibration of Section 3.2 runs first.

### 3.2 Calibration

The calibration counts ring cycles through div_gate and count with the mirror bypassed. A binary search over the three band bits counts 32 reference cycles at DAC code 64 for each trial band and keeps a bit while the count is at least 32 * N. Two counts of 64 cycles at codes 32 and 96 then give the preset by linear interpolation to 64 * N, rounded. A preset outside 8 to 119 moves the search once to the adjacent band, and a second miss, a move past band 0 or 7, or a count that does not rise with code raises cal_fail. The trim is the lowest value for which (16 + 2 * trim) / 30 times the counted gain reaches the nominal gain, which picks the Gm scale (15 + 2 * trim) / 30 nearest to nominal over counted. Both integral steps are then scaled by the same Gm factor. With MANUAL set the trim and steps are taken from the registers unscaled. One calibration takes about 300 reference cycles, or about 440 with a band move.

Two parameters of pll_cal come from the ring and DAC benches and must be confirmed there. They are listed in the next table.

| Parameter | Default | Meaning |
|---|---|---|
| BAND_SLOWS | 1 | a higher band code gives a lower frequency |
| GAIN_NOMINAL | 33 | (count at code 96 - count at code 32) / (64 * N), times 256, for which Gm needs no correction (0.2 % per DAC LSB) |

### 3.3 Acquisition and lock

Acquisition (state ACQ) runs in sampling mode with the divider on, acq high and the acquisition step. Lock is declared after 64 consecutive cycles that are neither early nor late, in which no run of equal signs exceeds 16. A bang-bang integral behind a proportional path with a time constant of about five reference cycles settles into runs of up to about 12 equal signs, so 8 would hold off lock in a healthy loop. Lock then raises lock and gate_en, lowers acq and drops the integral step to the lock step. Sixteen cycles later, once the mirror filter has settled from the modulator's last unfiltered code, it sets mode and turns the divider off.

Lock is lost on any of the following, and each returns the loop to acquisition in sampling mode with a divider restart:

- 512 consecutive equal decisions (early counts as speed up, late as slow down),
- the accumulator's code held at 0 or 127 for 16 cycles,
- an FLL miscount.

The gate stays open through a loss of lock and a reference loss, so the core clock keeps running at the held DAC code.

### 3.4 FLL

In sub-sampling mode the FLL wakes the divider 45 cycles after entry and then every 64 cycles. The wake cycle (P0) raises div_en and div_restart. The divider loads after P1 and gives its first divout edge one ring cycle before P2. The counter is sampled on the falling edges P1.5 and P17.5, half a reference period from any divout edge in lock, and exactly 16 edges between them mean the frequency is right. div_en falls at P18, and the result is taken at P19.

### 3.5 Forced modes

CONTROL bit 1 forces the mode given by bit 2 while the loop is in acquisition or lock. Forced sampling sets mode low and restarts the divider. Forced sub-sampling sets mode high and stops the divider, apart from FLL windows. Clearing bit 1 returns to automatic control, with a restart if that enters sampling mode. A miscount, a loss of lock or a reference loss clears bit 1 when bit 2 is set, so the loop always returns to the divider window.

### 3.6 Divider restart

div_restart is high for exactly one cycle, on every rise of div_en, every entry into sampling mode, every entry into acquisition and every FLL wake. It is never high while div_en is low.

### 3.7 Reference loss

When loss is seen the logic enters LOSS. The accumulator holds, counts and calibration stop, prop_en and lock fall, and the mode, acq, band and gate hold. After 8 further clk edges it pulses loss_clear for one cycle, and 4 cycles later it checks the latch. A cleared latch leads to acquisition in sampling mode with a divider restart, or back to START when the loss came during start-up or calibration or the ratio changed. A latch that is still set starts the count again.

### 3.8 Enable fall

When enable is seen low, the logic freezes and drops gate_en. Band, DAC code, bias and every other output hold until gate_ack, through two flops, shows the gate closed, and the logic is then reset. A gate that does not acknowledge within 31 cycles is taken as closed, because a ring that is not running cannot produce a short pulse. A short low pulse on enable still completes the shutdown and restarts from START.

### 3.9 Ratio

A new ratio, after two equal synchronised samples, updates div_ratio, closes the gate and restarts the sequence from START. A ratio outside 12 to 20 holds the loop in FAIL with cal_fail high, gate_en low and the divider off, until a legal ratio arrives.

## 4 Integral path

The accumulator is 16 bits, of which the top 7 are the DAC code and the lower 9 the fraction, so one DAC LSB is 512 steps. It saturates at both ends. The effective direction is speed up on early, slow down on late, and otherwise slow down when sign is 1. The modulator computes v = acc + 2 f1 - f2, where f1 and f2 are the last two 9-bit fractions of v, and outputs the integer part of v clipped to 0 to 127. Its noise transfer is (1 - z^-1)^2 and its mean equals the accumulator. The registered code is decoded so that therm[i] is high when code[6:4] is above i, and bin = code[3:0].

## 5 Registers

The register map is given in the next table. Every register resets while enable is low, when reg_rdata reads 0. Writes are taken from the fourth clk rising edge after enable rises.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | [0] MANUAL, [1] FORCE, [2] FORCE_MODE (1 sub-sampling) | 0x00 |
| 1 | WAIT | rw | start wait in reference cycles | 50 |
| 2 | BAND | rw | [6:4] band, [3:0] trim, read back as the values in use | 0x48 |
| 3 | PRESET | rw | [6:0] DAC preset code | 64 |
| 4 | STEP_ACQ | rw | acquisition step in 1/512 DAC LSB | 4 |
| 5 | STEP_LOCK | rw | lock step in 1/512 DAC LSB | 1 |
| 6 | STATUS | r | [0] lock, [1] ref_loss, [2] cal_fail, [3] mode, [6:4] state, [7] acq | |
| 7 | CODE | r, w | read: [6:0] accumulator code. write: preset fraction, loaded below PRESET into accumulator bits [8:1] | 0 |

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
| 7 | shutdown after enable fell |

## 6 Timing

The logic has two clocks, clk (20 ns) and divout (about 110 MHz at most, at N = 12 in the fastest band). They are asynchronous. The only crossing is the Gray-coded 6-bit count, sampled by two flops on clk falling. The divout counter is cleared asynchronously from the run flop while the logic is in reset, when the divider is off. Flops on clk falling are used for sign, early and late and for the Gray synchroniser, which gives half-cycle paths of 10 ns. count is read only after it has been stable for 3 cycles. enable, ratio, loss and gate_ack enter through two-flop synchronisers.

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

The cocotb benches drive the ports of pll_logic directly in Icarus and are run from pytest. They are listed in the next table.

| Test | Cases |
|---|---|
| tests/test_logic_dsm.py | mean within 1/512 LSB of the accumulator over 4096 cycles, second-order shaping, every code decoded, direction of each decision |
| tests/test_logic_lock.py | lock after 64 toggling cycles, runs of 17 and 16, early restarts the count, run of 512, end-code hold, FLL count of 16, fast and slow miscounts |
| tests/test_logic_modes.py | forced modes from lock, inside an FLL window and from acquisition, restart rules, miscount ends forced sub-sampling, register read-back |
| tests/test_logic_enable.py | gate closes before band, code and bias reset, time-out without acknowledge, short enable dip |
| tests/test_logic_ratio.py | skewed ratio bits never taken, illegal ratio, new ratio |
| tests/test_logic_loss.py | dropout in lock with hold, clear pulse and restart, latch that stays set, dropout during calibration |
| tests/test_logic_cal.py | band search and preset, band move for a preset out of range, unreachable target |
| tests/test_logic_reset.py | parsing of the reset testbench log |
| tests/test_logic_cosim.py | register write, read-back and mode change through d_cosim in ngspice |

benches/reset.py builds benches/reset_tb.sv with the RTL, holds enable low for 10 cycles with every other input legal, and prints `unknown_outputs = N` for the 43 output bits.
