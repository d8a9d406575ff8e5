# Agreement run: the sampled tap moves with the sampler's state

In the transistor loop held in lock at tt, the ring's own tap (tap0) is
periodic within 0.2 ps over a reference cycle, but the sampled tap (taps)
is not. Its period is 61 ps short across the reference's rising edge and
70 ps long across the falling edge, so taps runs about 65 ps earlier while
the sampler holds (refs high) than while it tracks. The sampler's input is a
lighter load in hold, and the tap buffer's edge is faster there.

The sampled edge lies at the switch from track to hold, so when the sampling
instant moves against the edge, the taps crossing moves part of the way
with it. After a 50 ps reference phase step the first cycle reads -44.4 ps on
taps and -50.4 ps on tap0, and the difference of about 6 ps stays while the
loop corrects. The ring itself, and the output clock that comes from it
through its own buffer, moved by the whole step.

The agreement bench therefore takes the edge error on tap0 and prints the
figure on taps beside it (model_error_taps_pct). The loop bench measures
taps, so its switch figures carry the same effect. The phase detector's
gain is reduced by the share that the crossing follows, about 12 % at tt.
The model's slope S comes from a ring that the sampler only tracks, so the
model does not include that reduction.

Not repaired. A buffer stage between the tap buffer and the sampler, or a
dummy load switched against the sampler's, would keep the load of taps the
same in track and hold.

Runs: development slices of the agreement bench at tt, 100 ns each (the
loop started in lock from a hand state, three cycles, then the step), through
`signoff sim` on a copy of the configuration that adds the bench.
