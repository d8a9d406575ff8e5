#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py   Model bench: block measurements and loop figures
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import functools
import math
import os
import pathlib
import resource
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Run as a script, benches/ leads the path, and the project root must follow
# it for the model package.
if str(ROOT) not in sys.path:
    sys.path.insert(1, str(ROOT))

from model import parameters as table
from model import fit_divider, spice
from model.spice import SpiceError
from benches.loop_deck import fill

KIT = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1")

WIDTH           = 3             # ngspice runs at a time, each on one thread

TARGET_HZ       = 800e6
REF_PERIOD      = 20e-9
REF_HIGH        = 9.8e-9
REF_EDGE        = 100e-12
TRIM            = 8
START_BAND      = 4
START_CODE      = 64

CODES           = (0, 32, 48, 63, 64, 96, 127)
LOCK_CODES      = (-4, -2, -1, 0, 1, 2, 4)
SLOPE_HZ        = (0.6e9, 0.8e9, 1.0e9)
GM_ERRORS       = (-0.2, -0.1, -0.04, -0.02, 0.0, 0.02, 0.04, 0.1, 0.2)
TRIM_ERROR      = 0.04

# ring run lengths
BAND_SETTLE     = 3e-9
BAND_PERIODS    = 6
RING_SETTLE     = 6e-9
RING_PERIODS    = 8
LOADED_SETTLE   = 5e-9
LOADED_PERIODS  = 5
STEPS_PER_CYCLE = 50

# kick and gm edges
KICK_AT         = 7e-9
KICK_AFTER      = 30e-9
GM_EDGE         = 3e-9
GM_AFTER        = 4e-9
# gm's runs set the divider window inside before the sample: divout low
# then high, and clkr1 once before clkr0 takes divout high
GM_WINDOW       = ((0.5e-9, "clkr0"), (1.0e-9, "clkr1"), (2.0e-9, "clkr0"))
GM_DIVOUT       = 1.5e-9
GM_CLOCK        = 0.2e-9

# integral path steps
CTRL_STEP       = 16
CTRL_EDGE       = 20e-9
MIRROR_RUN      = 1000e-9
BYPASS_RUN      = 100e-9
RELEASE_AFTER   = 20e-9

# loss and start runs
LOSS_FIRST      = 2e-9
LOSS_CYCLES     = 4
LOSS_AFTER      = 90e-9
START_EDGE      = 5e-9
START_RUN       = 300e-9
RATIO           = 16

FIGURES = ("lock_time_us", "relock_time_us", "bandwidth_mhz", "peaking_db", "beta_trimmed", "trim")


class MeasureError(Exception):
    pass


# ============================================================================
# Waveform measures
# ============================================================================

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, least=6):
    """Frequency from the least-squares period of the rising edges after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges after {start * 1e9:.2f} ns, "
                           f"{least} needed for a frequency")
    slope, _ = np.polyfit(np.arange(len(edges)), edges, 1)
    if not slope > 0:
        raise MeasureError("edges do not advance")
    return 1.0 / slope


def rising_slope(time, value, level, start, span=10e-12):
    """Mean slope (V/s) of value at its rising crossings of level after start."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges + span <= time[-1])]
    if len(edges) < 2:
        raise MeasureError("fewer than two rising edges for a slope")
    slopes = (np.interp(edges + span, time, value) - np.interp(edges - span, time, value)) / (2 * span)
    return float(np.mean(slopes))


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral over [{start:.3e}, {stop:.3e}] s outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def first_crossing(time, value, level, after, rising=True):
    edges = crossings(time, value, level, rising)
    edges = edges[edges >= after]
    if not len(edges):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {after * 1e9:.2f} ns")
    return float(edges[0])


def time_constant(time, value, start, initial, final):
    """Time from start until value has gone 63.2 % of the way from initial to final."""
    if final == initial:
        raise MeasureError("no step to take a time constant from")
    level = initial + (1.0 - math.exp(-1.0)) * (final - initial)
    return first_crossing(time, value, level, start, rising=final > initial) - start


