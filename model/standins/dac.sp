* ----------------------------------------------------------------------------
* dac.sp   Behavioural stand-in of the current DAC
* ----------------------------------------------------------------------------

.subckt dac vdd vss ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0 iout
.param ioffset=49.8u ilsb=0.639u

rbias ibias vss 100k
bcode code vss v = 16 * ((v(therm6) > 0.9) + (v(therm5) > 0.9) + (v(therm4) > 0.9) + (v(therm3) > 0.9)
+ + (v(therm2) > 0.9) + (v(therm1) > 0.9) + (v(therm0) > 0.9))
+ + 8 * (v(bin3) > 0.9) + 4 * (v(bin2) > 0.9) + 2 * (v(bin1) > 0.9) + (v(bin0) > 0.9)
bsink iout vss i = ({ioffset} + {ilsb} * v(code)) * min(max(v(iout) / 0.2, 0), 1)
.ends dac
