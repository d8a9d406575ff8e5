# ----------------------------------------------------------------------------
# runner.py   Build pll_logic once and run cocotb cases from pytest
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "cocotb"


def run_cases(module, top="pll_logic", testcase=None):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError("no RTL under rtl/")
    build_dir = BUILD / top
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=top,
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        test_module=module,
        hdl_toplevel=top,
        build_dir=build_dir,
        test_dir=build_dir / module,
        testcase=testcase,
        seed=1,
        extra_env={"PYTHONPATH": os.pathsep.join([str(HERE), os.environ.get("PYTHONPATH", "")])},
    )
    total, failed = get_results(results)
    assert total > 0, f"{module}: no cocotb case ran"
    assert failed == 0, f"{module}: {failed} of {total} cocotb cases failed"
