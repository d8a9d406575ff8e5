# Model: acquisition step of 16 limit-cycles with the retimed integral path

With the step register, the retimed modulator and the retimed sign samples
(design note on integral path timing at the slow corner), a decision
reaches the DAC two reference cycles later than before. In acquisition the
mirror is bypassed, so those two cycles add directly to the loop delay of
the integral path. The model on the stored ss and ff tables then never
left acquisition at N = 12 with the acquisition step of 16. At ff the code
swung between 12.1 and 13.0 on a period of about 60 reference cycles and
the edge error by about ±500 ps, so the window read early or late before
64 cycles inside could pass. This is the limit cycle of the design note on
the acquisition step of 32, reached at a smaller step because of the
longer delay.

## Fix

The reset value of the acquisition step is now 8 (1/64 LSB a cycle at trim
8), in rtl/pll_regs.sv (STEP_ACQ_RESET) and in LogicSettings.step_acquire.
The next table gives the model's worst lock and relock times over N = 12,
16 and 20 against the step, in us, from `PYTHONPATH=. python3 -m
model.loop_model tests/cases/model_parameters_CORNER.json --step-acquire
STEP` with the retimed logic, and the same command on the earlier logic at
its step of 16. The tables are those stored under tests/cases, not tables
measured in this run.

| Logic | Step | tt lock | ss lock | ff lock | tt relock | ss relock | ff relock |
|---|---|---|---|---|---|---|---|
| earlier | 16 | 13.78 | 17.70 | 15.10 | 3.20 | 4.40 | 4.64 |
| retimed | 16 | 18.08 | no lock | no lock | 5.84 | no lock | no lock |
| retimed | 12 | 14.86 | 20.40 | 45.86 | 3.92 | 12.30 | 25.66 |
| retimed | 10 | 15.30 | 18.70 | 18.16 | 3.56 | 6.06 | 7.42 |
| retimed | 9 | 15.48 | 18.88 | 18.30 | 3.56 | 5.66 | 7.20 |
| retimed | 8 | 15.90 | 19.04 | 19.00 | 3.46 | 4.84 | 6.66 |
| retimed | 7 | 16.54 | 19.34 | 20.00 | 3.46 | 4.56 | 5.82 |
| retimed | 6 | 17.16 | 19.60 | 21.40 | 3.44 | 4.70 | 4.84 |
| retimed | 4 | 19.74 | 20.12 | 22.76 | 3.40 | 4.34 | 4.48 |

Steps of 8 to 10 meet the specification's 20 us lock and 8 us relock at
every corner on these tables. Step 8 keeps the most margin on relock and
lies furthest from the limit cycle at 12, but leaves only about 1 us on
lock at ss and ff, so the lock time rows must be read from the model bench
on freshly measured tables before the margin is relied on. The same runs
give a peaking of 0.92 (tt), 1.80 (ss) and 1.14 dB (ff) after trim with the
lock step of 8 units, against 1.89, 3.15 and 2.60 dB with the earlier lock
step of 1/512 LSB and one cycle to the DAC.

The freshly measured tables of 22 December (`make model-cases`, after the
sub-sampling window and with gm measured in sampling mode) did not keep that
margin. At step 8 the model bench gives a lock time of 15.9 (tt), 18.9 (ss)
and 22.9 us (ff, N = 16), so row lock_time misses at ff. On the same tables
steps of 6, 7, 8 and 9 give 24.4, 19.9, 22.9 and 19.9 us at ff, and 10 no
lock at N = 12, so the lock time there follows the acquisition's limit
cycles rather than the step, and no step was chosen to pass. Step 8 stays
the reset value. An acquisition gain that starts large and steps down once
the band and preset are close is the next design step, not built. The same
slower acquisition leaves the logic bench's 3 % ring and reference steps
without a relock within its 5,000 edges.

Runs: `make acquisition-steps`, which runs the model on the stored tables of
tt, ss and ff at steps of 6 to 10, 22 December.
