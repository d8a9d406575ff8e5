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
| ring and ctrl | 27 | 5.71 mW, with the DAC's current | oscgain (`make design DESIGN_BENCHES=oscgain`) |
| dac | 37 | about 0.15 mW, inside the ring's figure | oscgain |
| bias | 11 | 0.13 mW | oscgain |
| refbuf | 12, and one kit clkbuf_4 | 0.017 mW | window (`make design DESIGN_BENCHES=window`) |
| tapbuf | 64 | 1.13 mW | window |
| sampling_path | 123 | 0.092 mW | window |
| gm | 41 | 0.041 mW, before its full scale was doubled | refloss (`signoff sim signoff/pll.toml refloss --corner tt`) |
| pulsegen | 26 | 0.035 mW | refloss |
| refloss | 37 | 0.056 mW | refloss |
| divider | 383 | 0.246 mW on, 9.5 uW off | divider (`make design DESIGN_BENCHES=divider`) |
| clockgate | 50 | 0.35 mW open, at 1.0 GHz | clockgate (`signoff sim signoff/pll.toml clockgate --corner tt`) |

The supply power of the whole core in the locked loop is the loop bench's figure in Section 5. The logic is not in it, because it runs as RTL.

## 5 Performance

The table in README.md gives every row of the specification with its limit, result, corners and source. Rows that are open stand with their reasons in signoff/pending.

## 6 Loop run

The loop bench (benches/loop.sp) runs the whole core on transistors at N = 16 with the logic in Icarus through d_cosim. The reference comes from a sky130_fd_sc_hd__clkbuf_4 fed through 100 ohm from a source with 200 ps edges, every logic output reaches the core through its own sky130_fd_sc_hd__buf_1 after 2 ns of routed delay, and clk_out drives one sky130_fd_sc_hd__clkbuf_16 input and 50 fF. The register writes of benches/loop_stimulus.txt select manual calibration, band 3, trim 8, the DAC preset 45 with a fraction of 179/256, a lock step of 4/512 LSB and the shortest start wait. The preset puts the ring at 800 MHz at the typical corner. The run then goes through the logic's own lock and switch into sub-sampling, a register-forced switch to sampling mode at 2.92 us and a forced return to sub-sampling at 3.42 us, and ends at 3.82 us.

The run did not finish within the bench's limit of 60 minutes at typical (`signoff sim signoff/pll.toml loop --corner tt`, 58.6 CPU minutes when it was stopped), so it has given no lock figure yet, and no lock-transient plot exists. The deck holds about 1000 MOSFETs and ngspice spends about 3.6 ms of device evaluation on each Newton iteration. The same bench on the behavioural stand-ins of model/ (`make standins`) ran in 8 to 11 CPU minutes.

`make lock` runs the same bench and writes doc/plots/lock_transient.png, the edge error at every reference edge, the control voltage and the mode and lock flags, once the run completes.
