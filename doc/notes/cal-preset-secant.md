# Calibration: preset from a third count on the curved ring

The ring's frequency rises less than linearly with the DAC code, steeply
below code 32 and flatly above code 96. The calibration used to place the
preset on the line through its 64-cycle counts at codes 32 and 96, so a
target outside those codes was extrapolated and a target between them was
off by the bow of the curve. The model on the tables measured by the model
bench showed three failures from it:

- ff, N = 12: band 7 holds 600 MHz at code 8.2, the line gave a preset
  below 8 and there is no slower band, so cal_fail was raised at every
  start phase.
- ff, N = 16: the line gave code 66 where the target lies at 60.3, and
  lock took 20.86 us.
- The logic bench case cold_start_n12_band_edges raised cal_fail with the
  target at code 14 of the slowest band (design note on the slowest-band
  preset).

## Fix

After the counts at codes 32 and 96 the calibration takes a third 64-cycle
count, in two halves like the others, at a code chosen by where the target
count lies.

| Target count | Third count | Preset segment |
|---|---|---|
| below the count at 32 | code 8 | 8 to 32 |
| between the counts at 32 and 96, up to the count at 64 | code 64 | 32 to 64 |
| between the counts at 32 and 96, above the count at 64 | code 64 | 64 to 96 |
| above the count at 96 | code 119 | 96 to 119 |

The preset is interpolated between the counts at the two ends of the
segment, so it always lies inside codes 8 to 119. A target count below the
count at code 8, or above the count at code 119, is outside that range and
moves the band once (or raises cal_fail), which is the rule of architecture
Section 2 decided on a count instead of an extrapolation. The trim still
uses the gain counted between codes 32 and 96. A loss during the third count
repeats it, as it does the others, and the DAC holds its code meanwhile.
The third count adds 78 reference cycles (1.56 us) to every calibration.

The trim search now tries all 16 codes and keeps the one whose gain, times
the counted gain, lies nearest the nominal gain. The measured trim law has
trim 7 above trim 8 (259 against 256 of 256), and the former search, which
stopped at the first trim whose midpoint to the next reached the nominal,
chose trim 8 at a counted gain where trim 7 is 1 % nearer. The search takes
16 cycles whatever the result.

The RTL (rtl/pll_cal.sv) and the cycle model (class Calibration in
model/loop_model.py) make the same choices. pll_cal grows from 1904 to 2503
generic cells in `yosys -p "read_slang rtl/pll_cal.sv rtl/pll_trim_law.sv;
proc; synth -top pll_cal"`.

## Runs

Model figures, `PYTHONPATH=. python3 -m model.loop_model
tests/cases/model_parameters_CORNER.json`, with the acquisition step of 32
that pll_regs and LogicSettings hold, before and after the change, in us.

| Corner | Lock before | Lock after | Relock before | Relock after |
|---|---|---|---|---|
| tt | 16.88 | 12.98 | 3.30 | 3.36 |
| ss | 100 (no lock) | 100 (no lock) | 10.46 | 10.50 |
| ff | 100 (cal_fail) | 19.12 | 100 | 9.84 |

The ss row of 100 comes from the worst-preset runs of figures(), which
force a code found in band 2 on start phases whose band search ends in
band 3 (design note on the model's worst-preset band). Timed with the
preset error placed in the band that each start phase calibrates to, ss at
N = 12 locks in 24.44 us at worst. The remaining misses at ss and ff come
from the acquisition step (design note on the acquisition limit cycle).

The cocotb cases low_target_in_slowest_band, high_target_in_fastest_band
and middle_target_off_the_line in tests/cocotb/logic_cal.py, on a ring
whose gain falls from 0.0043 to 0.0015 a code, fail on the former RTL
(cal_fail, preset 109 against 115, preset 54 against 50) and pass on the
new one. The model cases test_preset_on_a_curved_ring,
test_target_beyond_end_count_moves_band and
test_trim_nearest_where_the_law_steps_back in tests/test_loop_model.py do
the same for the model. The logic bench (`python3 benches/logic.py`) now
passes cold_start_n12_band_edges and misses drift_to_top_code, whose pass
had rested on one FLL count (design note on the sub-sampling slip).
