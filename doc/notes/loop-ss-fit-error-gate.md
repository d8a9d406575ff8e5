# Loop bench at ss: the fit error holds every figure back

At ss the loop bench's transistor decks start at the model's lock (band 1,
trim 15, code 59.545) and the first ten cycles read a fit error of
+301.5 ppm in both decks. The bench moves the start code by -ε over the
counted gain, to 59.418, and starts both decks again. The second start reads
+347.0 ppm, beyond the 100 ppm that the figures need, so the bench prints
the fit error, the restart and its CPU times, and fails. The figures that the decks give, printed on
stderr as not counted, are listed below.

| Figure | ss, not counted |
|---|---|
| count_error | 0 |
| correction_errors | 0 |
| to_sampling_ps, to_subsampling_ps | 8.55, 11.92 ps |
| min_pulse_pct | 49.4 % |
| power_mw (sampling, sub-sampling, with 0.5 mW for the logic) | 6.74, 6.52 mW |
| model_error_pct (on tap0, on taps) | 59.2 %, 64.7 % |
| held error and held slope before the step | -174.9 mV, 3.70 mV/ps |

Two causes were found. First, the ring starts about 76 ps early: the first
sample of the restarted decks holds +281 mV at a held slope of 3.7 mV/ps,
where at tt it holds -9 mV. The start phase puts a taps edge one tap-buffer delay after the
reference pin, with the delay taken from the transistor ring alone while the
sampler tracks. While the sampler holds, taps is lighter and crosses 73.5 ps
earlier at ss (the transistor ring alone at the start V_ctl, band 1, sampler
tracking and open), and the sampled edge lies at that change. The first ten
cycles are therefore a recovery from a 76 ps error, with gm's charge
swinging from -9 to +5 fC a cycle, and the mean V_ctl over them carries
those kicks.

Second, the fit error compares the ring's frequency from its own edges with
the model's frequency at the same mean V_ctl. A new start code moves both
by the same amount, so a restart cannot remove a fit error, and its
direction follows the table rather than the ring. In the first start the
ring ran at 799.84 MHz, 200 ppm slow, while the fit error read +301 ppm, so
the restart lowered the code and the ring ran slower again (799.81 MHz).

Not repaired. The start phase is to be taken from the tap buffer's delay
while the sampler holds, or from the held error of a two-cycle pilot run,
and the restart needs a measure that a code move changes, such as the
ring's frequency against the target at the start code. The rows
lock_count, lock_correction, switch_to_sampling, switch_to_subsampling,
min_pulse_loop and model_agreement have no counted figure at ss until then.

Runs: `signoff sim` of the loop bench at ss on a copy of the configuration,
21 December, after the ring's plate hold and the qualifier mask; a
development run at ss before the mask gave the same start and restart
(+301 and +345 ppm); the transistor ring alone through model/fit_osc.py at
1.04029 V, band 1, sampler tracking and open.

A start phase taken from the tap buffer's delay with the sampler open was
tried on the same bench on 21 December (`signoff sim signoff/pll.toml loop
--corner tt|ss`, stopped after the first ten cycles of the restart). It
placed the ring 66 ps (tt) and 78 ps (ss) later. At ss the first start
still read +289.8 ppm and the restart +335.7 ppm, so the start phase is not
what holds the fit error there. At tt the fit error rose from +6.3 to
+74.1 ppm, so the change was taken out again and the tracking delay stays.

A fourth attempt started the model bench's ring runs, which give the
model's table of frequency against code and V_ctl, from mid-rail taps and a
kick, as the ring bench and the stand-in fit do, in place of `.ic v(tap0)=0`.
A 300 ns run of the table's deck at ss, band 1, code 60 showed why: from the
rail start the ring ran 217 ppm slow over the table's 6 to 16 ns span and
V_ctl sat 0.26 mV above its settled mean, while from the kick start both
were within 40 ppm and 5 uV of their settled values. With that table the
loop bench read -252.7 ppm at ss (and -255.9 ppm after the restart) and
-226.6 ppm at tt (-242.7 ppm after the restart), so the change was taken
out again, because tt then failed the gate too. The table's ring, with its
estimated loads on the tap buffers and acq high, runs 230 to 250 ppm faster
at the same mean V_ctl than the ring in the core at both corners, and the
rail start's corner-dependent error had hidden that at tt. A table taken on
the core's own loads, in the loop's acq state, is the next step.

Runs: the table deck of `signoff sim signoff/pll.toml model --corner ss`
rerun for 300 ns from each start, and `signoff sim signoff/pll.toml loop
--corner tt|ss` with the kick start in the model bench, 21 December.

