#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_post.py   Band range and overlap from the ring sweep
# ----------------------------------------------------------------------------

import math
import os
import sys

BANDS = range(8)
CODES = (0, 127)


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


# ----------------------------------------------------------------------------
# Figures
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
# Main
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_sweep(os.path.join(folder, "ring_freq.txt")))
    except SweepError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