def settle_time(time, value, start, final, tolerance):
    """Time from start after which value stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("value not settled by the end of the run")
    return float(time[last + 1] - start)


def edge_shift(reference, shifted, after):
    """Shift of each edge after `after`, paired with the nearest reference edge."""
    reference = np.asarray(reference, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    if len(reference) < 2:
        raise MeasureError("too few reference edges")
    period = float(np.median(np.diff(reference)))
    pairs = []
    for when in shifted[shifted >= after]:
        nearest = reference[np.argmin(np.abs(reference - when))]
        if abs(when - nearest) > period / 2:
            raise MeasureError("an edge moved by more than half a period")
        pairs.append((nearest, when - nearest))
    if not pairs:
        raise MeasureError("no edges after the kick")
    return np.array(pairs)


def interpolate_at_zero(x, y):
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    y = np.asarray(y, dtype=float)[order]
    if not x[0] <= 0.0 <= x[-1]:
        raise MeasureError("zero lies outside the measured points")
    return float(np.interp(0.0, x, y))


def preset_band(low, high, target):
    """Band whose range holds target, nearest its geometric centre."""
    if len(low) != 8 or len(high) != 8:
        raise MeasureError("eight bands needed")
    holding = [band for band in range(8)
               if min(low[band], high[band]) <= target <= max(low[band], high[band])]
    if not holding:
        raise MeasureError(f"no band holds {target / 1e6:.0f} MHz")
    return min(holding, key=lambda band: abs(math.log(math.sqrt(low[band] * high[band]) / target)))


def code_for(codes, hz, target):
    """DAC code at target, interpolated in the first rising segment that holds it.

    A segment boundary may step back by a fraction of an LSB, so the law is
    only required to rise from end to end.
    """
    codes = np.asarray(codes, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if len(codes) != len(hz) or len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must rise and match the frequencies")
    if not hz[-1] > hz[0]:
        raise MeasureError("ring frequency does not rise with the DAC code")
    for index in range(len(codes) - 1):
        if hz[index] <= target <= hz[index + 1] and hz[index + 1] > hz[index]:
            share = (target - hz[index]) / (hz[index + 1] - hz[index])
            return float(codes[index] + share * (codes[index + 1] - codes[index]))
    raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the band")


def band_point(low, high, target):
    """Band and a DAC code for a frequency, assuming a linear law within the band."""
    band = preset_band(low, high, target)
    share = (target - low[band]) / (high[band] - low[band])
    return band, int(round(min(max(share, 0.0), 1.0) * 127))


# ============================================================================
# Block measures
# ============================================================================

def window_edges(time, waves, vdd, start):
    """Lead of A and lag of B about the target taps edge that they bracket."""
    level = vdd / 2
    a = first_crossing(time, waves["wina"], level, start)
    b = first_crossing(time, waves["winb"], level, a)
    edges = crossings(time, waves["taps"], level)
    after = edges[edges > a]
    if not len(after):
        raise MeasureError("no taps edge after window A")
    target = float(after[0])
    if not b > target:
        raise MeasureError("window B rises before the target edge")
    return target - a, b - target


def kick_response(runs, vdd, rise, stop):
    """Edge advance per coulomb and its time constant, from runs none, early and late."""
    level = vdd / 2
    time, waves = runs["none"]
    reference = crossings(time, waves["tap0"], level)
    leak = integral(time, waves["prop"], rise, stop)
    found = {}
    for name in ("early", "late"):
        time, waves = runs[name]
        charge = integral(time, waves["prop"], rise, stop) - leak
        start = first_crossing(time, waves["pulse"], level, rise)
        end = first_crossing(time, waves["pulse"], level, start, rising=False)
        kick_time = 0.5 * (start + end)
        shifts = edge_shift(reference, crossings(time, waves["tap0"], level), kick_time)
        advance = -shifts[:, 1]
        final = float(np.mean(advance[-4:]))
        if len(advance) < 8 or np.ptp(advance[-4:]) > 0.05 * abs(final):
            raise MeasureError(f"{name} kick: edge advance not settled by the end of the run")
        tau = time_constant(shifts[:, 0], advance, kick_time, 0.0, final)
        found[name] = {"charge": charge, "advance": final, "tau": tau}
    ratios = [found[name]["advance"] / found[name]["charge"] for name in ("early", "late")]
    if ratios[0] * ratios[1] <= 0:
        raise MeasureError("early and late kicks move the edge the same way")
    return {"kick_s_per_c": float(np.mean(ratios)),
            "vctl_tau_s": float(np.mean([found[name]["tau"] for name in ("early", "late")])),
            "full_scale_c": float(np.mean([abs(found[name]["charge"]) for name in ("early", "late")])),
            "early_c": found["early"]["charge"], "late_c": found["late"]["charge"]}


def gm_point(time, waves, vdd, edge, stop):
    """Held error at the gm pulse, the charge into V_ctl, and the pulse timing."""
    level = vdd / 2
    start = first_crossing(time, waves["pulse"], level, edge)
    end = first_crossing(time, waves["pulse"], level, start, rising=False)
    sample = first_crossing(time, waves["ckn"], level, edge, rising=False)
    if not sample < start:
        raise MeasureError("the gm pulse starts before the sampling instant")
    for flag in ("early", "late"):
        if np.interp(start, time, waves[flag]) > level:
            raise MeasureError(f"the qualifier reads {flag} at the gm pulse")
    vmid = float(np.interp(start, time, waves["vmid"]))
    return {"error_v": float(np.interp(start, time, waves["vs"])) - vmid,
            "charge_c": integral(time, waves["prop"], edge, stop),
            "vmid_v": vmid, "pulse_start_s": start - sample, "pulse_width_s": end - start}


def trim_slope(trim, points):
    """Charge per volt between the two points of one trim."""
    if len(points) != 2:
        raise MeasureError(f"trim {trim}: two points needed, {len(points)} given")
    low, high = sorted(points, key=lambda point: point["error_v"])
    if not high["error_v"] > low["error_v"]:
        raise MeasureError(f"trim {trim}: both points at the same held error")
    return (high["charge_c"] - low["charge_c"]) / (high["error_v"] - low["error_v"])


def trim_gains(pairs, reference):
    """Small-signal charge per volt at each trim, relative to the reference trim."""
    slopes = {trim: trim_slope(trim, points) for trim, points in pairs.items()}
    missing = sorted(set(range(16)) - set(slopes))
    if missing:
        raise MeasureError(f"no gain at trims {missing}")
    if slopes[reference] == 0:
        raise MeasureError("no gain at the reference trim")
    return [float(slopes[trim] / slopes[reference]) for trim in range(16)]


def step_response(time, value, edge, run):
    """Initial and final level and the 63 % time constant of a step at edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = (time >= 0.5 * edge) & (time <= edge)
    if not np.any(before):
        raise MeasureError("no points before the step")
    initial = float(np.mean(value[before]))
    final = float(np.interp(edge + run, time, value))
    check = float(np.interp(edge + 0.9 * run, time, value))
    if abs(final - check) > 0.02 * abs(final - initial):
        raise MeasureError("step response not settled by the end of the run")
    return {"initial": initial, "final": final,
            "tau_s": time_constant(time, value, edge, initial, final)}


