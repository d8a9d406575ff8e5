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

While bias_en is low the ring is stopped and no clko edge comes, so five
minimum devices force both flops and the latch to the closed state, the state
that en low gives a running gate. The gate is therefore closed at power-up
before the ring starts, and the forces only overcome the keepers.

The cell has 57 transistors.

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
| bias_en | in     | the ring's bias enable; low holds the gate closed    |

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

The clockgate bench drives clko at 1.0 GHz through a kit sky130_fd_sc_hd__clkbuf_1 and clkbuf_4 pair, so its edges are real ones, and en from a kit sky130_fd_sc_hd__buf_2. It starts with bias_en low and clko stopped, then raises bias_en and starts clko. The request toggles every four periods and each edge lands 5 ps later in the clko period than the one before, so one transient of 200 request pulses sweeps both the opening and the closing edge across a whole period. clk_out drives a clkbuf_16 and 50 fF, and pulses are measured at mid-rail on clk_out. The post script fails the run when any output or ack comes before the first request, when any request gives no output burst, when ack does not rise and fall once for each request, or when the output runs on after ack falls.

The figures below are from `signoff sim signoff/pll.toml clockgate --corner CORNER` on 21 December, schematic with estimated wire loads. The specification's limit on min_pulse_pct is 40 %.

| Corner  | min_pulse_pct |
|---------|---------------|
| tt      | 45.6 %        |
| ss      | 46.3 %        |
| ff      | 44.2 %        |
| ss_cold | 44.1 %        |
| ff_hot  | 45.9 %        |

The shortest pulses are 2 to 4 points lower than with the ideal clko source that the bench used before, whose duty cycle was exactly half. Without the reset, the same bench at ss and ff_hot opened the gate at power-up, and one output pulse passed with en low (design note "Clock gate open at power-up").
