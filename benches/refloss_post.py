#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refloss_post.py   Loss flag and leak figures from the refloss bench
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import crossings  # noqa: E402

PERIOD = 20e-9
GAP = 1.5 * PERIOD
KICK_BEFORE = 2e-9
WINDOW = 20e-9
FLAG_SETTLE = 2e-9
COLUMNS = ("v(vdd)", "v(refl)", "v(clear)", "v(loss)", "i(vkick)")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if header[:1] != ["time"] or any(name not in header for name in COLUMNS):
        raise BenchError(f"{path}: header lacks {COLUMNS}")
    if rows.shape[0] < 10 or rows.shape[1] != len(header):
        raise BenchError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path}: time not increasing or values not finite")
    return {name: rows[:, header.index(name)] for name in ("time",) + COLUMNS}


# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

def charge(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start:.3e} to {stop:.3e} s outside the run")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.interp(stop, time, cumulative) - np.interp(start, time, cumulative)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(data):
    time = data["time"]
    mid = 0.5 * np.median(data["v(vdd)"])

    edges = crossings(time, data["v(refl)"], mid, True)
    clear_end = crossings(time, data["v(clear)"], mid, False)
    loss_rise = crossings(time, data["v(loss)"], mid, True)
    if len(clear_end) != 1:
        raise BenchError(f"expected one clear pulse, found {len(clear_end)}")
    clear_end = clear_end[0]

    # running edges after clear, up to the first dropout
    running = edges[edges > clear_end]
    gaps = np.where(np.diff(running) > GAP)[0]
    if len(running) < 3 or len(gaps) == 0:
        raise BenchError("no running reference followed by a dropout")
    last = running[gaps[0]]
    running = running[: gaps[0] + 1]
    returning = edges[edges > last + GAP]

    # flag
    flags = loss_rise[loss_rise > last + PERIOD]
    if len(flags) == 0:
        raise BenchError("loss never set after the last edge")
    flag = flags[0]

    # false flags, a flag still set after clear counts too
    window = (loss_rise > clear_end) & (loss_rise <= last + PERIOD)
    still_set = np.interp(clear_end + FLAG_SETTLE, time, data["v(loss)"]) > mid
    false_flags = int(np.count_nonzero(window)) + int(still_set)

    # full-scale kick, mean over the running edges after the first
    kicks = [charge(time, data["i(vkick)"], edge - KICK_BEFORE, edge - KICK_BEFORE + WINDOW)
             for edge in running[1:]]
    full_scale = float(np.mean(kicks))
    if full_scale <= 0:
        raise BenchError(f"full-scale kick {full_scale:.3e} C is not positive")

    # leak without reference, after the flag and around each returning edge
    leaks = [charge(time, data["i(vkick)"], flag + FLAG_SETTLE, flag + FLAG_SETTLE + WINDOW)]
    for edge in returning:
        leaks.append(charge(time, data["i(vkick)"], edge - KICK_BEFORE, edge - KICK_BEFORE + WINDOW))
    if len(returning) == 0:
        raise BenchError("no returning edge after the dropout")
    worst = max(abs(value) for value in leaks)

    return {
        "flag_delay_ns": (flag - last) * 1e9,
        "false_flags": false_flags,
        "prop_leak_pct": 100.0 * worst / full_scale,
        "kick_fc": full_scale * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_table(os.path.join(folder, "refloss.txt")))
    except BenchError as error:
        print(f"refloss_post: {error}", file=sys.stderr)
        return 1
    print(f"flag_delay_ns = {result['flag_delay_ns']:.3f}")
    print(f"false_flags = {result['false_flags']}")
    print(f"prop_leak_pct = {result['prop_leak_pct']:.4f}")
    print(f"kick_fc = {result['kick_fc']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
