# ----------------------------------------------------------------------------
# test_loop_post.py   Known answers for the loop run figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop_post
from tests.wavefiles import figures_printed, write_wrdata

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
# Transistor decks
# ----------------------------------------------------------------------------

SWITCH_EDGES = 31
STEP_EDGES   = 40
STEP_INDEX   = 10
TO_SAMPLING  = 11 * TREF + 3.4e-9
TO_SUBSAMPLE = 21 * TREF + 3.4e-9
VMID         = 0.75
HELD         = 0.02
SLOPE        = 3e9
GM           = 30e-15
CLIP         = 6e-15
BASE_CHARGE  = -0.6e-15


def table_charge(held):
    """gm's table for the tests: 30 fC/V falling, clipped at 6 fC."""
    return float(np.clip(-GM * held, -CLIP, CLIP))


def held_wave(ref, stop, held):
    """vs: tracking ramps of SLOPE through vmid while ref is low, the held
    level while it is high."""
    points = [(0.0, VMID)]
    for k, rise in enumerate(ref):
        points += [(rise - 0.2e-9, VMID), (rise, VMID + held(k)),
                   (rise + TREF / 2 + 1.2e-9, VMID + held(k)), (rise + TREF / 2 + 1.3e-9, VMID)]
        for ramp in np.arange(rise + TREF / 2 + 2e-9, rise + TREF - 1.5e-9, TRING):
            points += [(ramp, VMID - 0.1), (ramp + 0.2 / SLOPE, VMID + 0.1),
                       (ramp + 0.3e-9, VMID + 0.1), (ramp + 0.4e-9, VMID - 0.1)]
    points.append((stop, VMID))
    return np.array(points)


def deck_waves(edges, phase=None, clock_phase=None, step_index=None, step=50e-12, mode=(),
               charges=None, held=None, extra=(), ring_scale=1.0,
               current=None, vctl=1.0, clock=None):
    """One deck: reference edges at (k + 1) TREF, the step from step_index on,
    the ring OFFSET after each edge shifted by phase(k), clk_out by clock_phase(k)."""
    stop = (edges + 1) * TREF
    ref = np.array([(k + 1) * TREF + (step if step_index is not None and k >= step_index
                                       else 0.0) for k in range(edges)])
    ring = ring_rises(edges, stop, phase, extra)
    if ring_scale != 1.0:
        ring = np.arange(TREF + OFFSET, stop - TRING, TRING / ring_scale)
    edges_out = ring_rises(edges, stop, clock_phase or phase)

    # divider: restart at the switch to sampling, periods of RATIO ring edges after it
    falls = [when for when, high in mode if not high]
    rises = [when for when, high in mode if high]
    divout = np.array([])
    if falls and rises:
        running = ring[(ring > falls[0] + 1.5 * TREF) & (ring < rises[0])]
        divout = running[::RATIO]
    div_en = [(falls[0] + 0.1e-9, True), (rises[0] + 0.1e-9, False)] if falls and rises else []
    restart = [(falls[0] + 0.1e-9, True), (falls[0] + TREF, False)] if falls else []

    charges = charges or {}
    breakpoints = {
        "ref": square(ref, TREF / 2, stop),
        "taps": square(ring, TRING / 2, stop),
        "tap0": square(ring - 0.1e-9, TRING / 2, stop),
        "clk_out": square(edges_out + 0.5e-9, TRING / 2, stop) if clock is None else clock,
        "mode": level(mode, stop, high=True),
        "div_en": level(div_en, stop),
        "div_restart": level(restart, stop),
        "divout": square(divout, TRING / 2, stop),
        "pulse": square(ref + 0.8e-9, 1e-9, stop),
        "vs": held_wave(ref, stop, held or (lambda k: HELD)),
        "iprop": pulses(ref + 0.8e-9, [charges.get(k, BASE_CHARGE) for k in range(edges)],
                        stop),
    }
    if current is None:
        low = np.array([when for when, high in mode if not high] or [np.inf])
        back = np.array([when for when, high in mode if high] or [np.inf])
        current = lambda t: np.where((t > low[0]) & (t < back[0]), -6e-3, -5e-3)  # noqa: E731
    return sample(breakpoints, stop, [("vmid", VMID), ("vctl", vctl), ("iint", 1.07),
                                      ("lock", VDD), ("early", 0.0), ("late", 0.0),
                                      ("ivdd", current)])


SWITCH_MODE = [(TO_SAMPLING, False), (TO_SUBSAMPLE, True)]


def switch_deck(**kwargs):
    return deck_waves(SWITCH_EDGES, mode=SWITCH_MODE, **kwargs)


