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
| vmid | in | comparator reference, near 0.75 V in the loop |
| early, late | in | force full scale up (early) or down (late) |
| pulse | in | gate from pulsegen |
| en | in | proportional path enable |
| loss | in | reference lost, blocks the output |
| trim3 to trim0 | in | Gm trim, code 8 nominal |
| vctl | out | current into the control node (positive speeds the ring up) |

While the output is on, the current into vctl is positive for vs below vmid.

## 3 Setting the gain

I(rbias) is set by the single resistor xrb (l = 3.33 um), and each tail takes half of it. The forced full-scale output current is half of I(rbias) and scales as 1/l of xrb. The kick per pulse corresponds to a lower current because the output needs part of the pulse to turn on. The trim adds conductance between the pair sources in binary steps on top of xrh, which alone gives code 0. About 15 kOhm of pair and switch resistance sits in series with the network, so the top of the range is compressed.

The block was scaled to three times its first current for the loop's gain (design note "gm: proportional gain a third of the plan"). rbias and the degeneration network are a third as long, and every device that carries signal current is three times as wide, except the input pair, whose gate load the sampler sees.

The gm bench first held vs and vmid around 0.9 V and vctl at 0.75 V from an ideal source through 100 Ohm. In that condition the present circuit draws 43 uA in I(rbias) at tt (operating point at vs = vmid = 0.9 V), and at trim 8 `make design DESIGN_BENCHES=gm CORNER=tt` gave 3.61 fC at vs - vmid = -0.15 V, -3.23 fC at +0.15 V and -0.49 fC at 0 V, with clipping at 9.3 fC below vmid and -11.7 fC above it. These figures are not repeated in the present bench (Section 4), whose common mode and control node are those of the loop.

## 4 Results

### 4.1 Design bench

The gm bench runs one 20 ns transient per case, each from its own operating point, with pulsegen driven from a kit buffer. vs and vmid are driven around 0.75 V, the loop's held common mode, through 1 kOhm each. vctl is the ctrl block in lock (output gate on its filter, the DAC's mean current at code 64 from a sink), loaded by gate copies of the ring's three starving nfets and an estimated 8 fF of route. This puts V_ctl at 1.03 V at tt, 1.11 V at ss and 0.97 V at ff, inside the loop's 0.9 to 1.25 V. The charge is the integral of the current into vctl over the whole 20 ns.

The charges at trim 8 are given in the next table, from `make design DESIGN_BENCHES=gm CORNER=C` at each corner on 21 December (design note "gm: asymmetric kick at the loop's operating point").

| Corner | V_ctl (V) | q at vs - vmid = -150 mV (fC) | q at 0 (fC) | q at +150 mV (fC) | early (fC) | late (fC) |
|---|---|---|---|---|---|---|
| tt | 1.03 | +3.60 | -0.88 | -5.04 | +16.4 | -18.7 |
| ss | 1.11 | +3.67 | -1.10 | -5.62 | +18.5 | -21.0 |
| ff | 0.97 | +3.33 | -1.24 | -5.42 | +15.3 | -18.7 |

The kick is asymmetric at this operating point. Below vmid it clips at about +5.3 fC at tt from -300 mV on, while above vmid it keeps growing to -13.6 fC at +750 mV, so the two signs differ by about 1.4 times at 150 mV. The charge at vs = vmid is 5 to 8 % of a forced kick.

### 4.2 Small-signal gain and trim range

The model bench measures the small-signal charge per volt of vs - vmid from two held levels at -40 and +40 mV through the sampler, with V_ctl on the ctrl block at the lock code. The results are given in the next table, from `make model-cases` on 21 December.

| Corner | Charge per volt, trim 8 (fC/V) | Trim 0 / trim 8 | Trim 15 / trim 8 |
|---|---|---|---|
| tt | 31.1 | 0.84 | 1.14 |
| ss | 32.2 | 0.94 | 1.02 |
| ff | 27.3 | 0.78 | 1.20 |

The trim range is far narrower than the 0.5 to 1.5 that the calibration was first designed for, and at ss the whole trim moves the gain by only 9 %. The law is also not monotonic, since trim 7 lies about 1 % above trim 8 at tt and ff (design note "gm: trim range shrinks at ss and the 7-to-8 step goes backwards"). The small-signal charge per volt is about 1.7 times what the loop needs, and the trim cannot bring it down that far (design note "Model: proportional gain above the plan, trim too narrow to correct it"). Neither has been repaired.

The charge with the output gated (loss = 1 or en = 0) and the response to a sample that arrives from a rail have not been recorded for the present circuit.

## 5 Size and power

The block has 41 MOSFET instances (44 devices, with three m = 2 instances) and 6 res_xhigh_po resistors. Its supply power is 217 uW at tt in the refloss bench with the reference running and early held (`signoff sim signoff/pll.toml refloss --corner tt`), a figure taken before that bench loaded gm with the ctrl block and not repeated since.

## 6 Limits

The clip level for a sample below vmid is lower than the one above it at the loop's common mode, and the two signs of a 150 mV error differ by about 1.4 times (Section 4.1). The loop model must therefore take the charges as measured at each corner. The cause has not been probed in the bench.

The proportional gain is about 1.7 times what the loop needs, and the trim spans only 0.78 to 1.20 of trim 8 at the widest corner (Section 4.2), so the calibration cannot correct it.
