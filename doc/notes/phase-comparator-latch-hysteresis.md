# Phase: comparator balance follows the sign latch

The sign latch of the sampling path, two NAND gates on on and op, holds the
last decision through the comparator's reset. The comparator keeps that
decision over a band of held differences. In the phase bench at tt,
0.8 GHz and no mismatch, the held difference vs - vmid at the comparator
clock had to rise above +2 to +6 mV to turn a low latch high, but fall
below -13 to -17 mV to turn a high latch low, which is about 2 ps of
offset.
on - op, read once the latch's common mode had fallen 0.5 V, still followed
the held difference across that band, so the state acts late in the
decision. The likely path is the latch itself: its state decides which NAND
input stack conducts, so on and op see unequal loads, and the gate that
switches as the latch flips couples back into the node that is still
regenerating.

The earlier phase bench left the latch to the operating point of each run.
Depending on the solver's path that gave sign low, high, or the latch's
metastable point near 0.84 V, which then fell either way, so one sample
could move by the width of the band between decks that differed only in a
few dummy nodes or in the linear solver (-18.2 ps with Sparse, -20.2 ps
with KLU at tt and 0.8 GHz, on the ring before its band plates were held).

The phase bench now starts every run with the latch low (`.ic v(sign)=0`),
the state that the earlier bench ended in for most samples on the present
ring. The next table gives the balance offset with the latch low and, from a
copy of the deck with `.ic v(sign)={vdd}`, with it high (`signoff sim
signoff/pll.toml phase --corner tt,ss,ff --samples 0 --at fout=F`,
21 December).

| fout | Corner | latch low, ps | latch high, ps | band, ps |
|---|---|---|---|---|
| 0.6 GHz | tt | -32.22 | -30.09 | 2.13 |
| 0.6 GHz | ss | -28.52 | -26.35 | 2.17 |
| 0.6 GHz | ff | -28.68 | -26.91 | 1.78 |
| 0.8 GHz | tt | -20.66 | -18.65 | 2.01 |
| 0.8 GHz | ss | -11.82 | -9.53 | 2.29 |
| 0.8 GHz | ff | -21.14 | -19.27 | 1.86 |
| 1.0 GHz | tt | -14.93 | -12.75 | 2.18 |
| 1.0 GHz | ss | +1.44 | +3.57 | 2.13 |
| 1.0 GHz | ff | -16.69 | -14.84 | 1.85 |

In the loop the comparator decides every reference cycle and its last
decision toggles, so the lock point should lie near the middle of the band,
about 1 ps above the figure that the bench now prints, and the band widens
the dither of the integral path. The latch-low balance is the more negative
end of the band in every case above.

Not fixed, because the sampling path is outside this change. Buffering on
and op into the latch through equal inverters, so that neither the latch's
state nor its switching reaches the regenerating nodes, should remove the
band. Until then the state that the bench starts from is a choice that the
datasheet states.
