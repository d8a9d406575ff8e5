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
