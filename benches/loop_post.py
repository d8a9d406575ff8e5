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
SETTLE_GATE        = ("gate_en",)
TRANSISTOR_COLUMNS = ("ref", "taps", "tap0", "clk_out", "mode", "lock", "div_en", "div_restart",
                      "divout", "early", "late", "vctl", "iint", "vs", "vmid", "pulse", "ivdd",
                      "iprop")
FIRST_COLUMNS      = ("ref", "tap0", "vctl")
COLUMNS            = SETTLE_COLUMNS

MIN_ROWS        = 100
LOCK_CYCLES     = 10
SWITCH_BEFORE   = 3
SWITCH_AFTER    = 10
POWER_CYCLES    = 10
STEP_CYCLES     = 3
BASELINE_CYCLES = 4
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

def gate_pulse(time, waves, vdd, ring_edges, ref_period, mode_rises):
    """min_pulse_pct of clk_out, printed only when the run shows the gate
    open and the switch to sub-sampling follow with clk_out running."""
    name = "min_pulse_pct"
    half = vdd / 2
    if "gate_en" not in waves:
        omit(name, "gate_en is not in the data")
        return None
    opens = crossings(time, waves["gate_en"], half, rising=True)
    clock = np.sort(np.concatenate([crossings(time, waves["clk_out"], half, rising=edge)
                                    for edge in (True, False)]))
    if not len(opens):
        omit(name, "gate_en never rises, so the run does not show the gate opening")
        return None
    if len(clock) and clock[0] < opens[0]:
        omit(name, f"clk_out toggles at {1e6 * clock[0]:.4f} us, before gate_en rises at "
                   f"{1e6 * opens[0]:.4f} us")
        return None
    if not len(clock):
        omit(name, f"clk_out never toggles after gate_en rises at {1e6 * opens[0]:.4f} us")
        return None
    if clock[0] - opens[0] > ref_period:
        omit(name, f"clk_out starts {1e9 * (clock[0] - opens[0]):.1f} ns after gate_en rises, "
                   f"more than a reference period")
        return None
    switches = mode_rises[mode_rises > clock[0]]
    if not len(switches):
        omit(name, "no switch to sub-sampling while clk_out runs")
        return None
    if np.count_nonzero(clock > switches[0]) < 4:
        omit(name, f"clk_out stops before two periods after the switch at "
                   f"{1e6 * switches[0]:.4f} us")
        return None
    pulse = min_pulse_pct(time, waves["clk_out"], ring_edges, half)
    if pulse is None:
        omit(name, "fewer than two complete pulses of clk_out or of the ring")
    return pulse


def fit_error(time, waves, ring_edges, start, span, ratio, frequency, pairs_min=8):
    """Ring frequency against frequency() at the mean vctl, in ppm, from
    pairs of ring edges span periods apart.

    The first edge of each pair lies in the reference cycle that starts at
    the count boundary start. Its sampled edge is left out, because the
    sampler's load moves it with the edge error, and the rest are averaged,
    which keeps the crossings' interpolation error well under a ppm.
    """
    name = "fit_error_ppm"
    if frequency is None:
        omit(name, "no stand-in frequency given")
        return None
    index = int(np.searchsorted(ring_edges, start))
    pairs = np.arange(index + 1, index + ratio)
    pairs = pairs[pairs + span < len(ring_edges)]
    if len(pairs) < pairs_min:
        omit(name, f"only {len(pairs)} ring edges {span} periods apart")
        return None
    begins, ends = ring_edges[pairs], ring_edges[pairs + span]
    measured = span / float(np.mean(ends - begins))
    vctl = float(np.mean([integral(time, waves["vctl"], begin, end) / (end - begin)
                          for begin, end in zip(begins, ends)]))
    expected = float(frequency(vctl))
    if not np.isfinite(expected) or expected <= 0:
        raise LoopDataError(f"stand-in frequency {expected} at vctl {vctl:.4f} V")
    return 1e6 * (measured / expected - 1)


