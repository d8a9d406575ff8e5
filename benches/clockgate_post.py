#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clockgate_post.py   Output pulse widths of the clock gate sweep
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import crossings  # noqa: E402

COLUMNS = ["v(clk_out)", "v(ack)", "v(en)", "v(clko)", "i(vdut)"]


class BenchError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if not header or header[0] != "time" or header[1:] != COLUMNS:
        raise BenchError(f"{path}: unexpected columns {header}")
    if table.shape[1] != len(header) or table.shape[0] < 100:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time not increasing or values not finite")
    return {name: table[:, k] for k, name in enumerate(header)}


def edges(time, value, level):
    """Rising and falling crossing times of level."""
    return crossings(time, value, level, True), crossings(time, value, level, False)


def pulses(rises, falls):
    """High and low widths between alternating edges, partial pulses dropped."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for (_, a), (_, b) in zip(edges, edges[1:]):
        if a == b:
            raise BenchError("two like edges in a row")
    high = [b - a for (a, ka), (b, _) in zip(edges, edges[1:]) if ka == 1]
    low = [b - a for (a, ka), (b, _) in zip(edges, edges[1:]) if ka == 0]
    return np.array(high), np.array(low)


def analyse(data, vdd):
    """Figures of one sweep; raises BenchError when the gate did not act."""
    time = data["time"]
    mid = vdd / 2

    clock_rises, _ = edges(time, data["v(clko)"], mid)
    if len(clock_rises) < 10:
        raise BenchError("clko does not run")
    period = float(np.median(np.diff(clock_rises)))

    out_rises, out_falls = edges(time, data["v(clk_out)"], mid)
    high, low = pulses(out_rises, out_falls)
    if len(high) == 0 or len(low) == 0:
        raise BenchError("clk_out never toggles")

    # one burst of output pulses, and one ack pulse, for every request
    en_rises, en_falls = edges(time, data["v(en)"], mid)
    ack_rises, ack_falls = edges(time, data["v(ack)"], mid)
    requests = [(r, f) for r in en_rises for f in en_falls[en_falls > r][:1]]
    requests = [(r, f) for r, f in requests if f + 4 * period < time[-1]]
    if not requests:
        raise BenchError("no whole request in the run")

    # closed from the start of the run until the first request
    if data["v(ack)"][0] > mid or data["v(clk_out)"][0] > mid:
        raise BenchError("the gate starts open")
    if np.any(out_rises < en_rises[0]) or np.any(ack_rises < en_rises[0]):
        raise BenchError("output or ack before the first request")
    for rise, fall in requests:
        inside = out_rises[(out_rises > rise) & (out_rises < fall + 4 * period)]
        if len(inside) == 0:
            raise BenchError(f"no output for the request at {rise:.4e} s")
        opened = ack_rises[(ack_rises > rise) & (ack_rises < fall)]
        closed = ack_falls[(ack_falls > fall) & (ack_falls < fall + 4 * period)]
        if len(opened) != 1 or len(closed) != 1:
            raise BenchError(f"ack does not follow the request at {rise:.4e} s")
        if np.any((out_rises > closed[0]) & (out_rises < fall + 4 * period)):
            raise BenchError(f"output runs on after ack fell at {closed[0]:.4e} s")

    # power while the gate is open
    open_time = (data["v(ack)"] > mid).astype(float)
    power = -vdd * data["i(vdut)"]
    weight = np.diff(time)
    on = open_time[:-1] * weight
    if on.sum() <= 0:
        raise BenchError("the gate never opens")
    power_open = float(np.sum(power[:-1] * on) / on.sum())

    return {
        "min_pulse_pct": 100 * min(high.min(), low.min()) / period,
        "min_high_pct": 100 * high.min() / period,
        "min_low_pct": 100 * low.min() / period,
        "requests": len(requests),
        "power_open_mw": 1e3 * power_open,
        "period_ns": 1e9 * period,
    }


def main(argv):
    if len(argv) < 2:
        print("usage: clockgate_post.py FILE:LABEL ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        results = []
        for item in argv[1:]:
            name, _, label = item.partition(":")
            results.append((label, analyse(load(os.path.join(folder, name)), vdd)))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for label, figures in results:
        for key, value in figures.items():
            print(f"{key}_{label} = {value:.4g}")
        print(f"min_pulse_pct = {figures['min_pulse_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
