# Model bench: taps edges carry timestep noise at ff

At ff the ring in band 6 at code 32 gave periods that alternated between
764.2 and 769.7 MHz from one cycle to the next when they were taken from the
mid-rail crossings of taps, with the step capped at 1/50 of a cycle. The
crossings of the ring's own node tap0 in the same run lay within 766.44 to
766.79 MHz, and their least-squares frequency (766.51 MHz) differed from that
of taps (766.41 MHz) by 0.013 %. Edge shifts after a charge kick taken on taps
scattered by about 4 ps at ff, against a settled advance of 35 to 43 ps. The
taps edge is a fast buffer edge, so a linear crossing between two 23 ps steps
is uncertain by a few picoseconds, and the sampler's kickback at each
reference edge moves it too.

The model bench takes frequencies, the kick's edge advance and the first edge
after enable from tap0. It keeps taps only where the sampler's own edge is
the quantity (the held slope and the window edges). Run: signoff sim with the
model bench at ff, dac/band6_code032, rerun with tap0 saved.
