# Ctrl: filter node held the last code at release

In the first ctrl the acquisition bypass shorted the filter resistor, so the
filter capacitor followed the delta-sigma modulator's instantaneous code. When
lock was declared the bypass opened and the capacitor kept the code of the last
cycle, which lies up to two LSB from the accumulator's mean. The mirror then
moved it to the mean with its 160 ns time constant, about 580 ps of edge error
per LSB at typical, while the proportional path can oppose only a few ps a
cycle. In the settling runs of the loop bench the edge moved by 450 to 900 ps
after the release (design note "Settling run: no settled lock").

The filter node now tracks the diode through the resistor in every state. In
acquisition a switch pair puts the output device's gate on the diode, and at
lock a second pair moves it onto the filter node, which already sits at the
mean. What is left is the gate's own charge, shared with the filter capacitor,
so the capacitor was raised to 4.5 pF (about six times the gate) and the
resistor, now res_high_po, shortened to keep the pole near 1 MHz.

The ctrl design bench (`make design DESIGN_BENCHES=ctrl CORNER=tt`, and ss and
ff) toggles the code between 84 and 85 and releases in the middle of it, where
a gate that held its last code would be 0.5 LSB off.

| Corner | Step at release (LSB) | Pole time constant (ns) | Half settling in acquisition (ns) |
|---|---|---|---|
| tt | 0.06 | 164 | 1.4 |
| ss | -0.10 | 205 | 1.1 |
| ff | 0.14 | 128 | 1.1 |

With enable held high from time 0 at ff the operating point put the bias
mirror's gate above the supply and no current flowed. The bench therefore
enables the bias at 10 ns, as the sequencer does.
