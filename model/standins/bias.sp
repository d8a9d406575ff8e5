* ----------------------------------------------------------------------------
* bias.sp   Behavioural stand-in of the bias generator
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ibias
bbias vdd ibias i = 10u * (v(en) > 0.9)
.ends bias
