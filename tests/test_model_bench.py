# ----------------------------------------------------------------------------
# test_model_bench.py   Tests of the model bench's measures
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import shutil
import threading
import time

import numpy as np
import pytest

from benches import model_bench as bench
from benches.model_bench import MeasureError
from model import parameters as table
from model import spice
from model.spice import SpiceError

VDD = 1.8


def square_wave(hz, stop, delay=0.0, points_per_cycle=200, rise=50e-12):
    """Trapezoid clock from 0 to VDD with linear edges."""
    time = np.linspace(0.0, stop, int(stop * hz * points_per_cycle) + 1)
    phase = ((time - delay) * hz) % 1.0
    period = 1.0 / hz
    share = rise / period
    value = np.where(phase < share, phase / share,
                     np.where(phase < 0.5, 1.0,
                              np.where(phase < 0.5 + share, 1.0 - (phase - 0.5) / share, 0.0)))
    return time, VDD * value


# ============================================================================
# Edges and frequency
# ============================================================================

def test_frequency_of_a_known_clock():
    time, value = square_wave(812.5e6, 20e-9)
    assert bench.frequency(time, value, VDD / 2, 2e-9) == pytest.approx(812.5e6, rel=1e-6)


def test_frequency_needs_enough_edges():
    time, value = square_wave(100e6, 30e-9)
    with pytest.raises(MeasureError):
        bench.frequency(time, value, VDD / 2, 0.0)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert bench.crossings(time, value, 1.0, rising=True) == pytest.approx([0.5, 2.5])
    assert bench.crossings(time, value, 1.0, rising=False) == pytest.approx([1.5])


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        bench.crossings(np.arange(5.0), np.arange(4.0), 1.0)
    time, value = square_wave(800e6, 10e-9)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        bench.frequency(time, value, VDD / 2, 0.0)


def test_rising_slope_of_a_ramp():
    # 50 ps edges of 1.8 V are 36 mV/ps, and the falling edges must not count
    time, value = square_wave(800e6, 10e-9, rise=50e-12)
    assert bench.rising_slope(time, value, VDD / 2, 1e-9) == pytest.approx(VDD / 50e-12, rel=1e-3)


# ============================================================================
# Charge, time constants and settling
# ============================================================================

def test_integral_of_a_known_pulse():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), 5e-6, 0.0)
    assert bench.integral(time, current, 1e-9, 9e-9) == pytest.approx(10e-15, rel=1e-2)
    assert bench.integral(time, -current, 1e-9, 9e-9) == pytest.approx(-10e-15, rel=1e-2)


def test_integral_outside_the_run_fails():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        bench.integral(time, time, 5e-9, 20e-9)


@pytest.mark.parametrize("initial, final", [(0.9, 1.1), (1.1, 0.9)])
def test_time_constant_of_an_exponential_both_ways(initial, final):
    time = np.linspace(0.0, 200e-9, 20001)
    edge, tau = 20e-9, 30e-9
    value = np.where(time < edge, initial, final + (initial - final) * np.exp(-(time - edge) / tau))
    assert bench.time_constant(time, value, edge, initial, final) == pytest.approx(tau, rel=1e-3)


def test_step_response_finds_levels_and_tau():
    time = np.linspace(0.0, 1.2e-6, 12001)
    edge, tau = 20e-9, 150e-9
    value = np.where(time < edge, 1.0, 1.2 - 0.2 * np.exp(-(time - edge) / tau))
    result = bench.step_response(time, value, edge, 1.1e-6)
    assert result["initial"] == pytest.approx(1.0)
    assert result["final"] == pytest.approx(1.2, abs=1e-3)
    assert result["tau_s"] == pytest.approx(tau, rel=0.01)


def test_step_response_not_settled_fails():
    time = np.linspace(0.0, 1.2e-6, 12001)
    value = np.where(time < 20e-9, 1.0, 1.2 - 0.2 * np.exp(-(time - 20e-9) / 600e-9))
    with pytest.raises(MeasureError):
        bench.step_response(time, value, 20e-9, 1.1e-6)


