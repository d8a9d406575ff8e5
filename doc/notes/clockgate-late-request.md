# Clock gate: retimed request too close to the closing edge

The first run of the clockgate bench at tt (1.0 GHz) gave a shortest output
pulse of 46.4 % of the period. The first high pulse after every opening was
36 ps short, whatever the phase of the request. The second flop's slave and
the gate latch were drawn at minimum size and the latch output also drove the
logic's ack load, so the request reached the AND gate 390 ps after clko fell,
only about 110 ps before the latch closed. The AND input was still rising
when clko rose, so the first pulse started late. At ss the same path would
have landed in the latch aperture, which is the case the retiming is there to
avoid.

The slave stages and the latch were widened (1.0/2.0 um), the clko inverter
was enlarged, and ack got its own inverter so that the logic's load stays off
the gate path. The request now settles 230 ps after clko falls at tt and
290 ps at ss (1.71 V, 125 C), leaving over 200 ps before the latch closes at
1.0 GHz. The rerun at tt gave 48.2 %, which is the duty cycle of the clko
driver in the bench and does not change across the sweep.
