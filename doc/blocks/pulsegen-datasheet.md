# pulsegen datasheet

## 1 Design

pulsegen gives gm its gate pulse. Two delay stages set the start after the refl rising edge and three more set the width, and a NAND with an output inverter forms pulse = start and not stop. Every stage is an inverter of the tap-buffer kind (nfet_01v8 and pfet_01v8, L = 0.15 um) loaded by an nfet and a pfet gate, so the width follows the same device speed as the slope of the sampled tap and the product of slope and width tracks over corners. A falling refl edge gives no pulse.

## 2 Ports

The ports are listed in the next table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| refl | in | Schmitt-buffered reference |
| pulse | out | gate for gm, high for T_p after the start delay |

## 3 Results

The gm bench measures both times with refl from a sky130_fd_sc_hd__buf_2 and gm as the load, at vdd/2 on refl and pulse. The following table gives the results of `signoff sim` with the gm bench at each corner.

| Corner | Start delay (ns) | T_p (ns) |
|---|---|---|
| tt | 0.93 | 1.02 |
| ss | 1.30 | 1.41 |
| ff | 0.71 | 0.78 |
| ss_cold | 1.24 | 1.39 |
| ff_hot | 0.86 | 0.88 |

The start delay stays within 1.0 ns +-0.3 ns at every corner, with about 4 ps to spare at ss and 6 ps at ff.

## 4 Size and power

The block has 26 MOSFET instances, of which 10 are gate loads. Its supply power in the refloss bench at 50 MHz is 34.5 uW at tt, 31.9 uW at ss, 37.9 uW at ff, 29.2 uW at ss_cold and 33.8 uW at ff_hot.
