# Sampling path: n-only sampler clips and slows at the cold slow corner

The first sampler was an nfet_01v8_lvt switch. It passes at most about 1.1 V,
and at mid-rail its resistance rose from 1.5 kOhm at tt to 7 kOhm at ss_cold,
so the held node tracked taps with a lag of several hundred picoseconds. The
phase bench gave +23 ps at ss_cold against -15 ps at tt.

The sampler, its vmid twin and the replica in the matched delay are now
transmission gates of nfet_01v8_lvt (W = 6 um) and pfet_01v8_lvt (W = 6 um,
L = 0.35 um). The tap output stage was widened to n2/p4 so that taps and the
replica node rise faster.
