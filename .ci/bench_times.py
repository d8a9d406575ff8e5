#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py   Start, end and CPU time of each sign-off bench run
# ----------------------------------------------------------------------------
"""Prints when each bench run of a sign-off run started and ended, from the
run folders that signoff leaves, and the CPU figures that the heavy benches
print. A run folder holds cells.spice, written as the run starts, and its
log, closed as it ends."""

import argparse
import pathlib
import re
import statistics
import sys

HEAVY = ("settle", "loop", "model", "logic")
# a deck writes run.log, a command command.log
LOGS  = ("run.log", "command.log")
CPU   = re.compile(r"^(cpu_\w+_min)\s*=\s*(\S+)", re.M)
START = re.compile(r"^\w+: started at (\S+)", re.M)


def runs(spec):
    """{bench: [(point, start, end, log text)]} of every run folder."""
    found = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        begun = folder / "cells.spice"
        log = next((folder / name for name in LOGS if (folder / name).is_file()), None)
        if not begun.is_file() or log is None:
            raise SystemExit(f"bench_times: {folder} lacks cells.spice or a log ({', '.join(LOGS)})")
        found.setdefault(folder.parent.name, []).append(
            (folder.name, begun.stat().st_mtime, log.stat().st_mtime, log.read_text(errors="replace")))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="a sign-off run's folder, e.g. build/signoff/pll")
    args = parser.parse_args(argv)
    spec = pathlib.Path(args.out) / "spec"
    if not spec.is_dir():
        print(f"bench_times: no folder {spec}", file=sys.stderr)
        return 1
    found = runs(spec)
    if not found:
        print(f"bench_times: no run folders in {spec}", file=sys.stderr)
        return 1
    zero = min(start for points in found.values() for _, start, _, _ in points)

    print("bench        runs  first start  last end   wall a run (min)")
    for bench, points in sorted(found.items(), key=lambda item: min(p[1] for p in item[1])):
        first = min(start for _, start, _, _ in points) - zero
        last = max(end for _, _, end, _ in points) - zero
        walls = [(end - start) / 60 for _, start, end, _ in points]
        print(f"{bench:<12} {len(points):>4}  {first / 60:8.1f} min  {last / 60:6.1f} min"
              f"  {statistics.fmean(walls):6.2f} mean, {max(walls):6.2f} most")

    for bench in HEAVY:
        for point, start, end, text in found.get(bench, []):
            cpu = ", ".join(f"{name} {float(value):.1f}" for name, value in CPU.findall(text))
            stamp = START.search(text)
            print(f"{bench} {point}: started {(start - zero) / 60:.1f} min"
                  f"{' (' + stamp.group(1) + ')' if stamp else ''}, ended {(end - zero) / 60:.1f} min"
                  f"{'; ' + cpu if cpu else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
