#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_post.py   Figures of the closed-loop transistor run
# ----------------------------------------------------------------------------
"""Reads the waveforms that benches/loop.sp writes and prints its figures.

A figure whose premise fails (wrong count, wrong mode, no switch, no output
pulse) is left out, so the row that needs it fails instead of passing.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import crossings  # noqa: E402

COLUMNS = ("ref", "taps", "mode", "lock", "prop_en", "clk_out", "vctl", "ivdd")


class LoopDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def read_wrdata(path, names=COLUMNS):
    """ngspice wrdata writes a time column before every vector."""
    if not os.path.exists(path):
        raise LoopDataError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopDataError(f"{path}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] != 2 * len(names):
        raise LoopDataError(f"{path}: expected {2 * len(names)} columns and "
                            f"at least 100 rows, found {data.shape}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise LoopDataError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def level_at(time, value, when):
    return np.interp(when, time, value)


# ----------------------------------------------------------------------------
# Edge error
# ----------------------------------------------------------------------------

def locked_delay(ref_edges, ring_edges, period, settle_cycles=10):
    """Circular mean of the ring phase after the last settle_cycles reference edges."""
    if len(ref_edges) < settle_cycles or len(ring_edges) < 2:
        raise LoopDataError("too few edges for an edge error")
    last = ref_edges[-settle_cycles:]
    following = ring_edges[np.searchsorted(ring_edges, last)
                           .clip(0, len(ring_edges) - 1)]
    angle = 2 * np.pi * (following - last) / period
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)


def edge_errors(ref_edges, ring_edges, delay):
    """Time from each reference edge plus the locked delay to the nearest ring edge."""
    target = ref_edges + delay
    index = np.searchsorted(ring_edges, target).clip(1, len(ring_edges) - 1)
    before, after = ring_edges[index - 1], ring_edges[index]
    nearest = np.where(target - before < after - target, before, after)
    return nearest - target


def ring_count(ref_edges, ring_edges, delay, period):
    """Ring rising edges in each reference period.

    The period boundaries sit half a ring period away from the locked edge,
    so edge jitter around the reference edge cannot move an edge across one.
    """
    bounds = ref_edges + delay - period / 2
    return np.diff(np.searchsorted(ring_edges, bounds))


def switch_error(ref_edges, errors, switch_time, cycles=20, before=10):
    """Peak edge error within cycles after a switch, against the mean before it."""
    index = np.searchsorted(ref_edges, switch_time)
    if index < before or index + cycles > len(ref_edges):
        return None
    baseline = np.mean(errors[index - before:index])
    return float(np.max(np.abs(errors[index:index + cycles] - baseline)))


def min_pulse_pct(time, clock, ring_edges, level):
    """Shortest complete high or low pulse, as a share of the local ring period."""
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < 2 or len(falls) < 2:
        return None
    widths = []
    for start in rises:
        end = falls[falls > start]
        if len(end):
            widths.append((start, end[0] - start))
    for start in falls:
        end = rises[rises > start]
        if len(end):
            widths.append((start, end[0] - start))
    periods = np.diff(ring_edges)
    worst = None
    for start, width in widths:
        index = np.searchsorted(ring_edges, start).clip(1, len(periods))
        local = periods[max(0, index - 3):index + 2]
        share = 100.0 * width / np.median(local)
        worst = share if worst is None else min(worst, share)
    return worst


def mean_power_mw(time, current, vdd, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise LoopDataError("too few points in the power window")
    t, i = time[window], current[window]
    return 1e3 * vdd * abs(np.trapezoid(i, t)) / (t[-1] - t[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def loop_figures(time, waves, vdd, ratio, settle_cycles=10):
    half = vdd / 2
    ref_edges = crossings(time, waves["ref"], half)
    ring_edges = crossings(time, waves["taps"], half)
    if len(ref_edges) < settle_cycles + 2:
        raise LoopDataError("too few reference edges")
    ref_period = np.median(np.diff(ref_edges))
    ring_period = ref_period / ratio
    figures = {}

    delay = locked_delay(ref_edges, ring_edges, ring_period, settle_cycles)
    errors = edge_errors(ref_edges, ring_edges, delay)
    last = slice(len(ref_edges) - settle_cycles - 1, len(ref_edges))
    counts = ring_count(ref_edges[last], ring_edges, delay, ring_period)
    modes = level_at(time, waves["mode"], ref_edges[last])
    figures["settled_count_min"] = int(counts.min())
    figures["settled_count_max"] = int(counts.max())
    if np.all(counts == ratio) and np.all(modes > half):
        settled = errors[-settle_cycles:]
        figures["lock_error_ps"] = 1e12 * float(np.max(np.abs(settled - settled.mean())))

    start = crossings(time, waves["prop_en"], half, rising=True)
    if len(start):
        first = np.searchsorted(ref_edges, start[0])
        if first < len(errors):
            figures["start_error_ps"] = 1e12 * float(errors[first])

    to_sub, to_sampling = [], []
    for switch in crossings(time, waves["mode"], half, rising=True):
        peak = switch_error(ref_edges, errors, switch)
        if peak is not None:
            to_sub.append(peak)
    for switch in crossings(time, waves["mode"], half, rising=False):
        peak = switch_error(ref_edges, errors, switch)
        if peak is not None:
            to_sampling.append(peak)
    if to_sub:
        figures["to_subsampling_ps"] = 1e12 * max(to_sub)
    if to_sampling:
        figures["to_sampling_ps"] = 1e12 * max(to_sampling)

    lock_rise = crossings(time, waves["lock"], half, rising=True)
    if len(lock_rise):
        figures["lock_at_us"] = 1e6 * float(lock_rise[0])

    pulse = min_pulse_pct(time, waves["clk_out"], ring_edges, half)
    if pulse is not None:
        figures["min_pulse_pct"] = pulse

    figures["power_mw"] = mean_power_mw(time, waves["ivdd"], vdd,
                                        ref_edges[-settle_cycles - 1], ref_edges[-1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--data", default="loop.dat")
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        print("loop_post: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, waves = read_wrdata(os.path.join(directory, args.data))
        figures = loop_figures(time, waves, args.vdd, args.ratio)
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