def step_deck(**kwargs):
    kwargs.setdefault("step_index", STEP_INDEX)
    return deck_waves(STEP_EDGES, **kwargs)


def followed(errors, step=50e-12):
    """Ring phase after the step that leaves the given edge errors, in order."""
    shifts = {STEP_INDEX + k: step + error for k, error in enumerate(errors)}
    return lambda k: shifts.get(k, step if k > STEP_INDEX + len(errors) - 1 else 0.0)


RESPONSE = (-50e-12, -30e-12, -15e-12)
EXPECTED = [GM * SLOPE * error for error in RESPONSE]


def corrections(changes, response=RESPONSE, step=50e-12, **kwargs):
    charges = {STEP_INDEX + k: BASE_CHARGE + change for k, change in enumerate(changes)}
    time, waves = step_deck(phase=followed(response, step), charges=charges, step=step,
                            **kwargs)
    return loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, step, table_charge)


# Correction

def test_table_changes_of_the_known_run():
    errors, details = corrections(EXPECTED)
    assert details["errors_s"] == pytest.approx(RESPONSE, abs=0.2e-12)
    assert details["held_v"] == pytest.approx(HELD, abs=1e-4)
    assert details["vctl_v"] == pytest.approx(1.0, abs=1e-9)
    assert details["slope_v_per_s"] == pytest.approx(SLOPE, rel=1e-3)
    assert details["expected_c"] == pytest.approx([-4.5e-15, -2.7e-15, -1.35e-15], abs=1e-17)
    assert details["changes_c"] == pytest.approx(EXPECTED, abs=1e-18)
    assert errors == 0


def test_vctl_before_the_step_leaves_out_the_kick():
    coarse, waves = step_deck(phase=followed(RESPONSE))
    time = np.union1d(coarse, np.arange(0.0, coarse[-1], 0.1e-9))
    waves = {name: np.interp(time, coarse, wave) for name, wave in waves.items()}
    phase = time % TREF
    waves["vctl"] = 1.0 + np.where((phase > 0.02 * TREF) & (phase < 0.4 * TREF), -0.004, 0.0)
    assert loop_post.pre_step(time, waves, VDD, STEP_INDEX)["vctl_v"] == pytest.approx(1.0, abs=1e-6)


def test_corrections_at_sixty_percent_of_the_table_pass():
    assert corrections([0.6 * value for value in EXPECTED])[0] == 0


def test_corrections_at_half_the_table_by_a_factor_of_two_fail():
    assert corrections([0.4 * value for value in EXPECTED])[0] == 3


def test_corrections_of_the_swapped_sign_fail():
    assert corrections([-value for value in EXPECTED])[0] == 3


def test_one_short_cycle_counts_once_in_either_place():
    assert corrections([EXPECTED[0], 0.1 * EXPECTED[1], EXPECTED[2]])[0] == 1
    assert corrections([0.1 * EXPECTED[0], EXPECTED[1], EXPECTED[2]])[0] == 1


def test_corrections_for_a_negative_step():
    response = tuple(-error for error in RESPONSE)
    expected = [GM * SLOPE * error for error in response]
    assert corrections(expected, response, step=-50e-12)[0] == 0
    assert corrections(EXPECTED, response, step=-50e-12)[0] == 3


def test_table_clip_sets_the_expected_change():
    errors, details = corrections(EXPECTED, held=lambda k: 0.15)
    # from 0.15 V the table gives -4.5 fC, and more than 0.05 V above clips at -6 fC
    assert details["expected_c"] == pytest.approx([-1.5e-15, -1.5e-15, -1.35e-15], abs=1e-17)
    assert errors == 0


def test_correction_check_known_answers():
    expected = [-6e-15, -3e-15, -1e-15]
    assert loop_post.correction_check([-6e-15, -1.5e-15, -0.5e-15], expected) == 0
    assert loop_post.correction_check([-2.9e-15, -1.4e-15, -0.4e-15], expected) == 3
    assert loop_post.correction_check([6e-15, 3e-15, 1e-15], expected) == 3
    assert loop_post.correction_check([-6e-15, 0.0, 0.0], [-6e-15, 0.0, -1e-15]) == 2


@pytest.mark.parametrize("changes, expected", [
    ([], []),
    ([1e-15, 2e-15], [1e-15]),
    ([1e-15, np.nan], [1e-15, 1e-15]),
    ([1e-15, 1e-15], [1e-15, np.inf]),
    ([[1e-15]], [[1e-15]]),
])
def test_correction_check_garbled_input_fails(changes, expected):
    with pytest.raises(loop_post.LoopDataError):
        loop_post.correction_check(changes, expected)


