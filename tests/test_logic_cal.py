# ----------------------------------------------------------------------------
# test_logic_cal.py   Band search, gain count and preset
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_cal():
    run_cases("logic_cal")
