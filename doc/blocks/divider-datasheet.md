# Divider

## 1 Design

The divider divides the ring clock clkd by N = ratio[4:0], from 12 to 20,
and counts ring cycles in a window set by the logic. Every flop runs on gck,
which is clkd gated by en at the input, so en = 0 stops all toggling and
holds divout low.

gckb is an inverter on gck, so on a rising gck edge the masters of the
rising-edge flops stay open until after gck has risen. This gives the half-cycle
paths from falling-edge to rising-edge flops their full width at ss.

The program counter is a five-stage ripple down-counter of dynamic toggle
flops. Each stage is a clocked-inverter master and slave, and stage k is
clocked by bit k-1 rising. The slaves have lvt nfets so that the borrow from
state 4 to state 3 and the decode settle within one ring cycle at ss. The counter is written with ratio through
transmission gates on both latches of every stage while the load signal ld is
high. A master that is transparent at that moment fights the write for the
length of ld only and rebuilds the next state from the held slave afterwards,
so no stage needs a set or a reset.

A NAND4 decodes states 3 and 2. The decode is sampled on gck rising by the
divout flop, so divout is launched by a ring edge and is high for exactly two
ring cycles. State 2 is also sampled by the reload flop, whose output holds ld
high for one cycle. That cycle's rising edge is absorbed by the write, so the
counter runs N - 1 counted edges plus one absorbed edge per period. The ripple
and the decode have a whole ring cycle to settle.

The restart is armed by a flop that samples restart on refs falling. While
armed and refs high, a flop on gck falling catches the first clkd falling edge
after refs rises. A second flop on the next gck rising edge ends the pulse,
which drives ld for half a ring cycle. The restart therefore does not depend
on the delay of the logic's output, and ld is released a whole cycle before
the first counted edge. The same pulse blocks the divout and reload flops at
the edge that ends it, so a restart that lands just after a free-running
count reached 2 or 3 cannot fire a stale reload.

The count is an 11-bit ripple up-counter of static toggle flops, each with
weak keepers on both latches, so it holds its value for as long as needed
after the window closes. gate is retimed on gck falling, then rising, then
falling again. The count clock is gck gated by the last flop, which changes
only while gck is low. The counter is cleared from the first falling edge to
the next rising edge, a whole cycle before the first edge is counted.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port           | Dir    | Function                                             |
|----------------|--------|------------------------------------------------------|
| vdd, vss       | supply | 1.8 V and ground                                     |
| clkd           | in     | ring clock from tapbuf, in phase with taps           |
| refs           | in     | reference from the receiver without hysteresis       |
| en             | in     | 1 runs the divider, 0 stops it with divout low       |
| restart        | in     | from the logic, held one reference cycle             |
| ratio4..ratio0 | in     | divide ratio N, 12 to 20, static while running       |
| gate           | in     | count window from the logic, reference aligned       |
| divout         | out    | divided clock, high for two ring cycles              |
| count10..count0| out    | ring cycles counted in the last window               |

## 3 Timing

The next table gives the timing that the sampling path and the logic rely on.
Edges are counted on clkd.

| Item                         | Value                                                        |
|------------------------------|--------------------------------------------------------------|
| restart armed                | refs falling while restart is high                           |
| load                         | first clkd falling edge after the next refs rising edge      |
| first divout rising edge     | launched by the (N-1)th clkd rising edge after the load      |
| divout period                | N clkd cycles                                                |
| divout high time             | 2 clkd cycles                                                |
| count window                 | clkd rising edges while gate, retimed falling, rising and falling, is high |
| count cleared                | half a clkd cycle, starting at the first falling edge after gate rises |
| restart capture window       | at ss, refs crossing mid-rail 102 ps before the clkd falling edge was caught and 46 ps was not |
| count valid                  | 24 ns after gate falls (as read in the bench), held until gate rises again |

## 4 Results

The divider bench drives clkd through a tap-buffer output inverter, refs from
a kit clkbuf_4, and restart, gate, en and ratio from kit buf_2 cells. divout
drives a kit inverter and 10 fF, and each count bit drives a kit inverter.
The restart is set 0.7 ns after a reference edge and, in a second run, 2 ns
after it, the delays of the routed logic at the fast and the slow corner.
Figures are from `make design DESIGN_BENCHES=divider CORNER=CORNER`, schematic with estimated wire loads.

The next table gives the results. restart_edges is the number of clkd rising
edges from the load edge up to and including the edge that launches the first
divout rising edge, and must be N - 1.

| Figure                                  | tt          | ss          |
|-----------------------------------------|-------------|-------------|
| ratio at N = 12, 16, 20, 0.6 GHz        | 12, 16, 20  | 12, 16, 20  |
| ratio at N = 12, 16, 20, 1.1 GHz        | 12, 16, 20  | 12, 16, 20  |
| restart_edges, N = 12, 16, 20, both clocks | 11, 15, 19 | 11, 15, 19 |
| restart_edges, N = 16, logic delay 2 ns | 15          | 15          |
| divout high time, ring cycles           | 2.0         | 2.0         |
| count, 64-cycle window at 1.1 GHz       | 1408        | 1408        |
| count held 254 ns later                 | 1408        | 1408        |
| count, following 4-cycle window         | 88          | 88          |
| power, en = 1, 800 MHz, N = 16          | 0.25 mW     | 0.22 mW     |
| power, en = 0                           | 9.5 uW      | 1.5 uW      |

The expected counts are 1408 and 88 (window length times 1.1 GHz). The
power figures are for the divider alone with the gate low. The off figure is
taken with refs running, which still clocks the restart arm flop, and with
the block held off from the start of the run.

A restart sweep walks the refs phase across a whole ring cycle in 17 steps
(a private deck, N = 12). At ss and 1.1 GHz it gave N - 1 edges at every
phase except the one where clkd falls 46 ps after refs crosses mid-rail,
which is inside the capture window. At ff and 1.3 GHz (7 steps) it gave
N - 1 edges except where clkd fell 3 ps before refs crossed mid-rail, where
that earlier edge was taken. A reduced copy of the bench at ff with clkd at
1.3 GHz counted 1664 in the 64-cycle window and 104 in the 4-cycle window,
both as expected. That count run was made before the rf blocking of the
reload flop was added, which does not touch the count path.

## 5 Size and power

The divider has 383 transistors, listed in the next table.

| Part                                      | Transistors |
|-------------------------------------------|-------------|
| clock gate and inverters                  | 10          |
| program counter, load gates and decode    | 88          |
| divout and reload flops                   | 26          |
| restart arm, capture, rf and ld           | 44          |
| window retiming, clear and count clock    | 40          |
| 11-bit count with clear devices           | 175         |

The count is static and draws only leakage while the window is closed. The
power figures of Section 4 are taken with the window closed.