def test_corrections_without_the_step_in_the_data_fail():
    time, waves = step_deck(step=0.0, phase=followed(RESPONSE, 0.0))
    with pytest.raises(loop_post.LoopDataError, match="moves by"):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


def test_corrections_with_a_step_of_twice_the_size_fail():
    time, waves = step_deck(step=100e-12, phase=followed(RESPONSE, 100e-12))
    with pytest.raises(loop_post.LoopDataError, match="moves by"):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


@pytest.mark.parametrize("name", ["iprop", "pulse", "vs", "vmid", "mode"])
def test_corrections_missing_wave_fail(name):
    time, waves = step_deck(phase=followed(RESPONSE))
    del waves[name]
    with pytest.raises(KeyError):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


def test_corrections_without_gm_pulses_fail():
    time, waves = step_deck(phase=followed(RESPONSE))
    waves["pulse"][:] = 0.0
    with pytest.raises(loop_post.LoopDataError, match="gm pulse"):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


def test_corrections_without_tracked_edges_fail():
    time, waves = step_deck(phase=followed(RESPONSE))
    waves["vs"][:] = VMID + HELD
    with pytest.raises(loop_post.LoopDataError, match="held slope"):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


def test_corrections_in_sampling_mode_fail():
    time, waves = step_deck(phase=followed(RESPONSE), mode=[(8 * TREF, False)])
    with pytest.raises(loop_post.LoopDataError, match="mode is low"):
        loop_post.step_corrections(time, waves, VDD, RATIO, STEP_INDEX, 50e-12, table_charge)


# Edge error of the step

def test_step_errors_of_a_ring_that_holds_its_phase():
    time, waves = step_deck()
    errors = loop_post.step_errors(time, waves, VDD, RATIO, STEP_INDEX, 30, 50e-12)
    assert errors == pytest.approx(np.full(30, -50e-12), abs=0.2e-12)


def test_step_errors_of_a_late_ring_read_positive():
    time, waves = step_deck(phase=lambda k: 20e-12 if k >= STEP_INDEX else 0.0, step=0.0)
    errors = loop_post.step_errors(time, waves, VDD, RATIO, STEP_INDEX, 4, 0.0)
    assert errors == pytest.approx(np.full(4, 20e-12), abs=0.2e-12)


def test_step_errors_with_an_extra_ring_edge_fail():
    time, waves = step_deck(extra=[15])
    with pytest.raises(loop_post.LoopDataError, match="ring edges, not 16"):
        loop_post.step_errors(time, waves, VDD, RATIO, STEP_INDEX, 30, 50e-12)


def test_step_errors_past_the_run_fail():
    time, waves = step_deck()
    with pytest.raises(loop_post.LoopDataError, match="reference edges"):
        loop_post.step_errors(time, waves, VDD, RATIO, STEP_INDEX, 31, 50e-12)


# Model against transistors

def test_model_error_known_answer():
    transistors = np.array([-50e-12, -36e-12, -24e-12, -15e-12])
    model = np.array([-50e-12, -30e-12, -22e-12, -16e-12])
    assert loop_post.model_error(transistors, model, 50e-12) == (pytest.approx(12.0), 1)


@pytest.mark.parametrize("first, last, cycle", [(8e-12, 2e-12, 0), (2e-12, 8e-12, 3)])
def test_model_error_worst_cycle_in_either_order(first, last, cycle):
    model = np.array([-50e-12, -30e-12, -20e-12, -10e-12])
    transistors = model + np.array([first, -1e-12, 1e-12, -last])
    assert loop_post.model_error(transistors, model, 50e-12) == (pytest.approx(16.0), cycle)
    assert loop_post.model_error(model, transistors, -50e-12) == (pytest.approx(16.0), cycle)


@pytest.mark.parametrize("transistors, model, step", [
    ([-50e-12, -30e-12], [-50e-12], 50e-12),
    ([], [], 50e-12),
    ([-50e-12, np.nan], [-50e-12, -30e-12], 50e-12),
    ([-50e-12, -30e-12], [-50e-12, np.inf], 50e-12),
    ([-50e-12, -30e-12], [-50e-12, -30e-12], 0.0),
    ([[-50e-12, -30e-12]], [[-50e-12, -30e-12]], 50e-12),
])
def test_model_error_garbled_input_fails(transistors, model, step):
    with pytest.raises(loop_post.LoopDataError):
        loop_post.model_error(transistors, model, step)


# Fit error

