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

The settling run now uses KLU with rshunt=1e14. Sparse would cost about a
third more CPU time. The shunt carries 10 fA per volt, well below the kit's
junction leakage, and the largest voltage in the run is the stand-in's phase
node (about 2400 V after 3 us), where it takes 0.03 ppm of the charging
current, so fit_error_ppm is not moved.

Runs: the settle bench's deck at tt, 21 December, rerun for 20 ns on the
sampling path of that day with each option; then the settle bench at tt, ss
and ff with the option in place.
