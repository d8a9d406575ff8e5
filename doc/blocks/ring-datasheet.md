# Oscillator: ring and ctrl

## 1 Design

The oscillator is a three-stage current-starved ring on
sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt. Each stage is an
inverter (nfet 23/0.3 um, pfet 57/0.35 um) between a starving pfet and a
starving nfet. The nfet starving devices (46/0.3 um) take vctl directly. The
pfet starving devices (114/0.35 um) take vpb, which a replica leg inside the
ring derives from vctl: an nfet on vctl at the starving devices' current
density feeds a pfet diode. The ring is starved lightly. At the typical corner
the frequency rises only about as the 0.45 power of the control current, so
vctl noise reaches the frequency attenuated, and the range comes from the band
bank.

Every stage output carries a fixed 54 fF sky130_fd_pr__cap_mim_m3_1 load and a
binary-weighted bank of 86, 172 and 345 fF MIM capacitors. Each bank capacitor
is switched to ground by a nfet_01v8 switch (12.5, 25 and 50 um, L = 0.15 um)
on band0, band1 and band2. Band 0 (all switches open) is the fastest band and
band 7 the slowest. At ss the 50 um switch has 22 ohm, the same as the lvt
device it replaces, while its leakage at ff_hot is 0.9 nA at 0.9 V against
85 nA.

The bottom plate of a switched-off capacitor is held at the mean of its
stage output by a sky130_fd_pr__res_xhigh_po resistor (w = 0.35 um, l = 34,
17 and 8.5 um, 250, 125 and 62.5 kOhm), which gives a time constant of about
23 ns with each capacitor and the plate's own capacitance. Without it the
plate has no DC path and the band's frequency drifts by thousands of ppm over
hundreds of ns (design note "Ring: switched-off band plates float"). The time
constant is 17 to 30 ns over the simulated corners. ngspice does not apply the
xhigh_po temperature coefficient, so in silicon it spans about 13 to 35 ns.
A resistor whose switch is on loads its stage output (14 uA for 62.5 kOhm at
tt).

ctrl holds the master of the starving mirror. vctl is the gate and drain of a
nfet_01v8_lvt diode of the starving devices' length (2.6/0.3 um, 1/17.7 of one
stage) with C_ctl, a 1.4 pF MIM capacitor, so charge placed on vctl moves the
ring's phase and decays within a few ns. The dac current enters a pfet diode
on iint, which drives the filter node through a 31 um sky130_fd_pr__res_high_po
resistor (w = 0.35 um) with a 4.5 pF MIM capacitor to vdd in every state. The
gate of the output pfet, 2.6 times wider than the diode, is switched by two
transmission gates. While acq = 1 it sits on the diode and follows the dac
within about 1.5 ns, and while acq = 0 it sits on the filter node, a pole near
1 MHz. Because the filter node tracks the mean all the time, the move at the
end of acquisition leaves only the gate's own charge to share (design note
"Ctrl: filter node held the last code at release").

The taps are the three stage outputs. Rising edges follow in the order tap0,
tap2, tap1, T/3 apart.

The ring has 23 transistors and 9 resistors, and ctrl has 9 transistors.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Block | Port        | Dir    | Function                                            |
|-------|-------------|--------|-----------------------------------------------------|
| ring  | vdd, vss    | supply | 1.8 V, ground                                       |
| ring  | vctl        | in     | control node, higher vctl gives a higher frequency  |
| ring  | band[2:0]   | in     | bank switches, 1 adds capacitance, band 0 fastest   |
| ring  | tap2..tap0  | out    | stage outputs, one tap-buffer inverter each         |
| ctrl  | vdd, vss    | supply | 1.8 V, ground                                       |
| ctrl  | iint        | in     | dac current, sunk by the dac                        |
| ctrl  | acq         | in     | 1 puts the output gate on the diode, 0 on the filter |
| ctrl  | vctl        | out    | control node with C_ctl and the master diode        |

