# Model: worst-preset runs forced into another band

figures() in model/loop_model.py times lock from the calibration's worst
preset error by forcing the preset code to the ideal code plus or minus the
resolution bound, and takes the ideal code in the band that the run at
start phase 0 calibrated to. At ss, N = 12, the target (600 MHz) lies within
the band search's resolution of band 3's frequency at code 64 (598.7 MHz,
a 32-cycle count of 383.2 against 384), so the search ends in band 2 at
most start phases and in band 3 at phases 5, 8, 11, 14 and 17 of 31. Phase
8 is one of those at which the worst-preset runs start, and there the
forced code 20 or 22, right for band 2, lands in band 3, where the target
lies near code 65. Acquisition from 45 LSB off then winds for more than
5000 cycles, and figures() reports "no lock at N = 12 from preset code 20"
and 100 us. The straight-line preset gave the same failures (codes 20 and
23).

Timed by a short script outside the project, which runs lock_run at each
start phase and places the preset error in the band that the phase
calibrates to, ss at N = 12 locks in 24.44 us at worst with the acquisition
step of 32 and 13.86 us with 16.

figures() now takes the ideal code and the bound in the band that the run
at the same start phase calibrated to. With it, ss at N = 12 locks in
13.86 us at worst with the acquisition step of 16.
