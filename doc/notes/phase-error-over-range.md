# Phase: static error at 0.6 GHz outside the limit

The phase bench now drives the sampling path with the transistor ring's own
tap edge through the tap buffers. The deck sets the ring to fout with a
short frequency search of its own (band as the logic's search picks it,
then the ctrl block's input current), and bisects the reference edge to the
comparator's balance point on the second tap0 rising edge. Driven this way
the error follows the output frequency, and its sample spread is about
twice what the budget allows.

The ss run at 1.0 GHz was repeated with `--at fout=1.0e9` after the
frequency search was made to cope with a ring far below fout. At tt the 0.6
and 1.0 GHz cells come from a run that loaded vs and vmid with gate copies
of gm's pair rather than gm itself (0.01 ps apart at the nominal point), and
the 0.8 GHz cell from `--at fout=0.8e9` with gm. The next table gives, from
30 fixed-seed mismatch samples of `signoff sim signoff/pll.toml phase
--corner C` in each cell, the mean, the sigma and the 3-sigma bound nearer
the limit.

| fout | tt | ss | ff |
|---|---|---|---|
| 0.6 GHz | -29.4, 7.5, -51.9 ps | -26.9, 9.2, -54.4 ps | -25.5, 6.5, -44.9 ps |
| 0.8 GHz | -19.1, 6.9, -39.7 ps | -10.7, 8.6, -36.6 ps | -18.7, 5.5, -35.2 ps |
| 1.0 GHz | -12.8, 6.5, -32.3 ps | +2.7, 8.3, +27.6 ps | -15.7, 5.1, -30.8 ps |

The replica at the head of the tap path matches the ring's trip point but
not its edge, which slows as the frequency falls, so the mean moves by 10
to 30 ps over the range. A sigma of 5 to 9 ps is up to twice the 3.7 ps that
the comparator and delay terms of the budget (5 ps and 10 ps at 3 sigma)
allow. The deck does not yet show which devices carry it.

Not fixed. The error must be centred over the range, by an edge at the
sampler that the ring's frequency does not set or by a replica that follows
the ring's edge, and the mismatch source found and sized.
