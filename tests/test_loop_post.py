# ----------------------------------------------------------------------------
# test_loop_post.py   Known answers for the loop run figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop_post

VDD    = 1.8
RATIO  = 16
TREF   = 20e-9
TRING  = TREF / RATIO
EDGE   = 20e-12
OFFSET = 0.3e-9


# ----------------------------------------------------------------------------
# Waveform builders
# ----------------------------------------------------------------------------

def square(rises, width, stop):
    """Breakpoints of a rail-to-rail square wave with linear edges.

    A pulse is cut 0.1 ns before the next rise, so extra edges can be planted.
    """
    order = np.argsort(rises)
    rises = np.asarray(rises, dtype=float)[order]
    widths = np.broadcast_to(width, rises.shape)[order]
    space = np.append(np.diff(rises), np.inf) - 0.1e-9
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, np.minimum(widths, space)):
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def level(changes, stop, high=False):
    """Breakpoints of a logic level that changes at the given (time, high) pairs."""
    state = VDD if high else 0.0
    points = [(0.0, state)]
    for when, now in changes:
        points += [(when - EDGE / 2, state), (when + EDGE / 2, VDD if now else 0.0)]
        state = VDD if now else 0.0
    points.append((stop, state))
    return np.array(points)


def pulses(starts, charges, stop, width=1e-9):
    """Current pulses of the given charges, each width long between half levels."""
    points = [(0.0, 0.0)]
    for start, charge in zip(starts, charges):
        amplitude = charge / width
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, amplitude),
                   (start + width - EDGE / 2, amplitude), (start + width + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def ring_rises(cycles, stop, phase=None, extra=(), missing=()):
    """Ring rising edges, OFFSET after each reference edge; phase(k) shifts cycle k."""
    rises = []
    for k in range(-1, cycles + 1):
        shift = phase(k) if phase else 0.0
        for j in range(RATIO):
            if (k, j) not in missing:
                rises.append((k + 1) * TREF + OFFSET + j * TRING + shift)
    for k in extra:
        rises.append((k + 1) * TREF + OFFSET + 5 * TRING + 0.8e-9)
    rises = np.array(sorted(rises))
    return rises[(rises > EDGE) & (rises < stop - TRING)]


def sample(breakpoints, stop, constants=()):
    grid = np.unique(np.concatenate([w[:, 0] for w in breakpoints.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    waves = {name: np.interp(grid, w[:, 0], w[:, 1]) for name, w in breakpoints.items()}
    for name, value in constants:
        waves[name] = value(grid) if callable(value) else np.full_like(grid, value)
    return grid, waves


def clock_with_runt(cycles, stop, runt_high, runt_low):
    rises = ring_rises(cycles, stop)
    widths = np.full(len(rises), TRING / 2)
    widths[100] = runt_high * TRING
    widths[300] = TRING * (1 - runt_low)
    return square(rises, widths, stop)


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settle_waves(cycles=60, ring_period=TRING, phase=None, mode=None, extra=(),
                 clock=None):
    stop = (cycles + 1) * TREF
    ref = np.arange(1, cycles + 1) * TREF
    if ring_period == TRING:
        ring = ring_rises(cycles, stop, phase, extra)
    else:
        ring = np.arange(TREF + OFFSET, stop - ring_period, ring_period)
    breakpoints = {
        "ref": square(ref, TREF / 2, stop),
        "taps": square(ring, ring_period / 2, stop),
        "mode": level(mode if mode is not None else [(21 * TREF + 1e-9, True)], stop),
        "lock": level([(45.3 * TREF, True)], stop),
        "prop_en": level([(3.5 * TREF, True)], stop),
        "clk_out": clock if clock is not None else square(ring, ring_period / 2, stop),
    }
    return sample(breakpoints, stop, [("vctl", 0.7), ("ivdd", -5e-3)])


def settle(**kwargs):
    time, waves = settle_waves(**kwargs)
    return loop_post.settle_from_waves(time, waves, VDD, RATIO)


def test_lock_error_known_answer():
    result = settle(phase=lambda k: 6e-12 if k % 2 else -6e-12)
    assert result["lock_error_ps"] == pytest.approx(6.0, abs=0.1)


def test_lock_error_against_the_mean():
    result = settle(phase=lambda k: 300e-12 + (4e-12 if k == 55 else 0.0))
    assert result["lock_error_ps"] == pytest.approx(3.6, abs=0.1)


def test_lock_error_only_over_the_last_ten_cycles():
    result = settle(phase=lambda k: {48: 50e-12, 58: 8e-12}.get(k, 0.0))
    assert result["lock_error_ps"] == pytest.approx(7.2, abs=0.1)


def test_lock_error_missing_when_the_ring_runs_at_another_ratio(capsys):
    result = settle(ring_period=TREF / (RATIO + 1))
    assert "lock_error_ps" not in result
    assert "lock_error_ps not printed" in capsys.readouterr().err


def test_lock_error_missing_when_one_cycle_holds_an_extra_edge():
    assert "lock_error_ps" not in settle(extra=[55])
    assert "lock_error_ps" in settle(extra=[45])


def test_lock_error_missing_when_one_cycle_is_in_sampling_mode():
    dip = [(21 * TREF + 1e-9, True), (53 * TREF + 1e-9, False), (54 * TREF + 1e-9, True)]
    early = [(21 * TREF + 1e-9, True), (40 * TREF + 1e-9, False), (41 * TREF + 1e-9, True)]
    assert "lock_error_ps" not in settle(mode=dip)
    assert "lock_error_ps" in settle(mode=early)


def test_lock_transient_times():
    result = settle()
    assert result["lock_at_us"] == pytest.approx(0.906, abs=1e-4)
    assert result["subsampling_at_us"] == pytest.approx(0.421, abs=1e-4)


def test_settle_switch_error_known_answer():
    phase = {18: 10e-12, 19: 10e-12, 20: 10e-12, 25: 40e-12, 31: 100e-12}
    result = settle(phase=lambda k: phase.get(k, 0.0))
    assert result["settle_to_subsampling_ps"] == pytest.approx(30.0, abs=0.1)


def test_settle_switch_error_counts_the_tenth_cycle():
    result = settle(phase=lambda k: 25e-12 if k == 30 else 0.0)
    assert result["settle_to_subsampling_ps"] == pytest.approx(25.0, abs=0.1)


def test_settle_figures_missing_without_a_switch_or_lock(capsys):
    time, waves = settle_waves(mode=[])
    waves["lock"][:] = 0.0
    result = loop_post.settle_from_waves(time, waves, VDD, RATIO)
    for name in ("subsampling_at_us", "settle_to_subsampling_ps", "lock_at_us",
                 "lock_error_ps"):
        assert name not in result
    assert "mode never rises" in capsys.readouterr().err


def test_start_error_at_the_first_closed_cycle():
    result = settle(phase=lambda k: 200e-12 if k <= 3 else 0.0)
    assert result["start_error_ps"] == pytest.approx(200.0, abs=0.1)


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

CYCLES        = 34
TO_SAMPLING   = 10 * TREF + 1e-9
TO_SUBSAMPLE  = 20 * TREF + 1e-9
STEP_AT       = 30.5 * TREF
CHARGES       = {k: 40e-15 for k in range(20, 26)}


def transistor_waves(phase=None, mode=None, step_ps=50.0, charge=None, extra=(),
                     missing=(), divider=None, div_en=None, clock=None, current=None,
                     restart=()):
    stop = (CYCLES + 1) * TREF
    ref = np.arange(1, CYCLES + 1) * TREF
    ref = ref + np.where(ref > STEP_AT, step_ps * 1e-12, 0.0)
    ring = ring_rises(CYCLES, stop, phase, extra, missing)
    clean = ring_rises(CYCLES, stop, phase)
    if divider is None:
        divider = [(k + 1) * RATIO for k in range(10, 20)]
    all_edges = ring_rises(CYCLES, stop)
    divout = all_edges[np.searchsorted(all_edges, TREF)]
    divout = divout + np.array(divider) * TRING + 0.2e-9 - TRING * RATIO
    charges = [(charge or {}).get(k, CHARGES.get(k, 10e-15)) for k in range(CYCLES)]
    if mode is None:
        mode = [(TO_SAMPLING, False), (TO_SUBSAMPLE, True)]
    if div_en is None:
        div_en = [(TO_SAMPLING + 0.5e-9, True), (TO_SUBSAMPLE + 0.5e-9, False)]
    breakpoints = {
        "ref": square(ref, TREF / 2, stop),
        "taps": square(ring, TRING / 2, stop),
        "mode": level(mode, stop, high=True),
        "div_en": level(div_en, stop),
        "div_restart": level(list(restart), stop),
        "divout": square(divout, TRING / 2, stop),
        "clk_out": clock if clock is not None else square(clean, TRING / 2, stop),
        "iprop": pulses(ref + 0.4e-9, charges, stop),
    }
    if current is None:
        current = lambda t: np.where(t < TREF, -20e-3, np.where(t < 11 * TREF, -5e-3, -8e-3))
    return sample(breakpoints, stop, [("vctl", 0.7), ("ivdd", current)])


def transistor(step_ps=50.0, forced=True, step_at=STEP_AT, **kwargs):
    time, waves = transistor_waves(step_ps=step_ps, **kwargs)
    options = {"forced_sampling_at": TO_SAMPLING, "forced_subsampling_at": TO_SUBSAMPLE}
    return loop_post.transistor_from_waves(time, waves, VDD, RATIO, 1e-12 * step_ps,
                                           step_at, **(options if forced else {}))


def test_clean_run():
    result = transistor(charge={k: 2e-15 for k in range(30, 33)})
    assert result["count_error"] == 0
    assert result["correction_errors"] == 0
    assert result["to_sampling_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["to_subsampling_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


# Forced switches

def test_switch_errors_by_direction():
    first = transistor(phase=lambda k: 30e-12 if 10 <= k <= 19 else
                       42e-12 if k >= 20 else 0.0)
    second = transistor(phase=lambda k: 12e-12 if 10 <= k <= 19 else
                        42e-12 if k >= 20 else 0.0)
    assert first["to_sampling_ps"] == pytest.approx(30.0, abs=0.1)
    assert first["to_subsampling_ps"] == pytest.approx(12.0, abs=0.1)
    assert second["to_sampling_ps"] == pytest.approx(12.0, abs=0.1)
    assert second["to_subsampling_ps"] == pytest.approx(30.0, abs=0.1)


def test_switch_error_against_the_three_cycles_before():
    phase = {k: 20e-12 for k in range(7, 10)}
    phase.update({k: 50e-12 for k in range(10, 20)})
    result = transistor(phase=lambda k: phase.get(k, 50e-12 if k >= 20 else 0.0))
    assert result["to_sampling_ps"] == pytest.approx(30.0, abs=0.1)


def test_switch_error_window_is_ten_cycles():
    inside = transistor(phase=lambda k: 25e-12 if k == 19 else 0.0)
    beyond = transistor(phase=lambda k: 25e-12 if k == 20 else 0.0)
    assert inside["to_sampling_ps"] == pytest.approx(25.0, abs=0.1)
    assert beyond["to_sampling_ps"] == pytest.approx(0.0, abs=0.1)
    assert beyond["to_subsampling_ps"] == pytest.approx(25.0, abs=0.1)


def test_switch_worst_of_two_in_either_order():
    mode = [(4 * TREF + 1e-9, False), (14 * TREF + 1e-9, True), (24 * TREF + 1e-9, False)]

    def peaks(first, second):
        return lambda k: (0.0 if k < 4 else first if k < 24 else first + second)

    one = transistor(mode=mode, forced=False, step_at=100 * TREF, step_ps=0.0,
                     phase=peaks(20e-12, 35e-12))
    two = transistor(mode=mode, forced=False, step_at=100 * TREF, step_ps=0.0,
                     phase=peaks(35e-12, 20e-12))
    assert one["to_sampling_ps"] == pytest.approx(35.0, abs=0.1)
    assert two["to_sampling_ps"] == pytest.approx(35.0, abs=0.1)


def test_switch_missing_without_a_switch(capsys):
    result = transistor(mode=[], forced=False)
    assert "to_sampling_ps" not in result
    assert "to_subsampling_ps" not in result
    assert "no switch found" in capsys.readouterr().err


def test_switch_missing_far_from_the_forced_time():
    mode = [(TO_SAMPLING + 2 * TREF, False), (TO_SUBSAMPLE, True)]
    result = transistor(mode=mode)
    assert "to_sampling_ps" not in result
    assert "to_subsampling_ps" in result


def test_forced_time_skips_a_start_glitch():
    mode = [(0.2 * TREF, False), (0.6 * TREF, True), (TO_SAMPLING, False),
            (TO_SUBSAMPLE, True)]
    assert "to_subsampling_ps" in transistor(mode=mode)
    assert "to_subsampling_ps" not in transistor(mode=mode, forced=False)


def test_switch_window_must_end_before_the_step():
    result = transistor(step_at=27.5 * TREF)
    assert "to_subsampling_ps" not in result
    assert "to_sampling_ps" in result


# Ring count

def test_count_error_extra_edge():
    assert transistor(extra=[25])["count_error"] == 1


def test_count_error_worst_in_either_order():
    missing = {(27, 5), (27, 6)}
    one = transistor(extra=[12], missing=missing)
    two = transistor(extra=[27], missing={(12, 5), (12, 6)})
    assert one["count_error"] == 2
    assert two["count_error"] == 2


def test_count_error_divider_period():
    divider = [(k + 1) * RATIO for k in range(10, 15)] + [(k + 1) * RATIO + 1
                                                          for k in range(15, 20)]
    assert transistor(divider=divider)["count_error"] == 1


def test_count_error_ignores_the_stopped_divider():
    divider = ([(k + 1) * RATIO for k in range(10, 20)]
               + [(k + 1) * RATIO for k in range(24, 26)] + [27 * RATIO + 3])
    assert transistor(divider=divider)["count_error"] == 0


def test_count_error_leaves_out_a_period_cut_by_a_restart():
    # divout periods 12 and 13 (edges 13 to 15) are cut by a restart pulse in
    # cycle 12, and period 17 miscounts by 2
    divider = ([(k + 1) * RATIO for k in range(10, 13)] + [14 * RATIO + 4]
               + [(k + 1) * RATIO + 4 for k in range(14, 17)] + [18 * RATIO + 6, 19 * RATIO + 4])
    restart = [(12.2 * TREF, True), (13.2 * TREF, False)]
    assert transistor(divider=divider, restart=restart)["count_error"] == 2
    assert transistor(divider=divider)["count_error"] == 4


def test_count_error_missing_without_a_divider_period(capsys):
    assert "count_error" not in transistor(divider=[12 * RATIO])
    assert "no complete divider period" in capsys.readouterr().err
    assert "count_error" not in transistor(div_en=[])
    assert "never runs" in capsys.readouterr().err


# Corrections after the step

def after_step(*charges):
    return dict(zip(range(30, 33), charges))


def test_corrections_of_the_right_sign():
    assert transistor(charge=after_step(5e-15, 5e-15, 8e-15))["correction_errors"] == 0


def test_corrections_of_the_wrong_sign():
    assert transistor(charge=after_step(15e-15, 15e-15, 12e-15))["correction_errors"] == 3


def test_corrections_for_a_negative_step():
    right = transistor(step_ps=-50.0, charge=after_step(15e-15, 15e-15, 12e-15))
    wrong = transistor(step_ps=-50.0, charge=after_step(5e-15, 5e-15, 8e-15))
    assert right["correction_errors"] == 0
    assert wrong["correction_errors"] == 3


def test_corrections_one_wrong_and_one_zero():
    result = transistor(charge=after_step(5e-15, 15e-15, 10e-15))
    assert result["correction_errors"] == 2


def test_corrections_missing_when_the_step_is_not_in_the_data(capsys):
    time, waves = transistor_waves(step_ps=0.0)
    result = loop_post.transistor_from_waves(time, waves, VDD, RATIO, 50e-12, STEP_AT)
    assert "correction_errors" not in result
    assert "off the median" in capsys.readouterr().err


def test_corrections_missing_when_the_step_has_the_other_sign():
    time, waves = transistor_waves(step_ps=-50.0)
    result = loop_post.transistor_from_waves(time, waves, VDD, RATIO, 50e-12, STEP_AT)
    assert "correction_errors" not in result


def test_corrections_missing_when_the_switch_is_too_close():
    mode = [(TO_SAMPLING, False), (24 * TREF + 1e-9, True)]
    assert "correction_errors" not in transistor(mode=mode, forced=False)


def test_corrections_missing_after_the_run():
    assert "correction_errors" not in transistor(step_at=32.5 * TREF)


# Output pulses and power

def test_min_pulse_high_and_low_in_both_orders():
    stop = (CYCLES + 1) * TREF
    high_short = transistor(clock=clock_with_runt(CYCLES, stop, 0.30, 0.35))
    low_short = transistor(clock=clock_with_runt(CYCLES, stop, 0.35, 0.30))
    assert high_short["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert low_short["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)


def test_power_over_the_first_ten_cycles():
    assert transistor()["power_mw"] == pytest.approx(9.0, rel=1e-4)


def test_power_sign_of_the_current():
    result = transistor(current=lambda t: np.full_like(t, 5e-3))
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-4)


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def write_wrdata(path, time, waves, names):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures_printed(text):
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}


def test_settle_command(folder, capsys):
    time, waves = settle_waves(phase=lambda k: 6e-12 if k % 2 else -6e-12)
    write_wrdata(folder / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    assert loop_post.main(["settle", "--ratio", "16", "--stop", str(time[-1])]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["lock_error_ps"] == pytest.approx(6.0, abs=0.1)


def test_transistor_command(folder, capsys):
    time, waves = transistor_waves(charge=after_step(15e-15, 5e-15, 15e-15))
    write_wrdata(folder / "transistor.dat", time, waves, loop_post.TRANSISTOR_COLUMNS)
    assert loop_post.main(["transistor", "--ratio", "16", "--step-ps", "50",
                           "--step-at", str(STEP_AT),
                           "--forced-sampling-at", str(TO_SAMPLING),
                           "--forced-subsampling-at", str(TO_SUBSAMPLE)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["correction_errors"] == 2
    assert printed["count_error"] == 0
    assert printed["power_mw"] == pytest.approx(9.0, rel=1e-4)


def test_file_functions(tmp_path):
    time, waves = transistor_waves(charge=after_step(5e-15, 5e-15, 5e-15))
    write_wrdata(tmp_path / "transistor.dat", time, waves, loop_post.TRANSISTOR_COLUMNS)
    result = loop_post.transistor_figures(tmp_path / "transistor.dat", VDD, RATIO,
                                          step=50e-12, step_at=STEP_AT, stop=time[-1])
    assert result["correction_errors"] == 0
    time, waves = settle_waves()
    write_wrdata(tmp_path / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    result = loop_post.settle_figures(tmp_path / "settle.dat", VDD, RATIO)
    assert result["lock_error_ps"] == pytest.approx(0.0, abs=0.1)
    assert all(type(value) in (int, float) for value in result.values())


def test_missing_file_fails(folder):
    assert loop_post.main(["settle", "--ratio", "16"]) == 2
    assert loop_post.main(["transistor", "--ratio", "16", "--step-ps", "50",
                           "--step-at", "6e-7"]) == 2


def test_garbled_file_fails(folder):
    (folder / "settle.dat").write_text("0 1 2\n1 2 x\n")
    assert loop_post.main(["settle", "--ratio", "16"]) == 2


def test_missing_supply_voltage_fails(folder, monkeypatch):
    time, waves = settle_waves()
    write_wrdata(folder / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert loop_post.main(["settle", "--ratio", "16"]) == 2


def test_ratio_out_of_range_fails(folder):
    with pytest.raises(SystemExit) as exit_info:
        loop_post.main(["settle", "--ratio", "21"])
    assert exit_info.value.code != 0


def settle_file(path):
    time, waves = settle_waves()
    write_wrdata(path, time, waves, loop_post.SETTLE_COLUMNS)
    return time


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "settle.dat"
    settle_file(path)
    with pytest.raises(loop_post.LoopDataError, match="20 columns"):
        loop_post.read_wrdata(str(path), loop_post.TRANSISTOR_COLUMNS)


def test_non_monotonic_time_fails(tmp_path):
    path = tmp_path / "settle.dat"
    settle_file(path)
    data = np.loadtxt(path)
    data[[200, 201]] = data[[201, 200]]
    np.savetxt(path, data)
    with pytest.raises(loop_post.LoopDataError, match="monotonic"):
        loop_post.read_wrdata(str(path))


def test_unequal_time_columns_fail(tmp_path):
    path = tmp_path / "settle.dat"
    settle_file(path)
    data = np.loadtxt(path)
    data[50, 4] += 1e-12
    np.savetxt(path, data)
    with pytest.raises(loop_post.LoopDataError, match="time columns"):
        loop_post.read_wrdata(str(path))


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "settle.dat"
    settle_file(path)
    text = path.read_text()
    path.write_text(text[:len(text) - 40])
    with pytest.raises(loop_post.LoopDataError):
        loop_post.read_wrdata(str(path))


def test_file_ending_before_the_stop_time_fails(tmp_path):
    path = tmp_path / "settle.dat"
    time = settle_file(path)
    loop_post.read_wrdata(str(path), stop=time[-1])
    with pytest.raises(loop_post.LoopDataError, match="stop time"):
        loop_post.read_wrdata(str(path), stop=time[-1] + 1e-9)


def test_value_not_a_number_fails(tmp_path):
    path = tmp_path / "settle.dat"
    settle_file(path)
    data = np.loadtxt(path)
    data[70, 3] = np.nan
    np.savetxt(path, data)
    with pytest.raises(loop_post.LoopDataError, match="finite"):
        loop_post.read_wrdata(str(path))


def test_reference_without_edges_fails():
    time, waves = settle_waves()
    waves["ref"][:] = 0.0
    with pytest.raises(loop_post.LoopDataError, match="reference"):
        loop_post.settle_from_waves(time, waves, VDD, RATIO)
