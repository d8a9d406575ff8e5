# Band check resumed from a drifted phase and repeated

The logic bench case missing_edge_in_end_code_count (`python3 benches/logic.py --case missing_edge_in_end_code_count`, tt table, 21 December) holds the code at 0, moves the target to code 4 of band 3, 2.6 % above code 0, and drops one reference edge in the first half of the band check. The halves read 266 and 251, were counted again at 251 and 251, and the check found the target inside the band, so the missing edge did no harm. The loop then never relocked within 5,000 cycles. During the check the proportional path is off and the ring ran 2.6 % slow for about 90 cycles, both halves counted twice, so the edge error had grown to about +35 ns when acquisition resumed. The integral path overshot, the error swung between about +50 ns and -40 ns, the code between 0 and 8, and each swing held the code at 0 for 16 cycles and started another check.

Acquisition now resumes after a check with a divider restart, as every entry into acquisition has one, so the window starts again on the ring edge nearest the sampling instant. The same case then relocked at code 4 of band 3, 720 cycles after the check, and the whole logic bench gave failures = 0 and miscount_escapes = 0.
