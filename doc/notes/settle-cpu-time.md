# Settle bench over its CPU time

The settle bench aims at about 20 CPU minutes a corner, fit included. On 21
December, with the final ring and the sampling path's entry mask, it took
24.1 minutes at tt, 23.5 at ss and 36.6 at ff (fit 4.1, 3.9 and 4.7,
settling run 20.0, 19.5 and 31.9). The same bench at ff before those changes
took 21.1.

Most of the settling run passes in acquisition with the edge already at the
balance point. The edge error reaches zero about 0.3 us after the start at
tt and ff, but the logic declares lock only at 2.15 us (tt) and 2.35 us
(ff), because the edge keeps moving by 20 to 60 ps in runs of equal signs
under the acquisition gain, and lock detection needs 64 cycles inside with
the sign toggling. The run then needs 0.57 us more for the 16 cycles to the
switch and the ten measured cycles. At ff the lock came 1.0 us later than in
the run before the changes (1.35 us), so the run was 2.92 us long against
1.92 us and took 128,500 time points against 84,300.

The cost of a time point also rose. At tt the run with the mask and the
solver shunt (design note "Settling run: KLU loses convergence with the
entry mask") took 20.0 CPU minutes for 112,900 points, against 14.8 minutes
for the same number of points with the sampling path before the mask, both
on 8 shared cores with other runs beside them, so part of the difference
may be the host's load.

Not repaired. The run's length is set by the logic's acquisition and lock
detection, which the bench takes as they are, with the register default
acquisition step.

Runs: `signoff sim` of the settle bench at tt, ss and ff, 21 December, on a
copy of the configuration with the settle bench alone.

After the ring's bank unit was raised to 86 fF and the solver shunt gave way
to resistors on the logic's bridge nodes (design note "Settling run: KLU
loses convergence with the entry mask"), the same bench took 18.1 CPU
minutes at tt, 26.3 at ss and 24.8 at ff (fit 3.9, 3.8 and 4.5, settling
run 14.2, 22.5 and 20.2). Lock came at 1.35 us at tt and ff, so those runs
were 1.92 us long, with 79,700 and 84,300 time points. At ss the preset code
is 64.14, on the DAC's segment boundary, and lock came only at 2.65 us, for
a run of 3.22 us and 133,000 points. A time point cost 10.7, 10.1 and 14.4
ms at tt, ss and ff.

A step limit of 40 ps in place of 25 ps was tried on 21 December
(`signoff sim signoff/pll.toml settle --corner tt|ss` on a copy of the
deck). At tt the settling run took 6.6 CPU minutes against 14.2, but
lock_error_ps rose from 1.39 to 7.88 ps, and at ss the loop did not lock
within the run, so the limit stays at 25 ps.
