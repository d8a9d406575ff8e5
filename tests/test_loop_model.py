# ----------------------------------------------------------------------------
# test_loop_model.py   Sampled loop model against known answers
# ----------------------------------------------------------------------------

import json
import math
import pathlib
import time

import numpy as np
import pytest

from model import loop_model as lm
from model import parameters as pm

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HAND = CASES / "model_parameters_hand.json"
TABLES = [HAND] + ([CASES / "model_parameters_tt.json"]
                   if (CASES / "model_parameters_tt.json").exists() else [])

REF_S = 20e-9
GM_C_PER_V = 20e-15
KICK_S_PER_C = 2000.0
SLOPE_V_PER_S = 1e10


# ============================================================================
# Tables
# ============================================================================

def hand():
    return pm.load(HAND)


def linear():
    """A ring linear in code with 800 MHz at code 60 of band 3, a linear gm
    of 20 fC/V without offset, and no kick left over for the next cycle."""
    p = hand()
    low, high = 680e6, 934e6
    p.band = 3
    p.band_low_hz[3], p.band_high_hz[3] = low, high
    p.dac_codes = [0, 127]
    p.ring_hz = [low, high]
    p.dac_vctl_v = [0.9, 1.15]
    p.dac_iint_v = [1.13, 1.0]
    p.gm_error_v = [-0.9, -0.15, 0.0, 0.15, 0.9]
    p.gm_charge_c = [-v * GM_C_PER_V for v in p.gm_error_v]
    p.gm_zero_charge_c = 0.0
    p.gm_trim_gain = [0.5 + t / 16 for t in range(16)]
    p.kick_s_per_c = KICK_S_PER_C
    p.slope_v_per_s = [SLOPE_V_PER_S] * 3
    p.held_min_v, p.held_max_v, p.vmid_v = -0.1, 1.7, 0.8
    p.vctl_tau_s = 0.3e-9
    p.release_step_lsb = 0.0
    return p.check()


def beta_linear(trim=8):
    return KICK_S_PER_C * GM_C_PER_V * (0.5 + trim / 16) * SLOPE_V_PER_S


def settings_for(p, **changes):
    """Logic settings whose nominal gain is the linear ring's own at N = 16."""
    gain = (p.ring_hz[-1] - p.ring_hz[0]) * 64 / 127 / (16 * p.ref_hz)
    return lm.LogicSettings(gain_nominal=gain, trim_law=tuple(p.gm_trim_gain), **changes)


def locked_pins(code, trim=8, mode=1):
    return {"bias_en": 1, "band": 3, "code": code, "acq": 0, "mode": mode, "prop_en": 1,
            "trim": trim, "div_en": 1 - mode, "div_restart": 0, "div_gate": 0,
            "gate_en": 1, "loss_clear": 0}


def ideal_code(p):
    return (800e6 - p.ring_hz[0]) / (p.ring_hz[-1] - p.ring_hz[0]) * 127


@pytest.mark.parametrize("path", TABLES, ids=lambda path: path.name)
def test_tables_load(path):
    lm.Blocks(pm.load(path))


def test_missing_entry_fails(tmp_path):
    data = json.loads(HAND.read_text())
    del data["kick_s_per_c"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="kick_s_per_c"):
        lm.Blocks(pm.load(path))


def test_garbled_entry_fails():
    p = hand()
    p.kick_s_per_c = "2.19 ps/fC"
    with pytest.raises(lm.ModelError, match="kick_s_per_c"):
        lm.Blocks(p)
    p = hand()
    p.ring_hz = list(p.ring_hz)
    p.ring_hz[2] = float("nan")
    with pytest.raises((ValueError, lm.ModelError)):
        lm.Blocks(p)


def test_ring_table_must_rise():
    p = hand()
    p.ring_hz = list(reversed(p.ring_hz))
    with pytest.raises(lm.ModelError, match="must rise"):
        lm.Blocks(p)


def test_ring_table_needs_end_codes():
    p = hand()
    p.dac_codes, p.ring_hz = p.dac_codes[1:], p.ring_hz[1:]
    p.dac_vctl_v, p.dac_iint_v = p.dac_vctl_v[1:], p.dac_iint_v[1:]
    with pytest.raises(lm.ModelError, match="0 and 127"):
        lm.Blocks(p)


