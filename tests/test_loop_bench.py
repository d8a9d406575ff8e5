# ----------------------------------------------------------------------------
# test_loop_bench.py   Helpers of the loop bench and oscillator fit
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import logic_state, loop_deck, settle
from model import fit_osc, spice
from model.spice import SpiceError

VDD        = 1.8
RING_HZ    = 800e6
RING_T     = 1 / RING_HZ
EDGE       = 50e-12
STEP_TIME  = 1e-12


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------

def square(time, period, rise, fall, edge=EDGE, high=VDD):
    """Linear edges centred at the given shares of the period."""
    points = []
    for cycle in range(-1, int(time[-1] / period) + 2):
        for share, before, after in ((rise, 0.0, high), (fall, high, 0.0)):
            centre = (cycle + share) * period
            points += [(centre - edge / 2, before), (centre + edge / 2, after)]
    points.sort()
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def drive(phase_cycles, phase, level, slope, vdd=VDD):
    """Last-stage drive of the oscillator stand-in."""
    return vdd / 2 * (1 - np.tanh(slope * (np.sin(2 * np.pi * (phase_cycles - phase)) - level)))


def wrapped(a, b):
    return ((a - b + 0.5) % 1.0) - 0.5


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_on_a_triangle():
    time = np.linspace(0, 4e-9, 4001)
    value = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    rises = fit_osc.crossings(time, value, 0.3, rising=True)
    falls = fit_osc.crossings(time, value, 0.3, rising=False)
    assert rises == pytest.approx([0.3e-9, 2.3e-9], abs=1e-15)
    assert falls == pytest.approx([1.7e-9, 3.7e-9], abs=1e-15)


def test_crossings_on_a_sine():
    time = np.arange(0, 30e-9, 37e-12)
    value = np.sin(2 * np.pi * 100e6 * time + 0.5)
    start = -0.5 / (2 * np.pi * 100e6)
    rises = fit_osc.crossings(time, value, 0.0, rising=True)
    falls = fit_osc.crossings(time, value, 0.0, rising=False)
    assert rises == pytest.approx(start + np.array([10e-9, 20e-9, 30e-9]), abs=1e-13)
    assert falls == pytest.approx(start + np.array([5e-9, 15e-9, 25e-9]), abs=1e-13)


def test_period_of_an_edge_train():
    noise = np.random.default_rng(7).normal(0, 1e-14, 12)
    edges = 0.3e-9 + RING_T * np.arange(12) + noise
    assert fit_osc.period(edges) == pytest.approx(RING_T, abs=1e-14)
    assert fit_osc.period(edges[:4]) == pytest.approx(RING_T, abs=1e-13)


def test_period_needs_four_edges():
    with pytest.raises(SpiceError):
        fit_osc.period(RING_T * np.arange(3))


# ----------------------------------------------------------------------------
# Edge timing
# ----------------------------------------------------------------------------

def timing_waves(node_rise, node_fall):
    time = np.arange(0, 10e-9, STEP_TIME)
    return time, {"taps": square(time, RING_T, 0.0, 0.5),
                  "node": square(time, RING_T, node_rise, node_fall)}


def test_edge_timing_phases_and_slope():
    time, waves = timing_waves(0.3, 0.75)
    timing = fit_osc.edge_timing(time, waves, VDD, ["node"], 2e-9)
    assert timing["period"] == pytest.approx(RING_T, rel=1e-6)
    assert timing["anchor"] >= 2e-9
    assert wrapped(timing["anchor"] / RING_T, 0.0) == pytest.approx(0.0, abs=1e-6)
    assert timing["node"]["rise"] == pytest.approx(0.3, abs=1e-6)
    assert timing["node"]["fall"] == pytest.approx(0.75, abs=1e-6)
    assert timing["node"]["slope"] == pytest.approx(VDD / EDGE, rel=1e-6)


def test_edge_timing_inverted_node_swaps_rise_and_fall():
    time, waves = timing_waves(0.3, 0.75)
    waves["node"] = VDD - waves["node"]
    timing = fit_osc.edge_timing(time, waves, VDD, ["node"], 2e-9)
    assert timing["node"]["rise"] == pytest.approx(0.75, abs=1e-6)
    assert timing["node"]["fall"] == pytest.approx(0.3, abs=1e-6)


