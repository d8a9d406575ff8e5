# gm: source output leaked at ff_hot

With pfet_01v8_lvt (W = 1, L = 1) as the source mirror, the output device
leaked 0.77 nA into vctl at zero Vgs at ff_hot. The refloss bench at ff_hot
reported prop_leak_pct = 0.78, close to the 1 % limit.

The source mirror is now sky130_fd_pr__pfet_01v8 (W = 1, L = 0.5). Its off
current at ff_hot is 0.004 nA, and the refloss bench at ff_hot reports
prop_leak_pct = 0.0034. A longer lvt device also cut the leak but slowed the
mirror too much for samples that arrive from a rail.
