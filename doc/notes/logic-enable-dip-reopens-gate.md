# Short enable dip reopened the output gate

The first cut took the gate request away by gating it with the enable pin alone. When enable dipped low for one reference cycle, the pin was high again before the two-flop synchronizer had shown the dip to the sequencer, so for one cycle the request was still set and gate_en rose again while the logic was heading into reset. The cocotb case short_enable_dip_restarts in tests/cocotb/logic_enable.py showed gate_en high 40 ns after the dip (Icarus, no corner). The request now also passes a flop chain that enable low clears without a clock and that lets it through only after the pin has been high for two edges while the sequencer runs, so a dip keeps the gate closed until the logic has reset.
