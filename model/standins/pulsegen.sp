* ----------------------------------------------------------------------------
* pulsegen.sp   Behavioural stand-in of the pulse generator
* ----------------------------------------------------------------------------

.subckt pulsegen vdd vss refl pulse
.model tolevel adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tovolts dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model onset d_buffer(rise_delay=1n fall_delay=1n)
.model width d_buffer(rise_delay=1n fall_delay=1n)
.model and2 d_and(rise_delay=1p fall_delay=1p)

aref [refl] [drefl] tolevel
astart drefl start onset
astop start stop width
apulse [start ~stop] dpulse and2
aout [dpulse] [pulse] tovolts
.ends pulsegen
