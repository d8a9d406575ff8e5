# Sign-off run: the loop bench waited behind the phase samples

CI on 21 December took 79 minutes of wall time on 8 cores, and a run on a
2.0 GHz host went past the landing's 120 minutes. The loop bench, which then
ran its fit, its settling run and its transistor run one after another,
started only after the phase bench's 270 mismatch samples had run, about
53 minutes in on the slower host, and then held the last hour on three cores.

`signoff run` gathers the runs of every row in the order of the [[spec]]
rows, the included limits first (a bench and corner is listed where a row
first names it), and hands them to a pool of as many workers as it has cores,
first come first served. The locked limits list the ring and phase rows
first, so the ring's five corners and the phase bench's 270 samples are
taken before the first loop run, then refloss and clockgate, then `settle`,
the model bench and the logic benches. The planted faults run only after
every row has been judged. The order cannot be changed by the project,
because the rows live in the locked file.

The repair is therefore to make what comes first short and to split the
critical path. The phase bench now searches the balance point by a secant
step from the held voltage (design note "Phase bench: cost of the balance
search"), so its samples clear the pool sooner. The loop
bench became two benches that run side by side: `settle` fits the stand-ins
and runs the settling run, and `loop` measures the blocks, locks the model
and runs its switch and step decks at once, each on its own core. After
every sign-off run `make check` prints when each bench's runs started and
ended, from the run folders that signoff leaves, with the CPU minutes that
the heavy benches print (.ci/bench_times.py).

`.ci/run` on a fresh clone on 21 December, after the phase bench's start
from the ring's balance, the settle bench's bridge resistors and the model
bench's three runs at a time, took 51.6 minutes on 8 cores: 45.2 minutes of
sign-off rows, 5.5 minutes of planted faults and about a minute of set-up
and pytest. The next table gives when each bench ran, from the times that
`make check` printed (minutes from the start of the sign-off run).

| Bench | Runs | First start | Last end | CPU minutes a run |
|---|---|---|---|---|
| ring | 5 | 0.0 | 2.3 | |
| phase | 270 | 0.0 | 9.6 | |
| loop | 3 | 9.3 | 45.2 | 34.8 (tt), 23.3 (ss), 59.3 (ff) |
| settle | 3 | 13.9 | 42.6 | 17.2 (tt), 23.6 (ss), 23.6 (ff) |
| model | 3 | 14.1 | 26.3 | 8.8 (tt), 8.0 (ss), 10.9 (ff) |
| logic | 1 | 19.9 | 23.9 | |

The loop bench at ff set the end. Its fit error missed the 100 ppm limit in
the first ten cycles and again after the restart, and both tries ran at
3.8 CPU s a simulated ns, against 1.2 s at tt, because the ring in the core
started 1,380 ppm above the target (design note "Loop bench at ss: the fit
error holds every figure back"). The phase samples still take the pool
first, at 11 to 21 CPU s a sample. The clock gate bench took 3.5 minutes a
corner at five corners.

Two repairs followed that run. The loop bench no longer starts its decks
again from a moved code, which never brought the fit error inside its limit
and at ff made the loop bench the last run of CI (design note "Loop bench
at ss: the fit error holds every figure back"). And `make check` now gives
`signoff run` half again as many workers as the host has cores (`-j`, 12
here). With eight workers the settle bench, which the locked rows queue
after the five clock gate runs, waited until 13.9 minutes for a worker to
come free, although the phase samples were all taken by 9.6. The extra
workers share the same cores, so the total throughput is unchanged, but
the settling runs, the longest runs of the sign-off, start about as soon as
the loop bench does. Running the clock gate bench with a coarser step was
tried and dropped, because its figure moved by up to 0.9 % of the period.

`.ci/run` on a fresh clone with both repairs took 32.3 minutes on 21
December: 28.3 minutes of sign-off rows and 3.3 of planted faults. The
phase samples were taken by 8.2 minutes, the loop and settle benches
started at 7.7 and 9.0, and the settle bench at ss and ff ended last, at
28.3. The figures were the same as in the run before. The CPU time of each
run fell with the lighter load: the settling run at ss took 12.1 CPU
minutes against 19.4, and the loop bench at tt 21.8 against 34.8.

`.ci/run` on a fresh clone on 22 December, after the sub-sampling window,
the logic's retiming and the loop bench's restart, took 46.9 minutes, past
the 45 that CI is held to: 41.8 minutes of sign-off rows and 4.4 of planted
faults. The phase samples, slower with the sampling path's 73 added
devices, were taken by 11.2 minutes, the loop and settle benches started
at 10.6 and 11.9, the loop bench at ss and ff, which now starts again once,
ended at 36.1, and the settle bench at ff ended last, at 41.8, after 20.5
CPU minutes of settling run against 16.2 on 21 December. The repair is not
built. The phase bench's cost a sample and the settling run at ff are the
two places to take it from.

The CPU time of a run depends on how many runs share the cores. Copies of
one phase sample's deck (ff, 0.6 GHz) took 18.5 CPU s alone, 18.3 s each
with eight at once and 28.5 s each with sixteen at once, which took 61 s of
wall time against 23 s for eight. With twelve sign-off workers and the
loop, model and settle benches each running two or three ngspice runs of
their own, CI ran well above eight at once for most of its length. The
sign-off now runs one worker a core, and every ngspice run that the
project's benches start takes one of a pool of core slots (model/spice.py),
five on 8 cores, with three cores left to the settle bench, which never
waits for a slot because its settling runs end the sign-off.

Runs: 8 and 16 copies of the deck at once, 22 December.

`.ci/run` on a fresh clone on 23 December, after the steady phase bench
was added and the phase bench's deck took KLU, took 50.6 minutes: 43.6
minutes of sign-off rows, 6.1 of planted faults and about a minute of
set-up and pytest (`make check`'s table of bench times, below).

| Bench | Runs | First start | Last end | CPU minutes a run |
|---|---|---|---|---|
| ring | 5 | 0.0 | 2.0 | |
| phase | 270 | 0.0 | 9.4 | 0.17 to 0.27 a sample on average a case |
| loop | 3 | 9.2 | 38.0 | 35.6 (tt), 42.1 (ff), of which 27.6 on stopped decks at ff |
| settle | 3 | 12.4 | 38.5 | 19.5 (tt), 22.9 (ss), 25.3 (ff) |
| model | 3 | 12.6 | 36.1 | |
| logic | 1 | 31.7 | 34.7 | |
| phase_steady | 50 | 31.7 | 43.6 | 1.14 a sample on average |

The phase samples now clear the pool by 9.4 minutes. From 12.6 minutes the
settle bench's three cores and the five core slots were all taken, so the
order of the runs no longer sets the end: the total CPU time does, about
350 CPU minutes on 8 cores. The steady phase bench's row comes after the
locked rows, so its 50 samples, about 57 CPU minutes, started only when the
first heavy benches ended and finished 5 minutes after the settle bench at
ff. The loop bench at ff spent 27.6 CPU minutes on decks that its fit-error
gate stopped, in both of its starts. Taking the restart's check on one deck
before starting the other, or a cheaper start at ff, is where the next
minutes lie; neither is built.

A second `.ci/run` on a fresh clone of the next commit, with the same
figures, took 47.5 minutes: 39.3 minutes of sign-off rows, with the steady
phase bench's samples from 24.6 to 39.3 minutes, and 7.3 of planted
faults. Two runs on one host thus differ by 3 minutes.
