# refloss: xhigh_po temperature coefficient not simulated

The kit's res_xhigh_po model carries tc1 = -2.47e-3/K on its body, but
ngspice does not apply it to the body as the model writes it. An operating
point of 10 um of xhigh_po (w = 0.35) gives 73.48 kOhm at 27 C, 73.44 kOhm
at 125 C and 73.47 kOhm at -40 C, while res_high_po moves by +6 % and -3 %.
The refloss delay over corners therefore follows only the R and C corners
(about 0.75x to 1.3x).

If the silicon follows the model card, R rises by about 18 % at -40 C and
falls by about 20 % at 125 C. The delay would then span about 22 ns at ff_hot
to 56 ns at ss_cold, outside the 25 to 50 ns that Architecture, Section 4
asks for, though still inside the 60 ns of the specification and above the
20 ns reference period. The charge resistor rch is now res_high_po (w = 0.35 um, l = 104.5 um,
about 105 kOhm), whose coefficient ngspice applies. The refloss bench
(`signoff sim signoff/pll.toml refloss --corner C`, 21 December) gives 35.5,
46.9, 26.8, 43.5 and 29.5 ns at tt, ss, ff, ss_cold and ff_hot. The trip
divider is a ratio of two xhigh_po pieces, so their coefficient cancels. The
comparator's bias resistor is still xhigh_po, so its speed over temperature
is not simulated.