def test_fit_error_of_a_fast_ring():
    time, waves = step_deck(ring_scale=1 + 200e-6, step_index=None)
    ppm, vctl, hz = loop_post.run_fit_error(time, waves, VDD, lambda v: RATIO / TREF)
    assert ppm == pytest.approx(200.0, abs=2.0)
    assert hz == pytest.approx(RATIO / TREF * (1 + 200e-6), rel=2e-6)


def test_fit_error_against_the_model_at_the_mean_vctl():
    time, waves = step_deck(ring_scale=1 + 200e-6, step_index=None, vctl=1.0003)
    ppm, vctl, _ = loop_post.run_fit_error(time, waves, VDD,
                                           lambda v: RATIO / TREF * (1 + (v - 1.0)))
    assert vctl == pytest.approx(1.0003, abs=1e-9)
    assert ppm == pytest.approx(-100.0, abs=2.0)


def test_fit_error_of_a_slow_ring_reads_negative():
    time, waves = step_deck(ring_scale=1 - 300e-6, step_index=None)
    ppm, _, _ = loop_post.run_fit_error(time, waves, VDD, lambda v: RATIO / TREF)
    assert ppm == pytest.approx(-300.0, abs=2.0)


def test_fit_error_garbled_model_or_short_run_fails():
    time, waves = step_deck(step_index=None)
    with pytest.raises(loop_post.LoopDataError, match="model frequency"):
        loop_post.run_fit_error(time, waves, VDD, lambda v: float("nan"))
    keep = time < 5.5 * TREF
    with pytest.raises(loop_post.LoopDataError, match="reference edges"):
        loop_post.run_fit_error(time[keep], {name: wave[keep] for name, wave in waves.items()},
                                VDD, lambda v: RATIO / TREF)


# Count

def test_count_error_of_clean_decks():
    assert loop_post.count_error(switch_deck(), step_deck(), VDD, RATIO) == 0


@pytest.mark.parametrize("deck", ["switch", "step"])
def test_count_error_extra_edge_in_either_deck(deck):
    decks = {"switch": switch_deck(extra=[25] if deck == "switch" else ()),
             "step": step_deck(extra=[25] if deck == "step" else ())}
    assert loop_post.count_error(decks["switch"], decks["step"], VDD, RATIO) == 1


def test_count_error_of_a_divider_period():
    time, waves = switch_deck()
    divout = loop_post.crossings(time, waves["divout"], VDD / 2)
    assert len(divout) >= 4
    # one divider edge missing leaves a period of two divisions
    gap = (time > divout[3] - 0.2e-9) & (time < divout[3] + TRING / 2 + 0.1e-9)
    waves["divout"] = np.where(gap, 0.0, waves["divout"])
    assert loop_post.count_error((time, waves), step_deck(), VDD, RATIO) == RATIO


def test_count_error_missing_without_a_divider_period(capsys):
    assert loop_post.count_error(step_deck(), step_deck(), VDD, RATIO) is None
    assert "divider period" in capsys.readouterr().err


# Forced switches on clk_out

def test_switch_errors_by_direction():
    shifts = {12: 30e-12, 13: 20e-12, 22: -45e-12, 25: -10e-12}
    figures = loop_post.switch_figures(*switch_deck(clock_phase=lambda k: shifts.get(k, 0.0)),
                                       VDD, RATIO, TO_SAMPLING, TO_SUBSAMPLE)
    assert figures["to_sampling_ps"] == pytest.approx(30.0, abs=0.2)
    assert figures["to_subsampling_ps"] == pytest.approx(45.0, abs=0.2)


def test_switch_errors_are_taken_on_clk_out_not_the_taps():
    figures = loop_post.switch_figures(*switch_deck(phase=lambda k: 60e-12 if k == 12 else 0.0,
                                                    clock_phase=lambda k: 0.0),
                                       VDD, RATIO, TO_SAMPLING, TO_SUBSAMPLE)
    assert figures["to_sampling_ps"] == pytest.approx(0.0, abs=0.2)


def test_switch_error_from_the_three_cycles_before():
    shifts = {8: 12e-12, 9: 12e-12, 10: 12e-12, 13: 40e-12}
    figures = loop_post.switch_figures(*switch_deck(clock_phase=lambda k: shifts.get(k, 0.0)),
                                       VDD, RATIO, TO_SAMPLING, TO_SUBSAMPLE)
    assert figures["to_sampling_ps"] == pytest.approx(28.0, abs=0.2)


def test_switch_error_window_is_ten_cycles():
    inside = loop_post.switch_figures(*switch_deck(clock_phase=lambda k: 25e-12 if k == 20 else 0.0),
                                      VDD, RATIO, TO_SAMPLING, TO_SUBSAMPLE)
    assert inside["to_sampling_ps"] == pytest.approx(25.0, abs=0.2)