def test_edge_timing_flat_node_raises():
    time, waves = timing_waves(0.3, 0.75)
    waves["node"] = np.zeros_like(time)
    with pytest.raises(SpiceError):
        fit_osc.edge_timing(time, waves, VDD, ["node"], 2e-9)


# ----------------------------------------------------------------------------
# Stand-in drives
# ----------------------------------------------------------------------------

DRIVE_VALUES = {
    "taps":  (0.62,  0.10, 6.0),
    "clkr0": (0.13, -0.30, 4.0),
    "clkr1": (0.38,  0.45, 5.0),
    "clkd":  (0.81,  0.00, 6.0),
    "clko":  (0.05, -0.20, 3.0),
}


def test_drive_parameters_round_trip():
    time = np.arange(0, 10e-9, STEP_TIME)
    cycles = RING_HZ * time
    waves = {"taps": square(time, RING_T, 0.0, 0.5)}
    for output, (phase, level, slope) in DRIVE_VALUES.items():
        waves[fit_osc.DRIVES[output]] = drive(cycles, phase, level, slope)
    timing = fit_osc.edge_timing(time, waves, VDD, list(fit_osc.DRIVES.values()), 2e-9)

    parameters = fit_osc.drive_parameters(timing, VDD)
    for output, (phase, level, slope) in DRIVE_VALUES.items():
        assert wrapped(parameters[f"phase_{output}"], phase) == pytest.approx(0.0, abs=1e-3)
        assert parameters[f"level_{output}"] == pytest.approx(level, abs=1e-3)
        assert parameters[f"slope_{output}"] == pytest.approx(slope, rel=0.05)


def standin_timing(parameters, delays, duty_error):
    """Output edges of the stand-in, with the drive's edges as osc_fit places them.

    Each output rises a fixed delay after its drive falls and stays high for
    the drive's low share plus a fixed error.
    """
    taps = parameters["phase_taps"] + math.asin(parameters["level_taps"]) / (2 * math.pi)
    taps_phase = ((taps + delays["taps"] + 0.5) % 1.0) - 0.5
    timing = {"taps_phase": taps_phase}
    for output in fit_osc.OUTPUTS[1:]:
        level = parameters[f"level_{output}"]
        fall = parameters[f"phase_{output}"] + math.asin(level) / (2 * math.pi)
        rise = (fall + delays[output] - taps_phase) % 1.0
        high = math.acos(level) / math.pi + duty_error[output]
        timing[output] = {"rise": rise, "fall": (rise + high) % 1.0}
    return timing


PARAMETERS = {"phase_taps": 0.62, "level_taps": 0.10,
              "phase_clkr0": 0.13, "level_clkr0": -0.30,
              "phase_clkr1": 0.38, "level_clkr1": 0.45,
              "phase_clkd": 0.81, "level_clkd": 0.00,
              "phase_clko": 0.05, "level_clko": -0.20}
DELAYS     = {"taps": 0.04, "clkr0": 0.05, "clkr1": 0.03, "clkd": 0.06, "clko": 0.07}
TRANSISTOR = {"clkr0": (0.97, 0.50), "clkr1": (0.21, 0.43),
              "clkd": (0.55, 0.52), "clko": (0.02, 0.47)}


def transistor_timing():
    return {output: {"rise": rise, "fall": (rise + duty) % 1.0}
            for output, (rise, duty) in TRANSISTOR.items()}


def test_correct_drives_removes_a_phase_shift():
    # stand-in duty equal to the transistor's, so only the phases move
    duty_error = {output: TRANSISTOR[output][1]
                  - math.acos(PARAMETERS[f"level_{output}"]) / math.pi
                  for output in TRANSISTOR}
    before = standin_timing(PARAMETERS, DELAYS, duty_error)
    corrected = fit_osc.correct_drives(PARAMETERS, transistor_timing(), before)
    after = standin_timing(corrected, DELAYS, duty_error)

    assert before["taps_phase"] == pytest.approx(0.62 + math.asin(0.1) / (2 * math.pi) + 0.04 - 1)
    assert after["taps_phase"] == pytest.approx(0.0, abs=1e-9)
    for output, (rise, duty) in TRANSISTOR.items():
        assert wrapped(after[output]["rise"], rise) == pytest.approx(0.0, abs=1e-9)
        assert corrected[f"level_{output}"] == pytest.approx(PARAMETERS[f"level_{output}"], abs=1e-9)
    assert wrapped(corrected["phase_taps"], 0.62 - before["taps_phase"]) == pytest.approx(0.0, abs=1e-9)