## 3 Frequency plan

The next table gives the ring frequency at the typical corner for codes 0 and
127, and the supply power of ring and ctrl together at each, which includes
the dac current drawn through the ctrl diode. It is the ring bench's run at
tt on 21 December. At code 0 the power rises by 0.09 mW from band 0 to band
7, the load of the switched-in capacitors' hold resistors.

| Band | Code 0    | Code 127  | Span   | Power, code 0 | Power, code 127 |
|------|-----------|-----------|--------|---------------|-----------------|
| 0    | 1.026 GHz | 1.543 GHz | 50.4 % | 4.37 mW       | 7.05 mW         |
| 1    | 0.834 GHz | 1.274 GHz | 52.7 % | 4.39 mW       | 7.11 mW         |
| 2    | 0.705 GHz | 1.086 GHz | 54.1 % | 4.40 mW       | 7.15 mW         |
| 3    | 0.609 GHz | 0.945 GHz | 55.0 % | 4.41 mW       | 7.18 mW         |
| 4    | 0.541 GHz | 0.841 GHz | 55.6 % | 4.43 mW       | 7.20 mW         |
| 5    | 0.483 GHz | 0.754 GHz | 56.1 % | 4.44 mW       | 7.22 mW         |
| 6    | 0.437 GHz | 0.684 GHz | 56.4 % | 4.45 mW       | 7.24 mW         |
| 7    | 0.399 GHz | 0.625 GHz | 56.6 % | 4.46 mW       | 7.26 mW         |

800 MHz lies near code 52 of band 3 (789.1 MHz measured at code 48 by the
oscgain bench), leaving 44 codes below and 67 codes above inside the
calibrated range of 8 to 119.

The band spans are wide, about 50 % at tt. They are set by two facts. The ring
runs about 30 % slower at ss and 37 % faster at ff than at tt, so the eight
bands together must cover a ratio of at least 3.2 at tt (3.9 is reached). And
a binary-weighted bank gives equal steps of capacitance, so the step from band
0 to band 1 is the largest (23 % at tt, 24 % at ss and 29 % at ss_cold, where
the MIM capacitors are high). The hot corners have the narrowest spans (40 %
at ss, 34 % at ff_hot), and their overlap at that first step is what sets the
dac ratio.

## 4 Range and drift over corners

The ring bench runs bias, dac, ctrl and ring with every logic input driven
through a sky130_fd_sc_hd__buf_2. The taps are loaded by the tap buffers of
ip/tapbuf.sp, whose outputs carry capacitors for the sampler, window flop,
divider and clock gate inputs and their routes. acq is held at 1 so that each
run settles in a few ns, because acq only selects which node drives the
output gate and leaves the static currents unchanged. Every run starts from
the ring's DC balance, where each off plate sits at its stage's trip point,
with a 1 mA, 0.25 ns current kick into tap0.

Each of the 16 range runs measures four tap0 periods after 5 ns. The drift
run then holds band 3 at code 48 (808 MHz at tt) for 400 ns, with the step
limit at 1/50 of the band's top period, and writes the tap0 waveform.
benches/ring_post.py reads the 16 frequencies and the waveform, and fails on
any missing or failed point, a short run or an unreadable line. drift_ppm is
the mean frequency of the rising edges from 380 to 400 ns against that from
10 to 30 ns, the first 20 ns after the ring has started, and
f_drift_start_mhz is the latter. A negative value is a ring that slows down.

