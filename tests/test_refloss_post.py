# ----------------------------------------------------------------------------
# test_refloss_post.py   Figures of the refloss bench on made-up runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("refloss_post", ROOT / "benches" / "refloss_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD = 1.8
STEP = 10e-12
HEADER = "time v(vdd) v(refl) v(clear) v(loss) i(vkick)"


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def pulse(time, start, width, edge=100e-12):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return VDD * (rise - fall)


def make_run(flag_after=36e-9, false_at=(), kick=3e-15, leak_at=None, leak=0.0,
             runt_clears=False):
    time = np.arange(0, 660e-9, STEP)
    edges = [4e-9 + 20e-9 * k for k in range(23)]
    returning = [540e-9, 580e-9, 600e-9, 620e-9]
    refl = sum(pulse(time, edge, 10e-9) for edge in edges)
    refl += pulse(time, returning[0], 0.5e-9)
    refl += sum(pulse(time, edge, 10e-9) for edge in returning[1:])
    clear = pulse(time, 44.5e-9, 20e-9)

    flag = edges[-1] + flag_after
    loss = pulse(time, 0, 44.6e-9) + pulse(time, flag, 1e-6)
    for moment in false_at:
        loss += pulse(time, moment, 5e-9)
    if runt_clears:
        loss -= pulse(time, returning[0] + 1e-9, 1e-6)

    # one kick of 1 ns for each running edge after clear, square pulses
    current = np.zeros_like(time)
    for edge in edges[3:]:
        current += (kick / 1e-9) * (pulse(time, edge + 1e-9, 1e-9, edge=STEP) / VDD)
    if leak_at is not None:
        current += (leak / 1e-9) * (pulse(time, leak_at, 1e-9, edge=STEP) / VDD)
    if runt_clears:
        for edge in returning[1:]:
            current += (kick / 1e-9) * (pulse(time, edge + 1e-9, 1e-9, edge=STEP) / VDD)

    columns = [time, np.full_like(time, VDD), refl, clear, np.clip(loss, 0, VDD), current]
    return np.column_stack(columns), edges


def write(tmp_path, rows, header=HEADER):
    path = tmp_path / "refloss.txt"
    with open(path, "w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


def run(tmp_path, **options):
    rows, edges = make_run(**options)
    return post.figures(post.read_table(write(tmp_path, rows))), edges


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run(tmp_path):
    result, edges = run(tmp_path)
    assert result["flag_delay_ns"] == pytest.approx(36.0, abs=0.1)
    assert result["false_flags"] == 0
    assert result["kick_fc"] == pytest.approx(3.0, rel=0.02)
    assert result["prop_leak_pct"] < 0.01


def test_flag_delay_is_from_last_edge(tmp_path):
    result, _ = run(tmp_path, flag_after=52e-9)
    assert result["flag_delay_ns"] == pytest.approx(52.0, abs=0.1)


def test_false_flags_are_counted(tmp_path):
    result, _ = run(tmp_path, false_at=(150e-9, 300e-9))
    assert result["false_flags"] == 2


def test_leak_share_after_flag(tmp_path):
    result, _ = run(tmp_path, leak_at=500e-9, leak=0.06e-15)
    assert result["prop_leak_pct"] == pytest.approx(2.0, rel=0.02)


def test_leak_sign_is_ignored(tmp_path):
    result, _ = run(tmp_path, leak_at=500e-9, leak=-0.06e-15)
    assert result["prop_leak_pct"] == pytest.approx(2.0, rel=0.02)


def test_worst_window_is_taken_in_either_order(tmp_path):
    first, _ = run(tmp_path, leak_at=500e-9, leak=0.09e-15)
    second, _ = run(tmp_path, leak_at=585e-9, leak=0.09e-15)
    assert first["prop_leak_pct"] == pytest.approx(3.0, rel=0.02)
    assert second["prop_leak_pct"] == pytest.approx(3.0, rel=0.02)
    small, _ = run(tmp_path, leak_at=500e-9, leak=0.03e-15)
    assert small["prop_leak_pct"] == pytest.approx(1.0, rel=0.02)


def test_runt_that_clears_the_flag_shows_as_leak(tmp_path):
    result, _ = run(tmp_path, runt_clears=True)
    assert result["prop_leak_pct"] > 90


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(post.BenchError):
        post.read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    rows, _ = make_run()
    path = write(tmp_path, rows[:, :5], header="time v(vdd) v(refl) v(clear) v(loss)")
    with pytest.raises(post.BenchError):
        post.read_table(path)


def test_garbled_row_fails(tmp_path):
    rows, _ = make_run()
    path = write(tmp_path, rows)
    text = path.read_text().splitlines()
    text[50] = "1.0e-9 garbage"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(post.BenchError):
        post.read_table(path)


def test_no_flag_fails(tmp_path):
    with pytest.raises(post.BenchError):
        run(tmp_path, flag_after=400e-9)


def test_main_exits_nonzero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "=" not in capsys.readouterr().out
