# Phase bench: cost of the balance search

The phase bench ran 31 to 53 CPU s a sample, 270 samples a CI run. At
0.6 GHz a sample took 11 transients of 7,131 points. The nine balance runs
each restarted the ring, stepped at a fixed 5 ps from time zero and waited
1.8 ns after the reference edge for the sign, so they held about 6,600 of
those points, and the bisection needed all nine to reach its 0.2/fout
bracket of 0.39 to 0.65 ps.

Three changes cut the work. The step is fine only in a window, from the
start of the reference source's edge (or 60 ps before the tap crossing, if
that comes first) to 50 ps after the comparator clock, 0.6 to 0.8 ns in all,
and 1/(50 fout) elsewhere, as in the frequency runs. ngspice cannot change
TMAX within a run, so three dummy capacitors, driven by 45 GHz sines that
start at a marker breakpoint and cancel after a whole number of periods,
hold the step at 4.6 to 4.9 ps there through the truncation-error control.
At tt, 0.6 and 0.8 GHz, such runs gave the same held difference against
offset as runs stepped at 5 ps throughout, within 0.06 ps (a copy of the
deck that steps the reference edge over fixed offsets, 21 December). A window that started only
60 ps before the reference pin's crossing left the kit buffer's delay to the
coarse step, and at 0.6 GHz that delay then varied by 1 ps from run to run,
enough to stop one sample's search at ten runs.

Each run also aims better. The held difference vs - vmid at the comparator
clock gives a Newton step, and the latch difference on - op, once the
latch's common mode has fallen 0.5 V, gives the comparator's own threshold,
by secant once two runs are in range. Sign runs then close a bracket of at
most 0.5 ps in two to five runs. The last frequency run, when it follows one
within 10 % of fout in the same band, places its reference edge at the
guessed offset with the same window and serves as the first balance run.
The frequency search keeps its rules, with a step of 1/(50 fout) in place of
20 ps, which moved the sink current by 0.1 to 0.2 %, and a run lengthened for
a slow first ring no longer keeps its length once the ring is within 10 % of
fout.

