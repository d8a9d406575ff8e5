# Model bench: the ring rests at a false operating point

With gm's bias resistor planted at the first cut's length (the fault
gm_bias_resistor_unscaled), `signoff sim signoff/pll.toml model --corner tt`
stopped in its slope runs with "0 rising edges after 5.00 ns". In the run at
0.8 GHz, tap0 rose once and then stayed at 1.80 V. The deck's operating
point, taken with `.ic v(tap0)=0`, had put the band-2 plate of stage 2
(xring.xstage2.sw2) at 131.7 V. A bench that crashes does not catch a
planted fault, so the fault would have passed unseen.

This is the false operating point that the phase bench also met (design
note "Phase bench: the ring does not start in one sample at ss"). The body
of the kit's res_xhigh_po turns negative above about 115 V, so the plate
hold resistors give the ring a second solution in which one plate sits at
over 100 V, and the transient rests there. Which solution Newton finds
from a rail .ic depends on small changes in the rest of the circuit.

The model bench keeps its rail start, because its tables and the loop
bench's fit error were taken that way, but it now seeds tap1, tap2 and
every band plate with `.nodeset` at the level that tap0 low gives them (0,
1.8 and 0 V for stages 0, 1 and 2). The fault run then measured every
block and the model gave lock_time and relock_time of 100 us at tt, which
fails both rows. Without the fault the bench gave the same table to within
1e-5, except one held slope of the 0.6 and 1.0 GHz runs, which moved by
0.6 %, and bandwidth_mhz moved from 3.07 to 3.05 MHz at tt.

Runs: `signoff sim signoff/pll.toml model --corner tt` on a copy with the
fault's patch applied, before and after the seeds, and on the project
after the seeds, 21 December.
