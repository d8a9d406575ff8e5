.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

Design review
=============

1 Findings of the plan review
-----------------------------

The plan was reviewed before circuit work by reviewers who had only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix taken into the design, and the test or run that covers it
today. A finding whose covering part is not built yet names that part and
stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Window edges retimed on falling edges of the sampled tap leave a
       stable false balance 625 ps off the target edge at N = 16.
     - serious
     - A and B are retimed on two ring taps one stage apart (clkr0, clkr1),
       a window of about +-T/3.
     - benches/window.sp (``make design``) gives the margins at 0.6 and 1.0 GHz at tt, ss and ff; the loop bench (row lock_typical) locks through the window at tt, ss and ff. Row lock_time (model bench) is the worst over 31 start phases across a reference period at N = 12, 16 and 20. The recorded acquisition runs at ss and ff are pending (acquisition_runs).
   * - R2
     - Coarse divider counts leave 156 ps of drift per cycle after the
       preset, and acquisition takes about 26 us.
     - serious
     - Ring-cycle counts in a gated window, mirror bypassed and a high
       integral gain in acquisition, presets kept within codes 8 to 119.
     - Ring-cycle count in ip/divider.sp (divider bench); cocotb cases search_and_preset, preset_out_of_range_moves_band, low_target_in_slowest_band, high_target_in_fastest_band and middle_target_off_the_line in tests/test_logic_cal.py; rows lock_time and relock_time (model bench, worst preset error in the band each start phase calibrates to); logic bench cases cold_start_n12/16/20_band_edges. A third gain count on the target's side now sets the preset (design note "Calibration: preset from a third count on the curved ring").
   * - R3
     - Bandwidth and peaking after trim move with the loop gain over corners.
     - serious
     - The counted gain scales the transconductor and the integral step,
       Gm and I_LSB share one resistor type, T_p is made of tap-buffer gates.
     - Trim from the counted gain in tests/test_logic_cal.py; rows bandwidth and peaking (model bench, after the logic's own trim, worst over N) with beta_trimmed printed. Both rows miss at some corners and stand on the pending list (design note "Model: proportional gain above the plan, trim too narrow to correct it").
   * - R4
     - A Schmitt receiver in the sampling-clock path moves the static phase
       error by +-56 ps over corners.
     - serious
     - The sampling clock comes from a receiver without hysteresis whose
       replica heads the tap path. The Schmitt feeds only the logic clock,
       pulsegen and refloss.
     - Row static_phase_error (phase bench, 30 samples at tt, ss and ff). The recorded runs with 300 ps and 1 ns edges are pending (phase_edge_runs).
   * - R5
     - A constant-gm charge current gives 17 ns hot and 68 ns cold.
     - serious
     - Charge from V/R and trip at k*V with the same resistor type.
     - Rows loss_flag_delay and loss_no_false_flag (refloss bench) at tt, ss, ff, ss_cold and ff_hot, and the planted fault refloss_ramp_cap_doubled. ngspice applies no temperature coefficient to res_xhigh_po, which the note refloss-resistor-tempco records.
   * - R6
     - The first returning edge clears the loss flag, and a runt then gives
       a full-scale kick without a reference.
     - serious
     - ref_loss is a set-reset latch cleared only by the logic after 8 clean
       cycles, and it gates the transconductor.
     - Row prop_without_ref (refloss bench, with a runt returning edge); cocotb cases in tests/test_logic_loss.py; logic bench cases dropout_in_band_search, dropout_in_low_gain_count, dropout_in_high_gain_count and dropout_in_lock, each with a runt returning edge (row logic_bench).
   * - R7
     - A gate request at a fixed ring phase lands in the latch aperture at
       some temperature.
     - serious
     - Two flops on the falling edge of the output clock retime the request.
     - Row min_pulse_gate (clockgate bench, enable swept in 5 ps steps) at all five corners.
   * - R8
     - Three transistor loop runs a corner exceed the 30-minute aim.
     - serious
     - One loop run a corner covers lock, hold and both forced switches.
     - The loop bench is now the two runs of R12 at tt, ss and ff, one command bench a corner, and it prints the CPU time of each run. .ci/run prints its wall time. The 30-minute aim is not met (loop_cpu_time on the pending list).
   * - R9
     - The jitter budget assumed a 4 mW ring and a first-order modulator.
     - minor
     - Ring budget 6 mW, second-order modulator.
     - Second-order modulator checked by tests/test_logic_dsm.py. Row jitter is pending (the noise budget is not built).
   * - R10
     - The divider restart edge was not pinned.
     - minor
     - The restart loads on the first ring falling edge after the sampling
       instant.
     - Restart latency in the divider bench; row switch_to_sampling (loop bench, transistor run), where a forced switch to sampling restarts the transistor divider.
   * - R11
     - The ratio input was not synchronised.
     - minor
     - Two flops, act after two equal samples, divider driven from the
       registered copy.
     - tests/test_logic_ratio.py (skewed_bits_never_taken) changes the ratio with skewed bits; logic bench cases ratio_change_in_fll_count and ratio_change_in_gain_count.

2 Findings of the second review
-------------------------------

A second review of the plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Ring noise correlates successive signs, so a run of 16 equal signs
       occurs every few microseconds in a healthy lock and drops it.
     - serious
     - A run of 512 equal decisions ends lock, not 16.
     - tests/test_logic_lock.py (run_of_512_loses_lock); logic bench case lock_held_with_ring_jitter holds lock for 20,000 cycles with 7 ps rms on every edge (row logic_bench).
   * - S2
     - The divider restart waits on the logic's output delay (0.7 to 2 ns
       when routed), so the window can bracket the wrong ring edge.
     - serious
     - The divider takes refs, arms the restart on the reference's falling edge and loads on the first ring falling edge after the next rising edge.
     - Divider bench, with and without 2 ns of logic delay; the loop bench drives every logic output with 2 ns of routed delay (row switch_to_sampling).
   * - S3
     - Supply or temperature drift after calibration can run the DAC to its
       end code.
     - serious
     - Each band spans 34 to 68 % of its frequency over the DAC codes, with at least 14.7 % overlap at every corner, so presets keep reserve for drift.
     - Rows range_low, range_high and band_overlap (ring bench, five corners); logic bench cases calibrated at one temperature extreme and run at the other, with the ring's drift from ring runs at ss_cold and ss (tests/cases/ring_drift.json, written by benches/ring_drift.py).
   * - S4
     - With the DAC at its end code the loop slips cycles while lock stays
       high and the FLL count still reads 16.
     - serious
     - A DAC code held at 0 or 127 for 16 cycles ends lock and returns the loop to sampling mode.
     - tests/test_logic_lock.py (limit_hold_loses_lock); logic bench cases drift_to_top_code and drift_to_bottom_code.
   * - S5
     - Disabling resets band and DAC codes while the output gate is still
       open, which can cut a pulse to 37.5 %.
     - serious
     - When enable falls the logic closes the gate first and holds band, DAC and bias until the gate's ack, through two flops, shows it closed.
     - tests/test_logic_enable.py (gate_closes_before_reset). The ring-and-gate bench with a disable from the slowest band is pending (ring_gate_bench).

