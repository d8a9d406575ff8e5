# Bias: regular pfet mirror out of headroom

The first bias core used sky130_fd_pr__pfet_01v8 at l = 1 um for its mirror.
A standalone transient of the bias at tt settled at 22 uA with the follower
drain at 0.60 V, far below the intended operating point. A dc sweep of the
device showed why: the long regular pfet needs about 1.2 V of gate drive for
20 uA at tt and more at ss_cold, so the diode alone took the whole 1.8 V
supply and the core never reached regulation.

The mirror was changed to sky130_fd_pr__pfet_01v8_lvt at the same length,
which carries 20 uA at about 0.75 V (tt) and 0.95 V (ss_cold). The same bench
then regulated at every corner with the follower drain near 1.3 V. The
regular pfet is kept only for the enable and start-up switches, where the
threshold does not matter.
