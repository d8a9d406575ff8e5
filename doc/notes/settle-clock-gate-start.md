# Settling run: clock gate open at the start

The first settling run at typical with clk_out checked passed one output pulse
from 1.34 to 1.99 ns, with gate_en low, before the gate closed again. The
logic opened the gate only at 2.31 us. At ff the same run started with the
gate closed. min_pulse_pct is printed only when clk_out stays still until
gate_en rises, so the typical run gave no figure.

The run starts from the logic's preset state, after calibration, with
bias_en high and the ring stand-in running from time zero. The clock gate's
flops and latch hold their state with keepers, and its reset acts only while
bias_en is low, so the operating point leaves them in whichever state it
finds. At typical that was an open latch, and the pulse passed until the
retimed gate_en closed it on the next low phase of clko. In use the gate has
been closed since its reset, and calibration never opens it. The clock gate
design note "Clock gate open at power-up" shows the same operating point in
the block bench.

The settling run and the whole transistor loop of `make lock-full` now set
the gate's storage nodes to the closed state that the reset forces (masters
and latch node high, slaves and the latch output low, the keepers' nodes
opposite) by .ic. The bench fails if the netlist's clock gate lacks any of
these nodes.

Runs: `signoff sim` of the settle bench at tt and ff before the fix, and at
tt after it, 21 December, on the tree of that day.
