# ----------------------------------------------------------------------------
# test_logic_modes.py   Forced modes, restarts and registers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_modes():
    run_cases("logic_modes")