@pytest.mark.parametrize("forced", [(TO_SAMPLING + 2 * TREF, TO_SUBSAMPLE),
                                    (TO_SAMPLING, TO_SUBSAMPLE - 2 * TREF)])
def test_switch_missing_far_from_the_forced_time(forced, capsys):
    figures = loop_post.switch_figures(*switch_deck(), VDD, RATIO, *forced)
    assert len(figures) == 1
    assert "0 mode edges" in capsys.readouterr().err


def test_switch_missing_without_clk_out(capsys):
    time, waves = switch_deck()
    waves["clk_out"][:] = 0.0
    assert loop_post.switch_figures(time, waves, VDD, RATIO, TO_SAMPLING, TO_SUBSAMPLE) == {}


# Output pulses and power

def test_min_pulse_over_both_decks_in_either_order():
    stop = (SWITCH_EDGES + 1) * TREF
    high = switch_deck(clock=clock_with_runt(SWITCH_EDGES, stop, 0.30, 0.35))
    low = switch_deck(clock=clock_with_runt(SWITCH_EDGES, stop, 0.35, 0.30))
    assert loop_post.deck_min_pulse([high, step_deck()], VDD) == pytest.approx(30.0, abs=0.5)
    assert loop_post.deck_min_pulse([step_deck(), low], VDD) == pytest.approx(30.0, abs=0.5)
    assert loop_post.deck_min_pulse([switch_deck(), step_deck()], VDD) == pytest.approx(50.0, abs=0.5)


def test_min_pulse_missing_without_clk_out(capsys):
    time, waves = switch_deck()
    waves["clk_out"][:] = VDD
    assert loop_post.deck_min_pulse([(time, waves), step_deck()], VDD) is None


def test_power_in_each_mode_with_the_logic_share():
    figures = loop_post.power_figures(*switch_deck(), VDD, 0.5)
    assert figures["power_subsampling_mw"] == pytest.approx(9.5, rel=1e-4)
    assert figures["power_sampling_mw"] == pytest.approx(11.3, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(11.3, rel=1e-4)


def test_power_is_the_larger_mode_in_either_order():
    current = lambda t: np.where((t > TO_SAMPLING) & (t < TO_SUBSAMPLE), -4e-3, -7e-3)  # noqa: E731
    figures = loop_post.power_figures(*switch_deck(current=current), VDD, 0.5)
    assert figures["power_subsampling_mw"] == pytest.approx(13.1, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(13.1, rel=1e-4)


def test_power_missing_without_a_sampling_mode(capsys):
    figures = loop_post.power_figures(*step_deck(), VDD, 0.5)
    assert "power_mw" not in figures and "power_sampling_mw" not in figures
    assert "power_mw not printed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_settle_command(folder, capsys):
    time, waves = settle_waves(phase=lambda k: 6e-12 if k % 2 else -6e-12)
    write_wrdata(folder / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    assert loop_post.main(["settle", "--ratio", "16", "--stop", str(time[-1])]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert printed["lock_error_ps"] == pytest.approx(6.0, abs=0.1)


def test_file_functions(tmp_path):
    time, waves = step_deck(phase=followed(RESPONSE))
    write_wrdata(tmp_path / "loop.dat", time, waves, loop_post.TRANSISTOR_COLUMNS)
    read_time, read_waves = loop_post.transistor_data(tmp_path / "loop.dat", stop=time[-1])
    assert read_time == pytest.approx(time, abs=1e-15)
    assert loop_post.step_corrections(read_time, read_waves, VDD, RATIO, STEP_INDEX, 50e-12,
                                      table_charge)[1]["errors_s"] == pytest.approx(RESPONSE,
                                                                                    abs=0.2e-12)
    write_wrdata(tmp_path / "first.dat", time, waves, loop_post.FIRST_COLUMNS)
    with pytest.raises(loop_post.LoopDataError, match="columns"):
        loop_post.transistor_data(tmp_path / "first.dat")
    time, waves = settle_waves()
    write_wrdata(tmp_path / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    result = loop_post.settle_figures(tmp_path / "settle.dat", VDD, RATIO)
    assert result["lock_error_ps"] == pytest.approx(0.0, abs=0.1)
    assert all(type(value) in (int, float) for value in result.values())


def test_missing_file_fails(folder):
    assert loop_post.main(["settle", "--ratio", "16"]) == 2
    with pytest.raises(loop_post.LoopDataError, match="no such file"):
        loop_post.transistor_data(folder / "loop.dat")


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
    with pytest.raises(loop_post.LoopDataError, match="36 columns"):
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
