# Model: sampling-mode window keeps the whole phase error

In sampling mode the model reads early and late from the edge error accumulated since the last divider load, so the window acts as a phase-frequency detector with unlimited range. The divider's window in silicon repeats every divider period, one reference period at lock, so once the divider has slipped half a period against the reference the qualifier reads the other side again.

The slip cases show how much the model leans on this. In a model run on the tt table that stepped the ring 3 % fast from lock at N = 16, the edge error reached about -65 ns during acquisition. An earlier version of the logic bench case missing_edge_in_end_code_count, which stepped the ring 3 % fast to bring the code to 0, reached about -5 us, where the model still read late on every cycle. In the logic bench the relocks after 2 and 3 % steps took 1,100 to 2,700 cycles (`signoff sim signoff/pll.toml logic`, 21 December). With a window that repeats, a frequency error of that size would read early and late in turn, and whether acquisition pulls in from it has not been simulated. The window in the model should repeat every divider period, and the model's lock and relock figures should be taken again with it. Neither is done.