def loss_delay(time, reference, loss, vdd):
    """Last reference rising edge to the loss flag; a flag while it runs fails."""
    level = vdd / 2
    edges = crossings(time, reference, level)
    if not len(edges):
        raise MeasureError("no reference edges")
    last = float(edges[-1])
    flags = crossings(time, loss, level)
    if np.any(flags < last):
        raise MeasureError("loss flagged while the reference runs")
    if not len(flags):
        raise MeasureError("no loss flag after the last reference edge")
    return float(flags[0]) - last


def start_times(time, waves, vdd, edge, vctl_final, tail=10e-9):
    """Enable to the bias at 90 %, to V_ctl within 2 % of its steady value,
    and to the ring's first edge, which must be followed by a running ring."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, waves["tap0"], vdd / 2)
    edges = edges[edges >= edge]
    if len(edges) < 5:
        raise MeasureError(f"the ring gave {len(edges)} edges after enable")
    found = {"ring_s": float(edges[0]) - edge}
    late = time >= time[-1] - tail
    initial = float(np.interp(edge, time, waves["ibias"]))
    final = float(np.mean(np.asarray(waves["ibias"])[late]))
    level = initial + 0.9 * (final - initial)
    found["bias_s"] = first_crossing(time, waves["ibias"], level, edge, rising=final > initial) - edge
    found["vctl_s"] = settle_time(time, waves["vctl"], edge, vctl_final, 0.02 * abs(vctl_final))
    return found


# ============================================================================
# Deck text
# ============================================================================

def rail_start(vdd):
    """tap0 held low for the operating point, with every other tap and band
    plate seeded at the level that tap0 low gives it.

    The hold resistors' body (res_xhigh_po) turns negative above about
    115 V, which gives the ring a second operating point with one plate at
    over 100 V, where the transient then rests. The seeds keep Newton from
    it and leave the operating point unchanged where it was found before.
    """
    levels = {0: 0.0, 1: vdd, 2: 0.0}
    seeds = [f"v(tap1)={vdd:.4g}", "v(tap2)=0"]
    seeds += [f"v(xring.xstage{stage}.sw{bit})={level:.4g}"
              for stage, level in levels.items() for bit in range(3)]
    return ".ic v(tap0)=0\n.nodeset " + " ".join(seeds)


def code_levels(code):
    if not 0 <= code <= 127:
        raise MeasureError(f"DAC code {code} outside 0 to 127")
    levels = {f"therm{k}": int(code // 16 > k) for k in range(7)}
    levels.update({f"bin{j}": (code % 16) >> j & 1 for j in range(4)})
    return levels


def bits(name, value, count):
    return {f"{name}{bit}": value >> bit & 1 for bit in range(count)}


def drivers(levels, vdd):
    """A kit buffer on each logic input, from a level or a list of (time, level)."""
    lines = []
    for pin, level in levels.items():
        if isinstance(level, (list, tuple)):
            points = " ".join(f"{when:.6e} {value * vdd:.4g}" for when, value in level)
            source = f"pwl({points})"
        else:
            source = f"{level * vdd:.4g}"
        lines.append(f"v_{pin:<10} {pin}_in 0 {source}")
        lines.append(f"xb_{pin:<9} {pin}_in 0 0 vdd vdd {pin:<10} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def step_levels(before, after, when, edge=50e-12):
    """Logic inputs that change from `before` to `after` at `when`."""
    levels = {}
    for pin in before:
        if before[pin] == after[pin]:
            levels[pin] = before[pin]
        else:
            levels[pin] = [(0.0, before[pin]), (when, before[pin]), (when + edge, after[pin])]
    return levels


def reference_points(vdd, rises=(), start_high=True, fall_at=1e-9):
    """PWL text of the reference source: high, one fall, then the given rising edges."""
    points = [(0.0, 1.0 if start_high else 0.0)]
    if start_high:
        points += [(fall_at, 1.0), (fall_at + REF_EDGE, 0.0)]
    for rise in rises:
        fall = rise + REF_EDGE + REF_HIGH
        points += [(rise, 0.0), (rise + REF_EDGE, 1.0), (fall, 1.0), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{when:.6e} {level * vdd:.4g}" for when, level in points)


# ============================================================================
# Runs
# ============================================================================

class ModelBench:

    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.vdd = float(vdd)
        self.kit = self.folder / "kit.sp"
        self.kit.write_text(spice.kit_cells(KIT, self.netlist.read_text()))
        self.cpu = {}
        self.lock = threading.Lock()
        self.slots = threading.BoundedSemaphore(WIDTH)
        self.pool = concurrent.futures.ThreadPoolExecutor(WIDTH)
        self.side = concurrent.futures.ThreadPoolExecutor(1)
        self.queued = {}

    def close(self):
        """Cancel the runs not yet started and wait for those that are."""
        for pool in (self.side, self.pool):
            pool.shutdown(wait=True, cancel_futures=True)

    def each(self, jobs):
        """Run jobs side by side, WIDTH at a time; returns their results in order.

        Only the main thread calls this: a job runs its decks itself. The first
        failure in order is raised once the queued jobs are cancelled and the
        running ones have ended.
        """
        futures = [self.pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        finally:
            for future in futures:
                future.cancel()
            concurrent.futures.wait(futures)

    def add_cpu(self, part, seconds):
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + seconds

    def simulate(self, part, name, template, values, vectors):
        """One deck in its own folder; returns time and the named vectors."""
        folder = self.folder / part / name
        folder.mkdir(parents=True, exist_ok=True)
        probes = " ".join(vectors.values())
        text = fill((BENCHES / template).read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "KITCELLS": self.kit,
            "DATA": "wave.dat", "VECTORS": probes, **values})
        deck = folder / "deck.sp"
        deck.write_text(text)
        with self.slots:
            self.add_cpu(part, spice.run(deck, folder))
        return spice.read_wrdata(folder / "wave.dat", tuple(vectors))

    def early(self):
        """Queue the runs that need nothing measured, loss, start and divider,
        one after another on a side thread; their parts take the results up.

        They fill the slot that the two band chains leave free, and every run
        takes one of the WIDTH slots, so no more than WIDTH run at a time.
        """
        for part, job in (("loss", self.loss_run), ("start", self.start_run),
                          ("divider", self.divider_run)):
            self.queued[part] = self.side.submit(job)

    def taken(self, part, job):
        """The result of a part's queued run, or of the run made now."""
        future = self.queued.pop(part, None)
        return future.result() if future is not None else job()

    def base_levels(self, band, code, acq=1):
        levels = {"bias_en": 1, "acq": acq}
        levels.update(bits("band", band, 3))
        levels.update(code_levels(code))
        return levels

    # ------------------------------------------------------------------------
    # Ring frequency
    # ------------------------------------------------------------------------

    def ring(self, part, band, code, fast_hz, slow_hz, settle=RING_SETTLE, periods=RING_PERIODS):
        """Ring frequency at a band and code, V_ctl settled through the bypass."""
        stop = settle + (periods + 1) / slow_hz
        values = {
            "DRIVERS": drivers(self.base_levels(band, code), self.vdd),
            "START": rail_start(self.vdd),
            "STEP": "5p", "STOP": f"{stop:.4e}", "TMAX": f"{1 / (STEPS_PER_CYCLE * fast_hz):.4e}",
        }
        time, waves = self.simulate(part, f"band{band}_code{code:03d}", "model_ring.sp", values,
                                    {"tap0": "v(tap0)", "vctl": "v(vctl)", "iint": "v(iint)"})
        hz = frequency(time, waves["tap0"], self.vdd / 2, settle)
        keep = time >= settle
        return hz, float(np.mean(waves["vctl"][keep])), float(np.mean(waves["iint"][keep]))

    def bands(self, parameters):
        low, high = [0.0] * 8, [0.0] * 8

        # Each run is sized from the last one of its code, band 0 at code 0
        # from a guess that holds at every corner, band 0 at code 127 from
        # that run. Lower bands run about 13 % slower. The chains of codes 0
        # and 127 then run side by side.
        def chain(code, result, bands, fast, slow):
            for band in bands:
                result[band] = self.ring("bands", band, code, fast, slow, BAND_SETTLE, BAND_PERIODS)[0]
                fast, slow = 1.2 * result[band], 0.8 * result[band]

        chain(0, low, [0], 2.1e9, 0.5e9)
        self.each([lambda: chain(0, low, range(1, 8), 1.2 * low[0], 0.8 * low[0]),
                   lambda: chain(127, high, range(8), 2.0 * low[0], low[0])])
        parameters.band_low_hz = low
        parameters.band_high_hz = high
        parameters.band = preset_band(low, high, TARGET_HZ)

    def dac_point(self, parameters, code):
        band = parameters.band
        estimate = parameters.band_low_hz[band] + code / 127 * (
            parameters.band_high_hz[band] - parameters.band_low_hz[band])
        return self.ring("dac", band, code, 1.2 * estimate, 0.85 * estimate)

    def dac_points(self, parameters, codes):
        """dac_point at each code, side by side."""
        codes = list(codes)
        return dict(zip(codes, self.each([functools.partial(self.dac_point, parameters, code)
                                          for code in codes])))

    def dac_sweep(self, parameters):
        points = self.dac_points(parameters, CODES)
        self.lock_code = code_for(CODES, [points[code][0] for code in CODES], TARGET_HZ)

        # The ring's frequency bends with V_ctl, and a chord over 16 codes lies
        # up to about 500 ppm below it at tt, which moves the model's lock code
        # off the ring's. Codes around the lock take that out. The two codes
        # that the delta-sigma dithers between must both be in the table,
        # because the DAC's step at a 16-code boundary can be far from one
        # LSB (code 47 to 48 steps back at ff).
        centre = int(round(self.lock_code))
        points.update(self.dac_points(parameters, [
            centre + step for step in LOCK_CODES
            if 0 < centre + step < 127 and centre + step not in points]))
        lock_code = code_for(sorted(points), [points[code][0] for code in sorted(points)],
                             TARGET_HZ)
        points.update(self.dac_points(parameters, [
            code for code in (math.floor(lock_code), math.floor(lock_code) + 1)
            if 0 <= code <= 127 and code not in points]))
        codes = sorted(points)
        hz = [points[code][0] for code in codes]
        vctl = [points[code][1] for code in codes]
        parameters.dac_codes = codes
        parameters.ring_hz = hz
        parameters.dac_vctl_v = vctl
        parameters.dac_iint_v = [points[code][2] for code in codes]
        parameters.dac_lsb_hz = (points[96][0] - points[32][0]) / 64
        parameters.dac_step_63_64_lsb = (points[64][0] - points[63][0]) / parameters.dac_lsb_hz
        self.lock_code = code_for(codes, hz, TARGET_HZ)
        parameters.vctl_lock_v = float(np.interp(self.lock_code, codes, vctl))

    # ------------------------------------------------------------------------
    # Held slope, sampler rails and window edges
    # ------------------------------------------------------------------------

    def loaded(self, part, name, hz, levels, rises=(), stop=None):
        """Loaded ring from its operating point, reference falling at 1 ns."""
        stop = stop or LOADED_SETTLE + (LOADED_PERIODS + 1) / (0.8 * hz)
        values = {
            "DRIVERS": drivers(levels, self.vdd),
            "REFERENCE": reference_points(self.vdd, rises),
            "START": rail_start(self.vdd),
            "STEP": "5p", "STOP": f"{stop:.4e}", "TMAX": f"{1 / (STEPS_PER_CYCLE * 1.1 * hz):.4e}",
        }
        vectors = {"tap0": "v(tap0)", "taps": "v(taps)", "vs": "v(vs)", "vmid": "v(vmid)",
                   "vctl": "v(vctl)", "ckn": "v(xsampling.ckn)", "pulse": "v(pulse)", "prop": "i(vprop)",
                   "wina": "v(xsampling.wina)", "winb": "v(xsampling.winb)"}
        return self.simulate(part, name, "model_osc.sp", values, vectors)

    def osc_levels(self, band, code, acq=1, divout=0, prop_en=0):
        levels = self.base_levels(band, code, acq)
        levels.update({"mode": 0, "prop_en": prop_en, "loss": 0, "gate_en": 0, "divout": divout})
        levels.update(bits("trim", TRIM, 4))
        return levels

    def slopes(self, parameters, targets=SLOPE_HZ):
        low, high = parameters.band_low_hz, parameters.band_high_hz
        jobs = []
        for target in targets:
            if target == TARGET_HZ:
                band, code = parameters.band, int(round(self.lock_code))
            else:
                try:
                    band, code = band_point(low, high, target)
                except MeasureError:
                    # the nearest end of the range stands in, and its own frequency is kept
                    band = int(np.argmax(high)) if target > TARGET_HZ else int(np.argmin(low))
                    code = 127 if target > TARGET_HZ else 0
                    print(f"model: {target / 1e9:.1f} GHz outside every band, slope taken at "
                          f"band {band} code {code}", file=sys.stderr)
            levels = self.osc_levels(band, code)
            if target == TARGET_HZ:
                rise = LOADED_SETTLE + 2.3 / target
                levels["divout"] = [(0.0, 0), (rise, 0), (rise + 50e-12, 1)]
            jobs.append(functools.partial(self.loaded, "slopes", f"f{target / 1e9:.1f}", target,
                                          levels))
        measured, slopes = [], []
        for target, (time, waves) in zip(targets, self.each(jobs)):
            window = target == TARGET_HZ
            hz = frequency(time, waves["tap0"], self.vdd / 2, LOADED_SETTLE)
            keep = time >= LOADED_SETTLE
            vmid = float(np.mean(waves["vmid"][keep]))
            measured.append(hz)
            slopes.append(rising_slope(time, waves["vs"], vmid, LOADED_SETTLE))
            if window:
                parameters.held_min_v = float(np.min(waves["vs"][keep]))
                parameters.held_max_v = float(np.max(waves["vs"][keep]))
                early, late = window_edges(time, waves, self.vdd, LOADED_SETTLE)
                parameters.window_early_s, parameters.window_late_s = early, late
                parameters.window_hz = hz
        parameters.slope_hz = measured
        parameters.slope_v_per_s = slopes

    # ------------------------------------------------------------------------
    # Charge kick on V_ctl
    # ------------------------------------------------------------------------

    def kick(self, parameters):
        band, code = parameters.band, int(round(self.lock_code))
        rise = KICK_AT
        stop = KICK_AT + KICK_AFTER
        cases = (("none", 0, 0), ("early", 0, 1), ("late", 1, 1))
        jobs = [functools.partial(self.loaded, "kick", name, TARGET_HZ,
                                  self.osc_levels(band, code, acq=0, divout=divout, prop_en=prop_en),
                                  rises=[rise], stop=stop)
                for name, divout, prop_en in cases]
        runs = dict(zip([name for name, _, _ in cases], self.each(jobs)))
        result = kick_response(runs, self.vdd, rise, stop)
        parameters.kick_s_per_c = result["kick_s_per_c"]
        parameters.vctl_tau_s = result["vctl_tau_s"]
        parameters.gm_full_scale_c = result["full_scale_c"]
        self.kick_charges = (result["early_c"], result["late_c"])

    # ------------------------------------------------------------------------
    # Transconductor at the loop's operating point
    # ------------------------------------------------------------------------

    def gm_case(self, name, code, trim, taps):
        levels = self.base_levels(0, code, acq=0)
        for pin in ("band0", "band1", "band2"):
            del levels[pin]
        # Sampling mode with the divider window set inside, because in
        # sub-sampling the window reads the level on taps itself
        levels.update({"mode": 0, "prop_en": 1, "loss": 0,
                       "divout": [(0.0, 0), (GM_DIVOUT, 0), (GM_DIVOUT + 50e-12, 1)]})
        for pin in ("clkr0", "clkr1"):
            points = [(0.0, 0)]
            for when, clock in GM_WINDOW:
                if clock == pin:
                    points += [(when, 0), (when + 50e-12, 1), (when + GM_CLOCK, 1),
                               (when + GM_CLOCK + 50e-12, 0)]
            levels[pin] = points
        levels.update(bits("trim", trim, 4))
        values = {
            "DRIVERS": drivers(levels, self.vdd),
            "REFERENCE": reference_points(self.vdd, [GM_EDGE]),
            "TAPS": f"{taps:.6f}",
            "STEP": "5p", "STOP": f"{GM_EDGE + GM_AFTER:.4e}", "TMAX": "20p",
        }
        vectors = {"vs": "v(vs)", "vmid": "v(vmid)", "ckn": "v(xsampling.ckn)", "pulse": "v(pulse)",
                   "prop": "i(vprop)", "early": "v(early)", "late": "v(late)"}
        time, waves = self.simulate("gm", name, "model_gm.sp", values, vectors)
        return gm_point(time, waves, self.vdd, GM_EDGE, GM_EDGE + GM_AFTER)

    def gm(self, parameters, trims=range(16)):
        """gm's table at trim 8, and the gain of the given trims against trim 8's."""
        code = int(round(self.lock_code))
        middle = self.vdd / 2

        # The held error differs from the tracked one by the pedestals, so a
        # pilot edge at mid-rail centres the sweep. Each point keeps the
        # error that was actually held.
        pilot = self.gm_case("pilot", code, TRIM, middle)
        self.gm_offset = offset = pilot["error_v"]
        points = self.gm_cases([(f"trim{TRIM:02d}_{error * 1e3:+04.0f}mv", code, TRIM,
                                 middle + error - offset) for error in GM_ERRORS])
        errors = [point["error_v"] for point in points]
        charges = [point["charge_c"] for point in points]
        order = np.argsort(errors)
        parameters.gm_error_v = [float(errors[index]) for index in order]
        parameters.gm_charge_c = [float(charges[index]) for index in order]
        parameters.gm_zero_charge_c = interpolate_at_zero(errors, charges)
        parameters.vmid_v = float(np.mean([point["vmid_v"] for point in points]))
        parameters.pulse_start_s = pilot["pulse_start_s"]
        parameters.pulse_width_s = pilot["pulse_width_s"]
        self.gm_reference = [point for point, error in zip(points, GM_ERRORS)
                             if abs(error) == TRIM_ERROR]

        trims = list(trims)
        if trims:
            others = [trim for trim in trims if trim != TRIM]
            found = self.gm_cases([case for trim in others for case in self.pair_cases(trim)])
            pairs = {trim: found[2 * index:2 * index + 2] for index, trim in enumerate(others)}
            if TRIM in trims:
                pairs[TRIM] = self.gm_reference
            parameters.gm_trim_gain = trim_gains(pairs, TRIM)

    def gm_cases(self, cases):
        """gm_case at each (name, code, trim, taps), side by side."""
        return self.each([functools.partial(self.gm_case, *case) for case in cases])

    def pair_cases(self, trim):
        """Two held errors either side of zero at one trim."""
        code = int(round(self.lock_code))
        middle = self.vdd / 2
        return [(f"trim{trim:02d}_{sign * TRIM_ERROR * 1e3:+04.0f}mv", code, trim,
                 middle + sign * TRIM_ERROR - self.gm_offset) for sign in (-1, 1)]

    def gm_pair(self, trim):
        if trim == TRIM:
            return self.gm_reference
        return self.gm_cases(self.pair_cases(trim))

    def gm_trim(self, trim):
        """gm's small-signal gain at one trim against trim 8's."""
        return float(trim_slope(trim, self.gm_pair(trim)) / trim_slope(TRIM, self.gm_reference))

    # ------------------------------------------------------------------------
    # Integral path
    # ------------------------------------------------------------------------

    def ctrl(self, parameters):
        code = int(round(self.lock_code))
        upper = min(code + CTRL_STEP, 127)
        vectors = {"vctl": "v(vctl)", "lpg": "v(xctrl.lpg)", "filt": "v(xctrl.filt)"}
        before, after = self.base_levels(0, code, acq=0), self.base_levels(0, upper, acq=0)
        for levels in (before, after):
            for pin in ("band0", "band1", "band2"):
                del levels[pin]

        # mirror pole, acq low
        mirror_values = {"DRIVERS": drivers(step_levels(before, after, CTRL_EDGE), self.vdd),
                         "STEP": "0.1n", "STOP": f"{CTRL_EDGE + MIRROR_RUN:.4e}", "TMAX": "1n"}

        # bypass, acq high
        before["acq"] = after["acq"] = 1
        bypass_values = {"DRIVERS": drivers(step_levels(before, after, CTRL_EDGE), self.vdd),
                         "STEP": "5p", "STOP": f"{CTRL_EDGE + BYPASS_RUN:.4e}", "TMAX": "50p"}

        # release of the bypass at a steady code
        levels = dict(before)
        levels["acq"] = [(0.0, 1), (CTRL_EDGE, 1), (CTRL_EDGE + 50e-12, 0)]
        release_values = {"DRIVERS": drivers(levels, self.vdd),
                          "STEP": "5p", "STOP": f"{CTRL_EDGE + RELEASE_AFTER:.4e}", "TMAX": "50p"}

        mirror_run, bypass_run, release_run = self.each([
            functools.partial(self.simulate, "ctrl", name, "model_ctrl.sp", values, vectors)
            for name, values in (("mirror", mirror_values), ("bypass", bypass_values),
                                 ("release", release_values))])

        time, waves = mirror_run
        mirror = step_response(time, waves["vctl"], CTRL_EDGE, MIRROR_RUN)
        lpg = step_response(time, waves["lpg"], CTRL_EDGE, MIRROR_RUN)
        parameters.mirror_tau_s = mirror["tau_s"]
        lpg_lsb = (lpg["final"] - lpg["initial"]) / (upper - code)

        time, waves = bypass_run
        parameters.bypass_tau_s = step_response(time, waves["vctl"], CTRL_EDGE, BYPASS_RUN)["tau_s"]

        time, waves = release_run
        moved = float(np.interp(CTRL_EDGE + RELEASE_AFTER, time, waves["lpg"])
                      - np.interp(CTRL_EDGE - 1e-9, time, waves["lpg"]))
        parameters.release_step_lsb = moved / lpg_lsb

    # ------------------------------------------------------------------------
    # Loss flag
    # ------------------------------------------------------------------------

    def loss(self, parameters):
        time, waves = self.taken("loss", self.loss_run)
        parameters.loss_delay_s = loss_delay(time, waves["ref"], waves["loss"], self.vdd)

    def loss_run(self):
        rises = [LOSS_FIRST + cycle * REF_PERIOD for cycle in range(LOSS_CYCLES)]
        clear_until = LOSS_FIRST + REF_HIGH / 2
        levels = {"loss_clear": [(0.0, 1), (clear_until, 1), (clear_until + 50e-12, 0)]}
        stop = rises[-1] + LOSS_AFTER
        values = {"DRIVERS": drivers(levels, self.vdd),
                  "REFERENCE": reference_points(self.vdd, rises, start_high=False),
                  "STEP": "10p", "STOP": f"{stop:.4e}", "TMAX": "100p"}
        return self.simulate("loss", "dropout", "model_loss.sp", values,
                             {"ref": "v(ref)", "loss": "v(loss)"})

    # ------------------------------------------------------------------------
    # Start from enable
    # ------------------------------------------------------------------------

    def startup(self, parameters):
        time, waves = self.taken("start", self.start_run)
        steady = float(np.interp(START_CODE, parameters.dac_codes, parameters.dac_vctl_v))
        result = start_times(time, waves, self.vdd, START_EDGE, steady)
        parameters.startup_s = result["ring_s"]
        self.start = result

    def start_run(self):
        levels = self.base_levels(START_BAND, START_CODE)
        levels["bias_en"] = [(0.0, 0), (START_EDGE, 0), (START_EDGE + 50e-12, 1)]
        values = {"DRIVERS": drivers(levels, self.vdd), "START": rail_start(self.vdd),
                  "STEP": "10p", "STOP": f"{START_EDGE + START_RUN:.4e}", "TMAX": "100p"}
        return self.simulate("start", "enable", "model_ring.sp", values,
                             {"tap0": "v(tap0)", "vctl": "v(vctl)", "ibias": "v(ibias)"})

    # ------------------------------------------------------------------------
    # Divider restart
    # ------------------------------------------------------------------------

    def divider(self, parameters):
        edges = self.taken("divider", self.divider_run)
        parameters.divider_latency_cycles = (edges.rise_times[0] - edges.load) * fit_divider.CLOCK_HZ

    def divider_run(self):
        folder = self.folder / "divider"
        folder.mkdir(exist_ok=True)
        try:
            with self.slots:
                edges = fit_divider.measure(folder, "divider", self.header, self.netlist,
                                            self.vdd, RATIO, "divider")
        except fit_divider.DividerFitError as error:
            raise MeasureError(f"divider: {error}") from error
        self.add_cpu("divider", edges.cpu_s)
        return edges


