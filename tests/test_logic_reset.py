# ----------------------------------------------------------------------------
# test_logic_reset.py   Parsing of the reset testbench log
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import reset  # noqa: E402

CLEAN = "reset_tb cases 8\nreset_tb checked 344\nreset_tb unknown_bits 0\n"
THREE = ("reset_tb unknown case 2 band[0]\n"
         "reset_tb unknown case 2 band[1]\n"
         "reset_tb unknown case 7 gate_en[0]\n"
         "reset_tb cases 8\n"
         "reset_tb checked 344\n"
         "reset_tb unknown_bits 3\n"
         "reset_tb.sv:171: $finish called at 620000 (1ps)\n")


def test_known_answers():
    assert reset.parse(CLEAN) == 0
    assert reset.parse(THREE) == 3


@pytest.mark.parametrize("text", [
    "",
    "reset_tb cases 8\nreset_tb checked 344\n",
    "reset_tb cases 8\nreset_tb unknown_bits 0\n",
    "reset_tb checked 344\nreset_tb unknown_bits 0\n",
    "reset_tb cases 8\nreset_tb checked 344\nreset_tb unknown_bits zero\n",
    "reset_tb cases 8\nreset_tb checked 343\nreset_tb unknown_bits 0\n",
    "reset_tb cases 8\nreset_tb checked 43\nreset_tb unknown_bits 0\n",
    "reset_tb cases 1\nreset_tb checked 43\nreset_tb unknown_bits 0\n",
    "reset_tb cases 8\nreset_tb checked 344\nreset_tb unknown_bits 1\n",
    CLEAN + CLEAN,
    THREE.replace("unknown_bits 3", "unknown_bits 2"),
    THREE.replace("case 7 gate_en[0]", "case 8 gate_en[0]"),
    THREE.replace("case 2 band[1]", "band[1] = x"),
    "garbage\x00\x7f",
])
def test_garbled_logs_fail(text):
    with pytest.raises(ValueError):
        reset.parse(text)


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert reset.main() != 0
    assert "unknown_outputs" not in capsys.readouterr().out
