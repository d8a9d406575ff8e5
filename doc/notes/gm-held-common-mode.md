# gm: asymmetric kick at the loop's operating point

The gm bench used to hold vmid at 0.9 V and vctl at 0.75 V from an ideal
source through 100 Ohm. In the loop vmid sits near 0.75 V and vctl at 0.9 to
1.25 V. The bench now drives vs and vmid around 0.75 V and loads gm with the
ctrl block in lock (output gate on the filter, the dac's code-64 current
from a sink) and gate copies of the ring's starving nfets, which puts vctl
at 1.03 V at tt, 1.11 V at ss and 0.97 V at ff.

There the kick is asymmetric and carries an offset. At trim 8 the charges
are as follows (`signoff sim` of benches/gm.sp through
`benches/design_config.py`, the same configuration that `make design`
writes).

| Corner | vs - vmid at -150 mV | at 0 | at +150 mV | early | late |
|---|---|---|---|---|---|
| tt | +3.60 fC | -0.88 fC | -5.04 fC | +16.4 fC | -18.7 fC |
| ss | +3.67 fC | -1.10 fC | -5.62 fC | +18.5 fC | -21.0 fC |
| ff | +3.33 fC | -1.24 fC | -5.42 fC | +15.3 fC | -18.7 fC |

Below vmid the kick clips at about +5.3 fC (tt) from -300 mV on, while above
vmid it keeps growing to -13.6 fC at +750 mV, so the two signs differ by
about 1.4 times at 150 mV. Review finding R17 traces this to the tails
leaving saturation at this common mode. The bench did not probe the tails.
The zero-input charge is 5 to 8 % of a forced kick.

The fix named in review finding R17 (a held common mode that keeps the tails
saturated, or a pfet pair) is not made yet. The model must take these charges
as measured at each corner until it is.
