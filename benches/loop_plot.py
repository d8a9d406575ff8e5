#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_plot.py   Lock-transient plot of the settling run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_post  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Settling run, N = 16, typical corner")
    args = parser.parse_args(argv)

    time, waves = loop_post.read_wrdata(args.data)
    half = args.vdd / 2
    ref_edges = loop_post.crossings(time, waves["ref"], half)
    ring_edges = loop_post.crossings(time, waves["taps"], half)
    ring_period = np.median(np.diff(ref_edges)) / args.ratio
    delay = loop_post.locked_delay(ref_edges, ring_edges, ring_period)
    errors = loop_post.edge_errors(ref_edges, ring_edges, delay)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(1e6 * ref_edges, 1e12 * errors, ".-", markersize=3)
    axes[0].set_ylabel("edge error (ps)")
    axes[0].grid(True)
    axes[1].plot(1e6 * time, waves["vctl"])
    axes[1].set_ylabel("vctl (V)")
    axes[1].grid(True)
    axes[2].plot(1e6 * time, waves["mode"] / args.vdd, label="mode (1 = sub-sampling)")
    axes[2].plot(1e6 * time, 1.1 * waves["lock"] / args.vdd, label="lock")
    axes[2].set_ylabel("logic level")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="center right")
    axes[2].grid(True)
    axes[0].set_title(args.title)
    figure.tight_layout()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
