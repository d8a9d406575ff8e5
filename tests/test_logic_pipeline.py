# ----------------------------------------------------------------------------
# test_logic_pipeline.py   Registered step, modulator retime, fraction width
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

from runner import run_cases  # noqa: E402


def test_logic_pipeline():
    run_cases("logic_pipeline")
