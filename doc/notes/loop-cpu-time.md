# Loop run far over its CPU budget

The first whole transistor loop run at typical did not finish within the
bench's 30-minute limit. The deck holds about 1000 MOSFETs (the divider
alone 383, the kit buffers and the core-clock load 178), and ngspice spent
about 3.6 ms of device evaluation for each Newton iteration, 3.2 iterations
for each time point, at the 25 ps step that 50 points a ring cycle allow.

Three causes were found and removed. Any XSPICE device made ngspice lower
trtol from 7 to 1 for the whole circuit, so the deck now sets xtrtol to 7,
the analog default, because the bridges and the logic are event-driven.
KLU replaced the default sparse solver, about 20 % faster on this deck. The
deck saves only the vectors that its script reads.

A leaner divider with a dynamic count was tried and dropped, because its
upper count stages lost their state at ff_hot within the hold time that
the logic needs (see divider-dynamic-count-at-ff-hot). With all three changes the
run at typical (`signoff sim signoff/pll.toml loop --corner tt`) was still
unfinished when the bench's 60-minute limit stopped it, after 58.6 CPU
minutes. The loop rows stay open until the deck is made cheaper, for
example with a divider whose program counter and restart are rebuilt
around fewer flops, or until the two-run scheme of the specification (a
settling run on fitted behavioural oscillator and divider, and ten cycles
on transistors started in lock) serves in its place.

## Settling run ended by the logic

With the two-run scheme in place, CI on 20 December took 65 to 70 minutes of
wall time, set by the loop bench at ff, whose 180-cycle settling run took
40.5 CPU minutes although the logic had switched to sub-sampling at 1.69 us.
The settling run now ends 16 ns after the eleventh reference edge in
sub-sampling mode. The logic's wrapper counts those edges and saves its state
15 ns after the last, a copy of the count in the deck's own XSPICE flops
raises a node 1 ns later, and `stop when` on that node ends the transient.
lock_error_ps still takes the ten cycles before that edge, all in
sub-sampling mode, and 180 cycles remain the longest run.

On 21 December (`signoff sim signoff/pll.toml loop --corner C`, beside one
other loop run on 8 shared cores) the settling runs ended at 2.70, 2.68 and
1.92 us and took 17.8, 18.1 and 19.8 CPU minutes at tt, ss and ff. The fits
took 3.2 to 3.5 minutes and the transistor runs 13.5, 11.7 and 21.5 minutes,
so the bench's longest corner (ff) needs about 45 CPU minutes, against about
61 before.

Those tt and ss runs had the fit with settled bank nodes that was later held
back (design note "Transistor run at ss: edge drifts after the hand-over").
Without it the settling runs ended at 2.88 us (tt) and 3.02 us (ss) and took
15.8 and 17.9 CPU minutes.
