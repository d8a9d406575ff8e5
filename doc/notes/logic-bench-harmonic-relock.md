# Logic bench: slow relock after a frequency step in sampling mode

A development run of an earlier form of the harmonics_n16 case, with
tests/cases/model_parameters_hand.json, moved the ring to 17/16 of its
frequency at an FLL wake, let the logic return to sampling mode, and moved
the ring back after 320 cycles. The model's edge error then swung to
-311 ns, +289 ns and -207 ns on a period of about 2,900 reference cycles,
while the code wandered between 37 and 54, and the loop did not reach
sub-sampling mode within 5,000 cycles. In sampling mode the model carries
the edge error across whole reference periods, only the acquisition step
(about 1/100 LSB a cycle) acts on the frequency, and the full-scale
proportional kick of about 37 ps a cycle cannot damp an excursion of
hundreds of nanoseconds.

No fix has been made. The harmonics cases now start each direction from its
own cold start and check only the miscount, the return to sampling mode and
that sub-sampling mode is not taken again off the harmonic, which is what
the specification asks of a miscount. Relock after a large frequency error
belongs with the model's lock-time rows.
