# Ring: switched-off band plates float

The bottom plate of each band capacitor in the ring was tied only to its
nfet_01v8_lvt switch, so a switched-off plate had no DC path. In a 400 ns run
at tt, band 3 and code 48, started from the ring's DC balance, that ring ran
at 803.45 MHz over 5 to 25 ns, 804.99 MHz at 100 ns, 805.46 MHz at 200 ns and
805.83 MHz at 360 ns, and drift_ppm (380 to 400 ns against 10 to 30 ns) read
+2742 ppm, still rising. Where it ends depends on how the run starts, so the
loop benches' ring stand-ins, fitted from short runs, missed the long runs by
up to 0.5 % at ss.

The plate follows its stage output through the MIM capacitor, and its own
capacitance to ground, mostly the switch's drain junction, takes about an
eighth of the swing. Its mean is set only where that junction conducts on the
negative swing and by the switch's leakage, both weak, so it moves over
hundreds of ns. The junction's capacitance depends on the plate's level. At
band 3 a shift of the three off plates moves the frequency by about 12 ppm
per mV (a deck of the ring and tap buffers with V_ctl held at 1.0 V, tt).

Each plate is now tied to its stage output by a res_xhigh_po resistor (w =
0.35 um, l = 34, 17 and 8.5 um, 250, 125 and 62.5 kOhm for the 81, 163 and
326 fF capacitors), which holds it at the output's mean with about 23 ns. In
the same deck a res_high_po of 200 kOhm, 215 um long, lowered the top of band
0 by about 5 % through its 8 fF of body capacitance, which is why xhigh_po
was chosen even though ngspice drops its temperature coefficient. The switches
are nfet_01v8 of the same widths. At ss the 50 um switch has 22 ohm, as the
lvt one had, and at ff_hot it leaks 0.9 nA at 0.9 V against 85 nA, which
through 62.5 kOhm would have held the plate 5 mV off. A resistor whose switch
is on loads its stage output, so band 7 now draws about 0.09 mW more at tt.

The ring and oscgain benches now start the ring from its DC balance with a
current kick into tap0 instead of .ic v(tap0)=0. The off plates then begin at
the stages' trip point, about 28 mV above the running mean at tt, and only
the part of that step that does not pass through the capacitor is left to
settle. Started from .ic v(tap0)=0, the new ring in the ring and tap-buffer
deck read +106 ppm from 20 to 40 ns to 380 to 400 ns and settled within about
100 ns.

The next table gives drift_ppm from the ring bench with the new ring, and
the range rows, which still meet at every corner.

| Corner  | drift_ppm | fmin_ghz | fmax_ghz | overlap_pct |
|---------|-----------|----------|----------|-------------|
| tt      | -24.8     | 0.415    | 1.544    | 25.4        |
| ss      | -17.9     | 0.305    | 1.088    | 15.5        |
| ff      | -15.4     | 0.568    | 2.141    | 34.3        |
| ss_cold | -43.4     | 0.314    | 1.393    | 26.9        |
| ff_hot  | -20.7     | 0.482    | 1.405    | 15.6        |

Every corner is within the architecture's 50 ppm, ss_cold with the least
margin.

Runs: `signoff sim signoff/pll.toml ring --corner C` for the five corners,
21 December; the same bench's drift run with the previous ring at tt,
21 December; the ring with its tap buffers and V_ctl held at 1.0 V, started
both ways, with each candidate hold resistor (tt, 400 ns).