3 Findings of the review of the first loop
------------------------------------------

The first loop was reviewed when it landed, by reading its netlists, RTL,
benches and notes and by rerunning its block benches, and the changed plan
was reviewed once more. The table gives the findings, the fix and the test
or run that covers each. A fix that is not built yet stands on the pending
list under the part named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The whole transistor loop costs about 100 CPU minutes a corner.
     - serious
     - Two runs a corner: a settling run on the fitted oscillator and
       divider, and 35 cycles on transistors started from its end.
     - The loop bench (benches/loop.py) at tt, ss and ff, rows lock_typical, lock_corners, lock_count, lock_correction, switch_to_sampling, switch_to_subsampling, min_pulse_loop and power. The whole run at typical is ``make lock-full``, with its result and CPU time in the datasheet, Section 6.
   * - R13
     - The ring and divider stand-ins stop with "timestep too small" beside
       transistor blocks.
     - serious
     - The oscillator stand-in (model/standins/osc.sp) integrates its phase
       on a capacitor, drives the tap buffers' own last stages and loads
       vctl with the ring's gates. The divider stand-in runs in Verilator
       behind kit-device inverters.
     - The settling run of the loop bench at tt, ss and ff.
   * - R14
     - The static phase error follows the output frequency.
     - serious
     - Phase bench driven by the transistor ring at fout, error centred
       over the range.
     - The phase bench drives the sampling path with the transistor ring through the tap buffers at 0.6, 0.8 and 1.0 GHz, 30 samples each (rows static_phase_error and static_phase_error_range). The error is not yet centred over the range, so it misses at 0.6 GHz and the range row stands on the pending list (design note "Phase: static error at 0.6 GHz outside the limit").
   * - R15
     - The receiver is sensitive to the reference edge at the pin.
     - moderate
     - The datasheet states the edge condition.
     - Not built (phase_edge_runs).
   * - R16
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - serious
     - res_high_po or a cancelling pair wherever a figure rests on an
       absolute resistance.
     - The mirror pole's resistor in ip/ctrl.sp and the loss detector's charge resistor in ip/refloss.sp are res_high_po; rows loss_flag_delay and loss_no_false_flag (refloss bench) at all five corners; the model bench measures the mirror pole at tt, ss and ff. Bias and gm full scale are not built (circuit_repairs).
   * - R17, R26
     - gm and refloss are characterised away from the loop's vmid and
       V_ctl, from an ideal source.
     - serious
     - Held common mode that keeps the tails saturated, benches loaded by
       the ctrl block.
     - The gm design bench and the refloss bench load gm with the ctrl block at the loop's V_ctl and vmid (row prop_without_ref at all five corners). The model bench measures gm's charge against held error through the sampler at the loop's vmid with V_ctl on the ctrl block at the lock code, at tt, ss and ff (benches/model_gm.sp), and the model takes that table. The held common mode is not yet changed (circuit_repairs, design note "gm: asymmetric kick at the loop's operating point").
   * - R18
     - S times T_p does not track over corners.
     - moderate
     - The model takes S, T_p and G_m at each corner.
     - The model bench measures the held slope, the pulse start and width and gm's table at tt, ss and ff and prints beta_trimmed; rows bandwidth and peaking. The pulse start is not yet recentred (circuit_repairs).
   * - R19
     - The trim law and lock step in the RTL do not fit the blocks.
     - serious
     - Measured law and gain in the RTL, a lock step of at least one unit.
     - rtl/pll_trim_law.sv and GAIN_NOMINAL in rtl/pll_cal.sv hold the model bench's figures at tt; cocotb cases in tests/test_logic_cal.py (low_gain_scales_steps_up, the trim nearest where the law steps back); logic bench cases trim_at_low_gain_end and trim_at_high_gain_end; rows bandwidth and peaking.
   * - R20, R32
     - An end code in acquisition runs unlocked or turns a relock into a
       recalibration.
     - serious
     - Clamp, count 32 cycles, restart only when the target is outside the
       band.
     - rtl/pll_check.sv; cocotb cases in tests/test_logic_endcode.py; logic bench cases drift_to_top_code, drift_to_bottom_code, relock_near_top_code and relock_near_bottom_code.
   * - R21, R28
     - Reset rests on enable low with the other inputs at 0, and an
       asynchronous reset cuts an output pulse.
     - serious
     - Enable low removes the gate request only, resets follow the
       acknowledge or four cycles; the clock gate is held closed while the
       ring's bias is off.
     - Row logic_reset (benches/reset.py, eight instances with every other input at either level, gate_ack high included); cocotb cases in tests/test_logic_enable.py; logic bench case enable_fall_around_gate_request; row min_pulse_gate (clockgate bench, started with bias_en low) at all five corners. The recorded ring-and-gate run is pending (ring_gate_bench).
   * - R22
     - A register write in the miscount cycle keeps a forced mode.
     - serious
     - A miscount takes priority.
     - Row miscount_recovery (logic bench, case control_write_in_miscount_cycle and the harmonic cases at every N) and the planted fault fll_miscount_ignored; cocotb case in tests/test_logic_modes.py.
   * - R23
     - Reference loss leaves gaps in the logic.
     - serious
     - DAC holds, decisions masked until the flag is seen, latch cleared in
       every state, a gain count with a missing edge repeated.
     - cocotb cases in tests/test_logic_loss.py and tests/test_logic_cal.py (each 64-cycle gain count as two checked halves); logic bench dropout cases in each count window and in lock (row logic_bench); row relock_time (model bench).
   * - R24
     - The ring pushes about 5 % per 100 mV of supply.
     - moderate
     - A supply line in the jitter budget, pushing in the datasheet.
     - Not built (the noise budget, row jitter).
   * - R25
     - Start-up after enable was never simulated.
     - moderate
     - A start bench whose figure the model uses.
     - The model bench times enable to the ring's first edge at each corner (benches/model_ring.sp) and the model starts from it; row lock_time.
   * - R27
     - The loop's path depended on the solver.
     - moderate
     - Find the start that is this sensitive and make it robust.
     - The settling run starts from an operating point with every logic pin at its loaded level and the loss latch cleared, and the transistor run from carried node voltages with the divider's own operating point (design notes "Loop runs: logic outputs read 0 at the start" and "Transistor run: operating point took 4 CPU minutes"). ``make lock-full`` starts the whole transistor loop the same way, with the ring set from a transistor ring at the preset V_ctl.
   * - R29
     - The static phase error budget had no term for the output range.
     - serious
     - 10 ps for receiver and skew, 8 ps for the residual over the range.
     - Not built. Row static_phase_error_range stands on the pending list.
   * - R30
     - The transistor run's correction and count could not fail.
     - serious
     - The correction sign is judged on a 50 ps reference phase step, the
       run prints the fit error, and count_error includes the divider
       periods.
     - Rows lock_correction and lock_count (loop bench, transistor run); figure fit_error_ppm.
   * - R31
     - Five cycles after a forced switch show only part of a step.
     - serious
     - Ten cycles after each switch, from the mean of the three before it.
     - Rows switch_to_sampling and switch_to_subsampling (loop bench, transistor run).
   * - Lesser
     - The DAC's 63 to 64 step is 0.65 LSB; window.sp took the taps edge a
       period early at 1 GHz; the clockgate bench drove clko from an ideal
       source; iint, ibias, loss, early, late, trim and prop_en had no wire
       load; several size comments were untrue.
     - minor
     - Wire loads estimated from route lengths in ip/pll_core.sp, comments
       corrected, window.sp timed from the sampling instant, clko driven
       through kit clock buffers.
     - Window design bench at 0.6 and 1.0 GHz (``make design DESIGN_BENCHES=window``); row min_pulse_gate (clockgate bench) at all five corners; the loop and model benches carry the wire loads. The model bench measures the 63 to 64 step at each corner (0.75, 1.34 and -0.11 LSB at tt, ss and ff, design note "DAC: the 63-to-64 step ranges from -0.11 to 1.34 LSB over corners"), which is not repaired (circuit_repairs).

