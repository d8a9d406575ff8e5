#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py   Icarus reset test of pll_logic
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT_BITS = 43
CASES = 8

COUNTED = re.compile(r"^reset_tb cases (\d+)$")
CHECKED = re.compile(r"^reset_tb checked (\d+)$")
UNKNOWN = re.compile(r"^reset_tb unknown_bits (\d+)$")
LISTED = re.compile(r"^reset_tb unknown case (\d+) [a-z_]+\[\d+\]$")


def parse(text):
    """Unknown output bits from the testbench's log; raises on anything odd."""
    lines = text.splitlines()
    cases = [int(m.group(1)) for m in map(COUNTED.match, lines) if m]
    checked = [int(m.group(1)) for m in map(CHECKED.match, lines) if m]
    unknown = [int(m.group(1)) for m in map(UNKNOWN.match, lines) if m]
    if len(cases) != 1 or len(checked) != 1 or len(unknown) != 1:
        raise ValueError("expected one cases, one checked and one unknown_bits line")
    if cases[0] != CASES:
        raise ValueError(f"{cases[0]} input cases, not {CASES}")
    if checked[0] != OUTPUT_BITS * CASES:
        raise ValueError(f"checked {checked[0]} output bits, not {OUTPUT_BITS * CASES}")
    listed = [line for line in lines if line.startswith("reset_tb unknown ")]
    if any(not LISTED.match(line) or int(LISTED.match(line).group(1)) >= CASES
           for line in listed):
        raise ValueError("an unknown bit listed in a form not understood")
    if len(listed) != unknown[0]:
        raise ValueError(f"{len(listed)} unknown bits listed against a total of {unknown[0]}")
    return unknown[0]


def build_dir():
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "reset" if base else ROOT / "build" / "reset"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL under rtl/")
    image = build_dir() / "reset_tb.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
         str(ROOT / "benches" / "reset_tb.sv"), *map(str, sources)],
        capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_step.stderr)
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if simulation.returncode != 0:
        raise RuntimeError("vvp failed:\n" + simulation.stderr)
    return simulation.stdout


def main():
    try:
        log = run()
        unknown = parse(log)
    except (RuntimeError, ValueError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("reset_tb unknown "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
