# Ring: band spans too narrow for the corners

The first chain of bias, dac, ctrl and ring was run in an early version of
the oscillator deck with the dac ratio I_max/I_off at 1.38. The ring is
starved lightly, so its frequency rises only about as the 0.35 to 0.45 power
of the control current, and bands 0 and 7 spanned just 12 and 14 % at tt.
With the ring about 30 % slower at ss and 37 % faster at ff, eight such
bands cannot cover 0.6 to 1.0 GHz with overlap.

With the offset branch at 96 LSB (dac ratio 2.2) and a smaller bank, the
lowest frequency at ff was 0.75 GHz, above the 0.6 GHz limit. Enlarging the
bank to fix that, with the offset at 80 LSB, met every row at tt, ss and ff
but left 6.6 % overlap at ss between bands 0 and 1 and a lowest frequency of
0.59 GHz at ff. That first step of a binary-weighted bank is the largest, and
it is largest at ss where the MIM capacitors are high, while the spans are
narrowest at the hot corners.

The offset branch now has 72 LSB, which gives a dac ratio of 2.6 and spans
of 34 to 60 % over the corners. The fixed stage load and the bank unit were
then set so that fmax at ss and fmin at ff have similar margins. The ring
bench meets all three rows at the five corners with at least 15 % overlap.
