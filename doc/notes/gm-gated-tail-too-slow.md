# gm: gated tail too slow for a 1 ns pulse

The first gm switched the two tail currents on with the pulse. In the gm
bench at tt the kick was about 2e-5 fC at every input. With the tails off,
the pair sources floated up to vmid less a threshold and the mirror diodes
went to the rail, so the tail current spent the whole 1 ns pulse slewing those
nodes and no current reached the output mirrors.

The tails and mirrors now run all the time. Only the sources of the two
output devices are switched, and between pulses each output source is tied to
its own gate, so the output is off at zero Vgs and the charge on the switched
node returns to the diode rather than to vctl.
