#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_post.py   Figures of the settling and transistor loop runs
# ----------------------------------------------------------------------------
"""Prints the figures of one loop run as "name = number" lines.

A figure whose premise fails is not printed, and the reason goes to stderr.
A missing, garbled or truncated data file exits with status 2.
"""

import argparse
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import crossings  # noqa: E402

SETTLE_COLUMNS     = ("ref", "taps", "mode", "lock", "prop_en", "clk_out", "vctl", "ivdd")
TRANSISTOR_COLUMNS = ("ref", "taps", "mode", "div_en", "divout", "clk_out", "vctl", "ivdd",
                      "iprop", "div_restart")
COLUMNS            = SETTLE_COLUMNS

MIN_ROWS        = 100
LOCK_CYCLES     = 10
SWITCH_BEFORE   = 3
SWITCH_AFTER    = 10
POWER_CYCLES    = 10
STEP_CYCLES     = 3
BASELINE_CYCLES = 4
BASELINE_SETTLE = 5
DELAY_MIN       = 3


class LoopDataError(Exception):
    pass


def omit(name, reason):
    print(f"loop_post: {name} not printed: {reason}", file=sys.stderr)


def plain(figures):
    return {name: int(value) if isinstance(value, (int, np.integer)) else float(value)
            for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------------

def read_wrdata(path, names=COLUMNS, stop=None):
    """ngspice wrdata writes a time column before every vector."""
    if not os.path.isfile(path):
        raise LoopDataError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopDataError(f"{path}: {error}") from error
    if data.shape[0] < MIN_ROWS or data.shape[1] != 2 * len(names):
        raise LoopDataError(f"{path}: expected {2 * len(names)} columns and at least "
                            f"{MIN_ROWS} rows, found {data.shape[1]} and {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path}: values that are not finite")
    time = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
        raise LoopDataError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise LoopDataError(f"{path}: time is not monotonic")
    if stop is not None and time[-1] < stop - 1e-12:
        raise LoopDataError(f"{path}: ends at {time[-1]:.6g} s, before the stop time "
                            f"{stop:.6g} s")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges and edge error
# ----------------------------------------------------------------------------

def level_at(time, value, when):
    return np.interp(when, time, value)


def reference_edges(time, waves, vdd):
    edges = crossings(time, waves["ref"], vdd / 2)
    if len(edges) < 2:
        raise LoopDataError("the reference crosses vdd/2 fewer than twice")
    return edges


def closed_cycles(ref_edges, ring_period, end):
    """Reference cycles whose closing count boundary lies inside the run."""
    if end >= ref_edges[-1] + ring_period / 2:
        return len(ref_edges) - 1
    return len(ref_edges) - 2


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
    """Ring rising edges between successive reference edges.

    Each boundary lies half a ring period before the locked edge, so jitter
    around the locked edge cannot move an edge across it.
    """
    bounds = ref_edges + delay - period / 2
    return np.diff(np.searchsorted(ring_edges, bounds))


def switch_error(ref_edges, errors, switch_time, cycles=SWITCH_AFTER, before=SWITCH_BEFORE):
    """Peak edge error within cycles after a switch, against the mean before it."""
    index = np.searchsorted(ref_edges, switch_time)
    if index < before or index + cycles > len(errors):
        return None
    baseline = np.mean(errors[index - before:index])
    return float(np.max(np.abs(errors[index:index + cycles] - baseline)))


def select_switches(time, mode, vdd, rising, near, ref_period):
    """Mode edges of one direction, within a reference period of near when given."""
    edges = crossings(time, mode, vdd / 2, rising=rising)
    if near is None:
        return edges
    return edges[np.abs(edges - near) <= ref_period]


# ----------------------------------------------------------------------------
# Output pulses, power and charge
# ----------------------------------------------------------------------------

def min_pulse_pct(time, clock, ring_edges, level):
    """Shortest complete high or low pulse, as a share of the local ring period."""
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < 2 or len(falls) < 2 or len(ring_edges) < 3:
        return None
    pulses = []
    for starts, ends in ((rises, falls), (falls, rises)):
        index = np.searchsorted(ends, starts, side="right")
        complete = index < len(ends)
        pulses += zip(starts[complete], ends[index[complete]] - starts[complete])
    periods = np.diff(ring_edges)
    worst = None
    for start, width in pulses:
        index = int(np.searchsorted(ring_edges, start).clip(1, len(periods)))
        local = periods[max(0, index - 3):index + 2]
        share = 100.0 * width / np.median(local)
        worst = share if worst is None else min(worst, share)
    return worst


def integral(time, value, start, stop):
    """Trapezoidal integral with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([level_at(time, value, start)], value[inside],
                        [level_at(time, value, stop)]))
    return float(np.trapezoid(v, t))


def mean_power_mw(time, current, vdd, start, stop):
    return 1e3 * vdd * abs(integral(time, current, start, stop)) / (stop - start)


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settle_from_waves(time, waves, vdd, ratio):
    half = vdd / 2
    ref_edges = reference_edges(time, waves, vdd)
    ring_edges = crossings(time, waves["taps"], half)
    ref_period = float(np.median(np.diff(ref_edges)))
    ring_period = ref_period / ratio
    figures = {}

    lock_rises = crossings(time, waves["lock"], half, rising=True)
    if len(lock_rises):
        figures["lock_at_us"] = 1e6 * float(lock_rises[0])
    else:
        omit("lock_at_us", "lock never rises")

    mode_rises = crossings(time, waves["mode"], half, rising=True)
    if len(mode_rises):
        figures["subsampling_at_us"] = 1e6 * float(mode_rises[0])
    else:
        omit("subsampling_at_us", "mode never rises")

    # Locked delay from the last cycles
    closed = closed_cycles(ref_edges, ring_period, time[-1])
    settled = min(LOCK_CYCLES, closed)
    if len(ring_edges) < 2 or settled < DELAY_MIN:
        reason = f"{len(ring_edges)} ring edges and {closed} closed reference cycles"
        for name in ("lock_error_ps", "settle_to_subsampling_ps", "start_error_ps"):
            omit(name, reason)
        return plain(figures)
    delay = locked_delay(ref_edges[:closed], ring_edges, ring_period, settled)
    errors = edge_errors(ref_edges, ring_edges, delay)

    # Lock error
    if closed < LOCK_CYCLES:
        omit("lock_error_ps", f"only {closed} closed reference cycles")
    else:
        first = closed - LOCK_CYCLES
        starts = ref_edges[first:closed]
        counts = ring_count(ref_edges[first:closed + 1], ring_edges, delay, ring_period)
        modes = level_at(time, waves["mode"], starts)
        wrong = np.nonzero(counts != ratio)[0]
        sampling = np.nonzero(modes <= half)[0]
        if len(wrong):
            omit("lock_error_ps", f"the cycle at {1e6 * starts[wrong[0]]:.4f} us holds "
                                  f"{counts[wrong[0]]} ring edges, not {ratio}")
        elif len(sampling):
            omit("lock_error_ps", f"mode is low at the reference edge at "
                                  f"{1e6 * starts[sampling[0]]:.4f} us")
        else:
            last = errors[first:closed]
            figures["lock_error_ps"] = 1e12 * float(np.max(np.abs(last - last.mean())))

    # Logic's own switch
    if not len(mode_rises):
        omit("settle_to_subsampling_ps", "mode never rises")
    else:
        peak = switch_error(ref_edges[:closed], errors[:closed], mode_rises[0])
        if peak is None:
            omit("settle_to_subsampling_ps", f"fewer than {SWITCH_BEFORE} cycles before or "
                                             f"{SWITCH_AFTER} after the switch at "
                                             f"{1e6 * mode_rises[0]:.4f} us")
        else:
            figures["settle_to_subsampling_ps"] = 1e12 * peak

    # Start error
    prop_rises = crossings(time, waves["prop_en"], half, rising=True)
    if not len(prop_rises):
        omit("start_error_ps", "prop_en never rises")
    elif prop_rises[0] >= ref_edges[-1]:
        omit("start_error_ps", "no reference edge after prop_en rises")
    else:
        figures["start_error_ps"] = 1e12 * float(errors[np.searchsorted(ref_edges,
                                                                        prop_rises[0])])
    return plain(figures)


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def switch_figure(name, switches, ref_edges, errors, step_at):
    peaks = []
    for switch in switches:
        peak = switch_error(ref_edges, errors, switch)
        index = np.searchsorted(ref_edges, switch)
        if peak is None:
            omit(name, f"fewer than {SWITCH_BEFORE} cycles before or {SWITCH_AFTER} after "
                       f"the switch at {1e6 * switch:.4f} us")
            return None
        if ref_edges[index + SWITCH_AFTER - 1] >= step_at:
            omit(name, f"the {SWITCH_AFTER} cycles after the switch at {1e6 * switch:.4f} us "
                       f"reach the phase step")
            return None
        peaks.append(peak)
    return 1e12 * max(peaks)


def divider_counts(time, waves, vdd, ref_period):
    """Ring edges in each divider period that div_en spans from end to end.

    A restart reloads the divider on a ring edge in the reference cycle after
    div_restart rises, so a period that overlaps a restart pulse or the cycle
    after it is cut short or stretched by design and is left out.
    """
    half = vdd / 2
    rises = crossings(time, waves["divout"], half, rising=True)
    enable = waves["div_en"]
    restart = waves["div_restart"]
    ring_edges = crossings(time, waves["taps"], half, rising=True)
    counts = []
    for start, stop in zip(rises[:-1], rises[1:]):
        span = (time >= start) & (time <= stop)
        ends = level_at(time, enable, [start, stop])
        reloaded = (time >= start - ref_period) & (time <= stop)
        if np.all(enable[span] > half) and np.all(ends > half) and not np.any(restart[reloaded] > half):
            counts.append(np.searchsorted(ring_edges, stop) - np.searchsorted(ring_edges, start))
    return np.array(counts, dtype=int)


def cycle_charges(time, current, ref_edges, first, count):
    return np.array([integral(time, current, ref_edges[k], ref_edges[k + 1])
                     for k in range(first, first + count)])


def correction_errors(time, waves, vdd, ref_edges, ref_period, step, step_at):
    """Cycles after the step whose change of proportional charge does not correct it."""
    name = "correction_errors"
    if step == 0:
        omit(name, "the step is zero")
        return None
    index = np.searchsorted(ref_edges, step_at)
    if index < BASELINE_CYCLES or index + STEP_CYCLES >= len(ref_edges):
        omit(name, f"fewer than {BASELINE_CYCLES} cycles before or {STEP_CYCLES} closed "
                   f"cycles after the step at {1e6 * step_at:.4f} us")
        return None

    measured = ref_edges[index] - ref_edges[index - 1] - ref_period
    if abs(measured - step) > abs(step) / 4:
        omit(name, f"the reference period at the step is {1e12 * measured:.1f} ps off the "
                   f"median, not {1e12 * step:g} ps")
        return None

    # Settled baseline in sub-sampling mode
    first = index - BASELINE_CYCLES
    modes = level_at(time, waves["mode"], ref_edges[first:index])
    if np.any(modes <= vdd / 2):
        omit(name, "mode is low in the cycles before the step")
        return None
    switches = np.sort(np.concatenate([crossings(time, waves["mode"], vdd / 2, rising=edge)
                                       for edge in (True, False)]))
    switches = switches[switches < ref_edges[index]]
    if len(switches) and first - np.searchsorted(ref_edges, switches[-1]) < BASELINE_SETTLE:
        omit(name, f"the mode switch at {1e6 * switches[-1]:.4f} us leaves fewer than "
                   f"{BASELINE_SETTLE} cycles to settle before the baseline")
        return None

    baseline = cycle_charges(time, waves["iprop"], ref_edges, first, BASELINE_CYCLES).mean()
    change = cycle_charges(time, waves["iprop"], ref_edges, index, STEP_CYCLES) - baseline
    return int(np.count_nonzero(change * np.sign(step) >= 0))


def transistor_from_waves(time, waves, vdd, ratio, step, step_at,
                          forced_sampling_at=None, forced_subsampling_at=None):
    half = vdd / 2
    ref_edges = reference_edges(time, waves, vdd)
    ring_edges = crossings(time, waves["taps"], half)
    ref_period = float(np.median(np.diff(ref_edges)))
    ring_period = ref_period / ratio
    figures = {}

    # Power and output pulses
    if len(ref_edges) > POWER_CYCLES:
        figures["power_mw"] = mean_power_mw(time, waves["ivdd"], vdd,
                                            ref_edges[0], ref_edges[POWER_CYCLES])
    else:
        omit("power_mw", f"fewer than {POWER_CYCLES} reference cycles")
    pulse = min_pulse_pct(time, waves["clk_out"], ring_edges, half)
    if pulse is None:
        omit("min_pulse_pct", "fewer than two complete pulses of clk_out or of the ring")
    else:
        figures["min_pulse_pct"] = pulse

    corrections = correction_errors(time, waves, vdd, ref_edges, ref_period, step, step_at)
    if corrections is not None:
        figures["correction_errors"] = corrections

    # Locked delay before the first switch
    to_sampling = select_switches(time, waves["mode"], vdd, False, forced_sampling_at,
                                  ref_period)
    to_subsampling = select_switches(time, waves["mode"], vdd, True, forced_subsampling_at,
                                     ref_period)
    first_switch = min([step_at, *to_sampling, *to_subsampling])
    before = ref_edges[ref_edges < first_switch]
    if len(ring_edges) < 2 or len(before) < DELAY_MIN:
        reason = (f"{len(ring_edges)} ring edges and {len(before)} reference edges before "
                  f"the first switch")
        for name in ("count_error", "to_sampling_ps", "to_subsampling_ps"):
            omit(name, reason)
        return plain(figures)
    delay = locked_delay(before, ring_edges, ring_period, len(before))
    errors = edge_errors(ref_edges, ring_edges, delay)

    # Forced switches
    for name, switches, forced in (("to_sampling_ps", to_sampling, forced_sampling_at),
                                   ("to_subsampling_ps", to_subsampling,
                                    forced_subsampling_at)):
        if not len(switches):
            near = "" if forced is None else f" within a reference cycle of {1e6 * forced:.4f} us"
            omit(name, f"no switch found{near}")
            continue
        peak = switch_figure(name, switches, ref_edges, errors, step_at)
        if peak is not None:
            figures[name] = peak

    # Ring count
    closed = closed_cycles(ref_edges, ring_period, time[-1])
    cycles = ring_count(ref_edges[:closed + 1], ring_edges, delay, ring_period)
    divided = divider_counts(time, waves, vdd, ref_period)
    if not np.any(waves["div_en"] > half):
        omit("count_error", "div_en is never high, so the divider never runs")
    elif not len(divided):
        omit("count_error", "no complete divider period while div_en is high")
    elif not len(cycles):
        omit("count_error", "no closed reference cycle")
    else:
        figures["count_error"] = int(max(np.max(np.abs(cycles - ratio)),
                                         np.max(np.abs(divided - ratio))))
    return plain(figures)


# ----------------------------------------------------------------------------
# File entry points
# ----------------------------------------------------------------------------

def settle_figures(path, vdd, ratio, stop=None):
    time, waves = read_wrdata(path, SETTLE_COLUMNS, stop)
    return settle_from_waves(time, waves, vdd, ratio)


def transistor_figures(path, vdd, ratio, step, step_at, forced_sampling_at=None,
                       forced_subsampling_at=None, stop=None):
    """Times and the step are in seconds, the step positive when it delays the reference."""
    time, waves = read_wrdata(path, TRANSISTOR_COLUMNS, stop)
    return transistor_from_waves(time, waves, vdd, ratio, step, step_at,
                                 forced_sampling_at, forced_subsampling_at)


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    runs = parser.add_subparsers(dest="run", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--ratio", type=int, required=True, choices=range(12, 21),
                        metavar="N", help="divide ratio, 12 to 20")
    common.add_argument("--vdd", type=float,
                        help="supply voltage in volts (default $SIGNOFF_VDD)")
    common.add_argument("--stop", type=float,
                        help="stop time of the run in seconds; a file that ends earlier "
                             "is truncated")

    settle = runs.add_parser(
        "settle", parents=[common],
        help="settling run: lock_error_ps and the lock transient",
        description="lock_error_ps is judged over the last ten closed reference cycles, "
                    "each of which must hold N ring edges with mode high at its reference "
                    "edge. The locked delay is the circular mean over the same cycles.")
    settle.add_argument("--data", default="settle.dat",
                        help="wrdata file of ref taps mode lock prop_en clk_out vctl ivdd, "
                             "read from $SIGNOFF_DIR or the current folder")

    transistor = runs.add_parser(
        "transistor", parents=[common],
        help="transistor run: count, corrections, switches, pulses and power",
        description="The locked delay is the circular mean over the reference cycles "
                    "before the first switch. The correction baseline is the mean charge "
                    "of the four cycles before the step, which must begin at least five "
                    "cycles after the last mode switch, and the data must show the step "
                    "within a quarter of --step-ps.")
    transistor.add_argument("--data", default="transistor.dat",
                            help="wrdata file of ref taps mode div_en divout clk_out vctl "
                                 "ivdd iprop, read from $SIGNOFF_DIR or the current folder")
    transistor.add_argument("--step-ps", type=float, required=True,
                            help="reference phase step in ps, positive when it delays the "
                                 "reference")
    transistor.add_argument("--step-at", type=float, required=True,
                            help="time of the step in seconds, between two reference edges")
    transistor.add_argument("--forced-sampling-at", type=float,
                            help="time of the forced switch to sampling in seconds; without "
                                 "it every falling edge of mode counts")
    transistor.add_argument("--forced-subsampling-at", type=float,
                            help="time of the forced switch back in seconds; without it "
                                 "every rising edge of mode counts")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("loop_post: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
            return 2
    if not np.isfinite(vdd) or vdd <= 0:
        print(f"loop_post: supply voltage {vdd} is not positive", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    try:
        if args.run == "settle":
            figures = settle_figures(path, vdd, args.ratio, args.stop)
        else:
            figures = transistor_figures(path, vdd, args.ratio, 1e-12 * args.step_ps,
                                         args.step_at, args.forced_sampling_at,
                                         args.forced_subsampling_at, args.stop)
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
