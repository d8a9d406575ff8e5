# ----------------------------------------------------------------------------
# test_agreement.py   Edge error and comparison of the agreement bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import agreement, logic_state

VDD        = 1.8
REF_T      = 20e-9
RING_T     = REF_T / 16
FIRST      = 5e-9
DELAY      = 400e-12
EDGE       = 100e-12
STEP       = 50e-12
STEP_INDEX = 4
CYCLES     = 8


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def pulses(time, rises, width, edge=EDGE):
    """Trapezoid pulses of the given width from each rising edge centre."""
    points = [(time[0], 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + width - edge / 2, VDD), (rise + width + edge / 2, 0.0)]
    points.append((time[-1], 0.0))
    return np.interp(time, *zip(*points))


def run(ring_shift, step=STEP, glitch=None, cycles=CYCLES):
    """Reference stepped at STEP_INDEX; the ring's edges in cycle k move by
    ring_shift[k] from their locked place before the step."""
    time = np.arange(0.0, FIRST + cycles * REF_T + 2e-9, 2e-12)
    ref = [FIRST + k * REF_T + (step if k >= STEP_INDEX else 0.0) for k in range(cycles)]
    ring = []
    for k in range(-1, cycles + 1):
        base = FIRST + k * REF_T + DELAY + (ring_shift[k] if 0 <= k < cycles else 0.0)
        ring += [base + j * RING_T for j in range(16)]
    ring = sorted(edge for edge in ring if EDGE < edge < time[-1] - RING_T)
    taps = pulses(time, ring, RING_T / 2, edge=30e-12)
    if glitch is not None:
        taps = np.maximum(taps, pulses(time, [glitch], RING_T / 5, edge=30e-12))
    waves = {
        "ref": pulses(time, ref, REF_T / 2),
        "taps": taps,
        "mode": np.full_like(time, VDD),
        "lock": np.full_like(time, VDD),
        "div_en": np.zeros_like(time),
    }
    return time, waves


def errors_of(time, waves, step=STEP, cycles=CYCLES - STEP_INDEX):
    return agreement.step_errors(time, waves, VDD, 16, STEP_INDEX, cycles, step)


# ----------------------------------------------------------------------------
# Edge error
# ----------------------------------------------------------------------------

def test_ring_that_holds_its_phase_reads_minus_the_step():
    time, waves = run(np.zeros(CYCLES))
    errors, start = errors_of(time, waves)
    assert errors == pytest.approx(np.full(CYCLES - STEP_INDEX, -STEP), abs=0.5e-12)
    assert start == pytest.approx(0.0, abs=0.5e-12)


def test_ring_that_follows_the_step_reads_a_decaying_error():
    residual = 0.6 ** np.arange(1, CYCLES - STEP_INDEX + 1)
    shift = np.zeros(CYCLES)
    shift[STEP_INDEX:] = STEP * (1 - residual)
    time, waves = run(shift)
    errors, _ = errors_of(time, waves)
    assert errors == pytest.approx(-STEP * residual, abs=0.5e-12)


def test_late_ring_reads_positive_and_the_baseline_is_the_mean_before_the_step():
    shift = np.array([30e-12, 9e-12, 12e-12, 15e-12, 40e-12, 40e-12, 40e-12, 40e-12])
    time, waves = run(shift, step=0.0)
    errors, start = agreement.step_errors(time, waves, VDD, 16, STEP_INDEX, 4, 0.0)
    assert errors == pytest.approx(np.full(4, 28e-12), abs=0.5e-12)
    assert start == pytest.approx(18e-12, abs=0.5e-12)


def test_negative_step_reads_positive():
    time, waves = run(np.zeros(CYCLES), step=-STEP)
    errors, _ = errors_of(time, waves, step=-STEP)
    assert errors == pytest.approx(np.full(CYCLES - STEP_INDEX, STEP), abs=0.5e-12)


def test_missing_step_fails():
    time, waves = run(np.zeros(CYCLES), step=0.0)
    with pytest.raises(agreement.AgreementError, match="moves by"):
        errors_of(time, waves)


def test_step_of_twice_the_size_fails():
    time, waves = run(np.zeros(CYCLES), step=2 * STEP)
    with pytest.raises(agreement.AgreementError, match="moves by"):
        errors_of(time, waves)


def test_run_shorter_than_the_measured_cycles_fails():
    time, waves = run(np.zeros(CYCLES))
    with pytest.raises(agreement.AgreementError, match="reference edges"):
        errors_of(time, waves, cycles=CYCLES)


def test_extra_ring_edge_fails():
    time, waves = run(np.zeros(CYCLES), glitch=FIRST + 5 * REF_T + DELAY + 0.6 * RING_T)
    with pytest.raises(agreement.AgreementError, match="ring edges, not 16"):
        errors_of(time, waves)