def settle_from_waves(time, waves, vdd, ratio, frequency=None):
    """frequency(vctl) in Hz is the stand-in's, for fit_error_ppm."""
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

    # Output gate
    pulse = gate_pulse(time, waves, vdd, ring_edges, ref_period, mode_rises)
    if pulse is not None:
        figures["min_pulse_pct"] = pulse

    # Locked delay from the last cycles
    closed = closed_cycles(ref_edges, ring_period, time[-1])
    settled = min(LOCK_CYCLES, closed)
    if len(ring_edges) < 2 or settled < DELAY_MIN:
        reason = f"{len(ring_edges)} ring edges and {closed} closed reference cycles"
        for name in ("lock_error_ps", "fit_error_ppm", "settle_to_subsampling_ps",
                     "start_error_ps"):
            omit(name, reason)
        return plain(figures)
    delay = locked_delay(ref_edges[:closed], ring_edges, ring_period, settled)
    errors = edge_errors(ref_edges, ring_edges, delay)

    # Lock error and fit error
    if closed < LOCK_CYCLES:
        omit("lock_error_ps", f"only {closed} closed reference cycles")
        omit("fit_error_ppm", f"only {closed} closed reference cycles")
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
        error = fit_error(time, waves, ring_edges, ref_edges[first] + delay - ring_period / 2,
                          LOCK_CYCLES * ratio, ratio, frequency)
        if error is not None:
            figures["fit_error_ppm"] = error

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
# Transistor decks
# ----------------------------------------------------------------------------

FIT_CYCLES       = 10
STEP_BASELINE    = 3
CORRECTION_SHARE = 0.5
SLOPE_SPAN       = 10e-12


def ring_frequency(edges, start, stop):
    """Least-squares frequency of the edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 4:
        raise LoopDataError(f"{len(inside)} ring edges between {1e9 * start:.2f} and "
                            f"{1e9 * stop:.2f} ns, too few for a frequency")
    slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    return 1.0 / slope


def run_fit_error(time, waves, vdd, frequency, cycles=FIT_CYCLES, ring="tap0"):
    """Fit error over the first cycles of a run: the ring's frequency from its
    own edges against frequency(vctl) at the mean vctl of the same span.

    Returns the error in ppm, the mean vctl and the ring's frequency.
    """
    ref_edges = reference_edges(time, waves, vdd)
    if len(ref_edges) <= cycles:
        raise LoopDataError(f"{len(ref_edges)} reference edges, {cycles + 1} needed for the "
                            f"fit error")
    start, stop = ref_edges[0], ref_edges[cycles]
    measured = ring_frequency(crossings(time, waves[ring], vdd / 2), start, stop)
    vctl = integral(time, waves["vctl"], start, stop) / (stop - start)
    expected = float(frequency(vctl))
    if not np.isfinite(expected) or expected <= 0:
        raise LoopDataError(f"model frequency {expected} at vctl {vctl:.4f} V")
    return 1e6 * (measured / expected - 1), vctl, measured


def step_errors(time, waves, vdd, ratio, step_index, cycles, step, ring="tap0"):
    """Edge error at each reference edge from step_index on, against the mean
    of the STEP_BASELINE edges before it, in seconds, positive when the ring
    is late. The reference period at step_index must show the step."""
    for name in ("ref", ring):
        if not np.all(np.isfinite(waves[name])):
            raise LoopDataError(f"{name} holds values that are not finite")
    ref_edges = reference_edges(time, waves, vdd)
    ring_edges = crossings(time, waves[ring], vdd / 2)
    if step_index < STEP_BASELINE or len(ref_edges) < step_index + cycles:
        raise LoopDataError(f"{len(ref_edges)} reference edges, not {STEP_BASELINE} before "
                            f"and {cycles} from edge {step_index}")
    ref_period = float(np.median(np.diff(ref_edges)))
    measured = ref_edges[step_index] - ref_edges[step_index - 1] - ref_period
    if abs(measured - step) > abs(step) / 4 + 1e-12:
        raise LoopDataError(f"the reference moves by {1e12 * measured:.1f} ps at edge "
                            f"{step_index}, not {1e12 * step:g} ps")
    ring_period = ref_period / ratio
    if len(ring_edges) < 2 or \
            ring_edges[-1] < ref_edges[step_index + cycles - 1] + ring_period / 2:
        raise LoopDataError("the ring edges end before the last measured reference edge")
    before = ref_edges[step_index - STEP_BASELINE:step_index]
    delay = locked_delay(before, ring_edges, ring_period, STEP_BASELINE)
    errors = edge_errors(ref_edges, ring_edges, delay)
    counts = ring_count(ref_edges[:step_index + cycles], ring_edges, delay, ring_period)
    wrong = np.nonzero(counts != ratio)[0]
    if len(wrong):
        raise LoopDataError(f"reference cycle {wrong[0]} holds {counts[wrong[0]]} ring "
                            f"edges, not {ratio}")
    baseline = float(np.mean(errors[step_index - STEP_BASELINE:step_index]))
    return errors[step_index:step_index + cycles] - baseline


# ----------------------------------------------------------------------------
# Held error and proportional charge
# ----------------------------------------------------------------------------

def held_levels(time, waves, vdd, ref_edges, indices):
    """Held error vs - vmid at the start of gm's pulse after each given edge."""
    half = vdd / 2
    rises = crossings(time, waves["pulse"], half, rising=True)
    period = float(np.median(np.diff(ref_edges)))
    levels = []
    for index in indices:
        after = rises[(rises > ref_edges[index]) & (rises < ref_edges[index] + period / 2)]
        if not len(after):
            raise LoopDataError(f"no gm pulse after the reference edge at "
                                f"{1e6 * ref_edges[index]:.4f} us")
        levels.append(level_at(time, waves["vs"], after[0]) - level_at(time, waves["vmid"], after[0]))
    return np.array(levels)


