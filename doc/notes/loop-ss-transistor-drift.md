# Transistor run at ss: edge drifts after the hand-over

The loop bench at ss (`signoff sim signoff/pll.toml loop --corner ss`,
20 December) settled to 2.3 ps in sub-sampling mode, but in the transistor
run that follows the edge moved from 544 ps after the reference pin to
about 290 ps at roughly 8 ps a cycle and was still moving at the end. The
forced switches, measured against the three cycles before each, therefore
read 94 ps (to sampling) and 104 ps (to sub-sampling).

Two things combine. First, in the loop the transistor ring ran 500 to
1200 ppm faster than the stand-in gives for the same mean V_ctl over each
reference cycle (taps edges of the run against the fitted f(V_ctl)), although
at a fixed V_ctl the two agree within 5 ppm (fit_error_ppm 4.6). The stand-in
is fitted at a steady V_ctl, while in the loop V_ctl carries the proportional
kick every cycle. At tt the same comparison gives 300 to 700 ppm slow, and the
edge there settled within 12 ps. Second, the charge of gm's output devices
over each cycle is already about -20 fC at the lock point, near its clip of
about -30 fC in that direction, so the proportional path could add only about
10 fC (22 ps a cycle) against the drift.

Not repaired yet. gm's output at the loop's held common mode is to be
centred (review finding R17), which gives the proportional path its range in
both directions, and the stand-in is to be fitted to the ring's response to
the kick as well as to a steady V_ctl. The rows switch_to_sampling and
switch_to_subsampling stay on the pending list with these figures.