def test_settle_time_after_the_last_excursion():
    time = np.linspace(0.0, 100e-9, 1001)
    value = np.where(time < 40e-9, 0.0, 1.0)
    assert bench.settle_time(time, value, 10e-9, 1.0, 0.02) == pytest.approx(30e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        bench.settle_time(time, value, 10e-9, 2.0, 0.02)


# ============================================================================
# Block measures
# ============================================================================

def kicked_run(advance, tau, charge, hz=800e6, stop=30e-9, kick=8e-9):
    """Taps edges that gain `advance` with time constant tau after a kick at `kick`,
    and a meter current carrying `charge` in the 1 ns after it."""
    time = np.linspace(0.0, stop, 60001)
    ideal = time + np.where(time > kick, advance * (1 - np.exp(-(time - kick) / tau)), 0.0)
    phase = (ideal * hz) % 1.0
    taps = VDD * np.clip(np.where(phase < 0.5, phase, 1.0 - phase) * 8 - 1.5, 0.0, 1.0)
    prop = np.where((time > kick - 0.5e-9) & (time < kick + 0.5e-9), charge / 1e-9, 0.0)
    pulse = np.where((time > kick - 0.5e-9) & (time < kick + 0.5e-9), VDD, 0.0)
    return time, {"tap0": taps, "prop": prop, "pulse": pulse}


def test_kick_response_known_gain_and_tau():
    runs = {"none": kicked_run(0.0, 3e-9, 0.0),
            "early": kicked_run(-20e-12, 3e-9, -10e-15),
            "late": kicked_run(24e-12, 3e-9, 12e-15)}
    result = bench.kick_response(runs, VDD, 7e-9, 30e-9)
    assert result["kick_s_per_c"] == pytest.approx(2e3, rel=0.02)
    assert result["vctl_tau_s"] == pytest.approx(3e-9, rel=0.15)
    assert result["full_scale_c"] == pytest.approx(11e-15, rel=0.02)
    assert result["early_c"] < 0 < result["late_c"]


def test_kick_response_same_direction_fails():
    runs = {"none": kicked_run(0.0, 3e-9, 0.0),
            "early": kicked_run(20e-12, 3e-9, -10e-15),
            "late": kicked_run(24e-12, 3e-9, 12e-15)}
    with pytest.raises(MeasureError):
        bench.kick_response(runs, VDD, 7e-9, 30e-9)


def test_kick_response_unsettled_fails():
    runs = {"none": kicked_run(0.0, 3e-9, 0.0),
            "early": kicked_run(-20e-12, 15e-9, -10e-15),
            "late": kicked_run(24e-12, 3e-9, 12e-15)}
    with pytest.raises(MeasureError):
        bench.kick_response(runs, VDD, 7e-9, 30e-9)


def gm_run(vs, vmid, charge, early=0.0):
    time = np.linspace(0.0, 12e-9, 12001)
    ckn = np.where(time < 5.3e-9, VDD, 0.0)
    pulse = np.where((time > 6.2e-9) & (time < 7.2e-9), VDD, 0.0)
    prop = np.where((time > 6.2e-9) & (time < 7.2e-9), charge / 1e-9, 0.0)
    flat = np.ones_like(time)
    return time, {"vs": vs * flat, "vmid": vmid * flat, "ckn": ckn, "pulse": pulse,
                  "prop": prop, "early": early * flat, "late": 0.0 * flat}


def test_gm_point_error_charge_and_pulse():
    time, waves = gm_run(0.80, 0.77, -3e-15)
    point = bench.gm_point(time, waves, VDD, 5e-9, 12e-9)
    assert point["error_v"] == pytest.approx(0.03)
    assert point["charge_c"] == pytest.approx(-3e-15, rel=0.01)
    assert point["vmid_v"] == pytest.approx(0.77)
    assert point["pulse_start_s"] == pytest.approx(0.9e-9, abs=5e-12)
    assert point["pulse_width_s"] == pytest.approx(1.0e-9, abs=5e-12)


def test_gm_point_outside_the_window_fails():
    time, waves = gm_run(0.80, 0.77, -3e-15, early=VDD)
    with pytest.raises(MeasureError):
        bench.gm_point(time, waves, VDD, 5e-9, 12e-9)


def test_trim_gains_in_both_orders():
    pairs = {}
    for trim in range(16):
        slope = -(0.5 + trim / 16) * 1e-13
        points = [{"error_v": -0.03, "charge_c": -0.03 * slope},
                  {"error_v": 0.031, "charge_c": 0.031 * slope}]
        pairs[trim] = points if trim % 2 else points[::-1]
    gains = bench.trim_gains(pairs, 8)
    assert gains[8] == pytest.approx(1.0)
    assert gains[0] == pytest.approx(0.5 / 1.0)
    assert gains[15] == pytest.approx((0.5 + 15 / 16) / 1.0)


def test_trim_gains_missing_trim_fails():
    pairs = {trim: [{"error_v": -0.03, "charge_c": 1e-15}, {"error_v": 0.03, "charge_c": -1e-15}]
             for trim in range(15)}
    with pytest.raises(MeasureError):
        bench.trim_gains(pairs, 8)


def test_charge_at_zero_error():
    errors = [-0.2, -0.03, 0.0, 0.03, 0.2]
    charges = [1e-14, 3.5e-15, 0.5e-15, -2.5e-15, -1e-14]
    assert bench.interpolate_at_zero(errors[::-1], charges[::-1]) == pytest.approx(0.5e-15)
    with pytest.raises(MeasureError):
        bench.interpolate_at_zero([0.01, 0.02], [1.0, 2.0])


def test_loss_delay_from_the_last_edge():
    time = np.linspace(0.0, 200e-9, 20001)
    reference = VDD * (((time - 2e-9) % 20e-9 < 10e-9) & (time > 2e-9) & (time < 72e-9))
    loss = VDD * (time > 62e-9 + 35e-9)
    assert bench.loss_delay(time, reference, loss, VDD) == pytest.approx(35e-9, abs=0.05e-9)


def test_loss_flag_while_running_fails():
    time = np.linspace(0.0, 200e-9, 20001)
    reference = VDD * (((time - 2e-9) % 20e-9 < 10e-9) & (time > 2e-9) & (time < 72e-9))
    with pytest.raises(MeasureError):
        bench.loss_delay(time, reference, VDD * (time > 30e-9), VDD)
    with pytest.raises(MeasureError):
        bench.loss_delay(time, reference, 0.0 * time, VDD)


def test_window_edges_bracket_the_target():
    time, taps = square_wave(800e6, 10e-9, delay=0.1e-9)
    # target edge at 5.125 ns; A 400 ps before it, B 450 ps after
    wina = VDD * (time > 4.725e-9)
    winb = VDD * (time > 5.575e-9)
    early, late = bench.window_edges(time, {"taps": taps, "wina": wina, "winb": winb}, VDD, 4e-9)
    assert early == pytest.approx(400e-12, abs=5e-12)
    assert late == pytest.approx(450e-12, abs=5e-12)
    with pytest.raises(MeasureError):
        bench.window_edges(time, {"taps": taps, "wina": winb, "winb": wina}, VDD, 4e-9)


def test_start_times():
    time = np.linspace(0.0, 300e-9, 30001)
    edge = 5e-9
    clock_time, clock = square_wave(800e6, 300e-9)
    taps = np.where(time > 40e-9, np.interp(time, clock_time, clock), 0.0)
    ibias = np.where(time < edge, 0.2, 0.8 - 0.6 * np.exp(-(time - edge) / 5e-9))
    vctl = np.where(time < edge, 0.3, 1.0 - 0.7 * np.exp(-(time - edge) / 30e-9))
    found = bench.start_times(time, {"tap0": taps, "ibias": ibias, "vctl": vctl}, VDD, edge, 1.0)
    # the clock crosses mid-rail 25 ps into each cycle
    assert found["ring_s"] == pytest.approx(40.025e-9 - edge, abs=1e-12)
    assert found["bias_s"] == pytest.approx(5e-9 * math.log(10), rel=0.01)
    assert found["vctl_s"] == pytest.approx(30e-9 * math.log(0.7 / 0.02), rel=0.01)


# ============================================================================
# Band and code choice
# ============================================================================

LOW = [1.04e9, 0.85e9, 0.72e9, 0.63e9, 0.56e9, 0.50e9, 0.45e9, 0.41e9]
HIGH = [1.56e9, 1.29e9, 1.11e9, 0.97e9, 0.87e9, 0.78e9, 0.71e9, 0.65e9]


def test_preset_band_nearest_centre_in_both_orders():
    assert bench.preset_band(LOW, HIGH, 800e6) == 3
    assert bench.preset_band(LOW[::-1], HIGH[::-1], 800e6) == 4
    with pytest.raises(MeasureError):
        bench.preset_band(LOW, HIGH, 2.0e9)
    with pytest.raises(MeasureError):
        bench.preset_band(LOW[:7], HIGH[:7], 800e6)


def test_code_for_target():
    assert bench.code_for([0, 64, 127], [600e6, 800e6, 1000e6], 700e6) == pytest.approx(32)
    # a segment boundary that steps back is passed over
    codes, hz = [0, 32, 63, 64, 127], [600e6, 760e6, 880e6, 879e6, 1020e6]
    assert bench.code_for(codes, hz, 950e6) == pytest.approx(64 + 63 * 71 / 141)
    assert bench.code_for(codes, hz, 800e6) == pytest.approx(32 + 31 * 40 / 120)
    with pytest.raises(MeasureError):
        bench.code_for([0, 64, 127], [1000e6, 800e6, 600e6], 700e6)
    with pytest.raises(MeasureError):
        bench.code_for([0, 64, 127], [600e6, 800e6, 1000e6], 1.2e9)


def test_code_levels():
    assert bench.code_levels(0) == {**{f"therm{k}": 0 for k in range(7)}, **{f"bin{j}": 0 for j in range(4)}}
    levels = bench.code_levels(83)
    assert [levels[f"therm{k}"] for k in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    assert [levels[f"bin{j}"] for j in range(4)] == [1, 1, 0, 0]
    assert bench.code_levels(127)["therm6"] == 1
    with pytest.raises(MeasureError):
        bench.code_levels(128)


# ============================================================================
# Decks and table
# ============================================================================

def test_fill_leaves_no_placeholder():
    assert bench.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(Exception):
        bench.fill("a @X@ @Y@", {"X": 1})


def test_drivers_hold_levels_and_steps():
    text = bench.drivers(bench.step_levels({"acq": 1, "bin0": 0}, {"acq": 0, "bin0": 0}, 20e-9), VDD)
    assert "v_acq" in text and "pwl(" in text and "2.000000e-08 1.8" in text
    assert "v_bin0 bin0_in 0 0" in " ".join(text.split())
    assert text.count("sky130_fd_sc_hd__buf_1") == 2


def test_measured_case_files_load():
    import pathlib
    cases = sorted(pathlib.Path(__file__).parent.joinpath("cases").glob("model_parameters_[tsf][tsf].json"))
    if not cases:
        pytest.fail("no measured model parameter case in tests/cases")
    for path in cases:
        parameters = table.load(path)
        assert parameters.corner == path.stem.split("_")[-1]
        assert "benches/model_bench.py" in parameters.runs["command"]


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2


def test_main_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main([]) == 2


# ----------------------------------------------------------------------------
# Subset for the loop bench
# ----------------------------------------------------------------------------

PARTS = {
    "bands": ("band_low_hz", "band_high_hz", "band"),
    "dac_sweep": ("dac_codes", "ring_hz", "dac_vctl_v", "dac_iint_v", "dac_lsb_hz",
                  "dac_step_63_64_lsb", "vctl_lock_v"),
    "kick": ("kick_s_per_c", "vctl_tau_s", "gm_full_scale_c"),
    "ctrl": ("mirror_tau_s", "bypass_tau_s", "release_step_lsb"),
    "loss": ("loss_delay_s",),
    "startup": ("startup_s",),
    "divider": ("divider_latency_cycles",),
}


class TableBench:
    """Stands in for ModelBench: each part copies its entries from the tt case."""

    asked = []

    def __init__(self, folder, header, netlist, vdd):
        import pathlib
        self.case = table.load(pathlib.Path(__file__).parent / "cases" / "model_parameters_tt.json")
        self.cpu = {"gm": 60.0}
        self.start = {"bias_s": 20e-9, "vctl_s": 200e-9}
        self.kick_charges = (16e-15, -20e-15)
        for part, names in PARTS.items():
            setattr(self, part, self.copier(part, names))

    def copier(self, part, names):
        def copy(parameters):
            self.asked.append((part,))
            for name in names:
                setattr(parameters, name, getattr(self.case, name))
        return copy

    def slopes(self, parameters, targets=bench.SLOPE_HZ):
        self.asked.append(("slopes", tuple(targets)))
        parameters.slope_hz = [0.8e9]
        parameters.slope_v_per_s = [self.case.slope_at(0.8e9)]
        for name in ("held_min_v", "held_max_v", "window_early_s", "window_late_s", "window_hz"):
            setattr(parameters, name, getattr(self.case, name))

    def gm(self, parameters, trims=range(16)):
        self.asked.append(("gm", tuple(trims)))
        for name in ("gm_error_v", "gm_charge_c", "gm_zero_charge_c", "vmid_v", "pulse_start_s",
                     "pulse_width_s"):
            setattr(parameters, name, getattr(self.case, name))

    def gm_trim(self, trim):
        self.asked.append(("gm_trim", trim))
        return 1.25

    def early(self):
        self.asked.append(("early",))

    def close(self):
        self.asked.append(("close",))


def test_lock_subset_measures_one_slope_and_the_locked_trim(monkeypatch, tmp_path):
    from model import loop_model

    TableBench.asked = []
    monkeypatch.setattr(bench, "ModelBench", TableBench)
    cpu = {}
    parameters, trim = bench.measure_lock(tmp_path, "h", "n", VDD, "tt", cpu)
    asked = TableBench.asked
    assert asked[0] == ("early",) and asked[-1] == ("close",)
    assert ("slopes", (800e6,)) in asked and ("gm", ()) in asked
    assert [entry for entry in asked if entry[0] == "gm_trim"] == [("gm_trim", trim)]
    assert cpu == {"gm": 60.0}
    law = [value / 256 for value in loop_model.RTL_TRIM_LAW]
    assert parameters.gm_trim_gain[trim] == 1.25
    assert [gain for code, gain in enumerate(parameters.gm_trim_gain) if code != trim] == \
        [gain for code, gain in enumerate(law) if code != trim]
    assert f"trim {trim} measured" in parameters.runs["gm_trim_gain"]
    assert loop_model.locked_state(parameters, 16)["trim"] == trim


def test_lock_subset_without_a_model_lock_fails(monkeypatch, tmp_path):
    from model import loop_model

    def no_lock(parameters, ratio):
        raise loop_model.ModelError("no lock at N = 16")

    TableBench.asked = []
    monkeypatch.setattr(bench, "ModelBench", TableBench)
    monkeypatch.setattr(loop_model, "locked_state", no_lock)
    with pytest.raises(MeasureError, match="does not lock"):
        bench.measure_lock(tmp_path, "h", "n", VDD, "tt")


def test_dac_sweep_adds_codes_around_the_lock():
    def ring_hz(code):
        return 600e6 + 294.08e6 / 56 * code - 0.03e6 * code ** 2

    model = bench.ModelBench.__new__(bench.ModelBench)
    model.pool = concurrent.futures.ThreadPoolExecutor(bench.WIDTH)
    asked = []
    model.ring = lambda part, band, code, fast, slow: (asked.append(code) or ring_hz(code),
                                                      0.9 + 1e-3 * code, 1.0)
    parameters = table.Parameters(corner="tt", vdd=VDD, band=3,
                                  band_low_hz=[600e6] * 8, band_high_hz=[1e9] * 8)
    model.dac_sweep(parameters)
    exact = 56.0
    sparse = bench.code_for(bench.CODES, [ring_hz(code) for code in bench.CODES], 800e6)
    assert abs(sparse - exact) > 0.2
    assert model.lock_code == pytest.approx(exact, abs=0.03)
    centre = int(round(sparse))
    assert set(range(centre - 4, centre + 5, 2)) <= set(parameters.dac_codes)
    assert parameters.dac_codes == sorted(set(asked))
    assert parameters.vctl_lock_v == pytest.approx(0.9 + 1e-3 * model.lock_code, abs=1e-9)
    model.pool.shutdown()


# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------

BUSY_DECK = """* a long loop in the control section
v1 a 0 1
r1 a 0 1k
.control
op
let i = 0
while i < 20000
  let i = i + 1
end
.endc
.end
"""

IDLE_DECK = """* waits, without work, until after the busy run has ended
v1 a 0 1
r1 a 0 1k
.control
op
shell sleep 2
.endc
.end
"""


def write_deck(folder, text):
    folder.mkdir()
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


def test_runs_side_by_side_keep_their_own_cpu(tmp_path):
    """The idle run spans the busy one's end, so a RUSAGE_CHILDREN delta
    would give it the busy run's CPU time."""
    assert shutil.which("ngspice"), "ngspice not found"
    busy = write_deck(tmp_path / "busy", BUSY_DECK)
    idle = write_deck(tmp_path / "idle", IDLE_DECK)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(spice.run, deck, deck.parent) for deck in (busy, idle)]
        busy_cpu, idle_cpu = [run.result() for run in runs]
    assert busy_cpu > 0.2
    assert idle_cpu < 0.1 * busy_cpu


def test_each_keeps_order_and_width():
    model = bench.ModelBench.__new__(bench.ModelBench)
    model.pool = concurrent.futures.ThreadPoolExecutor(bench.WIDTH)
    lock = threading.Lock()
    running, most = [0], [0]

    def job(value):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05 * (5 - value))
        with lock:
            running[0] -= 1
        return value

    assert model.each([lambda value=value: job(value) for value in range(5)]) == list(range(5))
    assert most[0] == bench.WIDTH
    model.pool.shutdown()


def test_each_raises_the_first_failure_and_cancels_the_rest():
    """Job 1 fails; job 2, already running, ends before the failure is
    raised, and job 3, still queued, never starts."""
    model = bench.ModelBench.__new__(bench.ModelBench)
    model.pool = concurrent.futures.ThreadPoolExecutor(1)
    started, ended = [], []

    def job(value):
        started.append(value)
        if value == 1:
            raise SpiceError("deck1.sp: error")
        time.sleep(0.3 if value == 2 else 0.0)
        ended.append(value)
        return value

    with pytest.raises(SpiceError, match="deck1.sp"):
        model.each([lambda value=value: job(value) for value in range(4)])
    assert 3 not in started
    assert set(ended) == set(started) - {1}
    model.pool.shutdown()
