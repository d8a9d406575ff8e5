# Bias: 20 um pull-down gave a false operating point at ss

The sense node of the start-up circuit was first pulled low by an
sky130_fd_pr__nfet_01v8 of w = 0.42, l = 20 um, to keep its current near
1 uA. With en held high from time zero, the operating point at ss (1.71 V,
125 C) put the sense node at 0.76 V although the mirror copy should have
held it near the supply, and the transient that followed stopped after 1 ns
with a time step too small. The same circuit in a full oscillator deck
failed in the same way, with the diagnostics pointing at the poly resistor
of ctrl.

With the pull-down at l = 4 um (about 7 uA at tt, still well below the 20 uA
mirror copy) the operating point is right at every corner and the transient
runs. The block comment asks for l = 4 um or less.