# ============================================================================
# Measurement at one corner
# ============================================================================

SOURCES = {
    "band_low_hz, band_high_hz, band":
        "benches/model_ring.sp, ring with tap buffers, DAC, ctrl and bias, codes 0 and 127 in every band, acq high",
    "dac_codes, ring_hz, dac_vctl_v, dac_iint_v, dac_lsb_hz, dac_step_63_64_lsb, vctl_lock_v":
        "benches/model_ring.sp in the preset band, acq high, codes around the lock code with both codes next to it",
    "slope_hz, slope_v_per_s, held_min_v, held_max_v, window_early_s, window_late_s, window_hz":
        "benches/model_osc.sp, loaded ring tracked by the sampler at about 0.6, 0.8 and 1.0 GHz",
    "kick_s_per_c, vctl_tau_s, gm_full_scale_c":
        "benches/model_osc.sp, one gm kick forced early or late by the qualifier against an unkicked run, acq low",
    "gm_error_v, gm_charge_c, gm_zero_charge_c, gm_trim_gain, vmid_v, pulse_start_s, pulse_width_s":
        "benches/model_gm.sp, a level through 1 kOhm at the sampler's taps input, held by the sampler; "
        "V_ctl on ctrl at the lock code, acq low, the ring's gates as 0.3 pF",
    "mirror_tau_s, bypass_tau_s, release_step_lsb":
        "benches/model_ctrl.sp, 16-code step at the lock code, acq low and high, and the bypass release; "
        "the ring's gates as 0.3 pF",
    "loss_delay_s": "benches/model_loss.sp, refbuf and refloss after four reference cycles",
    "startup_s": "benches/model_ring.sp, enable at band 4 and code 64, acq high",
    "divider_latency_cycles": "model/fit_divider.py, transistor divider at N = 16, restart load to divout rising",
}

