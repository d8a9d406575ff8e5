# Agreement run: the edge was still moving when the step came

The first agreement runs at tt started the ctrl block's filter node and V_ctl
at the values of the model's table for the model's lock code. The edge then
moved about 20 ps early over the first 20 cycles, with or without the step,
so the three cycles before the step were no settled baseline and the figure
read 56 to 62 %.

The two start phases tried (the ring's first edge at the sampling instant
and 31 ps early) gave edge errors within 0.4 ps of each other from the fifth
cycle on, so the ring's start phase was not the cause. Nor was the integral
path: with the lock step set to zero in the saved logic, the unstepped run
drifted from -6 to -31 ps without levelling off. The ring alone at a fixed
V_ctl, with its bank nodes started as in the run, held its frequency within
5 ppm over 600 ns. The cause was the filter node. The model's table holds
every 16th code, and at the lock code its interpolation lies 0.31 mV above
the transistor DAC's own level, which is about 0.28 LSB or 900 ppm of ring
frequency. The 170 ns pole of the filter carried that error through the run.

The bench now takes V_ctl, the filter node and the mirror gate from a DC
sweep of the transistor DAC and ctrl block at every code, interpolated at
the model's code and fraction. With the code also set so that the ring runs
at 800 MHz (8 ppm off), the edge error of the ten cycles before the step
stays within 7 ps of the baseline, and the unstepped run stays within 10 ps
of it over the next 30 cycles.

Runs: the agreement bench's transistor run at tt through `signoff sim` on a
copy of the configuration that adds the bench, 21 December, 40 reference
cycles each: from the table's values with the step, without it, and
without it with the lock step at zero, and from the DAC sweep with and
without the step (14 to 17 CPU minutes a run); the oscillator fit's ring
deck at 0.99675 V, band 3, for 600 ns.
