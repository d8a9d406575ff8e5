* ----------------------------------------------------------------------------
* refloss.sp   Behavioural stand-in of the reference-loss detector
* ----------------------------------------------------------------------------

.subckt refloss vdd vss refl clear loss
.model tolevel adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tovolts dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model latch d_srlatch(sr_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model reset sw vt=0.9 vh=0.01 ron=100 roff=1e12

* ramp of 35 ns to mid-rail, cleared while refl is high
bcharge vss ramp i = 1p * 0.9 / 35n
cramp ramp vss 1p
sreset ramp vss refl vss reset
btrip trip vss v = v(ramp) > 0.9 ? 1.8 : 0

ain [trip clear] [dtrip dclear] tolevel
aone one_high logic_one
.model logic_one d_pullup
alatch dtrip dclear one_high NULL NULL dloss nloss latch
aout [dloss] [loss] tovolts
.ends refloss
