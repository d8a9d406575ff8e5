# Sampling path

## 1 Design

The sampling path holds the voltage of the sampled ring tap at the sampling
instant, compares it with vmid and qualifies the result with a window around
the target edge. The sampling instant is refs rising plus the matched delay D.
The static phase error is designed to be zero by building D from copies of the
stages that the ring edge passes in tapbuf.

**Sampler.** A transmission gate of nfet_01v8_lvt (W = 6 um) and
pfet_01v8_lvt (W = 6 um, L = 0.35 um) tracks taps onto a 20 fF MIM capacitor
while ckn is high and holds it from the falling edge of ckn until refs falls
again. The p half opens one inverter delay after the n half. vmid is sampled
from a resistor divider (two res_xhigh_po, 0.35 um by 20 um, with 390 fF of
MIM decoupling) by a twin gate onto a twin capacitor at the same instant, so
the pedestals of vs and vmid cancel to first order. Both held nodes drop by
about 0.1 V at the aperture and sit near 0.77 V at tt. vs, vmid and the replica
node carry equal gate loads.

**Matched delay.** refs passes one n2/p4 inverter (the copy of the first chain
stage in tapbuf) and a copy of the taps driver (n2/p4). The copy drives a copy
of the sampler, gate tied on, into the same capacitor, gm input and route
estimate as vs. A three-stage taper (n2/p4, n1.3/p2.6, n6/p12) watches this
replica node and drives ckn. The four double-width inverters in the sampled
tap path of tapbuf stand for this taper. The early window edge A1 is picked
off the replica driver output through two inverters. ck, the inverse of ckn,
clocks the qualifier flops, and two stages later B1 and the comparator clock
ckc rise.

**Comparator.** A StrongARM latch with an nfet_01v8_lvt input pair (W = 4 um,
L = 0.2 um) evaluates on ckc, two stages after the switches open, so its
kickback stays out of the aperture. A NAND latch holds sign through the reset
phase until the next decision.

**Window.** In sampling mode two TSPC flops retime divout on clkr0 (A0) and
A0 on clkr1 (B0), and two TSPC flops on ck sample them at the sampling
instant. mode is retimed by a TSPC flop on refs falling, and two
transmission-gate muxes hold the sampling-mode flops at inside while the
retimed mode is high.

**Sub-sampling window.** In sub-sampling the qualifier reads the sampled tap
itself. taps passes a small pick-off (n0.84/p1.68 and one chain inverter),
and a TSPC flop takes it on the early window edge A1. Two inverters further
on, a second flop takes it on the late window edge B1, which now comes four
stages after ck. early is high when taps is still low at B1 (the ring
lags), and late when taps is already high at A1 and at B1 (the ring leads).
A falling taps edge inside the window reads early only, so early and late
are never high together. An identical pick-off with the same flop loads sits
on the replica node rp, so taps and the replica carry the same gates and the
sampling instant does not move. A TSPC flop on ckc takes the retimed mode
for the output gates, so the selection changes after the logic has taken
early and late on refs falling. An edge that leaves the window is a slip,
which the logic counts as a miscount.

**Entry mask.** The logic restarts the divider when it enters sampling mode,
and the divider gives its first edge about 40 ns later, after the first sample
in the new mode. At that sample A0 and B0 would both be low, so the qualifier
would read early and gm would give a full-scale kick. A second TSPC flop on
refs falling holds the retimed mode for one more reference cycle, and a NAND
gate combines the two into maskn, which is low for exactly one reference cycle
from the retiming of mode = 0. While maskn is low a NAND gate on the divout
input of the A0 flop holds A0 high, and a NAND gate and inverter on the input
of the B0 flop hold B0 low, so the first sample reads inside and the held
voltage and sign act on it as on any sample inside the window. The next sample is qualified by the divider's window as before.
The mask never acts in sub-sampling mode, in steady sampling mode or on the
switch to sub-sampling. It acts ahead of the retime flops, so the path from A0
and B0 to the qualifier keeps its timing, and it ends on refs falling, after
the logic has taken early and late. It adds 27 transistors and one flop clock
(3.5 um of gate) on the inverted copy of refs.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port   | Dir    | Function                                                  |
|--------|--------|-----------------------------------------------------------|
| vdd    | supply | 1.8 V                                                     |
| vss    | supply | ground                                                    |
| refs   | in     | sampling reference from refbuf                            |
| taps   | in     | sampled tap from tapbuf                                   |
| clkr1  | in     | window clock, about T/3 after taps                        |
| clkr0  | in     | window clock, about T/3 before taps                       |
| divout | in     | divider output, rises one ring cycle before the target    |
| mode   | in     | 0 sampling, 1 sub-sampling, retimed on refs falling       |
| vmid   | out    | held comparator reference                                 |
| vs     | out    | held tap voltage                                          |
| sign   | out    | 1 when vs > vmid (ring leads)                             |
| early  | out    | 1 when the ring lags: A low at the sampling instant, or in sub-sampling taps low at B1 |
| late   | out    | 1 when the ring leads: B high at the sampling instant, or in sub-sampling taps high at A1 and B1 |

