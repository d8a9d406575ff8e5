#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin_config.py   Sign-off configuration with behavioural stand-ins
# ----------------------------------------------------------------------------
"""Writes a copy of signoff/pll.toml whose cells are the behavioural stand-ins
of model/standins, except those named in --transistors."""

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
    if count == 0:
        raise ValueError("no ip/ schematic found in the configuration")
    return swapped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--transistors", default="",
                        help="blocks that stay transistors, separated by spaces or commas")
    args = parser.parse_args(argv)
    transistors = set(re.split(r"[\s,]+", args.transistors.strip())) - {""}
    text = (ROOT / "signoff" / "pll.toml").read_text()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(standin_config(text, transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
