# Stale lock flags after a state change

The lock detector's counters were cleared by a registered flag one cycle after each change of state. On a miscount in lock the loop returned to acquisition, and in that first cycle the detector still showed the old inside count of 64, so lock was declared again at once and the loop went back to sub-sampling at the wrong frequency. The cocotb case fll_counts_and_miscount in tests/test_logic_lock.py showed it (logic bench, no corner). The sequencer now ignores lock_found and lock_lost while the clear flag is high.
