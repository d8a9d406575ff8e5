# Bias: start-up device that never released

Two start-up circuits failed in standalone transients of the bias before the
present one.

The first joined the mirror gate to the reference drain through an nfet while
the sense node was high. The loop then found a second stable state at tt with
the reference gate at 0.14 V, the sense node still high and the start-up
device still on. The second pulled the mirror gate towards ground. Its
current (about 25 uA at l = 4) held the mirror gate at 0.4 V, which starved
the follower of drain voltage, so the reference nfet never turned on and the
sense node never fell.

The start-up now injects a small current into the reference drain through a
weak pfet. The sense node is pulled low by a long nfet and pulled high by a
copy of the mirror current, so the kick stops once the core runs. The enable
pulls the sense node high, which keeps the kick off while the block is
disabled. The same bench starts at all five corners.
