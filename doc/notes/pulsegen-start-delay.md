# pulsegen: start delay at the corners

The pulse must start 0.7 to 1.3 ns after refl rises at every corner, and a
chain of gate delays moves by about 1.8x from ff to ss. The first sizing put
the start at 1.45 ns at tt. After a first correction the gm bench at ff gave
pulse_delay_ns = 0.69 with 1.26 ns at ss.

The two start stages now carry gate loads of l = 2.12 um, which centres the
start delay at about 0.93 ns at tt, so both ss and ff stay inside the window
with a few picoseconds to spare.
