# Logic: integral path timing at the slow corner

Before placement the logic missed the reference period at ss_100C_1v60 on
the full-cycle path from the state through the step select, the 8x9 step
multiply, the accumulator adder and the modulator to the DAC register, and
on the half-cycle paths launched by the loss and sign samples on clk
falling. Three changes in the RTL close the integral path:

1. The step select and the trim multiply end in a 13-bit step register, so
   the accumulator adds a step that the state and trim chose one edge
   earlier.
2. The modulator takes the registered accumulator instead of the adder's
   output, so the DAC code follows the accumulator one edge later.
3. The sign, early, late and loss samples taken on clk falling are taken
   again on clk rising, and only the second flops feed logic. The half
   cycle is left to a flop-to-flop path.

A decision sampled at edge k now reaches the accumulator at k + 2 and the
DAC at k + 3, where both used to happen at k + 1. The model counts both
extra cycles (loop_model.Logic and the linear closed loop). The same change
widens the accumulator to 20 bits with 13 fraction bits, so the lock step
is 8 units (1/1024 LSB) at nominal gain and 7 to 9 units over the present
trim law.

## 1 Run

The timing was taken with `make sta` (flow/run_sta.sh) on 21 December. It
maps the RTL with Yosys 0.69 (read_slang, synth -flatten, dfflibmap and abc
on the typical Liberty, sky130_fd_sc_hd__tt_025C_1v80) and runs OpenSTA once
with sky130_fd_sc_hd__ss_100C_1v60 and once with
sky130_fd_sc_hd__ff_n40C_1v95. No wire load or parasitics are applied. clk
is a 20 ns clock, divout a separate 20 ns clock in its own asynchronous
group, every data input arrives at clk rising and every output is needed at
the next one. enable, gate_ack and loss are false paths, because each
enters through synchroniser flops. Cell delays are derated by 5 % (late
1.05, early 0.95), as the flow rows require. These are the flow's starting
figures on an unplaced netlist, not sign-off figures. The earlier RTL was
run through the same scripts from a copy of the committed tree.

## 2 Results

The worst slacks with the 5 % derate are given in the next table, in ns.

| RTL | Corner | Setup slack | Worst setup path | Hold slack | Cells |
|---|---|---|---|---|---|
| earlier | ss_100C_1v60 | -8.889 | state[2] to therm[0] | 0.090 | 3829 |
| earlier | ff_n40C_1v95 | 6.713 | loss_fall to therm[0] (half cycle) | 0.023 | 3829 |
| registered step | ss_100C_1v60 | -1.873 | u_cal.first_half[1] to u_cal.quotient[14] | 0.090 | 3937 |
| registered step | ff_n40C_1v95 | 8.742 | u_fll.count_sync[5] to miscount (half cycle) | 0.023 | 3937 |

Without the derate the slow corner reads -7.535 ns before and -0.846 ns
after, and the fast corner 6.868 and 8.800 ns. The worst hold path at both
corners and in both netlists runs from the ratio input to its first
synchroniser flop, which the zero input delay makes a pure hold check.
Paths launched on clk falling had -1.114 ns at ss (loss_fall through the
accumulator to therm[0]) and now have 6.075 ns (the FLL's Gray
synchroniser to miscount).

The worst setup slack into each part of the logic at ss_100C_1v60, with
the derate, is given in the next table, in ns.

| Endpoints | Earlier RTL | Registered step |
|---|---|---|
| falling-edge captures | 9.700 | 9.700 |
| retimed samples | | 9.167 |
| step register | | 7.381 |
| accumulator | -2.675 | 6.490 |
| modulator and DAC register | -8.889 | 8.614 |
| lock detector | 6.595 | 12.796 |
| sequencer | 11.005 | 10.495 |
| calibration | -4.249 | -1.873 |

## 3 Loop

The model's linear loop on the tables stored under tests/cases, with the
lock step of 8 units after trim, gives the peaking in the next table for
one, two and three edges from the sample to the DAC, in dB at the worst N
of each corner (N = 20 at tt, N = 12 at ss and ff). They were computed
once with the expression of loop_model.closed_loop and its delay set by
hand, at the trim and band of the model's own lock, by a script that is
not kept in the tree.

| Corner | One edge | Two edges | Three edges (this RTL) |
|---|---|---|---|
| tt | 0.86 | 0.89 | 0.92 |
| ss | 1.63 | 1.71 | 1.80 |
| ff | 1.04 | 1.09 | 1.14 |

Each extra edge costs at most 0.09 dB and 0.06 MHz of bandwidth at any
corner and N. The earlier RTL, with one edge and a lock step of 1/512
LSB, gave 1.89, 3.15 and 2.60 dB on the same tables. The acquisition step
had to be lowered for the longer delay (design note on the acquisition step
of 16 with the retimed integral path).

## 4 Benches on the changed logic

The benches that run the RTL were run once each on the changed tree with
`signoff sim` on 21 December, which is not a sign-off. Their figures are
given in the next table.

| Bench | Corner | Result | CPU |
|---|---|---|---|
| logic | none (Icarus) | 35 of 35 cases pass, 0 miscount escapes | 1.5 min |
| reset | none (Icarus) | 0 unknown outputs | under 1 s |
| settle | tt | lock error 1.39 ps, min pulse 48.2 %, sub-sampling at 2.41 us | 13.0 min |
| loop | tt | every row met: switches 6.84 and 5.94 ps, model agreement 18.05 %, power 8.61 mW, fit error -26.7 ppm | 25.9 min |

The settling and loop runs were not repeated at ss or ff.

## 5 Open

Every miss left at ss is inside the calibration's preset division
(rtl/pll_cal.sv), where the quotient and divisor registers take a
subtraction, a compare and the next partial remainder in one cycle. The
same path read -4.249 ns in the earlier netlist, where it was hidden behind
the integral path, and its slack moves by about 2 ns between the two
netlists because abc maps the shared logic differently. The division needs
its own fix (one quotient bit every two cycles, or a registered partial
remainder) before the flow rows can pass. The captures on clk falling in
the FLL's Gray synchroniser keep their half-cycle path, which has 6.075 ns
of slack at ss.
