# ----------------------------------------------------------------------------
# test_logic_endcode.py   End-code clamp and band check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_endcode():
    run_cases("logic_endcode")
