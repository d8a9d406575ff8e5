# $isunknown of a variable bit select in Icarus

The reset testbench first tested each output bit with `$isunknown(outputs[c*OUTPUT_BITS + i])` and reported all 344 bits unknown, although the same outputs printed as known values (python3 benches/reset.py, Icarus 13.0, no corner). A two-line check showed that Icarus returns 1 for `$isunknown` of any bit select with a variable index, even of a vector that holds only zeros. The testbench now copies each bit into a one-bit variable and tests that.
