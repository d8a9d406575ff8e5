# Settling run: no settled lock

The settling run of the loop bench starts from the preset code with the ring
between 130 and 370 ps late at the first sampled edge (tt, ss, ff). With the window repaired (design
note "Settling run: divider window half a period off") the loop pulls in at every corner tried, but it
does not reach a settled lock in sub-sampling mode within the run.

At typical with the register default acquisition step (4/512 LSB) the edge
passed the comparator's balance point (about 405 ps after the reference pin)
at cycle 17, overshot to 340 ps and held there for about 30 cycles with the
comparator sign constant, then came back and wandered between 383 and 422 ps
for the rest of the run. The sign runs were long enough that lock detection
(64 cycles inside the window with no run of 16 equal signs) never completed
in 140 cycles. Acquisition steps of 2/512 and 1/512 LSB gave the same picture
more slowly: 1/512 LSB reached the balance point only after about 110 cycles.
The overshoot means that the integral path winds up faster than the
proportional path can hold the phase. The proportional correction seen in
these runs is a few ps a cycle against an edge error of 100 ps, well below the
loop gain per cycle that the plan sets for a 1.7 MHz bandwidth.

At ss (default step) the logic declared lock at 2.33 us. Releasing the
mirror bypass at lock then moved the edge from about 540 ps to 85 ps after the
pin within 15 cycles, and the switch to sub-sampling came 16 cycles after lock
with the edge still 450 ps from balance. The bypass holds the filter node on
the modulator's codes of the last few cycles, which can differ from the
accumulator's mean by up to two LSB, and the mirror then integrates that step
with its 160 ns time constant, about 580 ps of edge error per LSB, more than
the proportional path can oppose. A transistor run started from that state
drifted 5 to 35 ps a cycle toward earlier edges while the transconductor gave
its full-scale charge of -9.4 fC in every cycle, so the ring was running
about 0.8 LSB fast with the proportional path saturated against it.

Six trial runs at typical changed the proportional gain and the bypass.
They were made on edited copies of the corner netlist outside the
repository, and no CI run or make target repeats them:

| Trial (settling run, tt, 150 or 170 cycles) | Lock declared | After the bypass release |
|---|---|---|
| gm full scale x2 (rbias l = 5), trim 15 | yes, about 2.6 us | switch to sub-sampling at 2.97 us, edge not settled |
| gm full scale x3 (rbias l = 3.3), trim 15 | 2.45 us | edge moved about 540 ps, switch at 2.79 us, returning 15 ps a cycle |
| gm x3, trim 15, bypass through R/3 | no | |
| gm x3, trim 8, bypass through R/6 | no | |
| gm x3, trim 15, bypass through R/6 | 2.55 us | edge moved more than a ring cycle, lock_error_ps 30 in the last ten cycles while still returning |
| gm x3, trim 15, bypass through R/10 | 2.55 us | edge moved about 900 ps, back within 30 ps of balance 40 cycles later |

With three times the transconductor's full scale the edge held within
10 ps of the balance point from cycle 60 on, so the proportional gain is part
of the answer. A resistor in series with the bypass switch slowed acquisition
and did not shrink the step at release. No trial is taken into ip/.

Both lie in the loop's gains rather than in the bench: the transconductor's
gain where the loop holds it (review finding R17), the trim law and the
integral step (R19), and the state of the mirror's filter node when the bypass
opens. The lock rows stay open until these are repaired and set from the
sampled loop model. The bench makes its transistor run only from a settling
run that ended locked in sub-sampling mode, because that run's figures assume
a start in lock.

## Repair

Two circuit changes followed from these runs. The transconductor now carries
three times its current with a third of the resistance, which brings the
proportional path to the plan's gain (design note "gm: proportional gain a
third of the plan"), and the filter node of the integral mirror tracks the
mean in every state, so that the end of acquisition only moves the output
gate onto it (design note "Ctrl: filter node held the last code at
release"). With both, the settling run locks and switches to sub-sampling at
tt, ss and ff. At ss the switch came 17 cycles after lock and 10 cycles
before the end of a 150-cycle run, one cycle short of the ten that
lock_error_ps needs, so the settling run is now 180 cycles long. The
datasheet, Section 6, gives the figures.