# ============================================================================
# Blocks
# ============================================================================

@pytest.mark.parametrize("trim", [0, 8, 15])
def test_beta_of_linear_table(trim):
    assert lm.Blocks(linear()).beta(trim, 0.8e9) == pytest.approx(beta_linear(trim), rel=1e-9)


def test_held_voltage_sign_and_slope():
    blocks = lm.Blocks(linear())
    period = 1.25e-9
    assert blocks.held(10e-12, period) == pytest.approx(-0.1)
    assert blocks.held(-10e-12, period) == pytest.approx(0.1)
    assert blocks.held(0.3e-9, period) == pytest.approx(-0.9)
    assert blocks.held(-0.3e-9, period) == pytest.approx(0.9)
    # falling crossings half a period away
    assert blocks.held(period / 2 + 10e-12, period) == pytest.approx(0.1)


def test_window_edges_follow_the_period():
    p = linear()
    p.window_early_s, p.window_late_s, p.window_hz = 400e-12, 300e-12, 0.8e9
    blocks = lm.Blocks(p)
    assert blocks.window(390e-12, 1.25e-9) == (False, False)
    assert blocks.window(410e-12, 1.25e-9) == (True, False)
    assert blocks.window(-310e-12, 1.25e-9) == (False, True)
    assert blocks.window(-290e-12, 1.25e-9) == (False, False)
    # at 1 GHz the window is 0.8 times as wide
    assert blocks.window(330e-12, 1.0e-9) == (True, False)
    assert blocks.window(-250e-12, 1.0e-9) == (False, True)


def test_charge_trim_and_forcing():
    p = hand()
    blocks = lm.Blocks(p)
    assert blocks.charge(0.0, False, False, 8) == pytest.approx(p.gm_zero_charge_c)
    assert blocks.charge(-0.15, False, False, 8) == pytest.approx(3.61e-15)
    assert blocks.charge(0.15, False, False, 8) == pytest.approx(-3.23e-15)
    low = blocks.charge(-0.15, False, False, 0) - p.gm_zero_charge_c
    high = blocks.charge(-0.15, False, False, 15) - p.gm_zero_charge_c
    nominal = 3.61e-15 - p.gm_zero_charge_c
    assert low == pytest.approx(nominal * p.gm_trim_gain[0])
    assert high == pytest.approx(nominal * p.gm_trim_gain[15])
    assert blocks.charge(0.5, True, False, 8) == pytest.approx(p.gm_full_scale_c)
    assert blocks.charge(-0.5, False, True, 8) == pytest.approx(-p.gm_full_scale_c)


# ============================================================================
# Analog loop
# ============================================================================

@pytest.mark.parametrize("start", [8e-12, -8e-12, 5e-12, -5e-12])
def test_proportional_correction(start):
    """From a small error in lock the edge decays as (1 - beta)^k."""
    p = linear()
    beta = beta_linear()
    analog = lm.Analog(p, ratio=16)
    code = ideal_code(p)
    analog.start_running(3, code, error_s=start)
    pins = locked_pins(code)
    errors = [analog.cycle(pins)["edge_error_s"] for _ in range(6)]
    share = lm.Blocks(p).kick_share
    expected = [start * (1 - beta * share) ** (k + 1) for k in range(6)]
    assert errors == pytest.approx(expected, rel=0.02, abs=1e-14)


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_correction_opposes_the_error(start):
    p = hand()
    analog = lm.Analog(p, ratio=16)
    code = lm.Blocks(p).code_for(p.band, 800e6)
    analog.start_running(p.band, code, error_s=start)
    first = analog.cycle(locked_pins(code, mode=1) | {"band": p.band})["edge_error_s"]
    assert abs(first) < abs(start)
    assert math.copysign(1, first) == math.copysign(1, start)


def test_frequency_error_drifts_the_edge():
    """A ring 0.1 % fast moves the edge 20 ps earlier a cycle."""
    p = linear()
    analog = lm.Analog(p, ratio=16)
    code = ideal_code(p) + 0.001 * 800e6 / 2e6
    analog.start_running(3, code, error_s=0.0)
    pins = locked_pins(code) | {"prop_en": 0}
    errors = [analog.cycle(pins)["edge_error_s"] for _ in range(5)]
    drift = 16 / 800.8e6 - REF_S
    assert drift == pytest.approx(-19.98e-12, rel=1e-3)
    assert np.diff(errors) == pytest.approx([drift] * 4, rel=0.01)


