# Clock gate open at power-up

With bias_en held high from the start of the clockgate bench and clko running from 0 ns, the operating point at ss and at ff_hot left a high level in the retiming flops. At the first low phase of clko it reached the latch, so with en low the gate raised ack at 1.04 ns and passed one output pulse from 1.51 to 2.04 ns before it closed again (`signoff sim signoff/pll.toml clockgate --corner ss` and `--corner ff_hot`, schematic). The keepers hold whichever state the supply ramp or the operating point gives them, and no clko edge comes while the ring is stopped. The two masters and the latch node are now pulled to the closed state and the two slaves to zero while bias_en is low, and the bench starts with bias_en low and clko stopped. The post-processor fails any output or acknowledge before the first request.
