# Settling run: fit error from two single edges

fit_error_ppm compares the ring's frequency from its own edges over the last
ten cycles with the stand-in's frequency at the mean V_ctl of the same span.
In the settling run the ring is the stand-in itself, so the figure must read
near zero. The first version took the ring's first edge after the count
boundary of the first of those cycles and the same edge 160 periods later,
and read +10.5 ppm at tt and -17.5 ppm at ff.

Both edges were the sampled edge, whose delay through the tap buffer's last
stage moves with the edge error, because the sampler switches its load at the
sampling instant. Any other pair read -0.6 to +0.3 ppm at tt. At ff the pairs
still spread from -15.5 to +14.7 ppm. There the edges are faster, and the
crossings, interpolated linearly between time points up to 25 ps apart, carry
about 3 ps of error each, which is 15 ppm over 200 ns. A least-squares slope
over all 160 edges was worse (-41 ppm at tt, -15 ppm at ff), because the
sampled edge and the proportional kicks modulate the period within each
reference cycle, and the slope weights the cycles unequally.

The figure is now the mean over every pair of edges 160 periods apart whose
first edge lies in the first of the ten cycles, the sampled edge left out, at
the mean V_ctl of the pairs' spans. The run ends 16 ns after its last
reference edge, which leaves 12 pairs, and at least 8 are required. On
the same data it reads -0.2 ppm at tt and +0.9 ppm at ff, against a
stand-in whose mean frequency over V_ctl's ripple differs from its frequency
at the mean V_ctl by less than 0.4 ppm.

Runs: `signoff sim` of the settle bench at tt and ff, 21 December, with the
measure rerun on their data.
