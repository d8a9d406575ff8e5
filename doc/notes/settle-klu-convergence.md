# Settling run: KLU loses convergence with the entry mask

With the qualifier mask at the entry to sampling mode in the sampling path
(flop xfd on refsn and the maskn NAND gates), the settling run at typical
stopped with "Timestep too small" at 12.97 ns, after 15 CPU minutes. The
step had fallen from 25 ps to below 1 ps at 8.49 ns, where prop_en rises and
the transconductor starts, and the node that ngspice named was inside the
reference's clkbuf_4, which is quiet at that time. The same deck with the
sampling path before the mask, or with the earlier version of the mask built
from transmission gates, ran at 25 ps steps.

The circuit does not oscillate there. The largest moves between time points
were at most tens of microvolts, on the mask's NAND stack nodes, the retime flops'
internal nodes and the reference source's series node, so Newton's
iterations, not the truncation error, set the step. No node of the sampling
path lacks a DC path. The same 20 ns deck converged at 25 ps steps with the
default sparse solver in place of KLU, or with KLU and a shunt of 10, 100 or
1 Tohm from every node to ground (`.option rshunt`).

The shunt on every node has since been replaced by a narrower repair. The
nodes that lacked a path of their own were the outputs of the dac_bridge
models that carry the logic's outputs into the core, which drive only the
behavioural hold source after them. A 1 Mohm resistor from each of those
nodes to ground, inside the logic driver, restores convergence with KLU and
no shunt, and it moves no level, because a bridge is an ideal source. The
cost of a time point did not change with it (10.7 ms at tt against 10.6 ms
with the shunt, on a shared host).

Runs: the settle bench's deck at tt, 21 December, rerun for 20 ns on the
sampling path of that day with each option; then the settle bench at tt, ss
and ff with the shunt, and again with the bridge resistors in its place
(`signoff sim signoff/pll.toml settle --corner C`, 21 December).
