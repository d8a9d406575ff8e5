# Agreement run: the model's ring is fitted with unsettled bank nodes

The agreement bench starts the transistor loop from the model's own lock at
tt (band 3, code 45 and fraction 281 of 512, V_ctl 0.9985 V) with the ring
taken from the oscillator fit's ring deck. The edge ran early by about 35 ps
a reference cycle from the start, the proportional path could not hold it,
and reference cycle 16 held 17 ring edges, so the bench stopped without a
figure.

At that V_ctl the transistor ring runs at 802.72 MHz when the floating nodes
of its switched-off bank capacitors start at 0.91 of the supply (their level
in a running ring, as the oscillator fit now starts them), and at 800.64 MHz
when they start at the operating point. The model's table gives 800.13 MHz
there. Its ring decks start from the operating point, so the model's lock
code sits about 2600 ppm, 0.8 LSB, above the one that the settled ring
needs. The remaining 640 ppm between the fit's ring deck with the bank
nodes at the operating point and the model's table lies in the two decks'
loads, which this run does not separate. A loop that has run for microseconds has settled bank nodes, so the
settled ring is the one that the model must describe. The loop bench's
settling run of 20 December, whose end state was used as a hand start here,
gives a ring 1904 ppm fast at the present netlist for the same reason.

The model bench's own table of 21 December at tt (band 3, code 45 and
fraction 287) gives the same result: the transistor ring at the model's
V_ctl runs 3571 ppm fast, and reference cycle 16 holds 17 ring edges.

To be repaired in the model bench: start the floating bank nodes of every
ring deck at their running level, as the oscillator fit does. Until then the
agreement bench gives no figure at tt.

Runs: the agreement bench through `signoff sim` on a copy of the
configuration that adds it, at tt, 21 December, from the model's preview
table of that day, from the model bench's table and from the hand state;
the ring alone at 0.9985 V and band 3 with the bank nodes started both ways
(oscillator fit's ring deck, 30 ns).
