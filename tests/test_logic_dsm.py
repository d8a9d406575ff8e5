# ----------------------------------------------------------------------------
# test_logic_dsm.py   Delta-sigma and thermometer decode
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_dsm():
    run_cases("logic_dsm")
