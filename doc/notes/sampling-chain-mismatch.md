# Sampling path: delay mismatch of the long matched chains

The matched delay first held seven chain inverters, copied stage for stage in
the sampled tap path, and the sampling clock came from a single inverter. The
phase bench at tt gave a standard deviation of 9.4 ps over 10 mismatch
samples, well past the 10 ps (3 sigma) line of the budget.

The copied chain was cut to one stage on each side, since the sampling clock
driver alone already gives more than the 100 ps that the early window edge
needs. The remaining chain stages on both paths and the first clock driver
stage are n2/p4. With the final centring the spread is 7.2 ps at tt, 7.9 ps
at ss and 5.0 ps at ff. About 4 ps of it is the contract tap load, whose trip
point mismatch is divided by the slow ring edge.
