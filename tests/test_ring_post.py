# ----------------------------------------------------------------------------
# test_ring_post.py   Tests of the ring sweep figures
# ----------------------------------------------------------------------------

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


def test_script_exits_nonzero_without_file(tmp_path):
    run = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "fmin_ghz" not in run.stdout


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path, geometric_bands())
    run = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "fmax_ghz = 1.5000" in run.stdout
