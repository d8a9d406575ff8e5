# Reset missed with one cycle of enable low

In the first cut the sequencer reset only after the gate request had been absent for two cycles, for enable low as well as for a restart. The flop-state testbench tests/cases/logic_state_tb.sv holds enable low for about one reference cycle after power-up, which was enough before, and the logic then left reset with its flops unknown and came up in calibration instead of acquisition (tests/test_logic_state.py, Icarus, no corner). Enable low takes gate_en down at the pin two cycles before the synchronized enable falls, so gate_ack's synchronized copy already describes a closed gate and can be trusted at once. Only a request dropped by the sequencer itself waits two cycles for it. The eight cycles of enable low that the datasheet requires after power-up still hold when gate_ack is stuck high.