The figures below are from `signoff sim signoff/pll.toml ring --corner CORNER`
on 21 December, after the bank unit was raised to 86 fF (design note "Ring:
band 7 at ff missed 600 MHz inside the preset codes"), schematic with
estimated wire loads. The specification's limits are fmin_ghz at most 0.6,
fmax_ghz at least 1.0 and overlap_pct at least 5. drift_ppm has no limit of
its own. The architecture asks for 50 ppm.

| Corner  | fmin_ghz | fmax_ghz | overlap_pct | Least span | drift_ppm | f_drift_start_mhz |
|---------|----------|----------|-------------|------------|-----------|-------------------|
| tt      | 0.399    | 1.543    | 24.2        | 50.4 %     | -16.8     | 788.4             |
| ss      | 0.294    | 1.087    | 14.3        | 40.2 %     | -34.5     | 558.8             |
| ff      | 0.547    | 2.139    | 33.1        | 58.8 %     | -21.3     | 1099.0            |
| ss_cold | 0.301    | 1.392    | 25.5        | 57.4 %     | -41.2     | 635.2             |
| ff_hot  | 0.465    | 1.404    | 14.6        | 34.2 %     | -22.1     | 816.0             |

The drift that remains is the start's. At the DC balance each off plate sits
at the stage's trip point, about 28 mV above the running mean at tt, and the
part of that step which does not pass through the capacitor settles with the
hold's time constant. It is largest at ss_cold. The same bench with the
floating plates read +2742 ppm at tt and was still rising at 400 ns.

The drift run takes about half of each run's time. The four corners other
than ff took 406 s of wall time one after another on a shared host, about
1.7 minutes a corner against the one CPU minute of the architecture.

## 5 Gains for the loop

The oscgain bench sets band 3 and dac code 48 (through kit buffers), near 800
MHz at the typical corner, with the taps loaded by the tap buffers as in the
ring bench and the ring started from its balance. The phase gain K is the
advance of the tap0 rising edges about 36 to 40 ns after a 2.5 fC charge (10
uA for 250 ps) is put on vctl, against an identical run without the charge.
The vctl time constant is the time at which that advance reaches 63 % of its
final value. The mirror figures come from a second bias, dac and ctrl without
a ring whose code steps from 64 to 80.

The figures below are from the oscgain bench at tt on 21 December, with the
86 fF bank unit, run with
`signoff sim` on the configuration that benches/design_config.py writes for
`make design DESIGN_BENCHES=oscgain`, schematic.

| Figure                                 | Name                 | Value       |
|----------------------------------------|----------------------|-------------|
| Frequency at band 3, code 48           | f_code48_mhz         | 789.1 MHz   |
| Phase gain, positive charge            | k_plus_ps_per_fc     | 2.17 ps/fC  |
| Phase gain, negative charge            | k_minus_ps_per_fc    | 2.19 ps/fC  |
| vctl time constant                     | vctl_tau_ns          | 3.37 ns     |
| Frequency step per LSB, codes 40-56    | lsb_step_mhz         | 2.84 MHz    |
| Step from code 63 to 64                | step_63_64_mhz       | 1.83 MHz    |
| Mirror time constant, acq = 0          | mirror_tau_acq0_ns   | 171 ns      |
| Mirror 10-90 % rise, acq = 0           | mirror_rise_acq0_ns  | 372 ns      |
| Mirror time constant, acq = 1          | mirror_tau_acq1_ns   | 3.71 ns     |
| Mirror 10-90 % rise, acq = 1           | mirror_rise_acq1_ns  | 4.9 ns      |
| Ring and ctrl power at band 3, code 48 | p_osc_mw             | 5.75 mW     |

K is the same for both signs of charge, so the kick response is linear at this
size. A full-scale kick of 6 to 15 ps therefore needs 2.8 to 6.9 fC.

## 6 Limits of these results

Only the typical corner has the gains of Section 5. The ring and ctrl draw
5.75 mW at 800 MHz, close to the 6.0 mW of the architecture, Section 3, but no
.noise run of the ring has been made, so its flicker margin and the hold
resistors' noise are not shown here. The hold time constant over temperature
rests on the xhigh_po coefficient that ngspice leaves out. drift_ppm is taken
from the DC balance start, and a deck that starts the ring from .ic v(tap0)=0
puts the plates about 0.9 V off and sees them settle over about 100 ns.
