# Sampling path: sign not settled when read

The first comparator had a standard-Vt input pair on the held common mode of
about 0.8 V and was clocked two stages after a slow sampling clock edge, so it
decided about 0.4 ns after the switches opened. In the phase bench at tt with
mismatch samples, runs that started with sign high still showed it high when
the search read it, and the search failed on 15 of 30 samples.

The input pair is now nfet_01v8_lvt, W = 4 um, L = 0.2 um, and the sampling
clock driver is a three-stage taper, so the switches open within 30 ps. The
comparator is clocked two stages after the switches open, which keeps its
kickback out of the aperture. The bench reads sign well after it settles.
