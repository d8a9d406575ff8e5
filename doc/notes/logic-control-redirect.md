# Comparison in a .control let

The first version of tests/cases/logic_cosim_smoke.sp decoded the bridged read data with expressions such as `let b = (c0 > 0.9)`. In a .control block ngspice takes `>` as an output redirect, so each line wrote a file named after the threshold into the working directory and the decoded values were missing (plain `ngspice -b`, no corner). The deck now uses the `gt` operator, which compares without a redirect.
