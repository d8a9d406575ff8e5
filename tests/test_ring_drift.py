# ----------------------------------------------------------------------------
# test_ring_drift.py   Ring drift table reading and ratios
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_drift  # noqa: E402

COLD = "code f_hz\n32 600e6\n64 700e6\n96 760e6\n"
HOT = "code f_hz\n96 570e6\n32 540e6\n64 595e6\n"


def table(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return ring_drift.read_table(path)


def test_known_ratios(tmp_path):
    tables = {"ss_cold": table(tmp_path, "cold.txt", COLD), "ss": table(tmp_path, "hot.txt", HOT)}
    assert tables["ss"] == {32: 540e6, 64: 595e6, 96: 570e6}
    ratio, gain = ring_drift.drift(tables)
    assert ratio == pytest.approx({32: 0.9, 64: 0.85, 96: 0.75})
    assert gain["ss_cold"] == pytest.approx(160e6 / 64 / 700e6)
    assert gain["ss"] == pytest.approx(30e6 / 64 / 595e6)


@pytest.mark.parametrize("text", [
    "",
    "32 600e6\n64 700e6\n96 760e6\n",
    "code f_hz\n32 600e6\n64 700e6\n",
    "code f_hz\n32 600e6\n64 failed\n96 760e6\n",
    "code f_hz\n32 600e6\n64 7OOe6\n96 760e6\n",
    "code f_hz\n32 600e6\n64 -700e6\n96 760e6\n",
    "code f_hz\n32 600e6\n64 700e6\n64 700e6\n96 760e6\n",
    "code f_hz\n32 600e6\n48 650e6\n64 700e6\n96 760e6\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(ring_drift.DriftError):
        table(tmp_path, "bad.txt", text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ring_drift.DriftError):
        ring_drift.read_table(tmp_path / "ring_drift.txt")