The search also showed that the comparator's balance follows the sign
latch's state by about 2 ps, and that the earlier bench left that state to
the operating point (design note "Phase: comparator balance follows the sign
latch"). The bench now starts the latch low. On the same samples the two
benches agree within 0.36 ps wherever the earlier bench's latch had ended
low, and differ by the width of that band elsewhere. A copy of the new deck
started high matched those cases within 0.5 ps (tt and ff at 0.6 GHz, ff at
0.8 GHz, ss at 1.0 GHz), which is within the two benches' resolutions.

The next table gives each nominal sample (`signoff sim signoff/pll.toml
phase --corner tt,ss,ff --samples 0 --at fout=F`, 21 December, the earlier
deck from a copy of the configuration with a CPU print appended).
Iterations are the sample's transient Newton iterations, from the same decks
with an rusage line appended. The host was shared and loaded throughout,
and the earlier deck took 42 to 84 CPU s there against the 31 to 53 s of
the design review.

| fout | Corner | earlier, CPU s | earlier, iterations | new, CPU s | new, iterations | new balance runs |
|---|---|---|---|---|---|---|
| 0.6 GHz | tt | 44.4 | 25,275 | 14.3 | 5,407 | 3 |
| 0.6 GHz | ss | 46.6 | 23,411 | 14.9 | 6,463 | 4 |
| 0.6 GHz | ff | 75.6 | 28,658 | 25.3 | 8,096 | 2 |
| 0.8 GHz | tt | 42.4 | 21,136 | 12.6 | 4,126 | 3 |
| 0.8 GHz | ss | 44.0 | 21,090 | 18.8 | 7,206 | 4 |
| 0.8 GHz | ff | 84.2 | 24,184 | 34.9 | 9,080 | 5 |
| 1.0 GHz | tt | 54.5 | 19,447 | 13.4 | 4,841 | 3 |
| 1.0 GHz | ss | 50.8 | 21,177 | 22.7 | 8,668 | 4 |
| 1.0 GHz | ff | 65.4 | 22,253 | 24.3 | 6,839 | 4 |

The new deck takes 2.4 to 5.1 times fewer iterations and 2.2 to 4.1 times
less CPU time. It still misses 10 CPU s a sample. A sample takes five to
eight transients, two to four of them for the frequency search, and each
starts from an operating point. At ff every operating point needs true gmin
stepping, about 2 s each on this host at -40 C, and ring, ctrl and tap
buffers alone already need dynamic gmin stepping there. At ss the frequency
search takes four runs at 0.8 and 1.0 GHz. The 30-sample run at tt took
8.1 to 18.9 CPU s a sample, 12.6 s on average.

After the ring's start was mended on 21 December (design note "Phase bench:
the ring does not start in one sample at ss"), four changes cut the work:
- The deck reads the supply and fout through `.csparam` and runs no op of
  its own.
- A `.nodeset` of the taps at vdd/2 lets each transient's operating point
  converge directly at tt and ss, in about 90 Newton iterations. From the
  balance start alone, it took 200 to 400 with dynamic gmin stepping.
- `gminsteps=0` sends ff, -40 C, to source stepping, which takes 500 to
  1,000 iterations where gmin stepping took about 1,100. It converged in all
  90 trial operating points: samples 1 to 30, bands 3, 5 and 7.
- The search's first power-law exponent and the balance search's first guess
  follow the first run's frequency. The frequency search now takes 2 or 3
  runs at ss and ff, against 3 or 4 before.

The next table gives samples 1 to 4, mean (lowest to highest) CPU s a sample.
The runs were `signoff sim signoff/pll.toml phase --corner C --samples 4 -j 3`,
run on 21 December: the earlier deck from 18:00 to 18:10, the new one from
18:28 to 18:36. The host was shared, at a load of 4 to 7. At tt, 0.6 GHz,
the earlier deck's sample 1 did not run, so its mean is of 3 samples.

| Corner | fout | earlier, CPU s | new, CPU s |
|---|---|---|---|
| tt | 0.6 GHz | 13.7 (11.3 to 15.3) | 15.4 (12.7 to 20.5) |
| tt | 0.8 GHz | 12.3 (10.1 to 14.5) | 12.6 (11.4 to 13.9) |
| tt | 1.0 GHz | 13.4 (10.8 to 15.2) | 15.4 (13.1 to 19.8) |
| ss | 0.6 GHz | 17.6 (14.4 to 20.9) | 12.2 (9.3 to 13.8) |
| ss | 0.8 GHz | 22.4 (20.4 to 24.4) | 15.9 (15.0 to 16.3) |
| ss | 1.0 GHz | 23.0 (19.2 to 30.0) | 18.4 (16.5 to 20.1) |
| ff | 0.6 GHz | 35.3 (28.7 to 44.1) | 24.3 (18.5 to 28.1) |
| ff | 0.8 GHz | 32.4 (23.2 to 46.6) | 23.1 (19.2 to 28.6) |
| ff | 1.0 GHz | 27.4 (21.9 to 38.5) | 13.0 (10.0 to 17.2) |

The CPU time follows the host's load, so the Newton iterations are the
firmer measure. Both decks were run in turn on samples 1 and 2 at every
corner and fout, each with an rusage line added. Against the earlier deck,
the new one takes 4 % more iterations at tt, 25 % fewer at ss and 38 % fewer
at ff (mean of the six runs of each corner, five at tt).
`signoff sim signoff/pll.toml phase --corner ss --samples 27 -j 3` ran every
sample and took 13.6 CPU s a sample at 0.8 GHz, 17.1 s at 0.6 GHz and 19.2 s
at 1.0 GHz.

The aim of 8 CPU s a sample is not met. About 1.5 s goes to reading the
netlist and models. A balance run takes about 1,200 transient iterations,
over 300 points, of which the fine window holds about half, and a sample
needs three to five. At tt the new start puts the sampled edge, the second
tap0 rise, 2.0 ns into each run instead of 1.4 ns. That lengthens every
balance run and uses up the other savings there. A kick that pulls tap0 low
would keep the earlier 1.4 ns, but it moved the figure by up to 0.76 ps.
