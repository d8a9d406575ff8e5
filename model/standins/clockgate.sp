* ----------------------------------------------------------------------------
* clockgate.sp   Behavioural stand-in of the output clock gate
* ----------------------------------------------------------------------------

.subckt clockgate vdd vss clko en clk_out ack
.model tolevel adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tovolts dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model gatelatch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)

ain [clko en] [dclk den] tolevel
aretime1 den ~dclk NULL NULL r1 nr1 flop
aretime2 r1 ~dclk NULL NULL r2 nr2 flop
alatch r2 ~dclk NULL NULL open nopen gatelatch
aand [open dclk] dout and2
aout [dout open] [clk_out ack] tovolts
.ends clockgate
