# Tap buffers: divider clock too far ahead of taps

clkd was first picked off the sampled chain five stages after the head and
rose 49 ps before taps at tt, against the 50 ps that the divider contract
allows. It would have left the limit at the slow corner.

clkd is now picked off the last chain stage before the taps driver and is
buffered by two stages, which puts it 30 ps after taps at 0.6 and 1.0 GHz.
