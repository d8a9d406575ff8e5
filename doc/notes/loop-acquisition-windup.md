# Acquisition wound up from a preset 1.5 LSB off

The loop bench on behavioural stand-ins (`make standins`, typical) wandered by
up to 600 ps for over a microsecond and never declared lock. The preset code
was 64 where the ring reached 800 MHz at code 62.5, about 55 ps of drift per
reference cycle. The proportional path saturates at about 11 ps a cycle once
the sampled tap is at a rail (its linear range is only +-50 ps at the tap
buffer's slope), so the integral path had to remove the drift alone. At the
default acquisition step of 1/4 LSB a cycle, and with the DAC following a
decision two reference cycles later, the integral overshot by several LSB
and the phase swung across most of the window.

The modulator now takes the accumulator's next value, so a decision reaches
the DAC one cycle after it is taken. The bench presets the code that the ring
bench gives for 800 MHz, within half an LSB, as a calibration would, and writes
an acquisition step of 1/16 LSB.

The transistor oscillator then came out with a DAC LSB of 2.9 MHz, about
73 ps of phase per reference cycle at 800 MHz, and gm's kick limits the
proportional path to about 8 ps a cycle inside the window. The register
defaults are now an acquisition step of 4 (1/128 LSB) and a lock step of 1
(1/512 LSB), and a write to the code register presets the accumulator's
fraction, so a calibration or a bench can preset the frequency to well
under one LSB.