## 3 Timing

The matched delay D, from refs rising to ckn falling through 0.9 V, is
327 ps at tt (one-off transient of the window deck at 800 MHz). The next
table gives the timing from the window bench, taken from ckn falling through
0.9 V.

| Item                                          | tt      | ss      | ff      |
|-----------------------------------------------|---------|---------|---------|
| slope S of taps at its crossing, mV/ps        | 12.5    | 9.6     | 12.7    |

sign, early and late are read 0.9 ns after ckn in every run of the window
bench, and every reading there matched the expected state. At ss the
sub-sampling outputs settle about 0.65 ns after ckn, and near a flip a TSPC
flop took up to 0.91 ns to resolve.

The sub-sampling window is given in the next table as the ring phase at
which each reading flips, measured from the comparator's balance point
(window bench at tt, ss and ff, 21 and 22 December, steps of T/1024). The
plan places both edges 100 to 150 ps from the sampling instant, which holds
at tt and ff. At ss the window is 164 to 205 ps wide on each side, because
every edge is a chain of gates that slows by 1.4 to 2.0 times from ff to ss
(design note "Sampling path: sub-sampling window wider than 150 ps at ss").

| Corner | late flip before balance, 0.6 / 1.0 GHz, ps | early flip after balance, 0.6 / 1.0 GHz, ps |
|--------|----------------------------------------------|----------------------------------------------|
| tt     | 137.5 / 138.2                                | 142.4 / 143.1                                |
| ss     | 204.3 / 204.6                                | 163.6 / 163.6                                |
| ff     | 100.1 / 101.1                                | 113.1 / 111.8                                |

The sampling-mode window seen by the qualifier, with the margins of the
design review's false-lock case, is given in the next table (window bench at
tt, ss and ff, 21 December). A is the time from the effective rise of A to the
target edge, B from the target edge to the effective rise of B. Both falling
crossings of the sampled tap lie T/2 from the target edge. The searches step
by T/512, 2 ps at 1.0 GHz.

| Item                                         | tt 0.6 GHz | tt 1.0 GHz | ss 1.0 GHz | ff 1.0 GHz | Limit        |
|----------------------------------------------|------------|------------|------------|------------|--------------|
| A before the target edge, ps                 | 529        | 306        | 259        | 310        | about T/3    |
| B after the target edge, ps                  | 575        | 353        | 394        | 349        | at least 100 |
| A after the falling crossing before it, ps   | 304        | 188.5      | 241        | 190        | at least 100 |
| B before the next falling crossing, ps       | 259        | 153.3      | 112        | 151        | at least 100 |

The tt 1.0 GHz margins and the ss 1.0 GHz B margin are from the runs of 21
and 22 December with the sub-sampling window, the others from the runs
before it. At ss and 1.0 GHz the window sits 60 ps late, and B keeps only
12 ps over the 100 ps margin. At 0.6 GHz every margin is above 219 ps at all three corners.
The entry mask puts one more gate input on A0, which makes A rise 3 to 10 ps
later than without it.

Over 1.5 ring periods in 1/8-period steps the bench reads late, then inside,
then early in both modes, at both frequencies and all three corners, and
every sub-sampling reading agrees with the flips above.

The entry case of the bench takes three samples 20 ns apart at one ring
phase. mode falls 3.4 ns after the first, and divout stays low
until one ring cycle before the third, as after a divider restart. It runs at
the balance point and mid-way into the early and late regions found by the
edge searches. The states read at the three samples are given in the next
table (window bench at tt, ss and ff, 0.6 and 1.0 GHz, 21 December).

| Ring phase          | Last sub-sampling sample | First sampling sample | Second sampling sample |
|---------------------|--------------------------|-----------------------|------------------------|
| balance             | inside                   | inside                | inside                 |
| in the early region | early                    | inside                | early                  |
| in the late region  | late                     | inside                | late                   |

Every corner and frequency gave these states, and in the early and late
regions sign at the first sampling sample equalled sign at the second. The
same case on the netlist without the mask read early at the first sampling
sample in all 18 runs.

