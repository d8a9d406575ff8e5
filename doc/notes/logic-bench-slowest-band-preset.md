# Logic bench: cal_fail on a target low in the slowest band

The logic bench case cold_start_n12_band_edges (`python3 benches/logic.py`
with tests/cases/model_parameters_tt.json) scales the ring table by 1.331,
so that N = 12 (600 MHz) sits at code 0 of band 6. Band 7, the slowest, then
runs from 547 to 860 MHz and holds the target at code 14. The calibration
interpolates the preset along a straight line through its counts at codes 32
and 96, and the ring's frequency rises steeply below code 32, so the preset
comes out at 2.5. That is below the lowest preset of 8, there is no slower
band to move to, and cal_fail is raised although the target lies inside
band 7. The cycle model of the logic in model/loop_model.py fails in the
same way on the same table, so the cause is the straight-line preset (design
note on preset interpolation), not the RTL.

Repaired by the third gain count at code 8 when the target lies below the
count at code 32 (design note "Calibration: preset from a third count on the
curved ring"). The case passes in the logic bench on the repaired RTL
(`python3 benches/logic.py`, 21 December).
