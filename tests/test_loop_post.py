# ----------------------------------------------------------------------------
# test_loop_post.py   Known answers for the loop figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop_post

VDD = 1.8
RATIO = 16
TREF = 20e-9
TRING = TREF / RATIO
EDGE = 20e-12


def square(rises, width, stop):
    """Breakpoints of a rail-to-rail square wave with linear edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def level(changes, stop):
    """Breakpoints of a logic level that changes at the given (time, high) pairs."""
    points, state = [(0.0, 0.0)], 0.0
    for when, high in changes:
        points += [(when - EDGE / 2, state), (when + EDGE / 2, VDD if high else 0.0)]
        state = VDD if high else 0.0
    points.append((stop, state))
    return np.array(points)


def build(cycles=60, ring_period=TRING, phase=None, mode=None, clock=None,
          current=5e-3):
    """Waveforms of a loop run; phase(k) is the ring's edge error after reference edge k."""
    stop = (cycles + 1) * TREF
    ref_rises = np.arange(1, cycles + 1) * TREF
    ring_rises = TREF + np.arange(int((stop - TREF) / ring_period) - 1) * ring_period
    if phase:
        period_index = np.floor((ring_rises - TREF) / TREF + 1e-9).astype(int)
        ring_rises = ring_rises + np.array([phase(k) for k in period_index])
    waves = {
        "ref": square(ref_rises, TREF / 2, stop),
        "taps": square(ring_rises, ring_period / 2, stop),
        "mode": level(mode if mode is not None else [(TREF / 2, True)], stop),
        "lock": level([(5 * TREF, True)], stop),
        "prop_en": level([(3.5 * TREF, True)], stop),
        "clk_out": clock if clock is not None else square(ring_rises, ring_period / 2, stop),
    }
    grid = np.unique(np.concatenate([w[:, 0] for w in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    out = {name: np.interp(grid, w[:, 0], w[:, 1]) for name, w in waves.items()}
    out["vctl"] = np.full_like(grid, 0.7)
    out["ivdd"] = np.full_like(grid, -current)
    return grid, out


def figures(**kwargs):
    time, waves = build(**kwargs)
    return loop_post.loop_figures(time, waves, VDD, RATIO)


# ----------------------------------------------------------------------------
# Lock error
# ----------------------------------------------------------------------------

def test_lock_error_known_answer():
    result = figures(phase=lambda k: 6e-12 if k % 2 else -6e-12)
    assert result["lock_error_ps"] == pytest.approx(6.0, abs=0.2)


def test_lock_error_ignores_constant_offset():
    result = figures(phase=lambda k: 300e-12 + (4e-12 if k == 55 else 0.0))
    assert result["lock_error_ps"] == pytest.approx(4 * 0.9, abs=0.2)


def test_lock_error_missing_when_count_is_wrong():
    result = figures(ring_period=TREF / (RATIO + 1))
    assert "lock_error_ps" not in result


def test_lock_error_missing_when_mode_is_sampling():
    result = figures(mode=[(TREF / 2, True), (50 * TREF, False)])
    assert "lock_error_ps" not in result


# ----------------------------------------------------------------------------
# Mode switches
# ----------------------------------------------------------------------------

def test_switch_errors_by_direction():
    mode = [(10.5 * TREF, True), (25.5 * TREF, False), (40.5 * TREF, True)]
    step = {12: 30e-12, 27: -12e-12, 42: 9e-12}
    result = figures(mode=mode, phase=lambda k: step.get(k, 0.0))
    assert result["to_subsampling_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["to_sampling_ps"] == pytest.approx(12.0, abs=0.5)


def test_switch_worst_in_either_order():
    mode = [(10.5 * TREF, True), (25.5 * TREF, False), (40.5 * TREF, True)]
    first = figures(mode=mode, phase=lambda k: {12: 7e-12, 42: 21e-12}.get(k, 0.0))
    second = figures(mode=mode, phase=lambda k: {12: 21e-12, 42: 7e-12}.get(k, 0.0))
    assert first["to_subsampling_ps"] == pytest.approx(21.0, abs=0.5)
    assert second["to_subsampling_ps"] == pytest.approx(21.0, abs=0.5)


def test_switch_missing_without_a_switch():
    result = figures()
    assert "to_sampling_ps" not in result


# ----------------------------------------------------------------------------
# Output pulses and power
# ----------------------------------------------------------------------------

def clock_with_runt(runt_high, runt_low, cycles=60):
    stop = (cycles + 1) * TREF
    rises = list(TREF + np.arange(RATIO * (cycles - 1)) * TRING)
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        width = TRING / 2
        if index == 100:
            width = runt_high * TRING
        if index == 300:
            width = TRING * (1 - runt_low)
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def test_min_pulse_high_and_low_in_both_orders():
    high_short = figures(clock=clock_with_runt(0.30, 0.35))
    low_short = figures(clock=clock_with_runt(0.35, 0.30))
    assert high_short["min_pulse_pct"] == pytest.approx(30.0, abs=1.0)
    assert low_short["min_pulse_pct"] == pytest.approx(30.0, abs=1.0)


def test_start_error_at_the_first_closed_cycle():
    result = figures(phase=lambda k: 200e-12 if k <= 3 else 0.0)
    assert result["start_error_ps"] == pytest.approx(200.0, abs=0.5)


def test_power_known_answer():
    result = figures(current=5e-3)
    assert result["power_mw"] == pytest.approx(9.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_post.main(["--ratio", "16", "--vdd", "1.8"]) == 2


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "loop.dat").write_text("0 1 2\n1 2 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop_post.main(["--ratio", "16", "--vdd", "1.8"]) == 2


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.zeros((200, 4)))
    with pytest.raises(loop_post.LoopDataError):
        loop_post.read_wrdata(str(path))