DUTY_ERROR = {"clkr0": 0.03, "clkr1": -0.04, "clkd": 0.02, "clko": -0.03}


def test_correct_drives_duty():
    before = standin_timing(PARAMETERS, DELAYS, DUTY_ERROR)
    corrected = fit_osc.correct_drives(PARAMETERS, transistor_timing(), before)
    after = standin_timing(corrected, DELAYS, DUTY_ERROR)
    for output, (rise, duty) in TRANSISTOR.items():
        high = (after[output]["fall"] - after[output]["rise"]) % 1.0
        assert high == pytest.approx(duty, abs=1e-9)


def test_correct_drives_rise_with_a_duty_error():
    # A new level moves the drive's falling edge, so the phase must allow for it.
    before = standin_timing(PARAMETERS, DELAYS, DUTY_ERROR)
    corrected = fit_osc.correct_drives(PARAMETERS, transistor_timing(), before)
    after = standin_timing(corrected, DELAYS, DUTY_ERROR)
    for output, (rise, duty) in TRANSISTOR.items():
        assert wrapped(after[output]["rise"], rise) == pytest.approx(0.0, abs=1e-9)


GATE_CELL = """\
.subckt clockgate vdd vss clko en clk_out ack bias_en
xinv clko clkb vdd vss clockgate_inv
.ends clockgate
"""


