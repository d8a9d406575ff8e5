# Agreement run: the transistor loop corrects faster than the model

Started in lock at tt (band 3, trim 14, the ring 8 ppm off 800 MHz, the
first edge 0.8 ps off its settled place), the transistor loop answers a
50 ps reference phase step with edge errors of -45.9, -23.6, -6.8 and -3.1 ps
in the first four cycles, measured on the ring's own tap. The model, on the
preview table whose lock the run started from, gives -52.2, -37.4, -28.8 and
-21.1 ps. The transistor loop removes about half of the error in the first
cycle and 70 % in the second, the model about a quarter a cycle. The
agreement figure is 44.0 % (48.3 % on the sampled tap), set in the third
cycle. The stepped run less the unstepped one changes this little (40.2 %
against the model's own difference).

In an earlier run that held the edge 20 to 30 ps off its balance point (see
the design note "Agreement run: the edge was still moving when the step
came"), the same step, less the unstepped run, read -49.9, -33.1, -20.5
and -14.2 ps, close to the model. This suggests that the loop's gain rises
steeply near the balance point, which the model's linear slope S and its gm
table do not show. The sampled tap's own move with the sampler (design note
"Agreement run: the sampled tap moves with the sampler's state") lowers the
transistor loop's gain by about 12 %, so it does not explain the difference.

Not repaired. The model's proportional gain near lock is to be measured
where the loop holds it, on the held error of the sampling path at the
balance point, and the row model_agreement stays open with this figure.

Runs: the agreement bench's transistor run at tt through `signoff sim` on a
copy of the configuration that adds the bench, 21 December, from the model's
preview lock with the code lowered by hand by 1.07 LSB so that the
transistor ring runs at 800 MHz, with the step and without it (17 CPU
minutes each).
