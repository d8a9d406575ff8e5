# ----------------------------------------------------------------------------
# test_logic_ratio.py   Ratio synchronisation and range
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_ratio():
    run_cases("logic_ratio")
