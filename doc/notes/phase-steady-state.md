# Phase: static error with the ring and sampler in steady state

The phase bench samples the ring's second tap0 edge about 2 ns after a kick
from the ring's DC balance, in a fresh run for every balance run. A case
with the dac set by code, the ring running for 100 ns before the first
reference edge and a staircase of reference edges 20 ns apart, 2.2 ps a
step from far late, was reported to give mean - 3 sigma of -42.8 ps at tt
and 0.8 GHz over 50 samples (sigma 7.9 ps), where the phase bench's own 30
samples gave -39.3 ps (sigma 6.5 ps) on 21 December. That case's runs are not in this
project, so the steady-state bench below was built to repeat it.

## The bench

benches/phase_steady.sp runs each sample as one transient that stops 4 ns
before each reference edge and after each decision, so its script can read
the last edge and place the next one against the ring's own tap0 edge
(ngspice `stop when`, `alter` and `resume`). The ring starts from its kick
at time zero, a sink in place of the dac's mean current moves only when the
ring is more than 0.3 % from fout (in the row's 50 samples once at 16 ns in
45, twice in 4 and never in 1), and the edges come every 20 ns from 20 ns
on. Until 100 ns, and 40 ns after the last move of the sink, every edge
lies 3 ps late of the median of the last three balance estimates, so the
comparator decides low. Then a staircase steps 1 ps an
edge from the late side, and the first high decision closes the bracket
with the low one before it, which is the balance after a low decision, as
the datasheet defines it. Row static_phase_error_steady holds its 50
fixed-seed samples at tt to the specification's limit, with the 3-sigma
statistic.

Three traps of the simulator cost the first versions their figures:

- A pulse source moved by `alter` during a run gets no breakpoints at its
  new corners. The reference source and the fine-step marker then crossed
  their corners at the 25 ps coarse step, and the kit buffer's delay moved
  by up to 1.3 ps from edge to edge. The reference edges are now raised
  cosines of 314 ps, as steep at mid-rail as a 200 ps ramp, whose times are
  DC sources moved by `alter`.
- The fine step inside each window comes from capacitors driven by sines,
  as in the phase bench. With 30 GHz sines alone, a step that shrank
  through 16.7 ps, half their period, saw them as constant and grew back
  to 25 ps, in two windows of thirteen in one sample. Both the reference
  and the tap path then read about 3 ps slow, which looked like a balance
  that wandered from edge to edge and left five of 50 samples without a
  bracket. 11 GHz sines, whose half period is longer than the longest step,
  now bring the step down first.
- ngspice evaluates both sides of an `and`, so a guarded division still
  fails; the refit of the ring's power law is nested.

## Results

| Run | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| steady bench, ideal sink | 50 | -21.18 | 5.30 | -37.08 | -5.27 |
| the same, samples 1 to 24 | 24 | -21.67 | 6.36 | -40.74 | -2.60 |
| staircase of 2.2 ps from 12 ps late, samples 1 to 24 | 24 | -21.86 | 6.34 | -40.87 | -2.85 |
| steady bench with bias and dac at code 52, trim sink | 24 | -21.05 | 5.45 | -37.39 | -4.70 |

Runs: `signoff sim signoff/pll.toml phase_steady --corner tt` (the row's 50
samples) and copies of the deck with the changes named, 23 December, all in
ps. Without mismatch the bench gives -22.55 ps, against -20.66 ps from the
phase bench.

The long staircase moved each sample by -0.19 ps on average, with a
standard deviation of 0.86 ps over the 24 pairs, about what the two step
sizes give. Neither the length of the run of low decisions, nor the dac in
place of the sink, nor the 100 ns of running widens the spread: sigma
stays 5.3 to 6.4 ps, the phase bench's range. What moves the 3-sigma bound
by several ps is the sample set itself. The standard error of a sigma from
50 samples is about 10 %, so a bound near -38 ps can read -43 ps on another
50, and the first 24 of the row's own samples already read -40.7 ps. The
row is met on the specification's sample count with 2.9 ps to spare, and
the reported case's wider spread has not been found in this project's
circuits.

## Which part sets the spread

Copies of the row's first 16 samples were run with mismatch left in one
block at a time (the others' devices keep their draws, scaled by zero):

| Mismatch in | Sigma, ps |
|---|---|
| all blocks | 5.53 |
| tapbuf | 4.67 |
| sampling_path | 3.66 |
| refbuf | 1.98 |
| ring | 0.64 |
| gm and ctrl | 0.58 |

Within tapbuf, the same 16 samples with mismatch in the three contract
heads alone gave 4.44 ps, and in the rest of tapbuf alone 2.22 ps. The head,
an n1/p2 inverter whose trip point meets the ring's slow edge, set most of
the spread.

## A repair tried and left out

The heads on all three taps, and their copy at the head of refbuf's sampling
receiver, were made n2/p4. With the larger head alone the error rose by
about 23 ps at tt and 0.8 GHz, because the stronger head follows the slow
ring edge more closely than the reference's fast one. The middle stage of
the sampling clock chain (sd2) went from n1.3/p2.6 to n2/p4 to centre the
error again, which moved it by -11.8 ps at tt and -13.0 ps at ss (nominal
runs with sd2 at 1.3, 1.6 and 2.0 um, 23 December).

The phase bench's 30 samples in each cell then gave the next table
(`signoff sim signoff/pll.toml phase` on that netlist, schematic, 23
December), mean and sigma with the 3-sigma bounds, in ps.

| fout | tt | ss | ff |
|---|---|---|---|
| 0.6 GHz | -14.8, 5.03: -29.9 to 0.3 | -7.6, 6.11: -25.9 to 10.7 | -15.8, 3.88: -27.5 to -4.1 |
| 0.8 GHz | -8.0, 4.70: -22.1 to 6.1 | 2.9, 5.91: -14.8 to 20.6 | -13.5, 3.62: -24.3 to -2.6 |
| 1.0 GHz | -5.3, 4.62: -19.1 to 8.6 | 11.7, 5.84: -5.9 to 29.2 | -11.7, 3.54: -22.3 to -1.1 |

Every cell lay within -30 to +30 ps, so static_phase_error_range would have
been met. At tt and 0.8 GHz the sigma over the same 30 seeds fell from 6.15
to 4.70 ps, and the mean moved by 9.5 ps from 0.6 to 1.0 GHz at tt, against
16.9 ps in the sampling path datasheet's runs of 21 December. The steady
bench's 50 samples gave -22.86 to +2.49 ps, and the ring's range rows held
at all five corners (range_high 1.077 GHz at ss, band_overlap 14.6 %).

The model bench (`make model-cases` on that netlist) then gave a peaking of
2.29 dB at ss against the specification's 2 dB, where the circuit as it
stands gives 1.98 dB. The heavier tap load cut the ring's phase per unit of
kick charge by 4.6 % and the sampled slope by 3.7 % at ss, the logic's trim
rose to its top code of 15 there, and the bandwidth fell from 1.83 to 1.53
MHz. lock_time at ff fell from 22.9 to 19.7 us. A repair may not lose a row
that holds, so the heads and sd2 are back as they were, and the larger heads
wait for a trim with more range at ss (review findings R35 and R46, not
built).