def held_slope(time, waves, vdd, ref_edges, indices, span=SLOPE_SPAN):
    """Mean slope of vs at its rising crossings of vmid while the sampler
    tracks, from the reference's falling edge to the next rising edge."""
    falls = crossings(time, waves["ref"], vdd / 2, rising=False)
    slopes = []
    for index in indices:
        if index + 1 >= len(ref_edges):
            raise LoopDataError("no reference edge closes the tracking window")
        fall = falls[(falls > ref_edges[index]) & (falls < ref_edges[index + 1])]
        if not len(fall):
            raise LoopDataError(f"no reference falling edge after {1e6 * ref_edges[index]:.4f} us")
        start, stop = fall[0] + 1e-9, ref_edges[index + 1] - 0.5e-9
        inside = (time >= start) & (time <= stop)
        level = float(np.mean(waves["vmid"][inside]))
        edges = crossings(time[inside], waves["vs"][inside], level, rising=True)
        edges = edges[(edges - span >= start) & (edges + span <= stop)]
        slopes += list((level_at(time, waves["vs"], edges + span)
                        - level_at(time, waves["vs"], edges - span)) / (2 * span))
    if len(slopes) < 4:
        raise LoopDataError(f"{len(slopes)} tracked edges of vs, too few for the held slope")
    return float(np.mean(slopes))


def pre_step(time, waves, vdd, step_index, cycles=BASELINE_CYCLES):
    """Held error, held slope and vctl over the cycles before the step.

    vctl is averaged over the second half of each cycle. By then gm's kick
    has decayed, and the ring's own ripple on vctl, a few mV at the ring's
    frequency, averages out where a sample at each edge would alias it.
    """
    ref_edges = reference_edges(time, waves, vdd)
    if step_index < cycles or step_index >= len(ref_edges):
        raise LoopDataError(f"no {cycles} reference cycles before edge {step_index}")
    indices = range(step_index - cycles, step_index)
    modes = level_at(time, waves["mode"], ref_edges[step_index - cycles:step_index + 1])
    if np.any(modes <= vdd / 2):
        raise LoopDataError("mode is low in the cycles before the step")
    return {"held_v": float(np.mean(held_levels(time, waves, vdd, ref_edges, indices))),
            "slope_v_per_s": held_slope(time, waves, vdd, ref_edges, indices),
            "vctl_v": float(np.mean([integral(time, waves["vctl"], (ref_edges[k] + ref_edges[k + 1]) / 2,
                                              ref_edges[k + 1]) * 2 / (ref_edges[k + 1] - ref_edges[k])
                                     for k in indices]))}


def charge_current(source, sink):
    """ngspice expression of gm's current into vctl from its two output
    devices' drain currents. ngspice gives a conducting pfet a positive
    drain current, the current it sources into its drain node, and an nfet
    the current it sinks, so the charge is the source's less the sink's."""
    return f"{source} - {sink}"


