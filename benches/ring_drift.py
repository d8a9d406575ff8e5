#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_drift.py   Ring drift between ss_cold and ss for the logic bench
# ----------------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

CORNERS = ("ss_cold", "ss")
CODES   = (32, 64, 96)
DECK    = "benches/ring_drift.sp"
OUTPUT  = ROOT / "tests" / "cases" / "ring_drift.json"

ROW = re.compile(r"^(\d+)\s+(\S+)$")


class DriftError(Exception):
    pass


# ============================================================================
# Sign-off configuration with the drift deck
# ============================================================================

def configuration(folder):
    """A copy of the project's configuration with one bench added."""
    text = (ROOT / "signoff" / "pll.toml").read_text()
    text += ("\n[[bench]]\n"
             "name = \"ring_drift\"\n"
             f"deck = \"{DECK}\"\n")
    path = folder / "pll.toml"
    path.write_text(text)
    return path


# ============================================================================
# Reading a run
# ============================================================================

def read_table(path):
    """Return {code: f_hz} from the file that the deck writes."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DriftError(f"cannot read {path}: {error}")
    if not lines or lines[0].split() != ["code", "f_hz"]:
        raise DriftError(f"{path}: missing header")
    table = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        match = ROW.match(line.strip())
        if not match:
            raise DriftError(f"{path}: unreadable line '{line}'")
        code, value = int(match.group(1)), match.group(2)
        if value == "failed":
            raise DriftError(f"{path}: code {code} did not measure")
        try:
            frequency = float(value)
        except ValueError:
            raise DriftError(f"{path}: unreadable frequency '{value}' at code {code}")
        if not math.isfinite(frequency) or frequency <= 0:
            raise DriftError(f"{path}: bad frequency {frequency} at code {code}")
        if code in table:
            raise DriftError(f"{path}: code {code} twice")
        table[code] = frequency
    if sorted(table) != sorted(CODES):
        raise DriftError(f"{path}: codes {sorted(table)}, expected {list(CODES)}")
    return table


def run_corner(config, corner, folder):
    out = folder / corner
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "ring_drift",
               "--corner", corner, "--out", str(out.relative_to(ROOT))]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DriftError(f"signoff sim at {corner} failed, see {folder / (corner + '.log')}")
    tables = list(out.rglob("ring_drift.txt"))
    if len(tables) != 1:
        raise DriftError(f"{corner}: expected one ring_drift.txt under {out}, found {len(tables)}")
    return read_table(tables[0]), cpu, f"signoff sim pll.toml ring_drift --corner {corner}"


# ============================================================================
# Case file
# ============================================================================

def drift(tables):
    """Frequency ratio ss over ss_cold at each code, and the counted gains."""
    cold, hot = tables["ss_cold"], tables["ss"]
    ratio = {code: hot[code] / cold[code] for code in CODES}
    gain = {corner: (t[96] - t[32]) / 64 / t[64] for corner, t in tables.items()}
    return ratio, gain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "ring_drift"))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    folder = pathlib.Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    band = re.search(r"^\.param band=(\d)$", (ROOT / DECK).read_text(), re.MULTILINE)
    if not band:
        print(f"ring_drift: no band parameter in {DECK}", file=sys.stderr)
        return 1

    tables, runs = {}, {}
    try:
        for corner in CORNERS:
            tables[corner], seconds, command = run_corner(config, corner, folder)
            runs[corner] = {"command": command, "cpu_s": round(seconds, 1)}
    except DriftError as error:
        print(f"ring_drift: {error}", file=sys.stderr)
        return 1

    ratio, gain = drift(tables)
    result = {
        "generator": "benches/ring_drift.py",
        "source": (f"ring, dac, bias and ctrl on transistors in {DECK}, band {band.group(1)}, "
                   "acquisition bypass on, ten periods after 6 ns, run by signoff sim "
                   "at each corner with the drift deck added to a copy of signoff/pll.toml"),
        "band": int(band.group(1)),
        "codes": list(CODES),
        "ring_hz": {corner: [tables[corner][code] for code in CODES] for corner in CORNERS},
        "ss_over_ss_cold": [ratio[code] for code in CODES],
        "gain_per_code": gain,
        "runs": runs,
    }
    pathlib.Path(args.output).write_text(json.dumps(result, indent=1) + "\n")
    for corner in CORNERS:
        print(f"{corner}: " + "  ".join(f"code {code} {tables[corner][code] / 1e6:.2f} MHz"
                                        for code in CODES))
    print("ss over ss_cold: " + "  ".join(f"{ratio[code]:.4f}" for code in CODES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
