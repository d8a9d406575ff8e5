# Transistor run: restart period counted as a miscount

At tt the transistor run of the loop bench (`signoff sim signoff/pll.toml
loop --corner tt`, 20 December) printed count_error = 4 while every reference
cycle held exactly 16 ring edges. The run started inside an FLL window, with
the divider running on the FLL's own phase, and the forced
switch to sampling restarted it as designed. The divider period across that
restart held 20 ring edges, and the figure took it as a divider period.

The bench now saves div_restart and leaves out any divider period that
overlaps a restart pulse or the reference cycle after it, where the divider
is reloaded. Every other period while div_en is high still counts, so a wrong
ratio or a dropped edge still shows (tests/test_loop_post.py,
test_count_error_leaves_out_a_period_cut_by_a_restart).