def cycle_charges(time, current, ref_edges, first, count):
    return np.array([integral(time, current, ref_edges[k], ref_edges[k + 1])
                     for k in range(first, first + count)])


def correction_check(changes, expected, share=CORRECTION_SHARE):
    """Cycles whose change of charge lacks the sign or the given share of the size
    of the table's change. A cycle whose table change is zero, with gm clipped
    at both voltages, cannot show a correction and counts too."""
    changes = np.asarray(changes, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if changes.ndim != 1 or not len(changes) or changes.shape != expected.shape:
        raise LoopDataError(f"{changes.shape} charge changes against {expected.shape} "
                            f"table changes")
    if not np.all(np.isfinite(changes)) or not np.all(np.isfinite(expected)):
        raise LoopDataError("charge changes that are not finite")
    sign = (np.sign(changes) == np.sign(expected)) & (expected != 0)
    size = np.abs(changes) >= share * np.abs(expected)
    return int(np.count_nonzero(~(sign & size)))


def step_corrections(time, waves, vdd, ratio, step_index, step, charge):
    """correction_errors of the STEP_CYCLES cycles after the step.

    charge(held) is gm's table charge into vctl for a held error in volts.
    Each cycle's change of charge against the mean of the BASELINE_CYCLES
    before the step is judged against charge(v - S e) - charge(v), with e
    that cycle's edge error on the sampled tap, v the held error and S the
    held slope before the step. Returns the count and the cycles' values.
    """
    if step == 0:
        raise LoopDataError("the step is zero")
    errors = step_errors(time, waves, vdd, ratio, step_index, STEP_CYCLES, step, "taps")
    before = pre_step(time, waves, vdd, step_index)
    ref_edges = reference_edges(time, waves, vdd)
    if step_index + STEP_CYCLES >= len(ref_edges):
        raise LoopDataError(f"fewer than {STEP_CYCLES} closed cycles after the step")
    charges = cycle_charges(time, waves["iprop"], ref_edges, step_index - BASELINE_CYCLES,
                            BASELINE_CYCLES + STEP_CYCLES)
    changes = charges[BASELINE_CYCLES:] - np.mean(charges[:BASELINE_CYCLES])
    held, slope = before["held_v"], before["slope_v_per_s"]
    expected = np.array([charge(held - slope * error) - charge(held) for error in errors])
    details = {"errors_s": errors, "changes_c": changes, "expected_c": expected, **before}
    return correction_check(changes, expected), details


# ----------------------------------------------------------------------------
# Count, switches, pulses and power
# ----------------------------------------------------------------------------

def divider_counts(time, waves, vdd, ref_period, ring="tap0"):
    """Ring edges in each divider period that div_en spans from end to end.

    A restart reloads the divider on a ring edge in the reference cycle after
    div_restart rises, so a period that overlaps a restart pulse or the cycle
    after it is cut short or stretched by design and is left out.
    """
    half = vdd / 2
    rises = crossings(time, waves["divout"], half, rising=True)
    enable = waves["div_en"]
    restart = waves["div_restart"]
    ring_edges = crossings(time, waves[ring], half, rising=True)
    counts = []
    for start, stop in zip(rises[:-1], rises[1:]):
        span = (time >= start) & (time <= stop)
        ends = level_at(time, enable, [start, stop])
        reloaded = (time >= start - ref_period) & (time <= stop)
        if np.all(enable[span] > half) and np.all(ends > half) and not np.any(restart[reloaded] > half):
            counts.append(np.searchsorted(ring_edges, stop) - np.searchsorted(ring_edges, start))
    return np.array(counts, dtype=int)


def deck_counts(time, waves, vdd, ratio, ring="tap0"):
    """Ring edges in each closed reference cycle, counted from boundaries half
    a ring period before the edge locked over the first FIT_CYCLES, and in
    each whole divider period."""
    ref_edges = reference_edges(time, waves, vdd)
    ring_edges = crossings(time, waves[ring], vdd / 2)
    ref_period = float(np.median(np.diff(ref_edges)))
    ring_period = ref_period / ratio
    first = ref_edges[:FIT_CYCLES]
    if len(first) < DELAY_MIN or len(ring_edges) < 2:
        raise LoopDataError(f"{len(ring_edges)} ring edges and {len(first)} reference edges, "
                            f"too few for a count")
    delay = locked_delay(first, ring_edges, ring_period, len(first))
    closed = closed_cycles(ref_edges, ring_period, time[-1])
    return (ring_count(ref_edges[:closed + 1], ring_edges, delay, ring_period),
            divider_counts(time, waves, vdd, ref_period, ring))


def count_error(switch, step, vdd, ratio):
    """count_error over both decks, each a (time, waves) pair; None when the
    divider never completes a period or a deck has no closed cycle."""
    name = "count_error"
    worst = 0
    divided = []
    for label, (time, waves) in (("switch", switch), ("step", step)):
        cycles, periods = deck_counts(time, waves, vdd, ratio)
        if not len(cycles):
            omit(name, f"no closed reference cycle in the {label} run")
            return None
        worst = max(worst, int(np.max(np.abs(cycles - ratio))))
        divided += list(periods)
    if not len(divided):
        omit(name, "no complete divider period while div_en is high")
        return None
    return max(worst, int(np.max(np.abs(np.array(divided) - ratio))))


def switch_figures(time, waves, vdd, ratio, forced_sampling_at, forced_subsampling_at):
    """to_sampling_ps and to_subsampling_ps on clk_out's rising edges, each
    from the mean of the SWITCH_BEFORE cycles before the mode's edge near the
    forced time. The locked delay is taken before the first switch."""
    half = vdd / 2
    ref_edges = reference_edges(time, waves, vdd)
    clock = crossings(time, waves["clk_out"], half)
    ref_period = float(np.median(np.diff(ref_edges)))
    ring_period = ref_period / ratio
    switches = {
        "to_sampling_ps": select_switches(time, waves["mode"], vdd, False, forced_sampling_at,
                                          ref_period),
        "to_subsampling_ps": select_switches(time, waves["mode"], vdd, True,
                                             forced_subsampling_at, ref_period),
    }
    figures = {}
    found = [edges[0] for edges in switches.values() if len(edges)]
    before = ref_edges[ref_edges < min(found)] if found else ref_edges[:0]
    for name, edges in switches.items():
        if len(edges) != 1:
            omit(name, f"{len(edges)} mode edges within a reference cycle of the forced time")
            continue
        if len(before) < DELAY_MIN or len(clock) < 2:
            omit(name, f"{len(clock)} clk_out edges and {len(before)} reference edges before "
                       f"the first switch")
            continue
        delay = locked_delay(before, clock, ring_period, len(before))
        peak = switch_error(ref_edges, edge_errors(ref_edges, clock, delay), edges[0])
        if peak is None:
            omit(name, f"fewer than {SWITCH_BEFORE} cycles before or {SWITCH_AFTER} after the "
                       f"switch at {1e6 * edges[0]:.4f} us")
            continue
        figures[name] = 1e12 * peak
    return figures


def deck_min_pulse(decks, vdd):
    """Shortest clk_out pulse over every deck, each a (time, waves) pair."""
    worst = None
    for time, waves in decks:
        pulse = min_pulse_pct(time, waves["clk_out"], crossings(time, waves["tap0"], vdd / 2),
                              vdd / 2)
        if pulse is None:
            omit("min_pulse_pct", "fewer than two complete pulses of clk_out or of the ring")
            return None
        worst = pulse if worst is None else min(worst, pulse)
    return worst


def mode_spans(time, mode, vdd, ref_edges, high):
    """First and last reference edge of the longest run of whole cycles in one mode."""
    best, run = (None, 0), []
    for k in range(len(ref_edges) - 1):
        inside = (time >= ref_edges[k]) & (time <= ref_edges[k + 1])
        levels = np.concatenate((mode[inside], level_at(time, mode, ref_edges[k:k + 2])))
        held = levels > vdd / 2 if high else levels < vdd / 2
        if np.all(held):
            run.append(k)
            if len(run) > best[1]:
                best = (run[0], len(run))
        else:
            run = []
    return best


def power_figures(time, waves, vdd, logic_mw, cycles=POWER_CYCLES):
    """Supply power in each mode over the longest run of up to `cycles` whole
    cycles in it, with the logic's share added; power_mw is the larger."""
    ref_edges = reference_edges(time, waves, vdd)
    figures = {}
    for name, high in (("power_subsampling_mw", True), ("power_sampling_mw", False)):
        first, count = mode_spans(time, waves["mode"], vdd, ref_edges, high)
        if count < min(cycles, 5):
            omit(name, f"{count} whole reference cycles in the mode")
            continue
        count = min(count, cycles)
        figures[name] = logic_mw + mean_power_mw(time, waves["ivdd"], vdd, ref_edges[first],
                                                 ref_edges[first + count])
    if len(figures) == 2:
        figures["power_mw"] = max(figures.values())
    else:
        omit("power_mw", "the power of one mode is missing")
    return figures


def model_error(transistor_errors, model_errors, step):
    """Largest difference of two edge responses as a share of the step, in
    per cent, and the cycle where it lies."""
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if transistor_errors.ndim != 1 or not len(transistor_errors):
        raise LoopDataError("no transistor edge errors")
    if model_errors.shape != transistor_errors.shape:
        raise LoopDataError(f"{len(model_errors)} model cycles against "
                            f"{len(transistor_errors)} transistor cycles")
    if not np.all(np.isfinite(transistor_errors)) or not np.all(np.isfinite(model_errors)):
        raise LoopDataError("edge errors that are not finite")
    if not np.isfinite(step) or step == 0:
        raise LoopDataError(f"step {step!r} is not a finite non-zero time")
    difference = np.abs(transistor_errors - model_errors)
    worst = int(np.argmax(difference))
    return 100.0 * float(difference[worst]) / abs(step), worst


# ----------------------------------------------------------------------------
# File entry points
# ----------------------------------------------------------------------------

def settle_figures(path, vdd, ratio, stop=None, gate=None, frequency=None):
    """gate is the wrdata file of gate_en from the same run."""
    time, waves = read_wrdata(path, SETTLE_COLUMNS, stop)
    if gate is not None:
        gate_time, gate_waves = read_wrdata(gate, SETTLE_GATE, stop)
        if not np.array_equal(gate_time, time):
            raise LoopDataError(f"{gate}: its time points differ from those of {path}")
        waves.update(gate_waves)
    return settle_from_waves(time, waves, vdd, ratio, frequency)


def standin_frequency(path):
    """Frequency against vctl of the stand-in whose parameters a JSON file holds."""
    import json
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model import fit_osc
    try:
        with open(path) as stream:
            parameters = json.load(stream)
        fit_osc.standin_frequency(parameters, 1.0)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LoopDataError(f"{path}: no stand-in parameters ({error})") from error
    return lambda vctl: fit_osc.standin_frequency(parameters, vctl)


def transistor_data(path, stop=None, names=TRANSISTOR_COLUMNS):
    """One transistor deck's wrdata file as time and waves."""
    return read_wrdata(path, names, stop)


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
        help="settling run: lock_error_ps, min_pulse_pct, fit_error_ppm and the lock transient",
        description="lock_error_ps is judged over the last ten closed reference cycles, "
                    "each of which must hold N ring edges with mode high at its reference "
                    "edge. The locked delay is the circular mean over the same cycles. "
                    "min_pulse_pct needs gate_en to rise with clk_out still, clk_out to "
                    "start within a reference period, and mode to rise after that.")
    settle.add_argument("--data", default="settle.dat",
                        help="wrdata file of ref taps mode lock prop_en clk_out vctl ivdd, "
                             "read from $SIGNOFF_DIR or the current folder")
    settle.add_argument("--gate-data",
                        help="wrdata file of gate_en from the same run; without it "
                             "min_pulse_pct is not printed")
    settle.add_argument("--standin",
                        help="JSON file of the oscillator stand-in's vcentre, fcentre, gain1 "
                             "and gain2; without it fit_error_ppm is not printed")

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
            folder = os.environ.get("SIGNOFF_DIR", ".")
            gate = os.path.join(folder, args.gate_data) if args.gate_data else None
            frequency = standin_frequency(args.standin) if args.standin else None
            figures = settle_figures(path, vdd, args.ratio, args.stop, gate, frequency)
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
