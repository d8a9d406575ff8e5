# Ring: band 7 at ff missed 600 MHz inside the preset codes

CI on 21 December failed lock_time and relock_time at ff with 100 us, the
model's figure for no lock. At N = 12 the calibration must reach 600 MHz in
band 7, and the model bench measured band 7 at code 0 at 568.5 MHz, against
564.3 MHz before the band plates were held. The preset codes run from 8 to
119, and with the band's measured shape code 8 gave about 603 MHz, so 600 MHz
needed a preset below the calibrated range and the calibration ended in
cal_fail. The plate hold had raised the slow bands by about 0.7 %, because an
off plate now follows its stage output instead of floating near ground.

The bank unit was raised from 81 to 86 fF (the three capacitors 6.57 um
square, 6.57 by 13.14 um and 13.14 um square), which lowers band 7 at ff to
547.3 MHz at code 0 and leaves the band's code 8 well below 600 MHz. The top
of band 0 at ss, the other end of the plan, fell from 1.088 to 1.087 GHz,
still above 1.0 GHz. The ring bench then read, at tt, ss, ff, ss_cold and
ff_hot, fmin 0.399, 0.294, 0.547, 0.301 and 0.465 GHz, fmax 1.543, 1.087,
2.139, 1.392 and 1.404 GHz, overlap 24.2, 14.3, 33.1, 25.5 and 14.6 %, and
drift -16.8, -34.5, -21.3, -41.2 and -22.1 ppm. The model bench at ff
then locked at N = 12 again, with lock_time 15.1 us and relock_time 4.64 us.

Runs: `signoff sim signoff/pll.toml ring --corner CORNER` at the five
corners and `signoff sim signoff/pll.toml model --corner ff`, 21 December.
