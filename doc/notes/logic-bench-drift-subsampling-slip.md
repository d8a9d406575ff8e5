# Logic bench: sub-sampling held while the ring slips 3 % slow

The logic bench case drift_to_top_code (`python3 benches/logic.py`, tt
table) locks at band 3, code 45, then ramps the ring's scale down by 8e-6 an
edge until code 127 of band 3 is 3 % too slow. With the preset from a third
count the loop happened to be in lock, in sub-sampling mode, at code 124
when the scale passed 0.8305. The lock step of one unit (1/512 LSB a cycle,
about 2.6 kHz a cycle at that code) cannot follow the drift (about 7.7 kHz
a cycle), so the ring fell behind the reference: 795.5 MHz 700 cycles
after lock and 773.3 MHz when the drift stopped. The accumulator held at
code 124 throughout, so the signs stayed balanced and no run of 512 equal
signs occurred. The FLL read 16 edges in every window. The divider restarts
at each wake, and by the window timing in pll_fll the 16th edge comes about
11 ns before the window closes at the right frequency, so a ring up to
about 3.5 % slow or fast still gives 16. The loop stayed in sub-sampling
mode for more than 12,000 cycles and the case failed with "no relock in
another band within 10000 edges of code 127".

With the straight-line preset the same false hold lasted from edge 21,777
to 25,490, when the ring at 773.4 MHz gave one count of 15 and the loop
returned to sampling mode. The pass rested on that one count.

The FLL's dead band is wider than the frequency error that the lock step
leaves at the flat end of a band under this drift, and nothing else detects
a continuous slip in sub-sampling mode. With the acquisition step of 16 the
case passes (`python3 benches/logic.py`, 21 December, failures = 0), but the
dead band itself is unchanged, so the pass may again rest on the timing of a
count. A window longer than 16 cycles, or a lock step scaled with the local
gain, would close the gap, and neither is built.

The slip rule now closes the gap. In sub-sampling mode the qualifier reads the ring's own tap either side of the sampling instant, and a sample outside that window counts as a miscount (logic datasheet, Section 3.5).
