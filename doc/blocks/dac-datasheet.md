# Oscillator current: dac and bias

## 1 Design

The dac sinks I(iout) = I_off + code * I_LSB from ctrl's input diode. Every
branch is a self-cascoded pair of sky130_fd_pr__nfet_01v8 devices whose gates
sit on ibias: a long lower device (l = 2 um) in triode under a short upper
device (l = 0.15 um). The pair copies ibias with about 0.3 V of compliance,
well below the 1.0 V or so at which iint sits. All branches are built from
the same 0.42 um finger, so the weights hold across the segment boundaries.
The branches are listed in the next table.

| Branch    | Fingers | Weight       | Switch          |
|-----------|---------|--------------|-----------------|
| reference | 32      | ibias        | none            |
| offset    | 72      | I_off        | none            |
| unary, 7  | 16      | 16 LSB       | therm6..therm0  |
| binary, 4 | 8 4 2 1 | 8 4 2 1 LSB  | bin3..bin0      |

Each switched cell has a 1/0.15 um nfet in series with its drain, so a cell
that is off carries no current. code = 16 * (therm bits high) + bin[3:0].

The bias block gives the dac its reference. A sky130_fd_pr__nfet_01v8
(10/2 um) sets its own gate voltage across a 36.7 kohm
sky130_fd_pr__res_xhigh_po resistor (w = 0.35 um, l = 5 um) through a
nfet_01v8_lvt follower, and a pfet_01v8_lvt mirror closes the loop, so the
current is Vgs/R, about 21 uA at the typical corner. A third mirror output
sources ibias into the dac's reference branch. The mirror devices are lvt
because the regular pfet at l = 1 um needs about 1.2 V of gate drive.

With en = 0 a pfet holds the mirror gate at vdd and an nfet opens the
follower branch, so no current flows. With en = 1 a weak pfet injects current
into the reference drain until a copy of the mirror current pulls its gate
high. The 128 fF MIM capacitor on the reference drain keeps the loop stable.

The dac has 37 transistors (3 in each of the 11 cells, 2 in each of the
reference and offset branches) and bias has 11.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Block | Port            | Dir    | Function                                     |
|-------|-----------------|--------|----------------------------------------------|
| dac   | vdd, vss        | supply | 1.8 V (not used inside), ground              |
| dac   | ibias           | in     | reference current sourced by bias            |
| dac   | therm6..therm0  | in     | unary cells, 16 LSB each                     |
| dac   | bin3..bin0      | in     | binary cells, 8 4 2 1 LSB                    |
| dac   | iout            | out    | sinks I_off + code * I_LSB, to ctrl's iint   |
| bias  | vdd, vss        | supply | 1.8 V, ground                                |
| bias  | en              | in     | 1 turns the reference on                     |
| bias  | ibias           | out    | sources the reference current into the dac   |

## 3 Results

The next table gives the dac currents at the typical corner from the oscgain
bench (`make design DESIGN_BENCHES=oscgain CORNER=tt`), with iout
loaded by ctrl.

| Figure                      | Value     |
|-----------------------------|-----------|
| I_off, code 0               | 49.8 uA   |
| I_LSB, codes 40 to 56       | 0.639 uA  |
| I(iout), code 127           | 131.0 uA  |
| Bias supply power           | 0.13 mW   |

The dac and bias start-up was also checked with a transient outside the
project's benches (en rising at 100 ns through a buf_2, code 0, iout held at
1.0 V). The next table gives I_off, the time from en to 90 % of it, and the
bias supply current.

| Corner  | I_off   | Start-up | Bias current |
|---------|---------|----------|--------------|
| tt      | 48.5 uA | 33 ns    | 78 uA        |
| ss      | 40.0 uA | 40 ns    | 53 uA        |
| ff      | 59.7 uA | 27 ns    | 96 uA        |
| ss_cold | 42.6 uA | 44 ns    | 64 uA        |
| ff_hot  | 55.6 uA | 24 ns    | 85 uA        |

I_off and I_LSB move by -18 % at ss and +23 % at ff. The resistor accounts
for about 15 % of that, and the Vgs of the reference nfet for the rest, so
against a transconductance set by 1/R of the same resistor type the dac
current moves by about 5 % either way.