def test_values_that_are_not_finite_fail():
    time, waves = run(np.zeros(CYCLES))
    waves["taps"][len(time) // 2] = np.nan
    with pytest.raises(agreement.AgreementError, match="not finite"):
        errors_of(time, waves)


def test_missing_wave_fails():
    time, waves = run(np.zeros(CYCLES))
    del waves["taps"]
    with pytest.raises(KeyError):
        errors_of(time, waves)


# ----------------------------------------------------------------------------
# Lock during the run
# ----------------------------------------------------------------------------

def test_held_lock_passes_and_each_lapse_fails():
    time, waves = run(np.zeros(CYCLES))
    edges = np.array([FIRST + k * REF_T for k in range(CYCLES)])
    agreement.held_in_lock(time, waves, VDD, edges)
    for name, level in (("mode", 0.0), ("lock", 0.0), ("div_en", VDD)):
        changed = {key: value.copy() for key, value in waves.items()}
        changed[name][(time > edges[5] - 1e-9) & (time < edges[5] + 1e-9)] = level
        with pytest.raises(agreement.AgreementError):
            agreement.held_in_lock(time, changed, VDD, edges)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_largest_difference_as_a_share_of_the_step():
    transistors = np.array([-50e-12, -36e-12, -24e-12, -15e-12])
    model = np.array([-50e-12, -30e-12, -22e-12, -16e-12])
    figures = agreement.compare(None, transistors, model, step_s=STEP)
    assert figures["model_error_pct"] == pytest.approx(12.0)
    assert figures["model_error_cycle"] == 1


@pytest.mark.parametrize("first, last, cycle", [(8e-12, 2e-12, 0), (2e-12, 8e-12, 3)])
def test_worst_cycle_in_either_order(first, last, cycle):
    model = np.array([-50e-12, -30e-12, -20e-12, -10e-12])
    transistors = model + np.array([first, -1e-12, 1e-12, -last])
    figures = agreement.compare(None, transistors, model, step_s=STEP)
    assert figures["model_error_pct"] == pytest.approx(16.0)
    assert figures["model_error_cycle"] == cycle
    swapped = agreement.compare(None, model, transistors, step_s=-STEP)
    assert swapped == figures


@pytest.mark.parametrize("transistors, model, step", [
    ([-50e-12, -30e-12], [-50e-12], STEP),
    ([], [], STEP),
    ([-50e-12, np.nan], [-50e-12, -30e-12], STEP),
    ([-50e-12, -30e-12], [-50e-12, np.inf], STEP),
    ([-50e-12, -30e-12], [-50e-12, -30e-12], 0.0),
    ([[-50e-12, -30e-12]], [[-50e-12, -30e-12]], STEP),
])
def test_garbled_comparison_fails(transistors, model, step):
    with pytest.raises(agreement.AgreementError):
        agreement.compare(None, transistors, model, step_s=step)


# ----------------------------------------------------------------------------
# Locked logic
# ----------------------------------------------------------------------------

def test_accumulator_of_a_locked_state():
    assert agreement.accumulator({"code": 83, "fraction": 410}) == 83 * 512 + 410
    assert agreement.accumulator({"code": 5.0, "fraction": 0.0}) == 5 * 512


@pytest.mark.parametrize("code, fraction", [(128, 0), (-1, 0), (83, 512), (83, 0.8),
                                            (83.5, 10), ("83", 10)])
def test_accumulator_out_of_range_fails(code, fraction):
    with pytest.raises(agreement.AgreementError):
        agreement.accumulator({"code": code, "fraction": fraction})


def test_logic_saved_in_lock_at_the_target(tmp_path):
    target = {"band": 5, "trim": 11, "code": 70, "fraction": 301}
    saved, levels, flops = agreement.lock_logic(tmp_path, target)
    _, values = logic_state.read_state(saved, flops)
    assert int(values["u_integrator.acc"], 2) == 70 * 512 + 301
    assert int(values["band"], 2) == 5 and int(values["trim"], 2) == 11
    assert values["u_seq.mode"] == "1" and values["u_seq.lock"] == "1"
    assert values["u_seq.acq"] == "0" and values["u_seq.div_en"] == "0"
    assert int(values["u_fll.phase"], 2) <= agreement.FLL_PHASE_MAX
    assert (levels["mode"], levels["acq"], levels["div_en"], levels["gate_en"]) == (1, 0, 0, 1)
    assert (levels["band2"], levels["band1"], levels["band0"]) == (1, 0, 1)


def test_logic_target_out_of_range_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.lock_logic(tmp_path, {"band": 8, "trim": 8, "code": 70, "fraction": 0})


# ----------------------------------------------------------------------------
# Figures of a whole run
# ----------------------------------------------------------------------------

def test_figures_from_the_model_and_a_run(monkeypatch, tmp_path):
    from model import loop_model

    cycles = 4
    model = np.array([-50e-12, -30e-12, -20e-12, -10e-12])
    state = {"band": 3, "trim": 8, "code": 45, "fraction": 0, "vctl_v": 1.0, "iint_v": 1.07}
    monkeypatch.setattr(loop_model, "locked_state", lambda parameters, ratio: state)
    monkeypatch.setattr(loop_model, "edge_response",
                        lambda parameters, step_s, ratio, settle_cycles, cycles:
                        model * step_s / STEP + (2e-12 if step_s == 0 else 0.0))

    def run(folder, header, netlist, vdd, given, step_s, settle_cycles, cycles, unstepped):
        assert given is state and unstepped
        errors = model + np.array([0.0, 4e-12, 0.0, 0.0])
        return {"errors_s": errors, "taps_errors_s": errors + 1e-12, "start_error_s": 1e-12,
                "fit_error_ppm": 8.0, "cpu_s": 120.0,
                "differential_errors_s": errors - np.array([0.0, 0.0, 3e-12, 0.0])}

    monkeypatch.setattr(agreement, "transistor_step", run)
    figures, _, model_errors = agreement.agreement(tmp_path, "h", "n", VDD, None,
                                                   cycles=cycles, unstepped=True)
    assert model_errors == pytest.approx(model)
    assert figures["model_error_pct"] == pytest.approx(8.0)
    assert figures["model_error_cycle"] == 1
    assert figures["model_error_taps_pct"] == pytest.approx(10.0)
    assert figures["model_error_differential_pct"] == pytest.approx(12.0)
    assert figures["cpu_transistor_min"] == pytest.approx(2.0)
    assert figures["agreement_start_error_ps"] == pytest.approx(1.0)
