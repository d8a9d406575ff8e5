# Model: acquisition step of 32 limit-cycles at steep codes

With the preset taken from a third count (design note on the preset
secant), the model still misses the specification's lock and relock times
at ss and ff for N = 12, where the target sits low in its band (codes 8 to
21), on the steep part of the ring's curve. At ff, N = 12, relocking after
a 5 us dropout with an 860 ps extra edge error, the edge error swung by
about ±300 ps on a period near 100 reference cycles while the code moved
between 7 and 10, and the loop needed 1516 cycles to reach sub-sampling
mode. The acquisition step of 32 (about 1/16 LSB a cycle after trim)
ramps the frequency faster than the saturated proportional kick (about
20 ps a cycle) can hold the phase where one LSB is worth most, so the
integral path overshoots and the window reads early and late in turn
instead of inside for 64 cycles.

A smaller step removes the limit cycle, and the preset from three counts
no longer needs a large step to ramp across a preset error of several LSB.
The next table gives the model's worst lock and relock times over N = 12,
16 and 20 against the step (`PYTHONPATH=. python3 -m model.loop_model
tests/cases/model_parameters_CORNER.json --step-acquire STEP`), in us. The
ss lock column is the worst over N with the preset error placed in the band
that each start phase calibrates to, because figures() reports 100 us there
for the reason in the design note on the worst-preset band.

| Step | tt lock | ss lock | ff lock | tt relock | ss relock | ff relock |
|---|---|---|---|---|---|---|
| 8  | 15.24 | 15.22 | 16.64 | 3.20 | 3.74 | 3.62 |
| 12 | 14.16 | 14.60 | 15.82 | 3.14 | 3.50 | 3.96 |
| 16 | 13.48 | 13.86 | 15.06 | 3.06 | 3.76 | 3.94 |
| 24 | 12.90 | 14.06 | 17.00 | 3.48 | 4.54 | 4.36 |
| 32 | 12.98 | 24.44 | 19.12 | 3.36 | 10.50 | 9.84 |

The reset value of the acquisition step is now 16, in rtl/pll_regs.sv
(STEP_ACQ_RESET) and in LogicSettings.step_acquire together, and the
register-defaults case in tests/cocotb/logic_modes.py reads it.
