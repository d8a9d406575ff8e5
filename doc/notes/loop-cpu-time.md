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