def test_loss_latch_gates_the_kick():
    p = linear()
    analog = lm.Analog(p, ratio=16)
    code = ideal_code(p)
    analog.start_running(3, code, error_s=5e-12)
    pins = locked_pins(code)
    analog.cycle(pins, reference=False)
    result = analog.cycle(pins, reference=False)
    assert result["loss"] == 1
    held = analog.error_s
    result = analog.cycle(pins, reference=True)
    # no sample was taken, so no kick lands
    assert result["edge_error_s"] == pytest.approx(held, abs=1e-15)
    result = analog.cycle(pins)
    assert result["loss"] == 1
    assert result["edge_error_s"] == pytest.approx(held, abs=1e-15)
    result = analog.cycle(pins | {"loss_clear": 1})
    assert result["loss"] == 0


def test_gated_count_counts_ring_cycles():
    p = linear()
    analog = lm.Analog(p, ratio=16)
    analog.start_running(3, 64, error_s=0.0)
    hz = lm.Blocks(p).ring_hz(3, 64)
    pins = locked_pins(64, mode=0) | {"acq": 1, "div_gate": 1}
    for _ in range(32):
        analog.cycle(pins)
    count = analog.cycle(pins | {"div_gate": 0})["count"]
    assert abs(count - hz * 32 * REF_S) <= 1


# ============================================================================
# Entry to sampling mode
# ============================================================================

def entry_case(start):
    """Sub-sampling lock with the divider stopped, then the logic's switch to
    sampling mode with a restart. The window is 2 ps either side at 800 MHz,
    so any edge error of 3 ps reads early or late once the divider runs."""
    p = linear()
    p.window_early_s, p.window_late_s, p.window_hz = 2e-12, 2e-12, 0.8e9
    analog = lm.Analog(p, ratio=16)
    code = ideal_code(p)
    analog.start_running(3, code, error_s=start)
    analog.cycle(locked_pins(code) | {"prop_en": 0})
    entry = locked_pins(code, mode=0) | {"div_restart": 1}
    return p, analog, code, entry


@pytest.mark.parametrize("start", [5e-12, -5e-12])
def test_entry_sample_takes_the_held_voltage(start):
    """The first sample after the switch is masked: the comparator and the
    held voltage act, with 1 fC of gm charge, not the full-scale kick."""
    p, analog, code, entry = entry_case(start)
    blocks = analog.blocks
    first = analog.cycle(entry | {"prop_en": 0})
    assert (first["early"], first["late"]) == (0, 0)
    held = analog.sample["held"]
    assert held == pytest.approx(-SLOPE_V_PER_S * start)
    assert first["sign"] == int(held > p.comparator_offset_v)
    charge = blocks.charge(held, analog.sample["early"], analog.sample["late"], 8)
    assert charge == pytest.approx(math.copysign(1e-15, start), rel=1e-6)

    # the held charge moves the edge by 2 ps, a full-scale kick would be 33.5
    second = analog.cycle(locked_pins(code, mode=0))
    assert second["edge_error_s"] == pytest.approx(start - KICK_S_PER_C * charge, rel=1e-3)
    assert abs(second["edge_error_s"]) == pytest.approx(3e-12, rel=1e-3)


@pytest.mark.parametrize("start", [5e-12, -5e-12])
def test_second_sample_after_entry_is_qualified(start):
    p, analog, code, entry = entry_case(start)
    analog.cycle(entry | {"prop_en": 0})
    second = analog.cycle(locked_pins(code, mode=0))
    assert (second["early"], second["late"]) == ((1, 0) if start > 0 else (0, 1))
    third = analog.cycle(locked_pins(code, mode=0))
    full = KICK_S_PER_C * p.gm_full_scale_c
    assert third["edge_error_s"] == pytest.approx(
        second["edge_error_s"] - math.copysign(full, start), rel=1e-3)


