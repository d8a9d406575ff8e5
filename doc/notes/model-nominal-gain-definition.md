# Model: nominal gain typed from the local slope, not the count

The logic takes the trim that brings its counted gain, (count at code 96 -
count at code 32) / (64 N), to GAIN_NOMINAL. GAIN_NOMINAL (60/256) was typed
from the oscillator's local step of 2.92 MHz a code at code 48. The count
measures the secant between codes 32 and 96 instead, which on a ring that
flattens with the code is lower. With the typical table typed from the block
figures, the model's calibration counts 0.202 of the target at N = 16, so the
logic picks trim 14 where trim 8 was intended and raises the proportional
gain by 17 % (`python3 -m model.loop_model tests/cases/model_parameters_hand.json`,
trim_by_ratio).

GAIN_NOMINAL is now the counted gain itself, (f(96) - f(32)) / (N f_ref)
times 256, from the model bench's table at tt in band 3: (918.3 - 757.0) /
800 * 256 = 51.6, typed as 52 in rtl/pll_cal.sv and in the model's
LogicSettings. On the measured tables the logic then picks trim 7 at tt,
15 at ss and 2 at ff for N = 16.
