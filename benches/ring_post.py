#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_post.py   Band range, overlap and drift from the ring bench
# ----------------------------------------------------------------------------

import math
import os
import sys

BANDS = range(8)
CODES = (0, 127)

# drift windows of the 400 ns run, seconds
START_WINDOW = (10e-9, 30e-9)
END_WINDOW = (380e-9, 400e-9)
MIN_EDGES = 5


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Return {(band, code): f_ghz} from the file the deck writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")

    if not lines or lines[0].split()[:3] != ["band", "code", "f_ghz"]:
        raise SweepError(f"{path}: missing header")

    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            band, code = int(fields[0]), int(fields[1])
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: unreadable line '{line}'")
        if len(fields) < 3 or fields[2] == "failed":
            raise SweepError(f"{path}:{number}: band {band} code {code} did not measure")
        try:
            frequency = float(fields[2])
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable frequency '{fields[2]}'")
        if not math.isfinite(frequency) or frequency <= 0:
            raise SweepError(f"{path}:{number}: bad frequency {frequency}")
        if (band, code) in table:
            raise SweepError(f"{path}:{number}: band {band} code {code} twice")
        table[(band, code)] = frequency

    missing = [(b, c) for b in BANDS for c in CODES if (b, c) not in table]
    if missing:
        raise SweepError(f"{path}: no result for {missing}")
    return table


def read_drift(status_path, wave_path):
    """Return (threshold_v, times, volts) of the drift run."""
    try:
        with open(status_path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise SweepError(f"cannot read {status_path}: {error}")
    if len(fields) != 4 or fields[0] != "threshold_v" or fields[2] != "tstop_s":
        raise SweepError(f"{status_path}: drift run did not complete")
    try:
        threshold, tstop = float(fields[1]), float(fields[3])
    except ValueError:
        raise SweepError(f"{status_path}: unreadable status '{' '.join(fields)}'")
    if not (math.isfinite(threshold) and threshold > 0 and tstop >= END_WINDOW[1] * 0.999):
        raise SweepError(f"{status_path}: bad status '{' '.join(fields)}'")

    try:
        with open(wave_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {wave_path}: {error}")
    times, volts = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, volt = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise SweepError(f"{wave_path}:{number}: unreadable line '{line}'")
        if len(fields) != 2 or not (math.isfinite(time) and math.isfinite(volt)):
            raise SweepError(f"{wave_path}:{number}: bad line '{line}'")
        if times and time <= times[-1]:
            raise SweepError(f"{wave_path}:{number}: time does not rise")
        times.append(time)
        volts.append(volt)
    if not times or times[-1] < END_WINDOW[1] * 0.999:
        raise SweepError(f"{wave_path}: waveform ends before {END_WINDOW[1] * 1e9:.0f} ns")
    return threshold, times, volts


# ----------------------------------------------------------------------------
# Range and overlap
# ----------------------------------------------------------------------------

def band_edges(table):
    """Return [(band, f_lo, f_hi)] with f_lo at code 0 and f_hi at code 127."""
    edges = []
    for band in BANDS:
        low, high = table[(band, 0)], table[(band, 127)]
        if high <= low:
            raise SweepError(f"band {band}: frequency does not rise with code "
                             f"({low:.4f} to {high:.4f} GHz)")
        edges.append((band, low, high))
    return edges


def overlap_pct(edges):
    """Least overlap of bands adjacent in frequency, in percent.

    Bands are ordered by f_lo, highest first. For each band k and the next
    lower band k+1 the overlap is (f_hi(k+1) - f_lo(k)) / f_lo(k).
    """
    ordered = sorted(edges, key=lambda edge: edge[1], reverse=True)
    overlaps = []
    for upper, lower in zip(ordered, ordered[1:]):
        overlaps.append(100.0 * (lower[2] - upper[1]) / upper[1])
    return min(overlaps)


def figures(table):
    edges = band_edges(table)
    result = {
        "fmin_ghz": min(low for _, low, _ in edges),
        "fmax_ghz": max(high for _, _, high in edges),
        "overlap_pct": overlap_pct(edges),
        "span_min_pct": min(100.0 * (high / low - 1) for _, low, high in edges),
    }
    for band, low, high in edges:
        result[f"f_lo_b{band}_ghz"] = low
        result[f"f_hi_b{band}_ghz"] = high
    return result


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def rising_edges(times, volts, threshold):
    """Times of the rising crossings of threshold, linearly interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def window_frequency(edges, window):
    """Mean frequency of the rising edges inside window, in Hz."""
    inside = [edge for edge in edges if window[0] <= edge <= window[1]]
    if len(inside) < MIN_EDGES:
        raise SweepError(f"{len(inside)} rising edges from {window[0] * 1e9:.0f} to "
                         f"{window[1] * 1e9:.0f} ns, need {MIN_EDGES}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def drift(threshold, times, volts):
    """Frequency at the end of the run against its start, in ppm, and the start in MHz."""
    edges = rising_edges(times, volts, threshold)
    start = window_frequency(edges, START_WINDOW)
    end = window_frequency(edges, END_WINDOW)
    return 1e6 * (end / start - 1), start / 1e6


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_sweep(os.path.join(folder, "ring_freq.txt")))
        threshold, times, volts = read_drift(os.path.join(folder, "ring_drift.txt"),
                                             os.path.join(folder, "ring_drift_wave.txt"))
        result["drift_ppm"], result["f_drift_start_mhz"] = drift(threshold, times, volts)
    except SweepError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
