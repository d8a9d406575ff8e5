# ----------------------------------------------------------------------------
# test_settle_post.py   Known answers for the settling run's gate and fit
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from benches import loop_post
from tests.wavefiles import figures_printed, write_wrdata

VDD       = 1.8
RATIO     = 16
TREF      = 20e-9
TRING     = TREF / RATIO
EDGE      = 20e-12
OFFSET    = 0.3e-9
CYCLES    = 60
STOP      = (CYCLES + 1) * TREF

# logic events of a run, as the logic orders them: lock opens the gate,
# and sub-sampling follows 16 cycles later
GATE_AT   = 30 * TREF + 2e-9
SWITCH_AT = 46 * TREF + 1e-9
LOCK_AT   = 30 * TREF + 1e-9


# ----------------------------------------------------------------------------
# Waveform builders
# ----------------------------------------------------------------------------

def square(rises, widths, stop):
    """Breakpoints of a rail-to-rail square wave with linear edges."""
    points = [(0.0, 0.0)]
    for rise, width in zip(rises, np.broadcast_to(widths, np.shape(rises))):
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def level(changes, stop):
    state = 0.0
    points = [(0.0, state)]
    for when, high in changes:
        points += [(when - EDGE / 2, state), (when + EDGE / 2, VDD if high else 0.0)]
        state = VDD if high else 0.0
    points.append((stop, state))
    return np.array(points)


def ring(period=TRING):
    return np.arange(TREF + OFFSET, STOP - 2 * period, period)


def gated_clock(edges, start=GATE_AT + 3e-9, widths=None, every=1):
    """clk_out: the ring's pulses from the first ring edge after start."""
    rises = edges[edges > start][::every]
    if widths is None:
        widths = np.full(len(rises), every * TRING / 2)
    return square(rises, widths[:len(rises)], STOP)


def run(clock=None, gate=((GATE_AT, True),), mode=((SWITCH_AT, True),), period=TRING,
        vctl=None, moved=None):
    edges = ring(period)
    if moved is not None:
        edges[moved[0]] += moved[1]
    breakpoints = {
        "ref": square(np.arange(1, CYCLES + 1) * TREF, TREF / 2, STOP),
        "taps": square(edges, period / 2, STOP),
        "mode": level(mode, STOP),
        "lock": level([(LOCK_AT, True)], STOP),
        "prop_en": level([(3.5 * TREF, True)], STOP),
        "clk_out": gated_clock(edges) if clock is None else clock,
        "gate_en": level(gate, STOP),
        "vctl": np.array([(0.0, 0.7), (STOP, 0.7)]) if vctl is None else vctl,
    }
    grid = np.unique(np.concatenate([points[:, 0] for points in breakpoints.values()]))
    waves = {name: np.interp(grid, points[:, 0], points[:, 1])
             for name, points in breakpoints.items()}
    waves["ivdd"] = np.full_like(grid, -5e-3)
    return grid, waves


def figures(frequency=None, **kwargs):
    time, waves = run(**kwargs)
    return loop_post.settle_from_waves(time, waves, VDD, RATIO, frequency)


# ----------------------------------------------------------------------------
# Output pulses through the gate's opening
# ----------------------------------------------------------------------------

def runts(high, low):
    """clk_out with one short high pulse and, later, one short low pulse."""
    edges = ring()
    rises = edges[edges > GATE_AT + 3e-9]
    widths = np.full(len(rises), TRING / 2)
    widths[40] = high * TRING
    widths[300] = TRING * (1 - low)
    return gated_clock(edges, widths=widths)


