# ----------------------------------------------------------------------------
# test_ring_post.py   Tests of the ring sweep figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_post  # noqa: E402

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "ring_post.py")


def write_sweep(folder, table, header="band code f_ghz p_osc_mw"):
    lines = [header]
    for (band, code), value in table.items():
        lines.append(f"{band} {code} {value} 5.0")
    path = folder / "ring_freq.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_drift(folder, f_start=800e6, f_end=800e6, change=200e-9, tstop=400e-9,
                status=None, threshold=0.9):
    """Sine about threshold whose frequency steps from f_start to f_end at change."""
    step = 1 / max(f_start, f_end) / 50
    lines = []
    time = 0.0
    while time <= tstop * (1 + 1e-9):
        if time < change:
            phase = f_start * time
        else:
            phase = f_start * change + f_end * (time - change)
        lines.append(f"{time:.10e} {threshold + 0.9 * math.sin(2 * math.pi * phase):.10e}")
        time += step
    (folder / "ring_drift_wave.txt").write_text("\n".join(lines) + "\n")
    if status is None:
        status = f"threshold_v {threshold} tstop_s {tstop:.6e}"
    (folder / "ring_drift.txt").write_text(status + "\n")


def read_drift(folder):
    return ring_post.read_drift(folder / "ring_drift.txt", folder / "ring_drift_wave.txt")


def geometric_bands(top=1.5, step=1.2, span=1.3):
    """Bands whose f_lo falls by `step` each, each spanning `span`."""
    table = {}
    for band in range(8):
        low = top / span / step ** band
        table[(band, 0)] = low
        table[(band, 127)] = low * span
    return table


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_overlap_and_range(tmp_path):
    table = geometric_bands(top=1.5, step=1.2, span=1.3)
    result = ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, table)))
    assert result["fmax_ghz"] == pytest.approx(1.5)
    assert result["fmin_ghz"] == pytest.approx(1.5 / 1.3 / 1.2 ** 7)
    # (f_hi(k+1) - f_lo(k)) / f_lo(k) = span / step - 1
    assert result["overlap_pct"] == pytest.approx(100 * (1.3 / 1.2 - 1))
    assert result["span_min_pct"] == pytest.approx(30.0)


def test_gap_gives_negative_overlap(tmp_path):
    table = geometric_bands(top=1.5, step=1.4, span=1.3)
    result = ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, table)))
    assert result["overlap_pct"] == pytest.approx(100 * (1.3 / 1.4 - 1))
    assert result["overlap_pct"] < 0


def test_order_follows_frequency_not_band_number(tmp_path):
    table = geometric_bands()
    reversed_table = {(7 - band, code): value for (band, code), value in table.items()}
    forward = ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, table)))
    backward = ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, reversed_table)))
    assert backward["overlap_pct"] == pytest.approx(forward["overlap_pct"])
    assert backward["fmin_ghz"] == pytest.approx(forward["fmin_ghz"])


@pytest.mark.parametrize("narrow_band", [0, 6])
def test_worst_overlap_is_picked_either_way(tmp_path, narrow_band):
    table = geometric_bands(top=1.5, step=1.2, span=1.3)
    low = table[(narrow_band, 0)]
    table[(narrow_band, 127)] = low * 1.25
    # the narrow band now overlaps its upper neighbour by 1.25 / 1.2 - 1
    result = ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, table)))
    if narrow_band == 0:
        expected = 100 * (1.3 / 1.2 - 1)
    else:
        expected = 100 * (1.25 / 1.2 - 1)
    assert result["overlap_pct"] == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_failed_measure_fails(tmp_path):
    path = write_sweep(tmp_path, geometric_bands())
    text = path.read_text().replace("3 127 ", "3 127 failed #", 1)
    path.write_text(text)
    with pytest.raises(ring_post.SweepError):
        ring_post.read_sweep(path)


def test_missing_point_fails(tmp_path):
    table = geometric_bands()
    del table[(5, 0)]
    with pytest.raises(ring_post.SweepError):
        ring_post.read_sweep(write_sweep(tmp_path, table))


