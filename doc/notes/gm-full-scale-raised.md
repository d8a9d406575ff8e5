# gm full scale raised for acquisition

With the ring's measured phase gain of 2.2 ps/fC, the first gm (xrb at
l = 19 um, a forced kick of 3.2 fC) moved the phase by only 7 ps a cycle,
so a 200 ps start error took about 28 reference cycles to pull in. Lock
detection allows runs of at most 16 equal signs, so its count could only
start after the pull-in. xrb is now 10 um long, which nearly doubles the
forced kick (5.5 fC, 12 ps) without changing Gm, and the bandwidth with it.
The linear path still clips near 3.3 fC below vmid at trim 8, which the
sampled slope of 12.5 mV/ps reaches at about 45 ps of error.
