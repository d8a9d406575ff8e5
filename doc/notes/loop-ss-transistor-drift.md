# Transistor run at ss: edge drifts after the hand-over

The loop bench at ss (`signoff sim signoff/pll.toml loop --corner ss`, 20
December) settled to 2.3 ps in sub-sampling mode, but in the transistor run
that follows the edge moved from 544 ps after the reference pin to about 290
ps at roughly 8 ps a cycle and was still moving at the end. The forced
switches, measured against the three cycles before each, therefore read 94 ps
(to sampling) and 104 ps (to sub-sampling).

Two things combine. First, in the loop the transistor ring ran 500 to 1200 ppm
faster than the stand-in gives for the same mean V_ctl over each reference
cycle (taps edges of the run against the fitted f(V_ctl), an analysis of the
run's saved waves that no make target repeats), although at a fixed
V_ctl the two agree within 5 ppm (fit_error_ppm 4.6). The stand-in is fitted
at a steady V_ctl, while in the loop V_ctl carries the proportional kick every
cycle. At tt the same comparison gives 300 to 700 ppm slow, and the edge there
settled within 12 ps. Second, the proportional charge (the current of gm's two
output devices integrated over each cycle, against its level in the first
cycle) grew by about 10 fC and then stopped growing, which is gm's clip in the
direction that slows the ring (about 22 ps a cycle), so the proportional path
could not take up the rest of the drift. At the loop's operating point (vmid =
0.75 V, V_ctl at the lock value) a development copy of the gm bench, not
repeated by any make target, gives -0.84 fC at zero input at ss and -1.36 fC
at tt, so the path starts near its centre. The integrated device currents
themselves sit about 20 fC below zero in every cycle at both corners, which
the bench's charge into V_ctl does not show, and which the correction figure,
taken against the mean before the step, does not depend on.

Not repaired yet. The stand-in is to be fitted to the ring's response to the
kick as well as to a steady V_ctl, and gm's range at the loop's held common
mode is to be set with the model (review finding R17). The rows
switch_to_sampling and switch_to_subsampling stay on the pending list with
these figures.
