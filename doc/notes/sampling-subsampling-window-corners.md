# Sampling path: sub-sampling window wider than 150 ps at ss

In sub-sampling the qualifier now reads the sampled tap itself. Two TSPC
flops take taps, through a small pick-off, on the matched delay's early edge
(wa) and on a late edge (wb). early is high when taps is still low at wb
(the ring lags) and late when taps is already high at wa and at wb (the ring
leads), as the port table defines them for sampling mode. The architecture
places the window edges 100 to 150 ps either side of the sampling instant.
The window bench finds the ring phase at which each reading flips, measured
from the comparator's balance point. These flips meet that range at tt and
ff but not at ss.

## 1 Results

The flips from the window bench (runs of 21 and 22 December) are given in
the next table. The late flip is the phase before the balance point below
which late reads high, and the early flip the phase after it above which
early reads high. The searches step by T/1024.

| Corner | Late flip, 0.6 GHz | Early flip, 0.6 GHz | Late flip, 1.0 GHz | Early flip, 1.0 GHz |
|--------|--------------------|---------------------|--------------------|---------------------|
| tt     | 137.5 ps           | 142.4 ps            | 138.2 ps           | 143.1 ps            |
| ss     | 204.3 ps           | 163.6 ps            | 204.6 ps           | 163.6 ps            |
| ff     | 100.1 ps           | 113.1 ps            | 101.1 ps           | 111.8 ps            |

## 2 Cause

Every edge of the window is a chain of gates from the matched delay, and the
flips move by 1.4 to 2.0 times from ff to ss. A window of 100 ps at ff
therefore reaches about 200 ps at ss, and no sizing of these chains holds
100 to 150 ps at all three corners.

The early edge has a second limit. At balance taps crosses only about 20 ps
before ckn, while wa rises two stages after the replica node rp, about 80 ps
before ckn at tt. A first version with the flops straight on taps flipped
55 ps before the sampling instant at tt. The early flop therefore takes taps
through a two-stage pick-off, and the late flop two stages further on, with
wb two stages later to match.

## 3 Fix

The window edges need a delay that does not follow gate speed, such as an RC
delay of a res_high_po resistor and a MIM capacitor, whose values the tt, ss
and ff corners hold nominal, ahead of a fast stage. The alternative is a
range that the loop is shown to tolerate, checked against the loop bench's
50 ps step and the jitter budget at ss and ff. Neither is built.

## 4 Earlier versions

Two earlier versions failed in the window bench, as listed in the next
table.

| Version                                              | Result                                                                  |
|------------------------------------------------------|-------------------------------------------------------------------------|
| flop inputs straight on taps, full flop copies on rp | taps edge 6 ps later, late flip 55 ps before the sampling instant at tt |
| pick-off with a 0.42 um pfet                         | late read 125 ps after the balance point at ss and 1.0 GHz              |

The weak pfet is the likely cause, because it slows the pick-off's output on
every falling taps edge and so stretches the high time that the flop on wa
sees. With an n0.84/p1.68 pick-off, and an identical copy with the same
loads on rp, the bench passes at ss.

## 5 Settling

Near a flip a TSPC flop resolves slowly, because its precharged node stops
part way down when taps arrives just after the clock. In the last runs of the
edge searches early or late still moved up to 908 ps after ckn at ss, and up
to 642 ps at tt. Away from the flips every reading had settled within
645 ps of ckn at ss and 476 ps at tt, counted from the operating point
at the start of each run. The logic takes early and late on refs falling,
about 10 ns after ckn. gm's pulse starts 0.93 ns (tt) and 1.30 ns (ss) after
refl rises, less the matched delay from refs to ckn, so in the cycle in which
a slip crosses a flip gm can see early or late change during its pulse.
