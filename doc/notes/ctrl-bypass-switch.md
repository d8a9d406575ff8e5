# Ctrl: slow acquisition bypass

In the first oscgain run at tt the integral mirror with acq = 1 still had a
time constant of 34 ns for a step of 16 LSB. The bypass was an nfet of
w = 1 um across the filter resistor. Its source sits near 1.05 V, so with
body effect it had about 0.7 V of gate drive and about 17 kohm of on
resistance against the 2 pF filter capacitor.

The bypass is now w = 12 um, and the same run gave 6.6 ns (6.1 ns with the
present ring), set mostly by the input diode and the filter capacitor. With
acq = 0 the time constant is 162 ns (pole at 0.98 MHz) after the resistor
was shortened from 11.8 um to 8.4 um.
