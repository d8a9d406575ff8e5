# DAC: the 63-to-64 step ranges from -0.11 to 1.34 LSB over corners

The model bench measures the ring frequency in the preset band at codes 0, 32,
48, 63, 64, 96 and 127, with the real DAC and ctrl blocks and the bypass on.
The step from code 63 to 64, in units of the mean gain between codes 32 and
96, was 0.76 LSB at tt (band 3), 1.34 LSB at ss (band 1) and -0.11 LSB at ff
(band 6). At ff V_ctl was 0.2 mV lower at code 64 than at code 63, so the
frequency falls by a tenth of an LSB where fifteen binary LSB hand over to one
unary cell.

A negative step makes the integral path's law fall across one code in the
middle of its range. Its effect on lock and on the reference spur has not been
simulated. The bench takes the lock code in the first rising segment that
holds 800 MHz, so the step does not stop it.

No fix has been made. Runs: signoff sim with the model bench at tt, ss and ff
(benches/model_ring.sp, dac/bandN_code063 and dac/bandN_code064).
