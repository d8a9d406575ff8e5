# Divider: restart one edge late at ss and 1.1 GHz

The divider bench at ss (1.71 V, 125 C) and 1.1 GHz gave a restart latency
of N clkd rising edges instead of N-1 at every ratio, while the division
ratio itself was right. A restart sweep that walks the refs phase across a
whole ring cycle showed three faults behind it, all on paths that had half a
cycle or less.

1. The restart pulse was ended by a second flop on gck falling, so ld was
   released only about 300 ps before the first counted rising edge and the
   master of stage 0 had not rebuilt its state in time. The second flop now
   samples on gck rising, so ld ends a whole cycle before that edge. The
   count clear was moved the same way (gate is now retimed falling, rising,
   falling).
2. gckb came from the clock NAND and led gck by 150 ps, so the masters of
   the rising-edge flops closed early and the new half-cycle path still
   failed for some phases. gckb is now an inverter on gck.
3. The borrow from state 4 to 3 ripples through three stages, and the decode
   of state 3 was still at 0.5 V when the divout flop sampled it, which
   delayed divout by one edge. The slave and output inverter of each counter
   stage now use nfet_01v8_lvt with wider devices.

After the changes the sweep at ss gives N-1 edges at every phase except the
one where clkd falls 46 ps after refs crosses mid-rail. That edge is inside
the capture window of the restart flop. In lock the first clkd falling edge
comes half a ring cycle plus the matched delay after refs rises.