## 4 Static phase error

The phase bench drives the sampling path with the transistor ring's own tap
edge through the tap buffers, and ref through a kit sky130_fd_sc_hd__clkbuf_4
from a source with 100 ps edges. gm loads vs and vmid with its pulse held
low. A frequency search sets the ring to fout within 0.5 %, picking the band
as the logic's search does and then the ctrl block's input current, at 50
time steps a ring cycle. The ring starts from .ic and the sampled edge is
its second tap0 rising edge. offset_ps is the time from the ref crossing to
that tap0 crossing at the comparator's balance point. A run is one mismatch
sample, and the deck draws no seed of its own.

The balance search moves only the reference edge. Each run reads the held
difference vs - vmid as the comparator clock rises and the latch difference
on - op once the latch's common mode has fallen 0.5 V. The first gives a
Newton step and the second the comparator's own threshold, and sign runs
close a bracket of at most 0.5 ps, both of whose ends are sign runs. The
time step is held at 4.6 to 4.9 ps from the start of the reference source's
edge, or 60 ps before the tap crossing if that comes first, to 50 ps after
the comparator clock, and is 1/(50 fout) elsewhere. The last frequency run
serves as the first balance run when it follows one within 10 % of fout in
the same band. A measure that fails, a sign not settled 0.8 ns after the
comparator clock, a fine-step window that misses an edge, decisions out of
order or a search that has not closed in ten runs print an error and no
figure. The design note "Phase bench: cost of the balance search" gives the
method and its checks.

The bench prints the figures in the next table.

| Figure           | Meaning                                                                  |
|------------------|--------------------------------------------------------------------------|
| offset_ps        | middle of the final bracket                                              |
| resolution_ps    | width of the final bracket, at most 0.5 ps                               |
| slope_taps_mv_ps | slope of taps between mid-rail -0.1 V and +0.1 V, last run               |
| balance_runs     | runs of the balance search, the reused frequency run counted             |
| cpu_s            | CPU time of the sample's ngspice process, read from /proc                |
| fring_mhz        | ring frequency over whole cycles from 1 ns, last frequency run           |
| band, idac_ua    | band and ctrl input current that set the ring to fout                    |

The sign latch starts low (.ic). Its state moves the comparator's balance
by 1.8 to 2.3 ps, the latch-high balance being the less negative one (design
note "Phase: comparator balance follows the sign latch"). offset_ps is
therefore the balance that follows a low decision, which is the more
negative end of that band.

The nominal results are given in the next table (`signoff sim
signoff/pll.toml phase --corner tt,ss,ff --samples 0 --at fout=F`,
schematic, 21 December).

| fout    | Corner | offset_ps | resolution_ps | balance_runs | cpu_s |
|---------|--------|-----------|---------------|--------------|-------|
| 0.6 GHz | tt     | -32.22    | 0.45          | 3            | 14.3  |
| 0.6 GHz | ss     | -28.52    | 0.43          | 4            | 14.9  |
| 0.6 GHz | ff     | -28.68    | 0.45          | 2            | 25.3  |
| 0.8 GHz | tt     | -20.66    | 0.44          | 3            | 12.6  |
| 0.8 GHz | ss     | -11.82    | 0.45          | 4            | 18.8  |
| 0.8 GHz | ff     | -21.14    | 0.45          | 5            | 34.9  |
| 1.0 GHz | tt     | -14.93    | 0.45          | 3            | 13.4  |
| 1.0 GHz | ss     | +1.44     | 0.45          | 4            | 22.7  |
| 1.0 GHz | ff     | -16.69    | 0.34          | 4            | 24.3  |

The mismatch results at tt are in the next table (30 fixed-seed samples at
each fout, `signoff sim signoff/pll.toml phase --corner tt --samples 30`,
schematic, 21 December, sample standard deviation). The specification holds
mean +- 3 sigma within +-40 ps. Every sample's bracket was 0.5 ps or less.

| fout    | mean, ps | sigma, ps | mean - 3 sigma, ps | mean + 3 sigma, ps |
|---------|----------|-----------|--------------------|--------------------|
| 0.6 GHz | -30.83   | 7.25      | -52.58             | -9.09              |
| 0.8 GHz | -19.76   | 6.50      | -39.28             | -0.25              |
| 1.0 GHz | -13.92   | 6.22      | -32.58             | +4.75              |

