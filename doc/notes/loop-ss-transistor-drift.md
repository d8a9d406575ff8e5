# Transistor run at ss: edge drifts after the hand-over

The loop bench at ss (`signoff sim signoff/pll.toml loop --corner ss`, 20
December) settled to 2.3 ps in sub-sampling mode, but in the transistor run
that follows the edge moved from 544 ps after the reference pin to about 290
ps at roughly 8 ps a cycle and was still moving at the end. The forced
switches, measured against the three cycles before each, therefore read 94 ps
(to sampling) and 104 ps (to sub-sampling).

Two things combine. First, in the loop the transistor ring ran 500 to 1200 ppm
faster than the stand-in gives for the same mean V_ctl over each reference
cycle (taps edges of the run against the fitted f(V_ctl), an analysis of the
run's saved waves that no make target repeats), although at a fixed
V_ctl the two agree within 5 ppm (fit_error_ppm 4.6). The stand-in is fitted
at a steady V_ctl, while in the loop V_ctl carries the proportional kick every
cycle. At tt the same comparison gives 300 to 700 ppm slow, and the edge there
settled within 12 ps. Second, the proportional charge (the current of gm's two
output devices integrated over each cycle, against its level in the first
cycle) grew by about 10 fC and then stopped growing, which is gm's clip in the
direction that slows the ring (about 22 ps a cycle), so the proportional path
could not take up the rest of the drift. At the loop's operating point (vmid =
0.75 V, V_ctl at the lock value) a development copy of the gm bench, not
repeated by any make target, gives -0.84 fC at zero input at ss and -1.36 fC
at tt, so the path starts near its centre. The integrated device currents
themselves sit about 20 fC below zero in every cycle at both corners, which
the bench's charge into V_ctl does not show, and which the correction figure,
taken against the mean before the step, does not depend on.

Not repaired yet. The stand-in is to be fitted to the ring's response to the
kick as well as to a steady V_ctl, and gm's range at the loop's held common
mode is to be set with the model (review finding R17). The rows
switch_to_sampling and switch_to_subsampling stay on the pending list with
these figures.

## Second attempt

The main cause lies in the fit, not in the loop. Every transistor ring deck
of the fit starts the ring with tap1 high and the other taps low. The
operating point then leaves the floating bank nodes (the bottom plates of
the switched-off band capacitors, sw1 and sw2 in band 1) at 0 V in every
stage, which is their running level only in the two stages that start low.
In stage 1 they swing 0.4 to 0.6 V below ground once its output falls and
are pumped back through the off switch over microseconds. The ring's
frequency follows that level. At ss, band 1 and V_ctl = 1.0347 V a 400 ns
ring run with a fixed control voltage went from 799.76 to 801.64 MHz and was
still rising, and the same ring started with stage 1's bank nodes at 0.91 of
vdd, where all three stages swing alike, ran at 804.36 MHz and moved by about
10 ppm per 100 ns. The stand-in had been fitted in the 12 to 30 ns window of
such runs, about 5400 ppm below the ring's running frequency, and the
transistor run started from the same kind of snapshot, so its ring sped up
through the run. At tt (band 4) the same comparison gives 1750 ppm, and at ff
(band 7) no capacitor is switched off. These are development runs of copied
ring decks, which no make target repeats.

The ring decks of the fit (model/fit_osc.py) were then changed to start
stage 1's floating bank nodes at 0.91 of vdd. At ss the preset moved from
code 56.99 (1.0348 V) to 55.03 (1.0301 V) and at tt from 83.85 to 83.11.

The loop bench with that fit gave the following (`signoff sim signoff/pll.toml loop
--corner C`, 21 December, with the settling run ending 11 cycles after the
logic's switch to sub-sampling).

| Figure | tt | ss | ff |
|---|---|---|---|
| to_sampling_ps | 9.4 | 13.9 | 23.2 |
| to_subsampling_ps | 2.6 | 28.9 | 15.3 |
| correction_errors | 0 | 1 | 0 |
| fit_error_ppm | -10.1 | 0.0 | 9.5 |

Both switch rows are met at every corner, but at ss the correction after the
50 ps step is now missed in one of three cycles. In that run the comparator's
sign stays at one value through all 34 cycles, the held error vs - vmid
moves from -114 mV to -604 mV before the step at about 12.7 mV/ps of edge
error, and gm's charge stops changing below about -300 mV, which is its clip
in the direction that speeds the ring. The edge drifts late by about 2 ps a
cycle against that clip, so after the step the held error is still about
-320 mV and the charge does not change (development copy of the transistor
run deck with the held voltages, the sign and the DAC pins saved, not
repeated by any make target).

The transistor ring therefore still runs slower in the loop than the
stand-in at the same mean V_ctl, by 450 to 650 ppm at ss over the run. Four
causes were tried in copied ring decks and ruled out. With the sampler
clocked through the receiver so that the sampled edge comes 450 to 650 ps
after the reference edge, the ring moves by 7 to 15 ppm. With V_ctl driven by
the DAC and the ctrl block instead of a source, the ring's ripple on V_ctl
(3.3 mV) makes it 270 ppm faster at the same mean V_ctl. A 6 fC current pulse
on V_ctl every 20 ns moved the frequency by the fitted gain times the change
of mean V_ctl to within 1 %. An open clock gate changes nothing.

A 200 ns copy of the transistor run with prop_en held low, so that only the
DAC and the filter drive V_ctl, ran the ring at
799.64 to 799.83 MHz at a mean V_ctl of 1.0300 V, about 150 ppm below the
stand-in at the same voltage. With gm acting, the mean V_ctl rose by 0.5 mV,
which the stand-in turns into 480 ppm, while the transistor ring gained only
about 210 ppm. The ring in the loop therefore answers gm's charge, delivered
once a cycle at the locked phase, with about half the fitted gain, and the
next attempt is to fit the stand-in to that response rather than to a
steady V_ctl.

With the settled bank nodes the switch rows are met at every corner, but
lock_correction, a row that was met, is missed at ss. The change to the fit
is therefore held back, and the fit starts the bank nodes from the operating
point as before. With that fit and the shorter settling run the loop bench
at ss gave 120.3 and 74.8 ps for the two switches, correction_errors 0 and
every other row met (`signoff sim signoff/pll.toml loop --corner ss`, 21
December). The floating bank nodes are a fault of the ring itself, whose
frequency depends on their history for microseconds after a band change,
so the repair belongs in ip/ring.sp (a defined level for a switched-off
capacitor's bottom plate), together with a stand-in fitted to the ring's
response to gm's charge. Both switch rows stay open at ss after this second
attempt.
