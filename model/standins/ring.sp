* ----------------------------------------------------------------------------
* ring.sp   Behavioural stand-in of the ring oscillator
* ----------------------------------------------------------------------------

* Fitted to the transistor ring at typical: band 3 runs 627, 853 and 971 MHz
* at codes 0, 64 and 127, about 800 MHz at code 45.7 as in the loop deck,
* and the other bands scale as at code 64.
.subckt ring vdd vss vctl band2 band1 band0 tap2 tap1 tap0
.param vthr=0.6 gdiode=1m mirror=2.85 ioffset=49.8u ilsb=0.639u

* band code and its frequency ratio to band 3
bband band vss v = (v(band2) > 0.9 ? 4 : 0) + (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0)
bratio ratio vss v = v(band) < 0.5 ? 1.623 : v(band) < 1.5 ? 1.342 : v(band) < 2.5 ? 1.148 : v(band) < 3.5 ? 1
+ : v(band) < 4.5 ? 0.893 : v(band) < 5.5 ? 0.800 : v(band) < 6.5 ? 0.727 : 0.665

* DAC code that the control voltage stands for
bcode code vss v = max(((v(vctl) - {vthr}) * {gdiode} / {mirror} - {ioffset}) / {ilsb}, -40)

* frequency in GHz
bfreq freq vss v = 1e-3 * v(ratio) * (627.0 + 4.389 * v(code) - 0.01323 * v(code) * v(code))

* phase in cycles
aphase freq phase integrate
.model integrate int(gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 out_ic=0)

* taps one third of a cycle apart, tap2 rising after tap0
btap0 drive0 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * v(phase))))
btap1 drive1 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * (v(phase) + 1 / 3))))
btap2 drive2 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * (v(phase) - 1 / 3))))

* output resistance, which also gives the deck's .ic a matrix element
rtap0 drive0 tap0 100
rtap1 drive1 tap1 100
rtap2 drive2 tap2 100
.ends ring
