#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin_config.py   Sign-off configuration with behavioural stand-ins
# ----------------------------------------------------------------------------
"""Writes a copy of signoff/pll.toml whose cells are the behavioural stand-ins
of model/standins, except those named in --transistors, and which also lists
the design benches named in --benches."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def standin_config(text, transistors):
    def swap(match):
        name = match.group(1)
        if name in transistors:
            return match.group(0)
        return f'schematic = "model/standins/{name}.sp"'
    swapped, count = re.subn(r'schematic\s*=\s*"ip/(\w+)\.sp"', swap, text)
    if count == 0 and transistors is not None:
        raise ValueError("no ip/ schematic found in the configuration")
    return swapped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--transistors", default="",
                        help="blocks that stay transistors, separated by spaces or commas")
    parser.add_argument("--benches", default="",
                        help="design benches benches/NAME.sp to add, separated by spaces or commas")
    args = parser.parse_args(argv)
    transistors = set(re.split(r"[\s,]+", args.transistors.strip())) - {""}
    benches = [name for name in re.split(r"[\s,]+", args.benches.strip()) if name]
    text = standin_config((ROOT / "signoff" / "pll.toml").read_text(), transistors)
    for name in benches:
        if not (ROOT / "benches" / f"{name}.sp").exists():
            raise SystemExit(f"no deck benches/{name}.sp")
        text += f'\n[[bench]]\nname    = "{name}"\ndeck    = "benches/{name}.sp"\nminutes = 30\n'
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