PARTS = (("bands", "bands"), ("dac", "dac_sweep"), ("slopes", "slopes"), ("kick", "kick"),
         ("gm", "gm"), ("ctrl", "ctrl"), ("loss", "loss"), ("start", "startup"),
         ("divider", "divider"))


def measure(folder, header, netlist, vdd, corner, cpu=None, command=None):
    """Every block at one corner; returns the filled and checked Parameters."""
    bench = ModelBench(folder, header, netlist, vdd)
    parameters = table.Parameters(corner=corner, vdd=float(vdd))
    try:
        bench.early()
        for part, method in PARTS:
            getattr(bench, method)(parameters)
    finally:
        bench.close()
        if cpu is not None:
            cpu.update({part: bench.cpu[part] for part, _ in PARTS if part in bench.cpu})
    parameters.runs = dict(SOURCES)
    parameters.runs["command"] = command or f"benches/model_bench.py at corner {corner}"
    parameters.runs["startup"] = (f"bias at 90 % after {bench.start['bias_s'] * 1e9:.1f} ns, "
                                  f"V_ctl within 2 % after {bench.start['vctl_s'] * 1e9:.1f} ns")
    parameters.runs["kick"] = (f"forced early {bench.kick_charges[0] * 1e15:+.2f} fC, "
                               f"forced late {bench.kick_charges[1] * 1e15:+.2f} fC")
    return parameters.check()


