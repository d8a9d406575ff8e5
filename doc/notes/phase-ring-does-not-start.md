# Phase bench: the ring does not start in one sample at ss

At ss, 0.8 GHz, mismatch sample 26 (seed 26) the frequency search ran band
3 at 90 uA (626 MHz) and band 1 at 80.8 uA (831 MHz). At its third step,
74.4 uA in band 1, tap0 never crossed mid-rail, the retries up to 12 ns
included, and the sample ended with "the ring does not run". Sample 26 at
0.6 GHz stopped the same way (band 3, third step at 77.6 uA), and so did
tt, 0.6 GHz, sample 1 (band 6, 87.2 uA, reported as "Timestep too small" on
vgml#branch).

**Cause.** The operating point, not the ring. The deck started every run
from `.ic v(tap0)=0`, and the operating point under that .ic landed on a
false solution. In the failing run of sample 26, ngspice printed tap1 at
-1.16 V and stage 1's band-2 plate (xring.xstage1.sw2) at 121.5 V, with
126 V across the body of that plate's hold resistor. The body of the kit's
res_xhigh_po scales as 1 - bp2 + bp2*sqrt(1 + (bq2*|V|*Efac)^2), with
bp2 = -0.1228, and for the 8.5 um hold resistor it goes negative above
about 115 V. So the false point meets every node equation. Like any DC
solution, it is also a rest state of the transient: tap0 is held at 0 and
nothing moves. At tt, 0.6 GHz, sample 1, the false point had tap1 at 16.5 V
and 115 V across the same resistor. A transient operating point of the
sample-26 netlist at band 1, 74 uA, with the old .ic reaches the same point
again in 214 Newton iterations, without gmin stepping. The failing run of
ss, 0.6 GHz, sample 26 printed the same values. The hold resistors (added
with the plate hold) made this false solution possible. Without a rail .ic,
the same operating point gives all three taps at 0.90 V and that plate at
0.90 V.

The rail start also starts the ring in an unusual state. It puts the off
band plates at the rails, and their hold time constant of 13 to 35 ns keeps
them off their mean for the whole run. At tt, 0.6 GHz, sample 3, band 3,
90 uA, the old start gave 826 MHz over the first run's window against
824 MHz after 10 ns. The balance start gave 823 MHz.

**Fix** (benches/phase.sp, 21 December). The deck starts the ring as the
ring and oscillator-gain benches do: no .ic on the taps, the ring at its DC
balance, and `ikick 0 tap0 pwl(0 0 50p 1m 250p 1m 300p 0)` to start it. The
start is the same in every run at one sink current. The balance search's
edge, the second tap0 rise, now comes 2.0 ns into a run at tt, 0.8 GHz,
against 1.4 ns before. A `.nodeset` of the three taps at vdd/2 lets
Newton find that balance directly at tt and ss. The sign latch still
starts low by .ic.

A kick that pulls tap0 low would bring the sampled edge back to 1.4 ns and
make each balance run about 0.6 ns shorter. At tt, samples 1 to 4 at all
three frequencies, it moved offset_ps by up to 0.76 ps against the old
deck, and by more than 0.5 ps in 7 of the 11 runs. A copy of the deck that
samples the fourth rise gives a more settled value, and the pull-low result
lies farther from it than the push does. At tt, 0.8 GHz, sample 1, the
results were -21.31 (pull low), -21.21 (push high) and -21.08 ps (fourth
rise). At 1.0 GHz, sample 2, they were -6.59, -6.26 and -5.97 ps. The deck
keeps the push.

**Result.** `signoff sim signoff/pll.toml phase --corner ss --samples 27 -j 3`
(21 December) runs all 81 runs, sample 26 included. Sample 26 gives
-3.36 ps at 0.8 GHz (band 1, 71.7 uA), -19.03 ps at 0.6 GHz and
9.53 ps at 1.0 GHz. Tt, 0.6 GHz, sample 1 gives -32.90 ps. On the samples
that ran before (1 to 4 at tt, ss and ff, all three frequencies), offset_ps
moves by at most 0.49 ps, with two exceptions:
- tt, 0.6 GHz, sample 3 moves from -29.44 to -32.11 ps. Its first run now
  measures 821.9 MHz instead of 825.4 MHz, so its band-6 estimate falls from
  600.1 to 597.5 MHz and the logic's rule picks band 5.
- tt, 1.0 GHz, sample 4 moves from -6.26 to -6.96 ps. It ends 0.2 % higher
  in frequency, at a 2 % higher sink current.

The first move comes from the start alone. In the second, the start and the
search's new first exponent both moved where the frequency search stopped
within its 0.5 % tolerance.