def test_garbled_value_fails(tmp_path):
    path = write_sweep(tmp_path, geometric_bands())
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    lines[1] = " ".join(fields[:2] + [fields[2] + "e"] + fields[3:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring_post.SweepError):
        ring_post.read_sweep(path)


def test_missing_header_fails(tmp_path):
    path = write_sweep(tmp_path, geometric_bands(), header="")
    with pytest.raises(ring_post.SweepError):
        ring_post.read_sweep(path)


def test_code_without_effect_fails(tmp_path):
    table = geometric_bands()
    table[(2, 127)] = table[(2, 0)]
    with pytest.raises(ring_post.SweepError):
        ring_post.figures(ring_post.read_sweep(write_sweep(tmp_path, table)))


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f_start, f_end", [(800e6, 800.08e6), (800.08e6, 800e6)])
def test_drift_known_answer_and_sign(tmp_path, f_start, f_end):
    write_drift(tmp_path, f_start, f_end)
    ppm, start_mhz = ring_post.drift(*read_drift(tmp_path))
    assert ppm == pytest.approx(1e6 * (f_end / f_start - 1), abs=0.5)
    assert abs(ppm) > 99
    assert start_mhz == pytest.approx(f_start / 1e6, rel=1e-6)


def test_drift_frequency_not_doubled(tmp_path):
    write_drift(tmp_path, 400e6, 404e6)
    ppm, start_mhz = ring_post.drift(*read_drift(tmp_path))
    assert start_mhz == pytest.approx(400.0, rel=1e-6)
    assert ppm == pytest.approx(10000, abs=1)


def test_drift_follows_threshold(tmp_path):
    write_drift(tmp_path, 800e6, 800.04e6, threshold=0.855)
    ppm, _ = ring_post.drift(*read_drift(tmp_path))
    assert ppm == pytest.approx(50, abs=0.5)


def test_change_outside_windows_is_not_drift(tmp_path):
    write_drift(tmp_path, 700e6, 800e6, change=5e-9)
    ppm, start_mhz = ring_post.drift(*read_drift(tmp_path))
    assert ppm == pytest.approx(0, abs=0.5)
    assert start_mhz == pytest.approx(800.0, rel=1e-6)


@pytest.mark.parametrize("status", [
    "drift failed",
    "",
    "threshold_v 0.9",
    "threshold_v O.9 tstop_s 4e-07",
    "threshold_v 0.9 tstop_s 3e-07",
    "threshold_v nan tstop_s 4e-07",
])
def test_bad_drift_status_fails(tmp_path, status):
    write_drift(tmp_path, status=status)
    with pytest.raises(ring_post.SweepError):
        read_drift(tmp_path)


def test_short_drift_run_fails(tmp_path):
    write_drift(tmp_path, tstop=300e-9, status="threshold_v 0.9 tstop_s 4e-07")
    with pytest.raises(ring_post.SweepError):
        read_drift(tmp_path)


@pytest.mark.parametrize("damage", ["garble", "columns", "order"])
def test_garbled_waveform_fails(tmp_path, damage):
    write_drift(tmp_path)
    path = tmp_path / "ring_drift_wave.txt"
    lines = path.read_text().splitlines()
    if damage == "garble":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif damage == "columns":
        lines[500] += " 0.9"
    else:
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring_post.SweepError):
        read_drift(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_drift(tmp_path)
    (tmp_path / "ring_drift_wave.txt").unlink()
    with pytest.raises(ring_post.SweepError):
        read_drift(tmp_path)


def test_stopped_ring_fails(tmp_path):
    write_drift(tmp_path)
    path = tmp_path / "ring_drift_wave.txt"
    lines = [line.split()[0] + " 1.8" if float(line.split()[0]) > 350e-9 else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring_post.SweepError):
        ring_post.drift(*read_drift(tmp_path))


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def test_script_exits_nonzero_without_file(tmp_path):
    run = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "fmin_ghz" not in run.stdout


def test_script_exits_nonzero_without_drift(tmp_path):
    write_sweep(tmp_path, geometric_bands())
    run = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "drift_ppm" not in run.stdout


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path, geometric_bands())
    write_drift(tmp_path, 800e6, 799.96e6)
    run = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "fmax_ghz = 1.5000" in run.stdout
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["drift_ppm"]) == pytest.approx(-50, abs=0.5)
