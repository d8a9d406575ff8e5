* ----------------------------------------------------------------------------
* divider.sp   Behavioural stand-in of the divider, N = 16 only
* ----------------------------------------------------------------------------

.subckt divider vdd vss clkd refs en restart ratio4 ratio3 ratio2 ratio1 ratio0 gate divout
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
.model tolevel adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model tovolts dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model toggle d_tff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model high d_pullup
.model low d_pulldown

ain [clkd refs en restart] [dclk drefs den drestart] tolevel
ahigh one high
alow zero low

* restart armed on refs falling, loaded on the clkd falling edge after refs rises
aarm drestart ~drefs NULL NULL armed narmed flop
ago armed drefs NULL NULL go ngo flop
aload1 go ~dclk NULL NULL go1 ngo1 flop
aload2 go1 ~dclk NULL NULL go2 ngo2 flop
aload [go1 ngo2] load and2

* four-bit synchronous count, held at zero through the load cycle
at0 one dclk NULL load q0 nq0 toggle
at1 q0 dclk NULL load q1 nq1 toggle
aq01 [q0 q1] q01 and2
at2 q01 dclk NULL load q2 nq2 toggle
aq012 [q01 q2] q012 and2
at3 q012 dclk NULL load q3 nq3 toggle

* divout high for counts 13 and 14, one clkd edge later
a13 [q0 nq1 q2 q3] c13 and2
a14 [nq0 q1 q2 q3] c14 and2
adecode [c13 c14] decode or2
adiv decode dclk NULL load dq ndq flop
aen [dq den] ddivout and2
aout [ddivout zero zero zero zero zero zero zero zero zero zero zero] [divout
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] tovolts
.ends divider
