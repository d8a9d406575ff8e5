# Phase bench: the ring does not start in one sample at ss

At ss, 0.8 GHz, mismatch sample 26 of 30 (`signoff sim signoff/pll.toml
phase --corner ss --at fout=0.8e9`, 21 December, after the ring's plate
hold) the frequency search ran band 3 at 90 uA (641 MHz), then band 1 at
76.5 uA (827 MHz), and at its third step, 71 uA in band 1, tap0 never
crossed mid-rail. The deck starts each run from `.ic v(tap0)=0`. A retry
that lengthens the run up to 12 ns was added for a ring that starts slowly,
and it ran, but tap0 stayed at its DC point in every attempt, so the sample
ends with "the ring does not run" and the row static_phase_error cannot be
judged at ss. The other 29 samples give 3-sigma bounds of -35.1 to 13.5 ps.

The ring bench and the stand-in fits start the ring from its DC balance
with a current kick into tap0, because the held band plates start far from
their level under a rail `.ic`. The phase deck was not changed that way, and
whether the start or the ring itself holds the sample at its DC point has
not been found. The row stands on the pending list until it is.
