# DAC: large step at the segment boundaries

The first oscgain run at tt built each cell from one device of the cell's
width (6.72 um for a unary cell, 0.42 um for the LSB cell). The frequency
step from code 63 to code 64 was 9.7 MHz against an average of 2.46 MHz per
LSB, so the step where fifteen binary LSB hand over to one unary cell was
four LSB instead of one. The narrow LSB device carries about 16 % less
current per micrometre than the wide devices.

Every branch is now drawn from the same 0.42 um finger (nf equal to the
weight in LSB). The rerun gave 1.86 MHz from code 63 to 64 against
2.44 MHz per LSB, a step of 0.76 LSB, and the offset and LSB currents moved
by less than 1 %.
