# Sampling path: p switch opened before the n switch

The p half of the sampler was first driven from the clock stage ahead of ckn.
It opened about 50 ps before the n half, and for that time the held node
tracked taps through the n device alone, while the replica in the matched
delay kept both devices on. At ff the phase bench gave -37.6 ps against
-15 ps at tt.

ckp is now the inverse of ckn, so the p switches open just after the n
switches and the sampled node and the replica see the same conductance up to
the aperture.
