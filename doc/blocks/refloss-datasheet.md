# refloss datasheet

## 1 Design

refloss flags a lost reference. A 0.4 pF MIM capacitor charges from vdd through a res_high_po resistor, and each rising edge of refl discharges it through an nfet for about 0.8 ns. A divider of two equal res_xhigh_po resistors sets the trip at vdd/2, so the ramp trips ln(2)·R·C after the last edge, independent of vdd and of the devices. The charge resistor is res_high_po because ngspice applies its temperature coefficient, and the divider is a ratio, in which the coefficient cancels. A five-transistor comparator with an lvt pair compares the ramp with the trip level, and two inverters square its output into the set input of a cross-coupled NOR latch. The latch output is loss.

Only clear resets the latch. A returning reference edge restarts the ramp, which removes the set input, but the flag stays high until the logic pulses clear. While the reference is absent and clear is high, loss is low for the length of the clear pulse and returns high when it ends. The latch powers up in either state, so the logic must clear it once the reference runs.

## 2 Ports

The ports are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| refl | in | Schmitt-buffered reference from refbuf, rising edges reset the ramp |
| clear | in | active high, resets the flag |
| loss | out | set-reset flag, high after the reference is lost |

## 3 Devices

The next table gives the sizes that set the delay.

| Item | Device | Value |
|---|---|---|
| Charge resistor | res_high_po, w = 0.35 um, l = 104.5 um | about 105 kOhm at tt |
| Ramp capacitor | cap_mim_m3_1, 14 um by 14 um | about 0.40 pF at tt |
| Trip divider | 2 x res_xhigh_po, w = 0.35 um, l = 38 um | vdd/2, 3.2 uA |
| Discharge | nfet_01v8, W = 3 um | reset pulse about 0.8 ns |

The block has 37 MOSFET instances, of which 6 are gate loads in the reset delay.

## 4 Results

The refloss bench drives the reference from a sky130_fd_sc_hd__clkbuf_4 into refbuf and takes refl from refbuf. It runs 23 cycles at 50 MHz with a clear pulse after the third edge, stops the reference, sends a 0.5 ns runt at 540 ns and three full cycles from 580 ns without clear. gm and pulsegen are wired as in the loop with early held high. flag_delay_ns is measured from the last refl rising edge to loss, both at vdd/2. false_flags counts loss assertions from the end of clear to one period after the last edge. prop_leak_pct is the worst charge into vctl in a 20 ns window after the flag or around each returning edge, as a share of the mean full-scale kick while the reference runs. V_ctl is the ctrl block's node at the loop's operating point, fed by a current sink in place of the DAC at code 64 and loaded by gate copies of the ring's starving devices, and vmid and vs sit at 0.75 V. The following table gives the results of `signoff sim signoff/pll.toml refloss --corner C` on 21 December.

| Corner | flag_delay_ns | false_flags | prop_leak_pct | V_ctl | Kick (fC) |
|---|---|---|---|---|---|
| tt | 35.46 | 0 | 0.0002 | 1.035 V | 16.24 |
| ss | 46.90 | 0 | 0.19 | 1.114 V | 18.63 |
| ff | 26.77 | 0 | 0.0000 | 0.974 V | 15.04 |
| ss_cold | 43.54 | 0 | 0.0001 | 1.043 V | 16.32 |
| ff_hot | 29.53 | 0 | 0.069 | 1.032 V | 15.49 |

The delay lies between 25 and 50 ns at every corner and at both crossings, as Architecture, Section 4 requires. 

## 5 Limits

The trip divider and the comparator's bias resistor are res_xhigh_po, whose temperature coefficient ngspice does not apply. The divider's coefficient cancels in its ratio, but the comparator's speed over temperature is not simulated.
