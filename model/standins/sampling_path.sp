* ----------------------------------------------------------------------------
* sampling_path.sp   Behavioural stand-in of the sampling path
* ----------------------------------------------------------------------------

.subckt sampling_path vdd vss refs taps clkr1 clkr0 divout mode vmid vs sign early late
.model tolevel adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tovolts dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model line d_buffer(rise_delay=100p fall_delay=100p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)

vvmid vmid vss 0.9

* matched delay from refs
areceive [refs divout mode clkr0 clkr1] [drefs ddivout dmode dclkr0 dclkr1] tolevel
adelay1 drefs early_edge line
adelay2 early_edge instant line
adelay3 instant late_edge line

* sampler on the delayed edge
ainstant [instant] [vinstant] tovolts
* track while instant is low, hold while it is high
shold taps vs vss vinstant track
.model track sw vt=-0.9 vh=0.01 ron=1k roff=1e12
cs vs vss 50f

* comparator
bcompare compare vss v = v(vs) > v(vmid) ? 1.8 : 0
acompare [compare] [dcompare] tolevel
asign dcompare settle NULL NULL dsign nsign flop
adelay4 instant settle line

* window flops and mode retiming
awina ddivout dclkr0 NULL NULL wina nwina flop
awinb wina dclkr1 NULL NULL winb nwinb flop
aref_n drefs refs_n invert
amode dmode refs_n NULL NULL mode_r nmode_r flop
asel_a1 [wina nmode_r] sel_a1 and2
asel_a2 [early_edge mode_r] sel_a2 and2
asel_a [sel_a1 sel_a2] edge_a or2
asel_b1 [winb nmode_r] sel_b1 and2
asel_b2 [late_edge mode_r] sel_b2 and2
asel_b [sel_b1 sel_b2] edge_b or2
aearly ~edge_a instant NULL NULL dearly nearly flop
alate edge_b instant NULL NULL dlate nlate flop
aout [dsign dearly dlate] [sign early late] tovolts
.ends sampling_path
