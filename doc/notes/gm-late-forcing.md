# gm: late forcing depended on vs

Forcing full scale by opening one drain and shorting the degeneration only
works when the remaining input device can carry both tails. With late = 1 and
vs = vmid - 0.45 V the B device was nearly off, and the gm bench at tt gave
-0.11 fC against +2.7 fC for early.

A bypass switch from each drain to its own source now carries both tails
while early or late is high, so the forced kick no longer depends on vs or
vmid. The same bench then gave +3.30 fC for early and -3.37 fC for late.
