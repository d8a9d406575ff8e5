# Tap buffers

## 1 Design

Every ring tap drives exactly one inverter of nfet 1.0 um and pfet 2.0 um
(L = 0.15 um) through an estimated 5 fF of route, followed by a second stage
of n2/p4 that carries a copy of the refs load. The first two stages on each
tap are the same as the two stages of the sampling receiver in refbuf, so the
ring edge and the reference edge meet the same trip point and the same delay.

The sampled tap is tap0. After the two head stages, five n2/p4 inverters lead
to the output stage (n2/p4). The first is copied as the first stage of the
matched delay. The four inverters stand for the
sampling clock driver of the sampling path. The output stage and its sampler
load are copied in the matched delay, so the RC lag of the sampler is the
same on both paths. taps also carries a copy of the early window pick-off of
the matched delay.

clkd is picked off the node before the taps driver and is buffered by two
stages. The window clocks come from tap1 (clkr0) and tap2 (clkr1) through six
stages each, which makes them rise ahead of their T/3 points by about the
delay of the window flop and mux. clko is tap2 buffered by two stages.

The ring is taken to run tap0 to tap1 to tap2 and back, each stage
inverting, so tap1 rises T/3 before tap0 and tap2 T/3 after it. A ring that
runs the other way needs clkr0 and clkr1 swapped.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port  | Dir    | Function                                                 |
|-------|--------|----------------------------------------------------------|
| vdd   | supply | 1.8 V                                                    |
| vss   | supply | ground                                                   |
| tap2  | in     | ring tap, rises T/3 after tap0                           |
| tap1  | in     | ring tap, rises T/3 before tap0                          |
| tap0  | in     | sampled ring tap                                         |
| taps  | out    | sampled tap after the receiver replica, to the sampler   |
| clkr1 | out    | window clock, rises about T/3 after taps                 |
| clkr0 | out    | window clock, rises about T/3 before taps                |
| clkd  | out    | divider clock, in phase with taps                        |
| clko  | out    | clock gate input                                         |

## 3 Results

The next table gives the clock timing from the window bench, with ring taps
of ring-like slope and the loads of pll_core. A negative deviation is an early
edge. The limits are those of the interface contract.

| Item                                   | tt 0.6 GHz | tt 1.0 GHz | ss 1.0 GHz | ff 1.0 GHz | Limit  |
|----------------------------------------|------------|------------|------------|------------|--------|
| clkr0 against T/3 before taps, ps      | -48        | -48        | -54        | -33        | +-T/12 |
| clkr1 against T/3 after taps, ps       | -40        | -40        | -46        | -28        | +-T/12 |
| clkd against taps, ps                  | +29        | +27        | +38        | +25        | +-50   |

At 1.0 GHz T/12 is 83 ps.

The supply power at 800 MHz in sampling mode is 1.13 mW at tt (1.05 mW at ss,
1.22 mW at ff), above the 0.8 mW of the plan. Most of it goes into the three
contract head stages, which conduct through the slow ring edges, the copies
of the refs load on the second stages, and the twelve window clock stages.
tapbuf holds 56 transistors.