def test_gate_instance_by_port_names(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(GATE_CELL)
    assert fit_osc.gate_instance(cells) == "xgate vdd 0 clko gate_en clk_out gate_ack vdd clockgate"
    cells.write_text(GATE_CELL.replace(" bias_en\n", "\n"))
    assert fit_osc.gate_instance(cells) == "xgate vdd 0 clko gate_en clk_out gate_ack clockgate"
    cells.write_text(GATE_CELL.replace(" bias_en\n", " trim\n"))
    with pytest.raises(SpiceError):
        fit_osc.gate_instance(cells)
    cells.write_text(GATE_CELL.replace("clockgate", "gate"))
    with pytest.raises(SpiceError):
        fit_osc.gate_instance(cells)
    with pytest.raises(SpiceError):
        fit_osc.gate_instance(tmp_path / "absent.sp")


def test_standin_frequency_quadratic():
    parameters = {"vcentre": 1.0, "fcentre": 800e6, "gain1": 1e9, "gain2": -2e8}
    assert fit_osc.standin_frequency(parameters, 1.0) == pytest.approx(800e6)
    assert fit_osc.standin_frequency(parameters, 1.1) == pytest.approx(898e6)
    assert fit_osc.standin_frequency(parameters, 0.9) == pytest.approx(698e6)


# ----------------------------------------------------------------------------
# Stimulus and reference
# ----------------------------------------------------------------------------

def binary(bits):
    return int("".join(map(str, bits)), 2)


def stimulus_rows(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        assert words[0].endswith("n") and len(words) == 19
        assert all(word in ("0s", "1s") for word in words[1:])
        bits = [int(word == "1s") for word in words[1:]]
        rows.append({"time": float(words[0][:-1]) * 1e-9, "enable": bits[0],
                     "ratio": binary(bits[1:6]), "write": bits[6],
                     "address": binary(bits[7:10]), "data": binary(bits[10:18])})
    return rows


def test_stimulus_writes():
    first = 5e-9
    points = loop_deck.reference_edges(first, 10)
    rises = [points[i][0] for i in range(len(points) - 1) if points[i][1] == 0 and points[i + 1][1] == 1]
    falls = [points[i][0] for i in range(len(points) - 1) if points[i][1] == 1 and points[i + 1][1] == 0]
    writes = [(rises[2], (0, 7)), (rises[4], (2, 0x48)), (rises[6], (4, 0x01))]
    rows = stimulus_rows(loop_deck.stimulus(writes, 200e-9))

    assert len(rows) == 8
    assert [row["time"] for row in rows] == sorted(row["time"] for row in rows)
    assert all(row["enable"] == 1 and row["ratio"] == loop_deck.RATIO for row in rows)
    assert [row["write"] for row in rows] == [0, 1, 0, 1, 0, 1, 0, 0]
    assert [(row["address"], row["data"]) for row in rows[1:6:2]] == [(0, 7), (2, 0x48), (4, 0x01)]
    assert rows[-1]["time"] == pytest.approx(200e-9, abs=1e-13)

    # set at the falling edge before the taking edge, released at the next
    for index, (edge, _) in enumerate(writes):
        on, off = rows[2 * index + 1], rows[2 * index + 2]
        before = max(fall for fall in falls if fall < edge)
        after = min(fall for fall in falls if fall > edge)
        assert before - 1e-12 <= on["time"] <= before + loop_deck.REF_EDGE
        assert after - 1e-12 <= off["time"] <= after + loop_deck.REF_EDGE
        assert [rise for rise in rises if on["time"] < rise < off["time"]] == [edge]


def test_stimulus_without_writes():
    rows = stimulus_rows(loop_deck.stimulus([], 100e-9))
    assert [row["time"] for row in rows] == pytest.approx([0.0, 100e-9], abs=1e-13)
    assert all(row["write"] == 0 and row["address"] == 0 and row["data"] == 0 for row in rows)


def reference_rises(points):
    return [points[i][0] for i in range(len(points) - 1) if points[i][1] == 0 and points[i + 1][1] == 1]


def test_reference_edges_step():
    points = loop_deck.reference_edges(5e-9, 6, step_cycle=3, step=50e-12, stop=200e-9)
    rises = np.array(reference_rises(points))
    expected = 5e-9 + loop_deck.REF_PERIOD * np.arange(6) + np.where(np.arange(6) >= 3, 50e-12, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert points[0] == (0.0, 0.0)
    assert points[-1] == (200e-9, 0.0)
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_reference_edges_without_step():
    points = loop_deck.reference_edges(4e-9, 5, stop=1e-9)
    rises = np.array(reference_rises(points))
    assert rises == pytest.approx(4e-9 + loop_deck.REF_PERIOD * np.arange(5), abs=1e-15)
    assert points[-1][1] == 0.0 and points[-1][0] > 80e-9

    # high for exactly the reference's high time
    falls = [points[i][0] for i in range(len(points) - 1) if points[i][1] == 1 and points[i + 1][1] == 0]
    assert np.array(falls) - rises == pytest.approx(loop_deck.REF_EDGE + loop_deck.REF_HIGH, abs=1e-15)


def test_pwl_text():
    text = loop_deck.pwl_text([(0.0, 0.0), (5e-9, 0.0), (5.2e-9, 1.0), (15e-9, 1.0)], VDD)
    assert text == "0.000000n 0 5.000000n 0 5.200000n 1.8 15.000000n 1.8"


# ----------------------------------------------------------------------------
# Settling netlist
# ----------------------------------------------------------------------------

CORE = """\
* core under test
.subckt pll_core vdd vss ref clk_out band2 band1 band0 div_en divout
xring    vdd vss vctl band2 band1 band0 tap2 tap1 tap0 ring
xtapbuf  vdd vss tap2 tap1 tap0 taps
+        clkr1 clkr0 clkd clko tapbuf
xdivider vdd vss clkd refs div_en divout divider
cvctl    vctl vss 10f
.ends pll_core
"""

OSCILLATOR = {"vcentre": 0.9123456789, "fcentre": 800e6, "gain1": 1.25e9, "gain2": -3e8,
              "phase_taps": 0.25}
DIVIDER    = {"divout_rise": 2.3e-10, "divout_fall": 1.7e-10}


def parameters_of(words):
    return {key: float(value) for key, value in (word.split("=") for word in words)}


def test_settle_core_swaps_the_stand_ins():
    lines = settle.settle_core(CORE, OSCILLATOR, DIVIDER).splitlines()
    words = [line.split() for line in lines]

    assert words[0][:2] == [".subckt", "pll_core_settle"]
    assert words[0][2:] == "vdd vss ref clk_out band2 band1 band0 div_en divout".split()
    assert not any(w[0].lower() in ("xring", "xtapbuf") or w[0].startswith("+") for w in words)
    assert ["cvctl", "vctl", "vss", "10f"] in words

    oscillators = [w for w in words if w[0] == "xosc"]
    assert len(oscillators) == 1
    osc = oscillators[0]
    assert osc[1:13] == "vdd vss vctl band2 band1 band0 taps clkr1 clkr0 clkd clko osc_fit".split()
    found = parameters_of(osc[13:])
    assert found.keys() == OSCILLATOR.keys()
    for key, value in OSCILLATOR.items():
        assert found[key] == pytest.approx(value, rel=1e-9)

    dividers = [w for w in words if w[0] == "xdivider"]
    assert len(dividers) == 1
    assert dividers[0][1:8] == "vdd vss clkd refs div_en divout divider_fit".split()
    assert parameters_of(dividers[0][8:]) == pytest.approx(DIVIDER, rel=1e-9)


@pytest.mark.parametrize("missing", ["xring ", "xtapbuf ", "xdivider "])
def test_settle_core_missing_instance_raises(missing):
    lines = CORE.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(missing))
    del lines[index]
    if index < len(lines) and lines[index].startswith("+"):
        del lines[index]
    with pytest.raises(SpiceError):
        settle.settle_core("\n".join(lines), OSCILLATOR, DIVIDER)


def test_fill():
    assert loop_deck.fill("a @CORE@ b @STOP_AT@", {"CORE": "pll_core", "STOP_AT": 2.5}) == "a pll_core b 2.5"
    with pytest.raises(SpiceError):
        loop_deck.fill("a @CORE@ b @STOP@", {"CORE": "pll_core"})


def test_drivers():
    levels = {pin: index % 2 for index, pin in enumerate(loop_deck.PINS)}
    lines = loop_deck.drivers(levels).splitlines()
    assert len(lines) == len(loop_deck.PINS)
    for line, pin in zip(lines, loop_deck.PINS):
        assert line.split() == [f"xd_{pin}", f"d_{pin}", pin, "vdd_logic", "logic_driver",
                                f"init={levels[pin]}"]
    with pytest.raises(KeyError):
        loop_deck.drivers({pin: 0 for pin in loop_deck.PINS[1:]})


# ----------------------------------------------------------------------------
# Run end
# ----------------------------------------------------------------------------

def test_cosim_model_with_a_dump_on_mode():
    line = loop_deck.cosim_model("/run/loop_logic.vvp", load="/run/a.state", dump="/run/b.state",
                            dump_ps=3600000, dump_mode=11)
    assert line.endswith('"+state_dump+/run/b.state" "+state_dump_ps+3600000" '
                         '"+state_dump_mode+11"]')
    assert loop_deck.cosim_model("/run/loop_logic.vvp", load="/run/a.state") == \
        logic_state.model_line("/run/loop_logic.vvp", load="/run/a.state")
    with pytest.raises(SpiceError):
        loop_deck.cosim_model("/run/loop_logic.vvp", load="/run/a.state", dump_mode=11)
    with pytest.raises(SpiceError):
        loop_deck.cosim_model("/run/loop_logic.vvp", dump="/run/b.state", dump_ps=1000, dump_mode=0)


def test_run_end_chain():
    lines = [line for line in loop_deck.run_end(11).splitlines() if line.startswith("a")]
    flops = [line.split() for line in lines if line.split()[-1] == "end_flop"]
    assert len(flops) == 11
    # data, clock, set, reset, output, inverted output
    assert flops[0][1:7] == ["d_mode", "d_clk", "NULL", "d_mode_low", "d_end1", "NULL"]
    for previous, flop in zip(flops, flops[1:]):
        assert flop[1] == previous[5]
        assert flop[4] == "d_mode_low"
    assert any(line.split()[1:3] == ["d_end11", "d_done"] for line in lines)
    assert "rise_delay=16n" in loop_deck.run_end(3)
    assert len([line for line in loop_deck.run_end(3).splitlines() if line.endswith("end_flop")]) == 3
    with pytest.raises(SpiceError):
        loop_deck.run_end(0)


def test_settle_end_window():
    dumped = 2.93e-6
    assert settle.settle_end(dumped, dumped + 1.03e-9) == dumped + 1.03e-9
    for end in (dumped + 0.5e-9, dumped + 2.5e-9, dumped - 1e-9):
        with pytest.raises(SpiceError):
            settle.settle_end(dumped, end)


GATE_CORE = """\
.subckt clockgate vdd vss clko en clk_out ack bias_en
xf1m  en m1  clko vdd cell
xf1mi m1 m1b vss  vdd cell
xf1s  m1 q1  clko vdd cell
xf1si q1 q1b vss  vdd cell
xf2m  q1 m2  clko vdd cell
xf2mi m2 m2b vss  vdd cell
xf2s  m2 q2  clko vdd cell
xf2si q2 q2b vss  vdd cell
xlc   q2 lb  clko vdd cell
xli   lb g   vss  vdd cell
xgn   g  clk_out clko vdd cell
.ends clockgate
.subckt cell a y b vdd
.ends cell
.subckt pll_core vdd vss clko gate_en clk_out ack bias_en
xgate vdd vss clko gate_en clk_out ack bias_en clockgate
.ends pll_core
"""


def test_gate_closed_start():
    state = settle.gate_closed(GATE_CORE, "", "pll_core", VDD)
    assert state["xcore.xgate.g"] == 0.0 and state["xcore.xgate.lb"] == VDD
    assert [state[f"xcore.xgate.{node}"] for node in ("m1", "q1", "m2", "q2")] == [VDD, 0.0, VDD, 0.0]
    assert all(state[f"xcore.xgate.{node}b"] == VDD - state[f"xcore.xgate.{node}"]
               for node in ("m1", "q1", "m2", "q2"))


def test_gate_closed_start_without_its_nodes():
    with pytest.raises(SpiceError, match="lb"):
        settle.gate_closed(GATE_CORE.replace(" lb ", " latch "), "", "pll_core", VDD)


ROOT      = pathlib.Path(__file__).resolve().parents[1]
STATE_TB  = ROOT / "tests" / "cases" / "logic_state_tb.sv"
MODE_BIT  = 15
# the testbench forces sub-sampling, and mode leaves the logic on this edge
MODE_EDGE = 830000


@pytest.fixture(scope="module")
def wrapper(tmp_path_factory):
    if not all(shutil.which(tool) for tool in ("yosys", "iverilog", "vvp")):
        pytest.fail("yosys, iverilog and vvp are needed")
    run = tmp_path_factory.mktemp("loop_logic")
    image = run / "tb.vvp"
    flops = logic_state.build(run, image, extra_sources=[STATE_TB], top="logic_state_tb")
    return run, image, flops


def dump_run(wrapper, name, *plusargs, stop_ps=1300000):
    run, image, flops = wrapper
    state = run / name
    result = subprocess.run(["vvp", "-n", str(image), f"+stop_ps+{stop_ps}",
                             f"+state_dump+{state}", *plusargs],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    logic_state.confirm(result.stdout, flops, dump=state)
    return logic_state.read_state(state, flops)[0], result.stdout


def test_dump_on_mode_after_the_eleventh_edge(wrapper):
    dumped, text = dump_run(wrapper, "mode.state", "+state_dump_ps+1250000",
                            "+state_dump_mode+11")

    # the routed mode rises 2 ns after the edge that raised it
    rises = []
    previous = None
    for match in re.finditer(r"^logic_state_tb change (\d+) ([01]{43})$", text, re.MULTILINE):
        level = match.group(2)[42 - MODE_BIT]
        if previous == "0" and level == "1":
            rises.append(int(match.group(1)))
        previous = level
    assert rises == [MODE_EDGE + 2000]
    assert dumped == MODE_EDGE + 11 * 20000 + 15000

    dumped, _ = dump_run(wrapper, "mode3.state", "+state_dump_ps+1250000", "+state_dump_mode+3")
    assert dumped == MODE_EDGE + 3 * 20000 + 15000


def test_dump_on_mode_keeps_its_latest_time(wrapper):
    # before mode rises, and after it but before the eleventh edge
    for latest in (700000, 1040000):
        dumped, _ = dump_run(wrapper, f"latest{latest}.state", f"+state_dump_ps+{latest}",
                             "+state_dump_mode+11")
        assert dumped == latest


@pytest.mark.parametrize("plusargs", [
    ["+state_dump_mode+11"],
    ["+state_dump+x.state", "+state_dump_ps+1000", "+state_dump_mode+0"],
    ["+state_dump+x.state", "+state_dump_mode+11"],
])
def test_dump_on_mode_bad_settings_fail(wrapper, tmp_path, plusargs):
    result = subprocess.run(["vvp", "-n", str(wrapper[1]), "+stop_ps+20000", *plusargs],
                            capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert result.returncode != 0
    assert "loop_logic: error" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Carried state
# ----------------------------------------------------------------------------

def test_last_values(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: settling run\n"
                   "carry xcore.vctl = 8.123400e-01\n"
                   "  carry bias_en = 1.800000e+00\n"
                   "Note: carry on\n")
    assert loop_deck.last_values(log) == {"xcore.vctl": pytest.approx(0.81234), "bias_en": pytest.approx(1.8)}


def test_last_values_none_or_missing(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: settling run\nrun finished\n")
    with pytest.raises(SpiceError):
        loop_deck.last_values(log)
    with pytest.raises(OSError):
        loop_deck.last_values(tmp_path / "absent.log")


RAW = """\
Title: snapshot
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(taps)\tvoltage
\t2\tv(xring.n1)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t1.000000000000000e+00

 1\t1.000000000000000e-12
\t9.000000000000000e-01
\t1.100000000000000e+00

 2\t2.000000000000000e-12
\t1.800000000000000e+00
\t-1.200000000000000e+00

"""


def test_read_raw_ascii(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    raw = loop_deck.read_raw_ascii(path)
    assert list(raw) == ["time", "v(taps)", "v(xring.n1)"]
    assert raw["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert raw["v(taps)"] == pytest.approx([0.0, 0.9, 1.8])
    assert raw["v(xring.n1)"] == pytest.approx([1.0, 1.1, -1.2])


@pytest.mark.parametrize("garble", ["value", "variable", "count"])
def test_read_raw_ascii_garbled(tmp_path, garble):
    text = {"value": RAW.replace("\t-1.200000000000000e+00\n", ""),
            "variable": RAW.replace("\t2\tv(xring.n1)\tvoltage\n", ""),
            "count": RAW.replace("No. Variables: 3\n", "")}[garble]
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(SpiceError):
        loop_deck.read_raw_ascii(path)


def snapshot_raw():
    time = np.arange(0, 3e-9, STEP_TIME)
    taps = square(time, RING_T, 0.8, 0.3)
    ramp = time * 1e9
    return {"time": time, "v(taps)": taps, "v(xring.n1)": ramp, "v(xtapbuf.a)": 2 * ramp,
            "v(tap0)": 3 * ramp, "v(clkd)": 4 * ramp, "v(xgm.n1)": ramp, "v(vctl)": ramp,
            "i(vsupply)": ramp, "v(xring.x1#branch)": ramp}


def test_ring_snapshot():
    state = loop_deck.ring_snapshot(snapshot_raw(), RING_T, 0.4, VDD)
    when = 0.8 * RING_T + 0.4 * RING_T
    assert set(state) == {"taps", "xring.n1", "xtapbuf.a", "tap0", "clkd"}
    assert state["xring.n1"] == pytest.approx(when * 1e9, abs=1e-6)
    assert state["xtapbuf.a"] == pytest.approx(2 * when * 1e9, abs=1e-6)
    assert state["tap0"] == pytest.approx(3 * when * 1e9, abs=1e-6)
    assert state["taps"] == pytest.approx(VDD)


def test_ring_snapshot_past_the_end():
    with pytest.raises(SpiceError):
        loop_deck.ring_snapshot(snapshot_raw(), 2.5e-9, 0.9, VDD)
    raw = snapshot_raw()
    raw["v(taps)"] = np.where(raw["time"] < 1e-9, 0.0, VDD)
    with pytest.raises(SpiceError):
        loop_deck.ring_snapshot(raw, RING_T, 0.4, VDD)


# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------

def test_logical_lines():
    text = ("* comment\n"
            "r1 a b 1k ; inline\n"
            "\n"
            "x1 a b\n"
            "* between\n"
            "+ c cell\n"
            "  c1 b 0 1f\n"
            "+ m=2\n")
    assert spice.logical_lines(text) == ["r1 a b 1k", "x1 a b c cell", "c1 b 0 1f m=2"]


NETLIST = """\
.subckt leaf p q
r1 p m 1k
c1 m 0 1f
.ends leaf

.subckt mid u w
+ gain=2
xl1 u n leaf
xl2 n w leaf
.ends mid

.SUBCKT Top a b
xm a k mid gain=3
xs k b mid
rk K 0 1k
.ends top
"""


def test_subcircuits():
    circuits = spice.subcircuits(NETLIST)
    assert set(circuits) == {"leaf", "mid", "top"}
    assert circuits["leaf"] == (["p", "q"], ["r1 p m 1k", "c1 m 0 1f"])
    assert circuits["mid"] == (["u", "w"], ["xl1 u n leaf", "xl2 n w leaf"])
    assert circuits["top"][0] == ["a", "b"]


def test_node_names():
    assert spice.node_names(NETLIST, "top") == sorted([
        "k", "xm.n", "xm.xl1.m", "xm.xl2.m", "xs.n", "xs.xl1.m", "xs.xl2.m"])
    assert spice.node_names(NETLIST, "top", skip=("xs.",)) == ["k", "xm.n", "xm.xl1.m", "xm.xl2.m"]
    assert "xm.xl2.m" not in spice.node_names(NETLIST, "top", skip=("xm.xl2.",))


def test_node_names_errors():
    with pytest.raises(SpiceError):
        spice.node_names(NETLIST.replace("xs k b mid", "xs k b extra mid"), "top")
    with pytest.raises(SpiceError):
        spice.node_names(NETLIST, "nocircuit")


def test_read_wrdata(tmp_path):
    path = tmp_path / "point.dat"
    path.write_text("0.0 1.0 0.0 2.0\n1e-12 1.5 1e-12 2.5\n2e-12 1.7 2e-12 2.7\n")
    time, waves = spice.read_wrdata(path, ("a", "b"))
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert waves["a"] == pytest.approx([1.0, 1.5, 1.7])
    assert waves["b"] == pytest.approx([2.0, 2.5, 2.7])


def test_read_wrdata_bad_inputs(tmp_path):
    path = tmp_path / "point.dat"
    path.write_text("0.0 1.0 0.0 2.0\n1e-12 1.5 1e-12 2.5\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(path, ("a", "b", "c"))
    with pytest.raises(SpiceError):
        spice.read_wrdata(tmp_path / "absent.dat", ("a", "b"))
    path.write_text("0.0 1.0 0.0 2.0\n1e-12 garbled 1e-12 2.5\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(path, ("a", "b"))
    path.write_text("0.0 1.0 0.0 2.0\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(path, ("a", "b"))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

BUF    = "sky130_fd_sc_hd__buf_1"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"


def test_kit_cells():
    assert spice.KIT_CELLS.is_file(), f"kit cells not found at {spice.KIT_CELLS}"
    text = spice.kit_cells([BUF, CLKBUF])
    blocks = text.strip().split("\n\n")
    assert len(blocks) == 2
    for block, name in zip(blocks, (BUF, CLKBUF)):
        lines = block.splitlines()
        assert lines[0].split()[:2] == [".subckt", name]
        assert lines[-1].lower().startswith(".ends")
        assert sum(line.lower().startswith(".subckt") for line in lines) == 1


def test_kit_cells_already_present():
    present = f"* core\n.SUBCKT {BUF} A VGND VNB VPB VPWR X\n.ends\n"
    text = spice.kit_cells([BUF, CLKBUF], present)
    assert BUF not in text
    assert text.startswith(f".subckt {CLKBUF} ")


def test_kit_cells_unknown_or_missing(tmp_path, monkeypatch):
    with pytest.raises(SpiceError):
        spice.kit_cells([BUF, "sky130_fd_sc_hd__nocell_1"])
    monkeypatch.setattr(spice, "KIT_CELLS", tmp_path / "nokit" / "cells.spice")
    with pytest.raises(OSError):
        spice.kit_cells([BUF])
