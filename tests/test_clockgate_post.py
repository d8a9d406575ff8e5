# ----------------------------------------------------------------------------
# test_clockgate_post.py   Known answers for the clock gate pulse figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import clockgate_post

VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12
STEP = 5e-12


def wave(edges, stop):
    """Samples of a rail-to-rail signal that changes at the given (time, high) pairs."""
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    state = 0.0
    for when, high in edges:
        target = VDD if high else 0.0
        ramp = np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        value = np.where(time >= when - EDGE / 2, state + (target - state) * ramp, value)
        state = target
    return time, value


def sweep(requests=3, current=-1e-3, stop=None):
    """A clean gate run: each request passes whole clko pulses after two periods."""
    stop = stop or (requests * 8 + 6) * PERIOD
    clock = [(k * PERIOD + s * PERIOD / 2, s == 0) for k in range(int(stop / PERIOD)) for s in (0, 1)]
    time, clko = wave(clock, stop)
    en_edges, ack_edges, out_edges = [], [], []
    for n in range(requests):
        rise = (2 + 8 * n) * PERIOD + 0.3e-9
        fall = rise + 4 * PERIOD
        en_edges += [(rise, True), (fall, False)]
        ack_edges += [(rise + 1.4 * PERIOD, True), (fall + 1.4 * PERIOD, False)]
        first = int(rise / PERIOD) + 2
        last = int(fall / PERIOD) + 2
        for k in range(first, last):
            out_edges += [(k * PERIOD + 0.05e-9, True), (k * PERIOD + 0.55e-9, False)]
    _, en = wave(en_edges, stop)
    _, ack = wave(ack_edges, stop)
    _, out = wave(out_edges, stop)
    return {"time": time, "v(clk_out)": out, "v(ack)": ack, "v(en)": en,
            "v(clko)": clko, "i(vdut)": np.full_like(time, current)}


def write(path, data):
    names = ["time"] + clockgate_post.COLUMNS
    np.savetxt(path, np.column_stack([data[n] for n in names]), header=" ".join(names),
               comments="")


def test_clean_gate_gives_half_period():
    figures = clockgate_post.analyse(sweep(), VDD)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)
    assert figures["period_ns"] == pytest.approx(1.0, rel=1e-3)
    assert figures["requests"] == 3


def test_power_sign_and_scale():
    figures = clockgate_post.analyse(sweep(current=-2e-3), VDD)
    assert figures["power_open_mw"] == pytest.approx(3.6, rel=1e-3)


def test_short_high_pulse_is_found():
    data = sweep()
    # a 20 % high pulse replaces the first pulse of the second request
    edges = []
    for n in range(3):
        first = int(((2 + 8 * n) * PERIOD + 0.3e-9) / PERIOD) + 2
        last = int(((6 + 8 * n) * PERIOD + 0.3e-9) / PERIOD) + 2
        for k in range(first, last):
            width = 0.2e-9 if (n == 1 and k == first) else 0.5e-9
            edges += [(k * PERIOD + 0.05e-9, True), (k * PERIOD + 0.05e-9 + width, False)]
    data["v(clk_out)"] = wave(edges, data["time"][-1] + STEP)[1]
    figures = clockgate_post.analyse(data, VDD)
    assert figures["min_pulse_pct"] == pytest.approx(20, abs=1)
    assert figures["min_high_pct"] == pytest.approx(20, abs=1)
    assert figures["min_low_pct"] == pytest.approx(50, abs=1)


def test_short_low_pulse_is_found():
    edges = []
    for n in range(3):
        first = int(((2 + 8 * n) * PERIOD + 0.3e-9) / PERIOD) + 2
        last = int(((6 + 8 * n) * PERIOD + 0.3e-9) / PERIOD) + 2
        for k in range(first, last):
            width = 0.7e-9 if (n == 2 and k == first) else 0.5e-9
            edges += [(k * PERIOD + 0.05e-9, True), (k * PERIOD + 0.05e-9 + width, False)]
    data = sweep()
    data["v(clk_out)"] = wave(edges, data["time"][-1] + STEP)[1]
    figures = clockgate_post.analyse(data, VDD)
    assert figures["min_low_pct"] == pytest.approx(30, abs=1)
    assert figures["min_high_pct"] == pytest.approx(50, abs=1)
    assert figures["min_pulse_pct"] == pytest.approx(30, abs=1)


def test_dead_output_fails():
    data = sweep()
    data["v(clk_out)"] = np.zeros_like(data["time"])
    with pytest.raises(clockgate_post.BenchError):
        clockgate_post.analyse(data, VDD)


def test_missing_request_output_fails():
    data = sweep()
    late = data["time"] > 9 * PERIOD
    early = data["time"] < 17 * PERIOD
    data["v(clk_out)"] = np.where(late & early, 0.0, data["v(clk_out)"])
    with pytest.raises(clockgate_post.BenchError):
        clockgate_post.analyse(data, VDD)


def test_stuck_ack_fails():
    data = sweep()
    data["v(ack)"] = np.full_like(data["time"], VDD)
    with pytest.raises(clockgate_post.BenchError):
        clockgate_post.analyse(data, VDD)


def test_file_round_trip(tmp_path):
    write(tmp_path / "gate.dat", sweep())
    figures = clockgate_post.analyse(clockgate_post.load(tmp_path / "gate.dat"), VDD)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert clockgate_post.main(["post", "absent.dat:1g0"]) != 0
    assert "min_pulse_pct" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "gate.dat").write_text("time v(clk_out)\n0 0\n1e-9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert clockgate_post.main(["post", "gate.dat:1g0"]) != 0
    assert "min_pulse_pct" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "gate.dat", sweep())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert clockgate_post.main(["post", "gate.dat:1g0"]) == 0
    out = capsys.readouterr().out
    assert "min_pulse_pct = 50" in out
    assert "min_pulse_pct_1g0 = 50" in out


@pytest.mark.parametrize("signal, edges", [
    ("v(clk_out)", [(0.5e-9, True), (1.0e-9, False)]),
    ("v(ack)", [(0.5e-9, True), (1.5e-9, False)]),
])
def test_output_before_the_first_request_fails(signal, edges):
    data = sweep()
    _, early = wave(edges, data["time"][-1] + STEP)
    data[signal] = np.maximum(data[signal], early[:len(data["time"])])
    with pytest.raises(clockgate_post.BenchError, match="before the first request"):
        clockgate_post.analyse(data, VDD)


def test_gate_open_at_the_start_fails():
    data = sweep()
    data["v(ack)"] = np.where(data["time"] < 0.5e-9, VDD, data["v(ack)"])
    with pytest.raises(clockgate_post.BenchError, match="starts open"):
        clockgate_post.analyse(data, VDD)

