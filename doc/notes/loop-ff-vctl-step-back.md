# Loop bench at ff: the fit error read through a V_ctl step back

At ff the model locks in band 7 at code 59.51, and the first ten cycles of
both transistor decks ran the ring at 800.03 MHz with a mean V_ctl of
1.02584 V. The bench read a fit error of -3457 ppm, moved the start code by
+0.98 LSB to 60.49 and started both decks again.

The figure was the bench's, not the ring's. The model's table gives V_ctl
at code 64 0.23 mV below code 63 at ff (1.03308 against 1.03331 V), the
DAC's segment step. The bench turned V_ctl into a code by interpolating the
table sorted by voltage, which joined code 48 to code 64 and read code
60.35 for 1.02584 V where the table holds 59.5. The model's frequency there
came out 0.35 % high. At tt and ss the table rises through codes 63 and 64,
so their figures are not affected.

The bench now takes the code in the first rising segment of the table that
holds the voltage, as the model does for frequency, with a test on a table
that steps back at code 64. The ff run was stopped in its restarted decks,
because its restart rested on the wrong figure, and it was not run again.

Runs: `signoff sim` of the loop bench at ff on a copy of the configuration,
21 December, after the ring's plate hold and the qualifier mask; the
model's table of that run read back afterwards.
