# Model: preset error from a straight line through a curved ring

The sampled loop model, run on the typical table typed from the block
figures (`python3 -m model.loop_model tests/cases/model_parameters_hand.json`),
reaches sub-sampling mode from enable after 39.9 us at worst, against 20 us.
The ring's frequency rises less than linearly with the DAC code (2.65 MHz a
code from 32 to 64 and 1.91 MHz a code from 64 to 96 in band 4 at tt, loop
bench fit), so the preset that the calibration interpolates between codes 32
and 96 is 2 to 4 LSB from the code that reaches the target (49 against 46.5
at N = 16, 59 against 55.2 at N = 12, 26 against 28.3 at N = 20). Each LSB
is about 70 ps of edge drift a reference cycle. The acquisition step of 4
(1/128 LSB a cycle, 4 or 5 after trim) takes 250 to 400 cycles only to ramp
the code there, the phase winds up by 12 to 28 ring periods meanwhile, and
acquisition lasts 750 to 1590 cycles in all.

Repaired by a third gain count on the target's side (design note
"Calibration: preset from a third count on the curved ring"). With it and
the acquisition step of 16, the model's worst lock time is 13.5 us at tt,
13.9 us at ss and 15.1 us at ff on the model bench's tables
(`python3 -m model.loop_model tests/cases/model_parameters_CORNER.json`).
