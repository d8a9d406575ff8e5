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
binary-weighted bank of 81, 163 and 326 fF MIM capacitors. Each bank capacitor
is switched to ground by a nfet_01v8_lvt switch (12.5, 25 and 50 um) on band0,
band1 and band2. Band 0 (all switches open) is the fastest band and band 7 the
slowest.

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

The ring has 23 transistors and ctrl has 9.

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

The next table gives the ring frequency in GHz at the typical corner for codes
0, 64 and 127, and the supply power of ring and ctrl together, which includes
the dac current drawn through the ctrl diode. Power does not depend on the
band.

| Band  | Code 0  | Code 64 | Code 127 | Span   |
|-------|---------|---------|----------|--------|
| 0     | 1.037   | 1.381   | 1.557    | 50.1 % |
| 1     | 0.849   | 1.142   | 1.294    | 52.4 % |
| 2     | 0.721   | 0.977   | 1.110    | 53.9 % |
| 3     | 0.625   | 0.851   | 0.968    | 54.9 % |
| 4     | 0.556   | 0.760   | 0.866    | 55.7 % |
| 5     | 0.497   | 0.681   | 0.777    | 56.2 % |
| 6     | 0.451   | 0.619   | 0.706    | 56.7 % |
| 7     | 0.411   | 0.566   | 0.646    | 57.1 % |
| Power | 4.37 mW | 6.05 mW | 7.14 mW  |        |

800 MHz lies at code 45 of band 3 (808.5 MHz measured at code 48), leaving 37
codes below and 74 codes above inside the calibrated range of 8 to 119.

The band spans are wide, about 50 % at tt. They are set by two facts. The ring
runs about 30 % slower at ss and 37 % faster at ff than at tt, so the eight
bands together must cover a ratio of at least 3.2 at tt (3.8 is reached). And
a binary-weighted bank gives equal steps of capacitance, so the step from band
0 to band 1 is the largest (22 % at tt, 23 to 28 % at ss and ss_cold where the
MIM capacitors are high). The hot corners have the narrowest spans (40 % at
ss, 34 % at ff_hot), and their overlap at that first step is what sets the dac
ratio.

## 4 Range over corners

The ring bench runs bias, dac, ctrl and ring with every logic input driven
through a sky130_fd_sc_hd__buf_2, each tap loaded by one tap-buffer inverter
(nfet 1.0 um, pfet 2.0 um) driving a like inverter and 5 fF of wire. acq is
held at 1 so that each run settles in a few ns, because acq only selects
which node drives the output gate and leaves the static currents unchanged. Each of the 16
runs measures four tap0 periods after 5 ns. benches/ring_post.py reads the 16
frequencies and fails on any missing or failed point.

The figures below are from `signoff sim signoff/pll.toml ring --corner CORNER`, schematic with estimated wire loads, with the CPU time of
each run. The specification's limits are fmin_ghz at most 0.6, fmax_ghz at
least 1.0 and overlap_pct at least 5.

| Corner  | fmin_ghz | fmax_ghz | overlap_pct | Least span | CPU time |
|---------|----------|----------|-------------|------------|----------|
| tt      | 0.412    | 1.557    | 24.6        | 49.9 %     | 44 s     |
| ss      | 0.303    | 1.098    | 14.7        | 39.6 %     | 40 s     |
| ff      | 0.564    | 2.156    | 33.8        | 58.5 %     | 60 s     |
| ss_cold | 0.311    | 1.407    | 26.1        | 57.1 %     | 50 s     |
| ff_hot  | 0.478    | 1.414    | 14.9        | 33.9 %     | 48 s     |

## 5 Gains for the loop

The oscgain bench sets band 3 and the dac code (through kit buffers) for 800
MHz at the typical corner. The phase gain K is the advance of the tap0 rising
edges about 36 to 40 ns after a 2.5 fC charge (10 uA for 250 ps) is put on
vctl, against an identical run without the charge. The vctl time constant is
the time at which that advance reaches 63 % of its final value. The mirror
figures come from a second bias, dac and ctrl without a ring whose code steps
from 64 to 80.

The figures below are from `make design DESIGN_BENCHES=oscgain CORNER=tt`, schematic.

| Figure                                 | Name                 | Value       |
|----------------------------------------|----------------------|-------------|
| Frequency at band 3, code 48           | f_code48_mhz         | 808.5 MHz   |
| Phase gain, positive charge            | k_plus_ps_per_fc     | 2.19 ps/fC  |
| Phase gain, negative charge            | k_minus_ps_per_fc    | 2.20 ps/fC  |
| vctl time constant                     | vctl_tau_ns          | 3.28 ns     |
| Frequency step per LSB, codes 40-56    | lsb_step_mhz         | 2.92 MHz    |
| Step from code 63 to 64                | step_63_64_mhz       | 1.88 MHz    |
| Mirror time constant, acq = 0          | mirror_tau_acq0_ns   | 171 ns      |
| Mirror 10-90 % rise, acq = 0           | mirror_rise_acq0_ns  | 372 ns      |
| Mirror time constant, acq = 1          | mirror_tau_acq1_ns   | 3.7 ns      |
| Mirror 10-90 % rise, acq = 1           | mirror_rise_acq1_ns  | 4.9 ns      |
| Ring and ctrl power at band 3, code 48 | p_osc_mw             | 5.71 mW     |

K is the same for both signs of charge, so the kick response is linear at this
size. A full-scale kick of 6 to 15 ps therefore needs 2.8 to 6.9 fC.

## 6 Limits of these results

Only the typical corner has the gains of Section 5. The ring and ctrl draw 5.7
mW at 800 MHz, close to the 6.0 mW of Architecture, Section 3, but no .noise
run of the ring has been made, so its flicker margin is not shown here. The
ring bench and oscgain load the taps with the stand-in inverters, not
ip/tapbuf.sp.
