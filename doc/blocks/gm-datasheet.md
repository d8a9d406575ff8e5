# gm datasheet

## 1 Design

gm turns the held sample into charge on vctl. An lvt nmos pair compares vs with vmid. Each device has its own tail of half of I(rbias), and a res_xhigh_po network between the two sources sets the transconductance, so Gm follows the same resistor type as the DAC current. The drain currents feed two pmos diodes. The A diode is mirrored 2:1 straight to vctl as a source current, and the B diode is mirrored 1:1 to an nmos diode and then 2:1 to vctl as a sink current, so the output is half the difference of the drain currents.

The pair, tails and mirrors carry current all the time. The output is gated by switching the sources of the two output devices, which are on only while pulse = 1, en = 1 and loss = 0. Between pulses each output source is tied to its own gate, which holds the output device at zero Vgs. Each diode also sinks a bleed of half a tail, so neither mirror turns off when the sample sits at a rail. The bleeds cancel at the output and reach vctl only during the pulse.

early = 1 opens the B drain, shorts the degeneration and bypasses the A device, so both tails flow through the A diode and the kick is full scale in the speed-up direction whatever vs is. late = 1 does the same through the B side. The two are not expected high together.

## 2 Ports

The ports are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| vs | in | held sample of the tap, rail to rail |
| vmid | in | comparator reference, near mid-rail |
| early, late | in | force full scale up (early) or down (late) |
| pulse | in | gate from pulsegen |
| en | in | proportional path enable |
| loss | in | reference lost, blocks the output |
| trim3 to trim0 | in | Gm trim, code 8 nominal |
| vctl | out | current into the control node (positive speeds the ring up) |

While the output is on, the current into vctl is positive for vs below vmid.

## 3 Setting the gain

I(rbias) is set by the single resistor xrb (l = 3.33 um, 43 uA at tt in an operating point at vs = vmid = 0.9 V). The full-scale output current is half of it (about 22 uA), and it scales as 1/l of xrb. The kick per pulse corresponds to a lower current (I_fs in Section 4) because the output needs part of the pulse to turn on. The trim adds conductance between the pair sources in binary steps on top of xrh, which alone gives code 0. Because about 15 kOhm of pair and switch resistance sits in series with the network, the top of the range is compressed.

The block was scaled to three times its first current for the loop's gain (design note "gm: proportional gain a third of the plan"): rbias and the degeneration network are a third as long, and every device that carries signal current is three times as wide, except the input pair, whose gate load the sampler sees. At trim 8 `make design DESIGN_BENCHES=gm CORNER=tt` gives 3.61 fC at vs - vmid = -0.15 V, -3.23 fC at +0.15 V, -0.49 fC at 0 V, and clips at 9.3 fC below vmid and -11.7 fC above it.

## 4 Results

The gm bench runs one 20 ns transient per case, each from its own operating point, with pulsegen driven from a kit buffer and vctl held at 0.75 V through 100 Ohm. The charge is the integral of the vctl source current over the whole 20 ns. The effective Gm is the charge difference between vs - vmid = -0.15 V and +0.15 V divided by 0.3 V and by the measured pulse width, so it includes the turn-on and turn-off of the output. The following table gives the results of `signoff sim` with the gm bench at each corner.

The table below was measured with xrb at l = 19 um, before the full scale was raised for the loop and before the block was scaled threefold (Section 3), and has not been repeated since. At l = 10 um `make design DESIGN_BENCHES=gm` at tt gives an early kick of 5.45 fC and a late kick of -5.84 fC, and at trim 8 the linear path clips at 3.33 fC below vmid and -4.00 fC above it.

| Corner | Gm trim 0 (uA/V) | Gm trim 8 (uA/V) | Gm trim 15 (uA/V) | I_fs (uA) | early (fC) | late (fC) | q at -0.9 V (fC) | q at +0.9 V (fC) | q at 0 V (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.04 | 5.79 | 7.69 | 3.18 | 3.23 | -3.46 | 2.31 | -3.33 | -0.132 |
| ss | 2.48 | 4.65 | 6.10 | 2.70 | 3.80 | -3.71 | 2.83 | -3.31 | 0.008 |
| ff | 3.68 | 7.05 | 9.42 | 3.84 | 2.98 | -3.34 | 2.07 | -3.25 | -0.201 |
| ss_cold | 2.67 | 5.06 | 6.70 | 2.42 | 3.36 | -3.46 | 2.45 | -3.31 | -0.050 |
| ff_hot | 3.32 | 6.27 | 8.21 | 3.57 | 3.13 | -3.31 | 2.34 | -3.03 | -0.140 |

I_fs is the early kick divided by the pulse width. The trim spans about 0.52x to 1.33x of code 8 at every corner. The kick per volt (Gm times the pulse width) moves less over corners than Gm because the pulse widens where the devices are slow. The charge at vs = vmid is the sum of edge injection, feedthrough and mirror mismatch, at most 6 % of a full-scale kick.

With early, late or vs set and either loss = 1 or en = 0, the charge per 20 ns is at most 0.0004 fC at every corner.

The next table compares a sample that arrives from a rail 1 ns before the pulse with the same sample held, at trim 8. A step from 0 V is the case in lock, where the tap was low just before its rising edge was sampled.

| Corner | 0 V to vmid + 0.15 V (fC) | held (fC) | 1.8 V to vmid - 0.15 V (fC) | held (fC) |
|---|---|---|---|---|
| tt | -0.94 | -1.00 | 0.72 | 0.77 |
| ss | -0.89 | -0.96 | 1.11 | 1.00 |
| ff | -0.95 | -1.01 | 0.34 | 0.64 |
| ss_cold | -1.04 | -1.08 | 1.17 | 1.02 |
| ff_hot | -0.83 | -0.95 | 0.66 | 0.69 |

## 5 Size and power

The block has 41 MOSFET instances (43 devices with the two m = 2 instances) and 6 res_xhigh_po resistors. Its supply power in the refloss bench with the reference running and early held is 217 uW at tt (`signoff sim signoff/pll.toml refloss --corner tt`). The first cut drew 40.8 uW at tt, 33.1 uW at ss, 52.5 uW at ff, 28.1 uW at ss_cold and 46.8 uW at ff_hot.

## 6 Limits

The clip level for a sample below vmid is lower than the forced full scale, because the B tail leaves saturation when its source follows vs down. The clip for a sample above vmid is close to the forced value. A sample from the low rail gives between 87 % (ff_hot) and 96 % (ss_cold) of the held kick. A sample from the high rail gives between 53 % (ff) and 115 % (ss_cold), because the pair sources must fall about 0.5 V and only the tails pull them down. The loop therefore sees a lower Gm than the held figures in Section 4 whenever vs tracks a full swing before the hold.
