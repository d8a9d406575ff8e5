# Reference receiver

## 1 Design

The reference pin drives two receivers in parallel. The sampling receiver has
no hysteresis. Its first stage is an exact copy of the load that tapbuf puts on
each ring tap (nfet 1.0 um, pfet 2.0 um, both 0.15 um), so the reference edge
and the sampled ring edge are detected at the same trip point. Its second
stage (n2/p4) is the same as the tap second stage in tapbuf, which carries a
copy of the refs load. refs is in phase with ref and feeds the sampling path
and the divider.

The logic receiver is a six-transistor Schmitt trigger followed by an
inverter and a kit sky130_fd_sc_hd__clkbuf_4. refl is in phase with ref and
clocks the logic, pulsegen and refloss. A Schmitt input trips well away from
mid-rail, so it is never in the sampling clock path.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Dir    | Function                                                |
|------|--------|---------------------------------------------------------|
| vdd  | supply | 1.8 V                                                   |
| vss  | supply | ground                                                  |
| ref  | in     | reference pin, driven by a kit clock buffer             |
| refs | out    | sampling reference, no hysteresis, in phase with ref    |
| refl | out    | logic reference after the Schmitt trigger, in phase     |

## 3 Loads and results

refs is designed for the refs route of pll_core (15 fF) plus the divider
input (about 6 fF), the matched delay input and the mode retime inverter.
tapbuf copies this load on the second stage of tap0, so a change of the
divider's refs input or of the route must be copied there.

The measured values at tt are given in the next table (schematic, window
bench deck with a slow ramp and an 800 MHz transient).

| Item                                         | Value     |
|----------------------------------------------|-----------|
| refs trip point on a slow ramp               | 0.91 V    |
| refl rising threshold                        | 1.18 V    |
| refl falling threshold                       | 0.66 V    |
| ref to refs, rising, clkbuf_4 drive          | 110 ps    |
| ref to refl, rising, 30 fF load              | 235 ps    |
| power at 50 MHz with the bench loads         | 0.017 mW  |
| transistors                                  | 12, and one kit clkbuf_4 |

The refs delay over corners, taken with the same drive, is 97 ps at tt, 128 ps
at ss and 77 ps at ff in the exploration deck. Only its difference from the
tap head matters, and that is part of the static phase error in the sampling
path datasheet.
