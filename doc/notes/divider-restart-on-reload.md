# Divider: restart on top of a reload at ff and 1.3 GHz

A reduced copy of the divider bench with clkd at 1.3 GHz gave a restart
latency of 12 edges instead of 11 at N = 12 at ff (1.89 V, -40 C). The
restart sweep at the same corner showed that only the first restart after
power-up failed. The free-running count had just reached state 2 when the
restart wrote the ratio, and the reload flop samples the decode half a cycle
after the restart edge. At 1.3 GHz the written state had not reached the
decode in that half cycle, so the reload flop fired on the old state 2 and
held ld over the first counted edge. A restart of an aligned divider does not
meet this case, because its own reload has then already written the ratio,
but any restart from a free-running count can.

The restart pulse rf now blocks the reload flop and the divout flop at the
edge that ends it, so the first decode they use is the written one. rf rises
well before the decode would, so the timing no longer depends on the write
and decode delay. The sweep at ff and 1.3 GHz then gave 11 edges at every
phase except the one inside the capture window.