With the ring's bank unit raised to 86 fF and the table's rail start kept,
the loop bench read -50.6 ppm at tt, which passes, +256.0 ppm at ss and
+279.9 ppm after the restart, and -218.9 ppm at ff and -276.8 ppm after the
restart, so ff now fails the gate as well. At ff the ring in the core ran at
801.10 MHz over the first ten cycles, 1,380 ppm above the target, at the
model's lock code (band 6, 47.47), while the transistor ring alone at the
transistor DAC's V_ctl for that code ran 1,214 ppm below it. Runs: `signoff
sim signoff/pll.toml loop --corner tt|ss|ff`, 21 December, stopped after the
restart's first ten cycles at ss and ff.

A look at ff after the CI run of 21 December split the error into parts.
The model table's ring deck at band 6, code 48 was rerun for 100 ns four
ways: as the table takes it (rail start, acq high), from a kick, with acq
low, and with the core's sampling path and clock gate on the tap buffers in
place of the estimated loads. All four settle to 801.14 to 801.18 MHz at a
mean V_ctl of 1.00124 V, so the start, acq and the loads move the table by
at most 44 ppm there. The same ring on an ideal V_ctl source at 1.00136 V
runs at 800.97 MHz, about 400 ppm slower than the ring on ctrl at the same
mean V_ctl, so the table must keep V_ctl driven by ctrl. The ring in the
core ran at 801.10 MHz at a mean V_ctl of 1.00133 V, about 225 ppm below
the table's deck at that voltage. What is left lies in what only the core
has: gm's pulses on V_ctl, the sampler's hold phase on taps, the open output
gate, and the band pins driven by the logic. Note also that the loop
bench's line "the transistor ring alone at V runs X ppm from 800 MHz"
prints the error of the period, not of the frequency, so its sign is the
opposite of the frequency's (at ff the ring alone ran 1,214 ppm fast). It
now prints the frequency's error.

Runs: ngspice on copies of the loop bench's table deck at ff (band 6, code
48) and of its ring start deck, 100 ns each, 21 December.

The restart from a moved code was then taken out of the bench. Four pairs
of starts (+301 then +347 ppm, +253 then +256 ppm and +256 then +280 ppm at
ss, -219 then -277 ppm at ff) left the error outside the limit, as the
comparison at the same mean V_ctl predicts, and at ff the two tries were
the last heavy runs of CI. Both decks now stop after their first ten cycles
when the error is beyond 100 ppm, and the gate itself is unchanged.

## Restart by the ring's own error

Three pairs of starts on 21 and 22 December showed why the restart moved the
ring the wrong way. At ss the first start ran 123 ppm slow against 800 MHz
while its fit error read +269 ppm, and at ff the ring ran 22 ppm fast while
its fit error read -153 ppm. The model's lock code and the transistor DAC
did not give the same V_ctl there (0.29 mV apart at ss, and 0.75 mV at ff
before the model table took both codes next to the lock, design note
"Model table: the DAC's step at code 48 hidden between table codes at
ff"), so the fit error, taken at the same mean V_ctl, says nothing about how
far the ring runs from the target at the start code.

The restart now moves the start code by the ring's own frequency error over
the first ten cycles, over the counted gain, and the model takes the first
start's fit error as an offset of the ring's frequency, as the model's step
run already did. The restart's fit error is then the ring's offset from that
model, and the gate of 100 ppm is unchanged. With the logic of 21 December
the restarts read -24.3 ppm at ss and +3.8 ppm at ff, every loop row but
model_agreement was met at both corners, and the held error before the step
fell from -106 mV to +19 mV at ss. With the retimed logic of 22 December the
ff start moved to trim 1 and code 46.875, the ring ran 325 ppm fast, the
restart from 46.788 ran 145 ppm slow and its fit error read +356 ppm, so the
decks stopped; the fit error there changed with the mean V_ctl by more than
an offset.

Runs: `signoff sim signoff/pll.toml loop --corner ss|ff` on 21 December
(after the table change) and on 22 December (after the logic's retiming).

## Operating point at ff

At ff, -40 C, the decks' operating point failed both gmin homotopies and
took 552 CPU s a deck before source stepping found it, against 42 s with
gmin stepping left out (`.option gminsteps=0`); at ss it costs 7 s more.
The decks now skip gmin stepping. Runs: 40 ns and 20 ns slices of the
restart step decks at ff and ss, 22 December, with `rusage all`.
