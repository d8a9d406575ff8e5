# gm: pair sources slewed after a sample from the high rail

With vs at the high rail both pair sources follow it up by about 0.5 V, and
after the hold only the tail currents pull them back down. With input devices
of W = 4 um the gm bench at ff gave q_step_fall = 0.24 fC against 0.64 fC for
the same sample held, while a sample from the low rail was close to its held
value, because the input device pulls its source up hard.

The input devices are now W = 2 um, which halves the capacitance that the
tails must slew. The same case gives 0.34 fC at ff, and 0.66 fC against
0.69 fC at ff_hot. A sample from the low rail, which is the case in lock,
gives 87 % to 96 % of the held kick at every corner. The narrower pair lowers
Gm at trim 8 by about 2 %.