def measure_lock(folder, header, netlist, vdd, corner, cpu=None, ratio=RATIO):
    """What the model's lock and a phase step at one ratio need, at one corner.

    The held slope is taken at 800 MHz alone, and gm's gain only at the trim
    that the model's calibration picks, which follows from the ring's tables
    alone. The other trim codes keep the RTL's trim law, which the lock does
    not use; runs["gm_trim_gain"] says so.
    """
    from model import loop_model

    bench = ModelBench(folder, header, netlist, vdd)
    parameters = table.Parameters(corner=corner, vdd=float(vdd))
    parts = (bench.bands, bench.dac_sweep, lambda values: bench.slopes(values, (TARGET_HZ,)),
             bench.kick, lambda values: bench.gm(values, ()), bench.ctrl, bench.loss,
             bench.startup, bench.divider)
    try:
        bench.early()
        for part in parts:
            part(parameters)
        parameters.gm_trim_gain = [value / 256 for value in loop_model.RTL_TRIM_LAW]
        try:
            trim = int(loop_model.locked_state(parameters, ratio)["trim"])
        except loop_model.ModelError as error:
            raise MeasureError(f"the model does not lock at N = {ratio}: {error}") from error
        parameters.gm_trim_gain[trim] = bench.gm_trim(trim)
    finally:
        bench.close()
        if cpu is not None:
            cpu.update(bench.cpu)
    parameters.runs = dict(SOURCES)
    parameters.runs["slope_hz, slope_v_per_s, held_min_v, held_max_v, window_early_s, "
                    "window_late_s, window_hz"] = \
        "benches/model_osc.sp, loaded ring tracked by the sampler at about 0.8 GHz alone"
    parameters.runs["gm_trim_gain"] = (f"trim {trim} measured as in the model bench; every "
                                       f"other code is the RTL's trim law, unused by the lock "
                                       f"at N = {ratio}")
    parameters.runs["command"] = f"benches/model_bench.py measure_lock at corner {corner}"
    parameters.runs["startup"] = (f"bias at 90 % after {bench.start['bias_s'] * 1e9:.1f} ns, "
                                  f"V_ctl within 2 % after {bench.start['vctl_s'] * 1e9:.1f} ns")
    parameters.runs["kick"] = (f"forced early {bench.kick_charges[0] * 1e15:+.2f} fC, "
                               f"forced late {bench.kick_charges[1] * 1e15:+.2f} fC")
    return parameters.check(), trim


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block measurements and loop figures")
    parser.add_argument("--write-case", metavar="PATH",
                        help="also write the measured table to PATH")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: missing sign-off environment: {error}", file=sys.stderr)
        return 2

    command = "python3 benches/model_bench.py" + (f" --write-case {args.write_case}" if args.write_case else "")
    cpu = {}
    try:
        parameters = measure(folder, header, netlist, vdd, corner, cpu,
                             f"{command}, run by signoff at corner {corner}")
        table.save(parameters, folder / "parameters.json")
        if args.write_case:
            table.save(parameters, args.write_case)
        values = loop_figures(parameters)
    except (SpiceError, MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        values = None

    if values is not None:
        for name in FIGURES:
            print(f"{name} = {values[name]:.6g}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_min = {seconds / 60:.3f}")
    total = sum(cpu.values()) + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_model_min = {total / 60:.3f}")
    return 0 if values is not None else 2


def loop_figures(parameters):
    """The loop model's figures; any failure of the model stops the bench."""
    try:
        from model import loop_model
        figures = loop_model.figures(parameters)
        for failure in figures["failures"]:
            print(f"model: {failure}, counted as {loop_model.RUN_LIMIT} cycles", file=sys.stderr)
        return {name: float(figures[name]) for name in FIGURES}
    except Exception as error:                                  # noqa: BLE001
        raise MeasureError(f"the loop model gave no figures: {type(error).__name__}: {error}") from error


if __name__ == "__main__":
    sys.exit(main())
