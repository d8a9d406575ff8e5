# Divider: dynamic count fails at ff and 125 C

The static count (11 stages, 175 transistors with the clear devices, plus 40
for the window retiming and the count clock) is the largest part of the
divider, and every device slows the transistor loop deck. A lean count was
tried in which every bit is a true single-phase clock (TSPC) toggle of nine
transistors. Bit 0 toggles on the gated clock rising, and every later bit on
the fall of the bit below. The clear pulls each output low and the
precharged node of each stage high, and gate was retimed by two flops on
gck falling. The divider came to 316 transistors. The static count was kept
because the dynamic one could not hold its value at ff_hot (1.71 V, 125 C).

A private count deck drove the divider at 1.1 GHz with a window of eight
reference cycles (176 expected), read the count 25 ns and 245 ns after the
window closed, and then opened a window of four cycles (88 expected). It was
run with a private count deck at each corner, which is not kept.
The next table gives the results of the four variants.

| Variant                                         | Transistors | ss              | ff_hot          |
|-------------------------------------------------|-------------|-----------------|-----------------|
| plain TSPC stages                               | 316         | 176, 176, 88    | 48, 292, 1496   |
| long leaking nfets, MIM store on the second stage, long clear devices | 316 | 176, 176, 1144 | 176, 974, 88 |
| weak inverter holding the second stage from the output | 338  | 176, 176, 88    | 176, 1968, 88   |
| as above, plus a weak inverter holding the output | 358       | not run         | 118, 118, 58    |

The plain stages also gave 176, 176 and 88 at tt. The upper stages sit in
one clock phase for up to 0.5 us in a long window, so their floating nodes
must hold for longer than the 0.2 us needed after the window closes. At
ff_hot the output floats while the stage clock is high, the second-stage
node floats in both states while it is low, and subthreshold leakage flips
either within 0.25 us. Long devices on the leaking positions cannot help,
because the same node must hold both a high and a low level against the
same devices. The long clear devices were too weak at ss to clear a count.
Weak keepers fixed the hold of the second stage, but a keeper on the output
cost counts at ff_hot, and with both keepers a count stage is as large as
the static one.

A leaner divider therefore needs a different structure rather than a
dynamic count. The program counter, its load gates, the restart flops and
the window retiming together hold 168 transistors before any count bit is
added.