def test_unmasked_entry_would_read_early():
    """The case that the mask removes: without it the stopped divider's low
    A reads early whatever the edge error."""
    _, analog, code, entry = entry_case(-5e-12)
    analog.mode_retimed = 0
    first = analog.cycle(entry | {"prop_en": 0})
    assert not analog.entry_mask
    assert (first["early"], first["late"]) == (1, 0)


def test_mask_only_on_entry_to_sampling():
    _, analog, code, entry = entry_case(5e-12)
    sampling = locked_pins(code, mode=0)
    analog.cycle(entry)
    assert analog.entry_mask
    masks = []
    for _ in range(4):
        analog.cycle(sampling)
        masks.append(analog.entry_mask)
    analog.cycle(locked_pins(code))
    masks.append(analog.entry_mask)
    analog.cycle(locked_pins(code))
    masks.append(analog.entry_mask)
    assert masks == [False] * 6


def test_mask_waits_for_the_next_falling_edge():
    """Without a reference edge there is no falling edge to end the mask."""
    _, analog, code, entry = entry_case(5e-12)
    sampling = locked_pins(code, mode=0)
    analog.cycle(entry, reference=False)
    assert analog.entry_mask
    analog.cycle(sampling, reference=True)
    assert analog.entry_mask
    analog.cycle(sampling)
    assert not analog.entry_mask


# ============================================================================
# Logic
# ============================================================================

def test_dsm_mean_is_the_accumulator():
    logic = lm.Logic(16, lm.LogicSettings())
    unit = 1 << lm.FRACTION_BITS
    logic.acc = 46 * unit + 4811
    codes = []
    for _ in range(4096):
        logic.dsm()
        codes.append(logic.code)
    assert np.mean(codes[16:]) == pytest.approx(logic.acc / unit, abs=1 / 256)
    assert set(codes[16:]) <= set(range(44, 50))


def test_step_is_never_below_one():
    logic = lm.Logic(16, lm.LogicSettings(step_lock=1, step_acquire=4))
    logic.trim = 0
    assert logic.step_size(lock_step=True) == 1
    logic.trim = 15
    assert logic.step_size(lock_step=False) == 5 << lm.ACQUIRE_STEP_SHIFT


def test_fraction_width():
    """Thirteen fraction bits under a 7-bit code, so the default lock step
    of 8 units is 1/1024 LSB and stays 7 to 9 units over the trim law."""
    assert lm.FRACTION_BITS == 13
    assert lm.ACC_MAX == (128 << lm.FRACTION_BITS) - 1
    settings = lm.LogicSettings()
    logic = lm.Logic(16, settings)
    steps = []
    for trim in range(16):
        logic.trim = trim
        steps.append(logic.step_size(lock_step=True))
    assert steps[8] == 8
    assert min(steps) == 7 and max(steps) == 9
    logic.trim = 8
    assert logic.step_size(lock_step=False) == settings.step_acquire << lm.ACQUIRE_STEP_SHIFT


def decisions_to_code(cycles, up_at):
    """Accumulator and DAC code after each edge, for a logic held in lock
    with an up decision sampled at edge up_at and down decisions elsewhere."""
    logic = lm.Logic(16, lm.LogicSettings())
    logic.state, logic.trim = lm.LOCK, 8
    logic.acc = 64 << lm.FRACTION_BITS
    logic.step_held = logic.step_size(lock_step=True)
    accs, codes = [], []
    for edge in range(cycles):
        inputs = {"sign": 0 if edge == up_at else 1, "early": 0, "late": 0, "loss": 0,
                  "count": 0, "divout_edges": 0}
        logic.step(inputs)
        accs.append(logic.acc)
        codes.append(logic.code)
    return accs, codes


def test_decision_reaches_accumulator_two_edges_after_its_sample():
    accs, _ = decisions_to_code(12, up_at=5)
    moves = np.diff(accs)
    step = lm.Logic(16).step_size(lock_step=True)
    assert list(moves[5:10]) == [-step, +step, -step, -step, -step]


