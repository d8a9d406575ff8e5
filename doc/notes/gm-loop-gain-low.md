# gm: proportional gain a third of the plan

The settling runs of the loop bench at typical pulled in from the 200 ps
preset error, overshot the balance point by about 80 ps and then held there
for about 30 reference cycles with the comparator's sign constant, so lock
detection kept restarting and lock came at 2.9 us or not at all within the
run (design note "Settling run: no settled lock"). In a development copy of
the settling run at typical that also saved the held voltage and the
comparator's sign (not repeated by any make target), the proportional path
moved the edge by about 5 ps a cycle at 70 ps of error, a loop gain per cycle of
about 0.07 where the plan centres 0.2 for 1.7 MHz. The first cut had been sized
at the gm bench's common mode, and it lost further gain where the loop holds
it. The integral path, stepping 1/128 LSB a cycle, then wound up further than
the proportional path could hold against.

The transconductor now runs three times the current with a third of the
resistance. rbias is 3.33 um instead of 10 um, every degeneration and trim
resistor is a third as long, and the tails, bleeds, forcing switches, trim
switches, mirrors and output switches are three times as wide, so every
device keeps its current density and headroom. The input pair is unchanged,
so the sampler's hold capacitor sees the same load.

The gm design bench (`make design DESIGN_BENCHES=gm CORNER=tt`) gives these
charges per kick at trim 8, vmid = 0.9 V:

| vs - vmid | First cut (fC) | Now (fC) |
|---|---|---|
| -450 mV | 3.27 | 9.19 |
| -150 mV | 0.94 | 3.61 |
| 0 | -0.19 | -0.49 |
| +150 mV | -1.12 | -3.23 |
| +450 mV | -2.88 | -8.12 |

The gm block's power at typical in the refloss bench is 217 uW
(`signoff sim signoff/pll.toml refloss --corner tt`). The zero-input charge
grew with the gain and is still to be centred with the held common mode
(review finding R17).
