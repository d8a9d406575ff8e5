# Model: proportional gain above the plan, trim too narrow to correct it

The plan centres the loop gain per cycle at 0.19 after trim, which gives
about 1.7 MHz. On the block tables that the model bench measures at each
corner (tests/cases/model_parameters_tt.json, _ss and _ff, written by
`benches/model_bench.py --write-case`), the sampled loop model gives the
following after the logic's own trim (`python3 -m model.loop_model TABLE`,
21 December).

| Corner | beta at trim 8 | trim | beta after trim | bandwidth, worst N | peaking, worst N |
|---|---|---|---|---|---|
| tt | 0.326 | 7 | 0.330 | 3.21 MHz (N = 12) | 1.64 dB (N = 20) |
| ss | 0.231 | 15 | 0.236 | 2.10 MHz (N = 20) | 2.81 dB (N = 12) |
| ff | 0.414 | 2 | 0.352 | 3.39 MHz (N = 16) | 2.15 dB (N = 12) |

Three causes were found.

- The small-signal charge per volt of gm is about 1.7 times what the plan
  needs. gm was scaled threefold from a settling-run reading of about 0.07 a
  cycle (design note "gm: proportional gain a third of the plan"), but that
  reading was taken at about 70 ps of edge error, where the held sample
  (5.1 mV/ps at tt) lies beyond gm's linear range, so it measured a share of
  the clipped kick and not the small-signal gain.
- The trim moves gm by only 0.84 to 1.14 at tt, 0.94 to 1.02 at ss and 0.78
  to 1.20 at ff, where the plan assumed about 0.5 to 1.5 (design note
  "gm: trim range shrinks at ss and the 7-to-8 step goes backwards"). With the degeneration now a
  third of its first value, the input pair's own transconductance sets much
  of the gain, so the trim resistors have little left to act on.
- The peaking comes from the integral path. Its gain per cycle is one unit
  of the 9-bit fraction times the ring's gain per code, which at N = 12 sits
  on the steep low-code part of the ring's curve, against a proportional
  gain that is low at ss. The model linearises the comparator as a bang-bang
  detector at 8.7 ps of edge jitter, so the figure also rests on that
  assumption.

Not yet repaired. The repair needs gm's small-signal gain lowered by about
1.7 times with its full scale kept (more degeneration at the same tail
current), a degeneration that dominates the pair again so that the trim
spans what the corners need, and an integral step of half a unit (one more
fraction bit in the accumulator), each checked with the model bench at tt,
ss and ff and then in the loop bench. This is the first recorded attempt at
the rows bandwidth and peaking.
