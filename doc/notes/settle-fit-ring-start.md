# Stand-in fit: start of the transistor ring runs

The oscillator stand-in is fitted from 30 ns runs of the transistor ring with
its tap buffers and loads, measured from 18 to 30 ns. These runs started with
.ic at the rails on the three taps. Since each switched-off band plate is
held at its stage output's mean through a resistor with about 23 ns (ring
design note "Ring: switched-off band plates float"), that start puts the
plates 0.9 V off, and the ring's frequency settles over about 100 ns, by
+106 ppm in the ring and tap-buffer deck.

The runs were first started from the ring's free DC balance with a current
kick into tap0, as the ring bench starts. That converged at tt and ss. At ff,
in the loaded deck at band 7 and V_ctl = 1.0346 V, the operating point failed
gmin and source stepping, and ngspice's transient operating point ran for
more than 11 CPU minutes without finishing, so the run was stopped. A nodeset
at mid-rail on the taps let the same deck converge once on its own and not
inside the bench.

The runs now start with .ic at mid-rail on all three taps and the same kick.
The operating point is then found by source stepping, as it was at ff with
the rail start, and every plate begins near its stage's mean. In the two ff
decks that had failed, the frequency from 18 to 30 ns differs from that of
10 to 18 ns by +21 and -54 ppm.

Runs: the settle bench at ff, 21 December, and its two fit decks rerun with
each start.
