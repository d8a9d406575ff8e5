* ----------------------------------------------------------------------------
* tapbuf.sp   Behavioural stand-in of the tap buffers
* ----------------------------------------------------------------------------

.subckt tapbuf vdd vss tap2 tap1 tap0 taps clkr1 clkr0 clkd clko
.param delay=80p

* sampled tap with the receiver's delay
bfirst first vss v = v(vdd) / 2 * (1 + tanh(8 * (v(tap0) - v(vdd) / 2) / v(vdd)))
rdelay first slow 1k
cdelay slow vss {delay / 1k}
btaps taps vss v = v(vdd) / 2 * (1 + tanh(8 * (v(slow) - v(vdd) / 2) / v(vdd)))

* clocks
bclkd  clkd  vss v = v(taps)
bclko  clko  vss v = v(taps)
bclkr0 clkr0 vss v = v(vdd) / 2 * (1 + tanh(8 * (v(tap1) - v(vdd) / 2) / v(vdd)))
bclkr1 clkr1 vss v = v(vdd) / 2 * (1 + tanh(8 * (v(tap2) - v(vdd) / 2) / v(vdd)))
.ends tapbuf