def test_modulator_takes_the_registered_accumulator():
    """The code after an edge comes from the accumulator before it."""
    logic = lm.Logic(16, lm.LogicSettings())
    logic.state = lm.LOCK
    logic.acc = (70 << lm.FRACTION_BITS)
    logic.step_held = 1 << lm.FRACTION_BITS
    inputs = {"sign": 1, "early": 0, "late": 0, "loss": 0, "count": 0, "divout_edges": 0}
    logic.fall = logic.held = {"sign": 1, "early": 0, "late": 0, "loss": 0, "mode": 0}
    logic.step(inputs)
    assert logic.acc == 69 << lm.FRACTION_BITS
    assert logic.code == 70
    logic.step(inputs)
    assert logic.code == 69


def test_step_register_follows_the_state_one_edge_late():
    logic = lm.Logic(16, lm.LogicSettings())
    logic.state, logic.trim = lm.ACQ, 8
    logic.acc = 64 << lm.FRACTION_BITS
    acquire = logic.step_size(lock_step=False)
    logic.step_held = acquire
    inputs = {"sign": 0, "early": 0, "late": 0, "loss": 0, "count": 0, "divout_edges": 0}
    logic.step(inputs)
    logic.state = lm.LOCK
    before = logic.acc
    logic.step(inputs)
    assert logic.acc - before == acquire
    before = logic.acc
    logic.step(inputs)
    assert logic.acc - before == logic.step_size(lock_step=True)


