* ----------------------------------------------------------------------------
* refbuf.sp   Behavioural stand-in of the reference receivers
* ----------------------------------------------------------------------------

.subckt refbuf vdd vss ref refs refl
.param delay=80p

* one pole and a limiter per path
bfirst first vss v = v(vdd) / 2 * (1 + tanh(8 * (v(ref) - v(vdd) / 2) / v(vdd)))
rdelay first slow 1k
cdelay slow vss {delay / 1k}
brefs refs vss v = v(vdd) / 2 * (1 + tanh(8 * (v(slow) - v(vdd) / 2) / v(vdd)))
brefl refl vss v = v(vdd) / 2 * (1 + tanh(8 * (v(slow) - v(vdd) / 2) / v(vdd)))
.ends refbuf
