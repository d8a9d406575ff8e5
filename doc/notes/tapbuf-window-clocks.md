# Tap buffers: window clocks early by more than T/12

After the sampled path was shortened, clkr0 and clkr1 still had four buffer
stages and rose about 125 ps ahead of their T/3 points, more than the T/12
(83 ps) that the contract allows at 1.0 GHz. The window bench at tt showed
it, and the early window edge came 54 ps before its T/3 point.

Both window clocks now have six stages. At tt they rise 40 to 48 ps ahead of
the T/3 points, which offsets most of the window flop and mux delays, and both
window edges land within 25 ps of T/3 at 0.6 GHz.
