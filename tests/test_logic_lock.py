# ----------------------------------------------------------------------------
# test_logic_lock.py   Lock detection and loss of lock
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_lock():
    run_cases("logic_lock")
