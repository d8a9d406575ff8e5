* ----------------------------------------------------------------------------
* ctrl.sp   Behavioural stand-in of the control node and mirror
* ----------------------------------------------------------------------------

.subckt ctrl vdd vss iint acq vctl
.param gdiode=1m cctl=3.26p vthr=0.6 tfilter=162n mirror=2.85

* input current sensed at vdd
vsense vdd iint 0
bin current vss v = 1e3 * i(vsense)

* low-pass in mA, bypassed in acquisition
rfilter current filtered 1k
cfilter filtered vss {tfilter / 1k}
sbypass current filtered acq vss bypass
.model bypass sw vt=0.9 vh=0.05 ron=37 roff=1g

* diode and C_ctl
bmirror vss vctl i = {mirror} * 1e-3 * v(filtered)
gdiode vctl vss cur = {gdiode} * (v(vctl) - {vthr})
cctl vctl vss {cctl}
.ends ctrl
