# Sampling path: full-scale kick on entry to sampling mode

The logic changes mode and restarts the divider just after a reference edge,
and the sampling path retimes mode on that cycle's falling edge, so the next
sample is qualified by the divider's window. The divider gives its first edge
about 40 ns after the restart, one reference cycle too late. At that sample A0
and B0 were both low, the qualifier read early and gm gave a full-scale kick.
In the loop bench's forced switch the design review (R49) found clk_out 23 ps
(tt), 24 ps (ff) and 62 ps (ss) early, and the same kick followed every entry
to sampling mode, including the returns after a miscount, a loss of lock and a
dropout. The
window bench's entry case (below) read early at that sample on the netlist
without a mask at tt, ss and ff, at 0.6 and 1.0 GHz and at all three ring
phases.

Switching the window over on the divider's first edge would leave only half a
ring period before the sample (0.5 ns at N = 20). The qualifier is therefore
masked for one reference cycle counted from the retiming of mode. A second
TSPC flop on refs falling delays the retimed mode by one cycle, and maskn is
low while the delayed copy is still 1 and the retimed mode is 0. While maskn
is low, NAND gates at the inputs of the A0 and B0 retime flops hold A0 high
and B0 low, so the sample reads inside and gm acts on the held voltage.

A first version placed two transmission-gate muxes between A0, B0 and the
window mux. It moved both sampling-mode window edges about 65 ps late, and B
kept only 83 ps before the next falling crossing at tt and 1.0 GHz, below the
100 ps margin. The gates were moved ahead of the retime flops, where A moves
3 to 10 ps late and B not at all. Masking early and late at the outputs was
not tried, because the logic takes them on refs falling, where the mask ends.

The new flop's clock loads refsn with 3.5 um of gate. In the phase bench at
tt without mismatch (the deck of the last commit, 21 December) offset_ps moved
from -18.42 to -20.38 ps. That bench starts its qualifier flops from the DC
operating point with early high, early falls during the comparator's
regeneration, and vs - vmid moves by about 17 mV while the comparator decides,
so the decision close to balance rests on that kick as much as on the held
voltage.
With the qualifier flops started inside, both netlists gave -20.38 ps, and at
a fixed reference edge ckn fell 0.07 ps earlier and vs - vmid moved 0.7 mV
(about 0.06 ps). The static phase error does not move.

Runs of 21 December, all with one ngspice thread:

| Run                                                      | Result                                                  |
|----------------------------------------------------------|---------------------------------------------------------|
| window bench, tt, ss, ff                                 | entry case inside at the first sampling sample, 18 of 18 |
| window bench, netlist without the mask, tt, ss, ff       | entry case early at the first sampling sample, 18 of 18  |
| phase bench, tt, qualifier flops started inside          | -20.38 ps with and without the mask                     |
| model bench, tt                                          | lock 13.44 us, relock 3.42 us, 3.28 MHz, 1.58 dB        |
| logic bench                                              | failures = 0, miscount_escapes = 0                      |

On the table of that model bench run, the model without the mask gave the same
lock time, bandwidth and peaking and a relock time of 3.04 us. The relock time
is the worst of 16 dropout phases at each ratio, and the mask changes which
decision the returning loop takes first. The worst case, at N = 12, takes 171
cycles against 152.