def test_gate_opening_reads_the_full_pulse():
    assert figures()["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)


def test_min_pulse_known_answer_in_both_orders():
    assert figures(clock=runts(0.30, 0.35))["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert figures(clock=runts(0.35, 0.30))["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert figures(clock=runts(0.20, 0.45))["min_pulse_pct"] == pytest.approx(20.0, abs=0.5)


def test_min_pulse_is_a_share_of_the_ring_period():
    # clk_out at half the ring's rate has pulses a whole ring period long
    clock = gated_clock(ring(), every=2)
    assert figures(clock=clock)["min_pulse_pct"] == pytest.approx(100.0, abs=1.0)


def test_runt_at_the_opening_counts():
    edges = ring()
    rises = edges[edges > GATE_AT + 3e-9]
    widths = np.full(len(rises), TRING / 2)
    widths[0] = 0.25 * TRING
    clock = gated_clock(edges, widths=widths)
    assert figures(clock=clock)["min_pulse_pct"] == pytest.approx(25.0, abs=0.5)


def omitted(capsys, **kwargs):
    result = figures(**kwargs)
    assert "min_pulse_pct" not in result
    return capsys.readouterr().err


def test_no_figure_when_the_gate_never_opens(capsys):
    still = np.array([(0.0, 0.0), (STOP, 0.0)])
    assert "gate_en never rises" in omitted(capsys, gate=(), clock=still)


def test_no_figure_when_clk_out_runs_before_the_gate_opens(capsys):
    clock = gated_clock(ring(), start=0.0)
    assert "before gate_en rises" in omitted(capsys, clock=clock)


def test_no_figure_when_clk_out_stays_still(capsys):
    still = np.array([(0.0, 0.0), (STOP, 0.0)])
    assert "never toggles" in omitted(capsys, clock=still)


def test_no_figure_when_clk_out_starts_late(capsys):
    clock = gated_clock(ring(), start=GATE_AT + 1.5 * TREF)
    assert "more than a reference period" in omitted(capsys, clock=clock)


def test_no_figure_without_the_switch(capsys):
    assert "no switch to sub-sampling" in omitted(capsys, mode=())


def test_no_figure_when_the_switch_comes_before_the_gate(capsys):
    assert "no switch to sub-sampling" in omitted(capsys, mode=((20 * TREF + 1e-9, True),))


def test_no_figure_without_gate_en(capsys):
    time, waves = run()
    del waves["gate_en"]
    assert "min_pulse_pct" not in loop_post.settle_from_waves(time, waves, VDD, RATIO)
    assert "gate_en is not in the data" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Fit error
# ----------------------------------------------------------------------------

def test_fit_error_known_answer_and_sign():
    fast = figures(period=TRING / (1 + 100e-6), frequency=lambda vctl: 800e6)
    slow = figures(period=TRING / (1 - 100e-6), frequency=lambda vctl: 800e6)
    assert fast["fit_error_ppm"] == pytest.approx(100.0, abs=0.5)
    assert slow["fit_error_ppm"] == pytest.approx(-100.0, abs=0.5)


def test_fit_error_against_the_stand_in():
    result = figures(frequency=lambda vctl: 800e6 * (1 + 200e-6))
    assert result["fit_error_ppm"] == pytest.approx(-200.0, abs=0.5)


def test_fit_error_at_the_mean_vctl_of_the_last_ten_cycles():
    # vctl steps from 0.6 to 0.8 V before the last ten cycles; the stand-in
    # gives 800 MHz at 0.8 V and 0.1 % less for every 0.1 V below it
    vctl = np.array([(0.0, 0.6), (44 * TREF, 0.6), (44 * TREF + 1e-9, 0.8), (STOP, 0.8)])
    result = figures(vctl=vctl, frequency=lambda v: 800e6 * (1 + 1e-2 * (v - 0.8)))
    assert result["fit_error_ppm"] == pytest.approx(0.0, abs=0.5)


def test_fit_error_leaves_out_the_sampled_edge():
    # the sampled edge of the first of the last ten cycles, 40 ps late
    moved = figures(moved=(49 * RATIO, 40e-12), frequency=lambda vctl: 800e6)
    assert moved["fit_error_ppm"] == pytest.approx(0.0, abs=0.5)
    moved = figures(moved=(49 * RATIO + 1, 40e-12), frequency=lambda vctl: 800e6)
    # any other edge shortens one pair by 40 ps of 200 ns, and the data
    # holds the second edges of 13 pairs
    assert moved["fit_error_ppm"] == pytest.approx(1e6 * 40e-12 / 13 / 200e-9, abs=0.5)


def test_fit_error_needs_edges_after_the_last_cycle(capsys):
    time, waves = run()
    edges = ring()[:59 * RATIO + 4]
    assert loop_post.fit_error(time, waves, edges, 50 * TREF, 10 * RATIO, RATIO,
                               lambda vctl: 800e6) is None
    assert "only 3 ring edges" in capsys.readouterr().err


def test_fit_error_not_printed_without_a_stand_in(capsys):
    assert "fit_error_ppm" not in figures()
    assert "no stand-in frequency" in capsys.readouterr().err


def test_fit_error_bad_stand_in_fails():
    with pytest.raises(loop_post.LoopDataError):
        figures(frequency=lambda vctl: float("nan"))


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time, waves = run(clock=runts(0.30, 0.45), period=TRING / (1 + 50e-6))
    write_wrdata(tmp_path / "settle.dat", time, waves, loop_post.SETTLE_COLUMNS)
    write_wrdata(tmp_path / "gate.dat", time, waves, loop_post.SETTLE_GATE)
    parameters = {"vcentre": 0.7, "fcentre": 800e6, "gain1": 1e9, "gain2": 0.0}
    (tmp_path / "standin.json").write_text(json.dumps(parameters))
    return tmp_path


def test_settle_files(folder):
    result = loop_post.settle_figures(folder / "settle.dat", VDD, RATIO, gate=folder / "gate.dat",
                                      frequency=lambda vctl: 800e6)
    assert result["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert result["fit_error_ppm"] == pytest.approx(50.0, abs=0.5)


def test_settle_command(folder, capsys):
    assert loop_post.main(["settle", "--ratio", "16", "--gate-data", "gate.dat",
                           "--standin", str(folder / "standin.json")]) == 0
    result = figures_printed(capsys.readouterr().out)
    assert result["min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert result["fit_error_ppm"] == pytest.approx(50.0, abs=0.5)
    assert result["lock_error_ps"] >= 0


@pytest.mark.parametrize("garble", ["missing", "text", "columns", "time"])
def test_garbled_gate_file_fails(folder, garble):
    gate = folder / "gate.dat"
    data = np.loadtxt(gate)
    if garble == "missing":
        gate.unlink()
    elif garble == "text":
        gate.write_text("0 0\n1e-9 x\n")
    elif garble == "columns":
        np.savetxt(gate, np.column_stack([data, data]))
    else:
        data[100, 0] += 1e-12
        np.savetxt(gate, data)
    with pytest.raises(loop_post.LoopDataError):
        loop_post.settle_figures(folder / "settle.dat", VDD, RATIO, gate=gate)
    assert loop_post.main(["settle", "--ratio", "16", "--gate-data", "gate.dat"]) == 2


def test_gate_file_in_place_of_the_settle_file_fails(folder):
    with pytest.raises(loop_post.LoopDataError):
        loop_post.settle_figures(folder / "gate.dat", VDD, RATIO, gate=folder / "gate.dat")


@pytest.mark.parametrize("text", ["", "{\"vcentre\": 0.7}", "[1, 2]",
                                  "{\"vcentre\": 0.7, \"fcentre\": \"x\", \"gain1\": 1, \"gain2\": 0}"])
def test_garbled_stand_in_fails(folder, text):
    (folder / "standin.json").write_text(text)
    assert loop_post.main(["settle", "--ratio", "16", "--gate-data", "gate.dat",
                           "--standin", str(folder / "standin.json")]) == 2
