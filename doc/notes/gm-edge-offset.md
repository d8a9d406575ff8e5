# gm: kick offset from the switched output sources

When an output source is switched, its step couples through Cgs onto the
mirror diode node, and the diode needs a few hundred picoseconds to recover.
The sink diode dipped more than the source diode, so at vs = vmid the gm
bench at tt gave +0.36 fC, about 12 % of a full-scale kick.

Each output is now half of its diode (2:1 mirrors), which shrinks the dip, and
the standard-Vt source mirror recovers faster than the long lvt device did.
At vs = vmid and trim 8 the bench now gives -0.13 fC at tt and at most
-0.20 fC (ff), about 6 % of a full-scale kick.
