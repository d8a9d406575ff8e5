# ----------------------------------------------------------------------------
# test_logic_reset.py   Parsing of the reset testbench log
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import reset  # noqa: E402

CLEAN = "reset_tb checked 43\nreset_tb unknown_bits 0\n"
THREE = ("reset_tb unknown band[0] = x\n"
         "reset_tb unknown band[1] = x\n"
         "reset_tb unknown gate_en[0] = z\n"
         "reset_tb checked 43\n"
         "reset_tb unknown_bits 3\n"
         "reset_tb.sv:88: $finish called at 200000 (1ps)\n")


def test_known_answers():
    assert reset.parse(CLEAN) == 0
    assert reset.parse(THREE) == 3


@pytest.mark.parametrize("text", [
    "",
    "reset_tb checked 43\n",
    "reset_tb unknown_bits 0\n",
    "reset_tb checked 43\nreset_tb unknown_bits zero\n",
    "reset_tb checked 42\nreset_tb unknown_bits 0\n",
    "reset_tb checked 43\nreset_tb unknown_bits 1\n",
    CLEAN + CLEAN,
    THREE.replace("unknown_bits 3", "unknown_bits 2"),
    "garbage\x00\x7f",
])
def test_garbled_logs_fail(text):
    with pytest.raises(ValueError):
        reset.parse(text)


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert reset.main() != 0
    assert "unknown_outputs" not in capsys.readouterr().out
