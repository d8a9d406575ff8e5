# Logic bench: no lock within 5,000 cycles at trim 0

The logic bench case trim_at_high_gain_end (`python3 benches/logic.py --case
trim_at_high_gain_end`, table tests/cases/model_parameters_tt.json) stretches
the ring's frequency change from code 64 by 1.81, so that the counted gain
is 1.4 times the nominal one and calibration must choose trim 0. It does, in
band 3 with a preset of 57, but the loop has not reached sub-sampling mode
5,000 cycles after enable. The ring runs 3.4 % fast at the preset, each code
is about 0.65 % of the frequency at this gain, and the acquisition step at
trim 0 is 3 (4 scaled by 185/256). In sampling mode the model's edge error
then swings to -184 ns, +130 ns and -86 ns on a period of about 2,700 cycles
while the code moves between 50 and 57.

The model's own cycle model of the logic, model.loop_model.lock_run on the
same stretched table (a development run), locks after 5,998 cycles at 1.4
times the nominal gain, 4,611 at 1.2 and 3,583 at 1.0, so the RTL follows
the plan here and the time goes to acquisition from a straight-line preset
(design note on preset interpolation). The measured corner tables put the
counted gain at 0.65 (ss) to 1.05 (ff) of the nominal one, so trim 0 lies
beyond them. With the preset from three counts, the nominal gain taken from the count
and the acquisition step of 16, the case passes (`python3 benches/logic.py`,
21 December, failures = 0).
