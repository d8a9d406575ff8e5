* ----------------------------------------------------------------------------
* ring.sp   Behavioural stand-in of the ring oscillator
* ----------------------------------------------------------------------------

.subckt ring vdd vss vctl band2 band1 band0 tap2 tap1 tap0
.param fcentre=800e6 bandstep=1.16 bandmid=3 vthr=0.6 vnom=0.69

* band code
bband band vss v = (v(band2) > 0.9 ? 4 : 0) + (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0)

* frequency in GHz, linear in the starving overdrive
bfreq freq vss v = 1e-9 * fcentre * pow(bandstep, bandmid - v(band)) * max(v(vctl) - vthr, 0) / (vnom - vthr)

* phase in cycles
aphase freq phase integrate
.model integrate int(gain=1e9 out_lower_limit=-1e9 out_upper_limit=1e9 out_ic=0)

* taps one third of a cycle apart
btap0 tap0 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * v(phase))))
btap1 tap1 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * (v(phase) + 1 / 3))))
btap2 tap2 vss v = v(vdd) / 2 * (1 + tanh(4 * sin(6.283185307 * (v(phase) - 1 / 3))))
.ends ring
