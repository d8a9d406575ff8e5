# Clock gate

## 1 Design

The clock gate passes the buffered ring tap clko to the core clock while the
logic's request en is high, and holds clk_out low otherwise. The request is
retimed by two flops on the falling edge of clko, so it reaches the gate at a
fixed point in the ring cycle whatever the delay of the reference path and
the logic. A latch that is transparent while clko is low then holds the
retimed request through each high phase, and a NAND gate and a driver
inverter form the AND with clko. The gate input therefore settles during a
low phase and clk_out can only start or stop at a clko rising edge, so every
output pulse is a whole clko pulse.

The flops and the latch are clocked inverters with a weak keeper on every
storage node. The gate holds its state while the ring is stopped, and a
request cannot drift into the latch and pass a pulse of arbitrary width. ack
is the latch state through its own inverter, so the load of the logic does
not slow the gate path.

The cell has 50 transistors.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port    | Dir    | Function                                              |
|---------|--------|-------------------------------------------------------|
| vdd     | supply | 1.8 V                                                 |
| vss     | supply | ground                                                |
| clko    | in     | buffered ring tap from tapbuf                         |
| en      | in     | gate request from the logic, any phase               |
| clk_out | out    | core clock, one clkbuf_16 input and 50 fF of wire    |
| ack     | out    | latch state, high while the gate is open             |

The clko input presents about 14 um of gate width (clock inverter, five
clocked stages and the NAND input), roughly 20 fF.

## 3 Timing

A change of en is taken by the first flop at the next clko falling edge,
reaches the latch one period later and changes clk_out at the following
rising edge. The output opens or closes 1.5 to 2.5 clko periods after the
request, plus one period when the request lands in the first flop's aperture.
ack follows the latch about 0.3 periods after that falling edge.

The request must settle at the NAND input before clko rises. The next table
gives the time from the clko falling edge to the settled gate input on the
closing edge, which is the slower one, at 1.0 GHz.

| Corner  | Settle time | Margin to clko rising |
|---------|-------------|-----------------------|
| tt      | 260 ps      | 250 ps                |
| ss      | 335 ps      | 170 ps                |
| ss_cold | 340 ps      | 185 ps                |
| ff      | 210 ps      | 300 ps                |
| ff_hot  | 250 ps      | 255 ps                |

## 4 Results

The clockgate bench drives clko at 1.0 GHz through a tap-buffer output
inverter and en from a kit sky130_fd_sc_hd__buf_2. The request toggles every
four periods and each edge lands 5 ps later in the clko period than the one
before, so one transient of 200 request pulses sweeps both the opening and
the closing edge across a whole period. clk_out drives a clkbuf_16 and 50 fF,
and pulses are measured at mid-rail on clk_out. The post script fails the
run when any request gives no output burst, when ack does not rise and fall
once for each request, or when the output runs on after ack falls.

The figures below are from `signoff sim signoff/pll.toml clockgate --corner CORNER`, schematic with estimated wire loads. The specification's
limit on min_pulse_pct is 40 %.

| Corner  | min_pulse_pct | Shortest high | Shortest low | Power while open |
|---------|---------------|---------------|--------------|------------------|
| tt      | 48.3 %        | 51.3 %        | 48.3 %       | 0.35 mW          |
| ss      | 48.3 %        | 51.2 %        | 48.3 %       | 0.32 mW          |
| ff      | 46.8 %        | 52.8 %        | 46.8 %       | 0.39 mW          |
| ss_cold | 48.6 %        | 50.9 %        | 48.6 %       | 0.31 mW          |
| ff_hot  | 47.6 %        | 52.0 %        | 47.6 %       | 0.33 mW          |

At every corner the shortest high pulse and the shortest low pulse add up to
within 6 ps of the period, so no request phase shortens a pulse by more than
that. The duty cycle itself comes from the clko driver in the bench.

The same bench with the period set to 1.667 ns (0.6 GHz, 334 request pulses
in 5 ps steps) was run at tt only. It gave min_pulse_pct = 49.0 % (shortest high
50.7 %, shortest low 49.0 %) and 0.21 mW while open.
