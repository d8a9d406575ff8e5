# Enable dip between clock edges

A dip of enable between two clk edges took gate_en down at once but never reached the enable synchroniser, so the logic stayed locked while the output gate was closed. The first fix cleared both synchroniser flops without a clock, so that enable_sync fell at once. The logic bench case enable_fall_around_gate_request then failed at two of its runs (`signoff sim signoff/pll.toml logic`, 21 December) with band, bias and DAC reset before the gate's acknowledge had crossed its two flops. The sequencer trusts ack_sync at once only because enable_sync falls two edges after gate_en.

Enable low now sets a flag without a clock, and the flag reaches the sequencer through two flops, two edges after the dip, as a longer low does. The flag clears while the logic is in reset. The cocotb case enable_dip_between_edges_restarts (a 6 ns dip 3 ns after clk falls) resets and restarts the logic, and enable_fall_around_gate_request passes again.