The 0.8 GHz row is met with 0.7 ps to spare and the 0.6 GHz one is missed
by 12.6 ps, as with the earlier bench, whose 30-sample bounds at tt were
-39.7 and +1.6 ps at 0.8 GHz and -51.9 ps at 0.6 GHz on the ring before its
band plates were held (design note "Phase: static error at 0.6 GHz outside
the limit"). ss and ff were not run with 30 samples on this bench.

These samples took 8.1 to 18.9 CPU s each, 12.6 s on average, with two to
five balance runs, on a shared and loaded host where the earlier bench took
42 to 84 s a sample. The frequency search and the operating point of each
transient set the rest. At ff every operating point needs true gmin
stepping, about 2 s each, so ff samples take 24 to 35 s.

Exploratory runs at tt changed one suspect at a time and compared the spread
over the same 10 samples, on earlier versions of this netlist (7 to 8 ps).
Making the contract tap load and its refbuf copy eight times wider took 1.5 ps
off, so that pair accounts for about 4 ps. A comparator input pair four times
larger, ideal divider resistors, a taps driver and replica four times wider, or
sampler gates four times wider each moved it by less than 0.5 ps. Doubling the
first chain stage on both paths took it from 8.0 to 7.2 ps, so the rest is
spread over the small stages of both paths.

Runs of the steady phase bench with mismatch left in one block at a time (16
samples at tt, 23 December) gave a sigma of 4.67 ps with tapbuf alone, 4.44
ps with its three contract heads alone, 3.66 ps with this block alone, 1.98
ps with refbuf alone and under 0.7 ps with the ring or with gm and ctrl,
against 5.53 ps with all. The contract head's trip point on the slow ring
edge sets most of the spread. n2/p4 heads were tried and cost the peaking
row at ss (design note "Phase: static error with the ring and sampler in
steady state").

The phase bench's deck uses KLU since 23 December; two nominal samples at
0.6 GHz (tt and ff) moved by 0 and 0.28 ps, within the 0.5 ps bracket, and
took 16 to 20 % less CPU.

### 4.1 Steady running

The steady phase bench (benches/phase_steady.sp, row
static_phase_error_steady) measures the same balance with the ring and this
block in steady state. ctrl, with a sink for the dac's mean current, ring,
tapbuf, refbuf, this block and gm are connected as in pll_core, with
pll_core's route
capacitors, the next stages' inputs and kit buffers on the static pins, in
sub-sampling mode. One transient holds the whole sample: the script stops
4 ns before each reference edge, moves the sink if the ring is more than
0.3 % from fout, and places the edge against the ring's own next tap0
edge. The reference comes every 20 ns through 100 ohm and a kit
sky130_fd_sc_hd__clkbuf_4, with raised-cosine edges as steep at mid-rail as
200 ps ramps. Until the ring has run for 100 ns, and for 40 ns after the
sink last moved, each edge lies 3 ps late of the median of the last three
balance estimates that the phase bench's held-voltage reading gives. A
staircase of 1 ps steps from the late side then ends at the first high
decision, and offset_ps is the middle of it and the low decision before
it. The time step is held near
4.5 ps from 150 ps before each reference edge to 50 ps after the comparator
clock. An unclosed bracket after 18 edges, a failed measure, a missed
window on a staircase edge or a ring outside 0.5 % of fout ends the run
without a figure.

| Figure | Meaning |
|---|---|
| offset_ps | middle of the final bracket |
| resolution_ps | width of the final bracket, a step with its placement error, 0.2 to 2.3 ps in the row's samples |
| first_estimate_ps | balance estimate from the first edge, at 20 ns |
| fring_mhz, idac_ua | ring frequency over the last 12 ns, and the sink |
| staircase_ns | time of the staircase's first edge |
| settled_ns | time from the sink's last move to the staircase |
| edges, probes, staircases, inverted | edges in the run, staircase edges, staircases begun, and those begun again after a high later than a low |
| cpu_s | CPU time of the sample's ngspice process, read from /proc |

The row's 50 samples at tt (`signoff sim signoff/pll.toml phase_steady
--corner tt`, schematic, 23 December) give a mean of -21.18 ps and a sigma
of 5.30 ps, -37.08 to -5.27 ps at 3 sigma, every bracket within 2.3 ps, at
62 CPU s a sample on average. The spread is the phase bench's. Without
mismatch the bench gives -22.55 ps.

## 5 Size and power

The sampling path holds 223 transistors. Its supply power at 800 MHz in
sampling mode is given in the next table (window bench, 21 and 22
December).

| Corner | Power, mW |
|--------|-----------|
| tt     | 0.193     |
| ss     | 0.183     |
| ff     | 0.210     |