@pytest.mark.parametrize("scale, expected", [(1.0, 8), (1.25, 5), (0.8, 12)])
def test_trim_from_counted_gain(scale, expected):
    """A higher counted gain takes a lower trim, and the nominal gain trim 8."""
    p = linear()
    gain = (p.ring_hz[-1] - p.ring_hz[0]) * 64 / 127 / (16 * p.ref_hz)
    settings = settings_for(p)
    calibration = lm.Calibration(settings, 16)
    calibration.count_low, calibration.phase = 1000, "high"
    high = 1000 + int(round(gain * scale * 1024))
    assert calibration.gain_count(high) is None
    assert calibration.gain_count((1000 + high) // 2) is None
    assert calibration.finish() == "done"
    assert calibration.trim == expected


def test_trim_nearest_where_the_law_steps_back():
    """The RTL's law has trim 7 above trim 8. At a counted gain of 206/1024
    trim 7 lies within 0.2 % of the nominal gain and trim 8 is 1 % low; the
    first trim whose midpoint to the next reaches the nominal would be 8."""
    calibration = lm.Calibration(lm.LogicSettings(), 16)
    calibration.count_low = 1000
    assert calibration.trim_for(1206) == 7
    assert calibration.trim_for(1000 + 1024 * 52 // 215 + 1) == 0
    assert calibration.trim_for(1000 + 1024 * 52 // 292 - 1) == 15


def test_calibration_on_a_linear_ring():
    p = linear()
    loop = lm.Loop(p, 16, 0.0, settings_for(p))
    loop.run_until(lambda run: run.logic.state == lm.ACQ, 600)
    assert loop.logic.state == lm.ACQ
    assert loop.logic.band == 3
    assert abs(loop.logic.cal.preset - ideal_code(p)) <= 1
    assert loop.logic.trim == 8


# ============================================================================
# Curved ring
# ============================================================================

GAIN, BEND = 0.003, 0.003 / 253
CURVE_CODES = [0, 4, 8, 12, 16, 24, 32, 48, 64, 80, 96, 104, 112, 116, 119, 123, 127]


def curve(code):
    return 1 + GAIN * (code - 64) - BEND * (code - 64) ** 2


def curved(band, ratio, code, spacing=0.92):
    """Concave ring with ratio * 50 MHz at `code` of band `band`, each band
    `spacing` times the speed of the one before it."""
    p = hand()
    centre = ratio * p.ref_hz / (curve(code) * spacing ** band)
    p.band = band
    p.band_low_hz = [centre * curve(0) * spacing ** k for k in range(8)]
    p.band_high_hz = [centre * curve(127) * spacing ** k for k in range(8)]
    p.dac_codes = CURVE_CODES
    p.ring_hz = [centre * curve(c) * spacing ** band for c in CURVE_CODES]
    p.dac_vctl_v = [0.9 + 0.25 * c / 127 for c in CURVE_CODES]
    p.dac_iint_v = [1.13 - 0.13 * c / 127 for c in CURVE_CODES]
    return p.check()


def line_code(p, ratio):
    """Preset on the line through codes 32 and 96 of the preset band."""
    blocks = lm.Blocks(p)
    low, high = blocks.ring_hz(p.band, 32), blocks.ring_hz(p.band, 96)
    return 32 + (ratio * p.ref_hz - low) * 64 / (high - low)


@pytest.mark.parametrize("band, ratio, code, third, miss",
                         [(7, 12, 10, 8, 6), (0, 20, 115, 119, 6), (3, 16, 50, 64, 2)])
def test_preset_on_a_curved_ring(band, ratio, code, third, miss):
    """A third count at code 8, 64 or 119 puts the preset within an LSB
    where the line through codes 32 and 96 misses by more than `miss`."""
    p = curved(band, ratio, code)
    assert abs(line_code(p, ratio) - code) > miss
    loop = lm.Loop(p, ratio, 0.0, settings_for(p))
    codes = []
    loop.run_until(lambda run: codes.append(run.logic.pins["code"]) or
                   run.logic.state in (lm.ACQ, lm.FAIL), 1500)
    assert loop.logic.state == lm.ACQ and loop.logic.band == band
    assert abs(loop.logic.cal.preset - code) <= 1
    assert third in codes[-60:]


def test_target_beyond_end_count_moves_band():
    """Target at code 4 of band 3, which the search picks: below the count
    at code 8, so the band moves to 4, where the target lies near code 77."""
    p = curved(3, 16, 4, spacing=0.75)
    loop = lm.Loop(p, 16, 0.0, settings_for(p))
    codes = []
    loop.run_until(lambda run: codes.append((run.logic.band, run.logic.acc >> lm.FRACTION_BITS))
                   or run.logic.state in (lm.ACQ, lm.FAIL), 1500)
    assert loop.logic.state == lm.ACQ and loop.logic.band == 4
    assert (3, 8) in codes and (4, 8) not in codes and (4, 119) not in codes
    assert abs(loop.logic.cal.preset - lm.Blocks(p).code_for(4, 800e6)) <= 1.5


def test_lock_from_enable_on_a_linear_ring():
    """Start wait, about 380 cycles of calibration, acquisition from a preset
    within an LSB, 64 cycles of detection and 16 of settling."""
    p = linear()
    cycles, loop = lm.lock_run(p, 16, 3e-9, settings_for(p))
    assert cycles is not None and cycles < 700
    errors = [abs(loop.step()["edge_error_s"]) for _ in range(200)]
    assert loop.logic.state == lm.LOCK and loop.logic.pins["mode"] == 1
    assert max(errors[-50:]) < 10e-12


@pytest.mark.parametrize("shift", [3, -3])
def test_lock_from_a_preset_off_target(shift):
    p = linear()
    code = round(ideal_code(p)) + shift
    loop = lm.Loop(p, 16, 0.0, settings_for(p), preset_code=code)
    loop.run_until(lambda run: run.logic.state == lm.ACQ, 600)
    assert loop.logic.acc >> lm.FRACTION_BITS == code
    cycles = loop.run_until(lm.in_subsampling, 3000)
    assert cycles is not None


def test_miscount_returns_to_sampling_mode():
    p = linear()
    _, loop = lm.lock_run(p, 16, 0.0, settings_for(p))
    for _ in range(100):
        loop.step()
    assert loop.logic.state == lm.LOCK and loop.logic.pins["mode"] == 1

    # the ring moves to N + 1 times the reference while the loop holds
    blocks = loop.analog.blocks
    blocks.band_low = [hz * 17 / 16 for hz in blocks.band_low]
    blocks.band_high = [hz * 17 / 16 for hz in blocks.band_high]
    seen = loop.run_until(lambda run: run.logic.pins["mode"] == 0, 100)
    assert seen is not None
    assert loop.logic.state == lm.ACQ

    # the first sample in sampling mode is masked
    assert (loop.inputs["early"], loop.inputs["late"]) == (0, 0)
    assert loop.analog.entry_mask


def test_right_count_keeps_lock():
    p = linear()
    _, loop = lm.lock_run(p, 16, 0.0, settings_for(p))
    for _ in range(400):
        loop.step()
        assert loop.logic.state == lm.LOCK


def test_unreachable_target_fails():
    p = linear()
    p.band_low_hz = [hz * 3 for hz in p.band_low_hz]
    p.band_high_hz = [hz * 3 for hz in p.band_high_hz]
    p.ring_hz = [hz * 3 for hz in p.ring_hz]
    loop = lm.Loop(p, 16, 0.0, settings_for(p))
    loop.run_until(lambda run: run.logic.state == lm.FAIL, 1500)
    assert loop.logic.state == lm.FAIL


def test_relock_after_dropout():
    p = linear()
    cycles, loop = lm.relock_run(p, 16, 0.0, settings_for(p))
    assert cycles is not None and cycles < 400
    assert loop.logic.state == lm.LOCK


# ============================================================================
# Linear loop
# ============================================================================

@pytest.mark.parametrize("beta", [0.02, 0.05])
def test_proportional_bandwidth_small_beta(beta):
    transfer = lm.closed_loop(beta, 0.0, 164e-9, REF_S)
    bandwidth, peaking = lm.bandwidth_and_peaking(transfer, REF_S)
    assert bandwidth == pytest.approx(beta / (2 * math.pi * REF_S), rel=0.05)
    assert peaking == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("beta", [0.2, 0.5])
def test_proportional_bandwidth_exact(beta):
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    expected = math.acos(cosine) / (2 * math.pi * REF_S)
    bandwidth, _ = lm.bandwidth_and_peaking(lm.closed_loop(beta, 0.0, 164e-9, REF_S), REF_S)
    assert bandwidth == pytest.approx(expected, rel=0.005)


def test_integral_path_adds_peaking():
    low = lm.bandwidth_and_peaking(lm.closed_loop(0.2, 0.002, 164e-9, REF_S), REF_S)[1]
    high = lm.bandwidth_and_peaking(lm.closed_loop(0.2, 0.008, 164e-9, REF_S), REF_S)[1]
    assert 0 < low < high


def test_worst_bandwidth_both_orders():
    assert lm.worst_bandwidth([1.5e6, 2.5e6, 0.9e6]) == 0.9e6
    assert lm.worst_bandwidth([0.9e6, 2.5e6, 1.5e6]) == 0.9e6
    assert lm.worst_bandwidth([3.5e6, 1.6e6]) == 3.5e6
    assert lm.worst_bandwidth([1.6e6, 3.5e6]) == 3.5e6
    with pytest.raises(lm.ModelError):
        lm.worst_bandwidth([])


# ============================================================================
# Interface
# ============================================================================

def test_locked_state_and_edge_response():
    p = linear()
    settings = settings_for(p)
    state = lm.locked_state(p, 16, settings)
    assert set(state) >= {"code", "fraction", "vctl_v", "iint_v", "trim", "band"}
    assert abs(state["code"] + state["fraction"] / (1 << lm.FRACTION_BITS) - ideal_code(p)) < 1.0
    assert 0.9 < state["vctl_v"] < 1.15

    # A later reference puts the ring's edge early, and the loop pulls it
    # back. The modulator's steps through the mirror move the edge by a few ps.
    response = lm.edge_response(p, 50e-12, settings=settings)
    assert len(response) == 30
    assert response[0] == pytest.approx(-50e-12, abs=4e-12)
    assert response[1] == pytest.approx(-50e-12 * (1 - beta_linear()), abs=4e-12)
    assert abs(response[8]) < 6e-12
    with pytest.raises(lm.ModelError):
        lm.edge_response(p, 20e-12, settings=settings, baseline=11)


@pytest.mark.parametrize("ratio", lm.RATIOS)
def test_start_phases_cover_the_ring_period(ratio):
    p = hand()
    period = 1 / (ratio * p.ref_hz)
    phases = sorted(phase % period / period for phase in lm.start_phases(p))
    assert len(phases) == lm.START_PHASES
    assert max(np.diff(phases + [phases[0] + 1])) < 2.5 / lm.START_PHASES


def test_figures_keys_and_time():
    start = time.process_time()
    figures = lm.figures(hand(), phases=3)
    assert time.process_time() - start < 60
    for key in ("lock_time_us", "relock_time_us", "bandwidth_mhz", "peaking_db",
                "beta_trimmed", "trim"):
        assert math.isfinite(figures[key])
    assert 0 <= figures["trim"] <= 15


# ============================================================================
# Slips, band check halves, FLL recount and loss timing
# ============================================================================

@pytest.mark.parametrize("error, expected", [
    (0.0, (False, False)), (95e-12, (False, False)), (-95e-12, (False, False)),
    (105e-12, (True, False)), (-105e-12, (False, True)),
    # a whole period later the next edge sits in the window again
    (1.25e-9 + 50e-12, (False, False)),
    # near half a period the tap is high at both window edges
    (-600e-12, (True, True)), (600e-12, (True, True)),
])
def test_subsampling_window_reads_the_tap(error, expected):
    p = linear()
    p.subsampling_window_s = 100e-12
    assert lm.Blocks(p).tap_window(error, 1.25e-9) == expected


def test_slip_leaves_subsampling():
    p = linear()
    _, loop = lm.lock_run(p, 16, 0.0, settings_for(p))
    for _ in range(100):
        loop.step()
    assert lm.in_subsampling(loop)
    # sampled at the next edge, taken on its falling edge, retimed on the
    # edge after and acted on at the one after that
    loop.analog.error_s += 150e-12
    steps = loop.run_until(lambda run: run.logic.pins["mode"] == 0, 10)
    assert steps is not None and steps <= 4
    assert loop.logic.state == lm.ACQ


def test_sampling_mode_sample_is_no_slip():
    logic = lm.Logic(16, lm.LogicSettings())
    logic.state, logic.pins["mode"] = lm.LOCK, 0
    logic.fall = logic.held = {"sign": 0, "early": 1, "late": 0, "loss": 0, "mode": 0}
    logic.inside_count = 0
    logic.step({"sign": 0, "early": 0, "late": 0, "loss": 0, "count": 0, "divout_edges": 0})
    assert logic.state == lm.LOCK


def test_band_check_halves_must_agree():
    settings = lm.LogicSettings()
    check = lm.BandCheck(settings, 16, top=False)
    half = 16 * 16 - 3
    results = []
    # the first half stretched by one reference period
    for count in (half + 16, half, half, half):
        for _ in range(settings.cal_settle + settings.check_cycles + settings.cal_read - 1):
            assert check.step(count) is None
        results.append(check.step(count))
    assert results == [None, None, None, "inside"]


def test_band_check_gives_up_inside_after_three_disagreements():
    settings = lm.LogicSettings()
    check = lm.BandCheck(settings, 16, top=False)
    results = []
    for count in (300, 250) * 3:
        for _ in range(settings.cal_settle + settings.check_cycles + settings.cal_read - 1):
            check.step(count)
        results.append(check.step(count))
    assert results == [None] * 5 + ["inside"]


def test_fll_count_of_seventeen_is_taken_again():
    p = linear()
    _, loop = lm.lock_run(p, 16, 0.0, settings_for(p))
    logic = loop.logic
    loop.run_until(lambda run: run.logic.fll_phase == logic.s.fll_close, 200)
    # one divout edge more, as a window stretched by a missing edge gives
    logic.count_sync += 1
    loop.analog.divout_base += 1
    loop.step()
    assert logic.recount and logic.state == lm.LOCK
    assert logic.fll_phase == logic.s.fll_wake
    for _ in range(100):
        loop.step()
        assert lm.in_subsampling(loop)
    assert not logic.recount


def test_loss_trips_within_a_period():
    p = linear()
    p.loss_delay_s = 35e-9
    analog = lm.Analog(p, ratio=16)
    code = ideal_code(p)
    analog.start_running(3, code)
    pins = locked_pins(code)
    # one missing edge, 40 ns from edge to edge, passes 35 ns
    assert analog.cycle(pins, reference=False)["loss"] == 0
    assert analog.cycle(pins, reference=True)["loss"] == 1

    p.loss_delay_s = 47e-9
    analog = lm.Analog(p, ratio=16)
    analog.start_running(3, code)
    assert analog.cycle(pins, reference=False)["loss"] == 0
    assert analog.cycle(pins, reference=True)["loss"] == 0