4 Findings of the loop runs
---------------------------

The settling runs of the loop bench showed two faults of the first circuits
that no review had named. The table gives each with its fix and the runs that
cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The proportional path gave a loop gain of about 0.07 a cycle where
       the plan centres 0.2, so acquisition overshot and lock came late or
       not at all.
     - serious
     - gm at three times its current with a third of the resistance
       (design note "gm: proportional gain a third of the plan").
     - gm design bench (``make design DESIGN_BENCHES=gm``); rows lock_typical and lock_corners (loop bench, settling run). The model bench later showed that the reading of 0.07 was taken where gm clips, and the small-signal gain is now about 1.7 times the plan's (rows bandwidth and peaking, design note "Model: proportional gain above the plan, trim too narrow to correct it").
   * - L2
     - Releasing the mirror bypass at lock left the filter capacitor at the
       modulator's last code, up to two LSB off its mean, and moved the
       edge by hundreds of ps.
     - serious
     - The filter node tracks the diode in every state and acq moves the
       output gate from the diode to it (design note "Ctrl: filter node
       held the last code at release").
     - ctrl design bench (``make design DESIGN_BENCHES=ctrl``, step at release at tt, ss and ff); rows lock_typical and lock_corners.


5 Findings of the model and corners review
------------------------------------------

The landed model, loop bench, logic and blocks were reviewed with short runs
of each claim, and the plan was changed by the findings and reviewed once
more. The table gives each finding with its fix and the test or run that
covers it. A fix that is not built yet names the part on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33, R43
     - A frequency error between -3 % and +2.4 % is never counted, so lock
       stays high while the ring slips, and the sub-sampling qualifier read
       inside whatever the ring did.
     - serious
     - In sub-sampling the matched delay's early and late edges clock the
       qualifier on the sampled tap, and an edge outside the window is a
       slip that counts as a miscount.
     - Built. In sub-sampling the window's early and late edges clock two flops on the sampled tap (ip/sampling_path.sp; window bench at tt, ss and ff with the flips at 0.6 and 1.0 GHz, 100 to 143 ps at tt and ff and 164 to 205 ps at ss, pending subsampling_window), and early or late there is a slip that counts as a miscount (pll_logic.sv; cocotb cases early_in_subsampling_is_a_slip, late_in_subsampling_is_a_slip, early_on_last_sampling_sample_is_no_slip and early_on_first_subsampling_sample_is_a_slip; planted bug slip_ignored.patch). The logic bench's ring and reference steps of +-0.5 to +-3 % and the 1 % ramp leave sub-sampling with no escape (row miscount_recovery); the 3 % steps do not relock within its 5,000 edges (row logic_bench, pending). The loop bench's forced switches read no slip in lock (rows lock_count and switch_to_sampling at tt, ss and ff).
   * - R34
     - One missing reference edge stretches the end-code count into a
       recalibration.
     - serious
     - The end-code count is taken as two 16-cycle halves that must agree.
     - Built (pll_check.sv): halves that differ by more than N/2 are counted again, and after the third disagreement in a row the target is taken as inside. Logic bench case missing_edge_in_end_code_count and cocotb case missing_edge_repeats_end_code_count (design note "Band check resumed from a drifted phase and repeated").
   * - R35, R46
     - gm's tails run in triode, so its gain follows the transistors and
       the trim is bypassed; a 4-bit trim cannot span 0.6 to 1.6 in fine
       steps.
     - serious
     - A pfet_01v8_lvt pair in source-tied wells with pfet tails, and a
       5-bit trim of 0.6 to 1.6 with no step above 6 %.
     - Not built (circuit_repairs). Rows bandwidth and peaking are met since the finer lock step (R44), with peaking at ss 0.02 dB inside the limit at the end of the trim range.
   * - R36
     - The model uses one proportional gain at every divide ratio.
     - serious
     - Oscillator gain and kick measured at the lock codes of N = 12, 16
       and 20, and the gain count run at the target's band.
     - Not built (model_gain_by_ratio); rows bandwidth and peaking are met at N = 12, 16 and 20 with one measured gain a corner.
   * - R37, R44
     - Peaking rests on a typed comparator noise, and half a unit of the
       integral step floors to one.
     - serious
     - sigma from the noise budget, printed beside the figure; four more
       fraction bits in the accumulator.
     - Four fraction bits are built (20-bit accumulator, lock step 8 of 1/8192 LSB at nominal gain; cocotb case accumulator_has_thirteen_fraction_bits, model tests of the fraction width). The model bench of `make model-cases` on 22 December gives peaking of 0.99, 1.98 and 1.14 dB and bandwidth of 2.93, 1.83 and 2.88 MHz at tt, ss and ff (rows peaking and bandwidth, met). sigma from the noise budget is not built (model_gain_by_ratio, jitter).
   * - R38
     - gm beyond +-0.2 V and its asymmetry are typed, not measured.
     - moderate
     - The gm sweep covers +-0.8 V and keeps early and late charges apart.
     - Not built (model_gain_by_ratio).
   * - R39
     - The ring's switched-off band capacitors float, so the band drifts by
       hundreds of ppm through a run.
     - serious
     - Each off plate is tied to its stage output through res_xhigh_po
       (about 21 ns), and the band switches are standard-Vt (design note
       "Ring: switched-off band plates float").
     - Ring bench figure drift_ppm at all five corners (-17 to -41 ppm over 400 ns at band 3, code 48, with the 86 fF bank unit); rows switch_to_sampling, switch_to_subsampling and model_agreement (loop bench) at tt, ss and ff.
   * - R40
     - The static phase error follows the ring's period because nothing in
       the reference path does.
     - serious
     - A reference-path delay of about 2.5 % of the period less 20 ps.
     - Not built; row static_phase_error_range stays open.
   * - Steady
     - Phase error spread reported wider in steady running than the phase bench's.
     - minor
     - Not reproduced. Larger tap heads, which set most of the spread, cut the loop gain at ss.
     - Row static_phase_error_steady (phase_steady bench, 50 samples at tt).
   * - R41
     - The phase bench spends most of its points on a 5 ps step cap.
     - moderate
     - A secant search from the held voltage, with the fine step only near
       the aperture.
     - The phase bench prints its CPU time a sample (rows static_phase_error and static_phase_error_range at tt, ss and ff). With the ring started from its DC balance it took 11 to 21 CPU s a sample on average over the nine corners and frequencies on 21 December, against the aim of 10 s (phase_cpu_time); design notes "Phase bench: cost of the balance search" and "Phase bench: the ring does not start in one sample at ss".
   * - R42
     - The logic misses timing at the slow corner before placement.
     - serious
     - Registered step, ΔΣ output pipelined one cycle, full-cycle
       captures on the falling edge.
     - Built, with both extra cycles counted in the model (cocotb cases dac_follows_the_registered_accumulator, sample_reaches_the_dac_three_edges_later and step_follows_the_state_one_edge_late). ``make sta`` (Yosys and OpenSTA, no wires, 5 % derate) gives a worst setup slack of -1.873 ns at ss_100C_1v60, from -8.889 ns before, on the calibration's preset division, and +8.742 ns at ff_n40C_1v95 (design note "Logic: integral path timing at the slow corner"); the flow rows stay pending until the division closes and the flow runs.
   * - R45, R51
     - The loop bench alone filled the CI budget, and a transistor run
       that carried the switches and the step in series was 38 to 43 CPU
       minutes.
     - serious
     - Two benches that run side by side: settle (fit and settling run)
       and loop (block measurements, the model's lock, and a switch deck
       and a step deck at once from that state).
     - Benches settle and loop in signoff/pll.toml; ``make check`` prints the start and CPU time of each bench's runs after sign-off (.ci/bench_times.py, design note "Sign-off run: the loop bench waited behind the phase samples"). ``.ci/run`` on a fresh clone took 51.6 minutes on 21 December, with the loop bench at ff, which then started again after missing the fit limit, ending last; without that restart and with half again as many sign-off workers as cores it took 32.3 minutes (loop_cpu_time). On 22 December, with the sub-sampling window and the loop bench's restart, it took 46.9 minutes, past the 45 it is held to (loop_cpu_time).
   * - Lesser
     - Benches fed by ideal DAC and vmid sources, the ring benches loaded
       by a two-inverter stand-in, a 6 ns enable dip that no clock sees,
       end-code and trim laws typed from tt alone, and smaller items.
     - minor
     - The ring and oscgain benches now load the taps with tapbuf, and
       enable low between two clock edges now completes the shutdown; the
       rest is open.
     - Ring bench at all five corners; cocotb case enable_dip_between_edges_restarts (design note "Enable dip between clock edges"); the other items are not built (circuit_repairs).
   * - Lesser
     - One missing reference edge inside an FLL window stretches the count
       to 17 and drops lock for a relock.
     - minor
     - A count of N + 1 is taken again at once, and only a second wrong
       count is a miscount, since a missing edge gives it once and the
       N + 1 harmonic every time.
     - Logic bench case missing_edge_in_fll_window and cocotb case fll_extra_edge_counts_again; the harmonic cases of the logic bench (row miscount_recovery).

6 Findings of the loop measures review
--------------------------------------

The loop bench's decks, its post-processing and CI's own output files were
reviewed, and short decks checked the sign of ngspice's device currents,
gm's charge and the ring's band plates. The changed measures were reviewed
once more. The table gives each finding with its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R47, R54
     - lock_correction took minus the sum of gm's source and sink currents
       and had no size test, so it could not fail; a fixed share of the
       step's charge would only measure gm's clip.
     - serious
     - The charge into V_ctl is the source current less the sink current.
       Each of the three cycles after the step is judged against gm's
       table for its own edge error at the pre-step operating point,
       Q(v + S e) - Q(v), and must have that sign and at least half that
       size.
     - Row lock_correction (loop bench, step deck); tests/test_loop_transistor.py checks the charge sign in ngspice against 0 V series sources on a kit pfet and nfet; tests/test_loop_post.py gives known answers for a factor of 2, a swapped sign and garbled input, and applies the planted sign slip tests/faults/loop_post_charge_sign.patch to a copy, where the known answer fails.
   * - R48
     - fit_error_ppm compared one fitted deck with another.
     - moderate
     - epsilon from the run's own edges at its mean V_ctl, against the
       stand-in's frequency (settle) or the model's (loop).
     - Figure fit_error_ppm of both benches, with known-answer tests in tests/test_settle_post.py and tests/test_loop_post.py.
   * - R49
     - The first sample after entering sampling mode sees no window and
       draws a full-scale kick.
     - serious
     - The sampling path masks the qualifier for one reference cycle from
       the mode's retiming (design note "Sampling path: full-scale kick on
       entry to sampling mode").
     - Window design bench entry case at tt, ss and ff, 0.6 and 1.0 GHz (inside at the first sample in all 18 runs); model tests in tests/test_loop_model.py; logic bench case forced_sampling_entry; rows switch_to_sampling at tt, ss and ff, with early and late saved in the loop bench's decks.
   * - R50, R53
     - The loop's pulse, switch and power figures missed what they name,
       and a transistor run started in lock cannot see the logic open the
       gate.
     - moderate
     - The settle bench checks clk_out through the logic's own opening of
       the gate and its switch to sub-sampling; the loop bench keeps the
       gate open, takes the switch figures on clk_out, and gives power in
       each mode with a stated 0.5 mW for the logic.
     - Rows min_pulse_settle (settle bench), min_pulse_loop, switch_to_sampling, switch_to_subsampling and power (loop bench).
   * - R52
     - Nothing bounded the fit error, so the balance point could sit past
       gm's clip.
     - serious
     - The figures count only when the fit error over the first ten
       cycles is within 100 ppm. Otherwise both decks start again once,
       from the code moved by the ring's own frequency error over the
       counted gain, and the restart's fit error is taken against the
       model carrying the first start's error, which the model's step run
       uses too. A move by the fit error itself, as first planned, cannot
       change a fit error taken at the same mean V_ctl, and it moved the
       ring away from the target at ss and ff.
     - Figures fit_error_first_ppm, restarts, restart_code, ring_error_first_ppm, fit_error_carried_ppm, fit_error_ppm and ring_error_ppm of the loop bench at tt, ss and ff (design notes "Loop bench at ss: the fit error holds every figure back" and "Model table: the DAC's step at code 48 hidden between table codes at ff").
