# ----------------------------------------------------------------------------
# test_logic_cosim.py   pll_logic clocked in ngspice through d_cosim
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_cosim_smoke.sp"
IMAGE = ROOT / "build" / "rtl" / "pll_logic.vvp"
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$")


def build_image():
    assert shutil.which("iverilog"), "iverilog not found"
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    sources = sorted(map(str, (ROOT / "rtl").glob("*.sv")))
    assert sources, "no RTL under rtl/"
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic", "-o", str(IMAGE), *sources],
                   check=True, capture_output=True)


def test_cosim_write_and_mode_change():
    build_image()
    assert shutil.which("ngspice"), "ngspice not found"
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))

    # CONTROL written as 0x07 reads back; STATUS shows acquisition (3) with
    # forced sub-sampling; the ratio bus arrives MSB first as 13
    assert figures.get("control_read") == 7
    assert figures.get("status_read") == 0x80 | (3 << 4) | 0x08
    assert figures.get("div_ratio") == 13
    assert figures.get("mode_before") == 0
    assert figures.get("mode_after") == 1
    assert figures.get("div_en_after") == 0
    assert 150 < figures.get("mode_rise_ns", 0) < 300
