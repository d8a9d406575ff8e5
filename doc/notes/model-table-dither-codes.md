# Model table: the DAC's step at code 48 hidden between table codes at ff

At ff the loop bench started the transistor core at the model's lock code
47.47, and the ring in the core ran at 801.117 MHz over the first ten
cycles, 1,396 ppm above the target. The model's table put V_ctl at
1.00061 V for that code, and the transistor DAC gave 1.00136 V.

The DAC's step at every 16-code boundary is far from one LSB at ss and ff.
From the DC sweep of the DAC, bias and ctrl blocks in the loop bench of
21 December, the step at codes 16, 32, 48, 64, 80, 96 and 112 is 1.23 to
1.58 LSB at ss, 0.69 to 0.87 LSB at tt and -0.09 to -0.12 LSB at ff, so at
ff code 48 gives a lower V_ctl than code 47. The model bench took the
table at codes two apart around the lock (44, 46, 48, 50, 52), so the
model interpolated across 47 and missed the step, while the delta-sigma in
the core dithers between 47 and 48.

The model bench now adds the codes one either side of the centre and then
both codes next to the lock code that the table gives, so the two codes
that the delta-sigma uses are always measured. With that table the model
locks at 46.67 at ff, where its V_ctl (1.00063 V) and the transistor DAC's
(1.00058 V) agree within 50 uV, and the ring in the core ran 22 ppm from
the target over the first ten cycles. At ss the two still differ by
0.29 mV at the lock code 64.49. The DAC's boundary step itself is not
repaired (pending row circuit_repairs).

Runs: `signoff sim signoff/pll.toml loop --corner ff` and `--corner ss`,
21 December, before and after the change to the model bench.
