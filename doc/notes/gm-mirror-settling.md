# gm: mirrors did not settle after a sample from a rail

Between samples vs tracks the ring tap, so the input pair can sit at either
rail until about 1 ns before the pulse. With the mirrors free to turn off,
the side that had been off needed several nanoseconds to come back. The gm
bench at tt gave -0.87 fC for a step from 1.8 V to vmid - 0.15 V, where the
held input gives +0.84 fC.

Each mirror diode now carries a bleed of half a tail from the bias, so
neither mirror turns off. The two bleeds cancel at the output and flow only
during the pulse. The sink mirror was also shortened to L = 0.5. The same
steps then gave +0.79 fC and -0.80 fC against +0.84 fC and -0.95 fC held.
