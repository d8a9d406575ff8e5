#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design_config.py   Sign-off configuration with the design benches
# ----------------------------------------------------------------------------
"""Writes a copy of signoff/pll.toml that also lists the design benches
benches/NAME.sp named in --benches, and with --loop-full the bench
lock_full, the whole transistor loop from the preset."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--benches", default="",
                        help="design benches benches/NAME.sp to add, separated by spaces or commas")
    parser.add_argument("--loop-full", action="store_true",
                        help="add lock_full, the settle bench's command with --stage full")
    args = parser.parse_args(argv)
    benches = [name for name in re.split(r"[\s,]+", args.benches.strip()) if name]
    if not benches and not args.loop_full:
        raise SystemExit("no design bench named")
    text = (ROOT / "signoff" / "pll.toml").read_text()
    for name in benches:
        if not (ROOT / "benches" / f"{name}.sp").exists():
            raise SystemExit(f"no deck benches/{name}.sp")
        text += f'\n[[bench]]\nname    = "{name}"\ndeck    = "benches/{name}.sp"\nminutes = 30\n'
    cells = re.search(r'name\s*=\s*"settle"\s*\ncommand\s*=.*?\n(cell\s*=\s*\[.*?\])', text, re.S)
    if args.loop_full and not cells:
        raise SystemExit("signoff/pll.toml: no cell list in the settle bench")
    if args.loop_full:
        text += ('\n[[bench]]\nname    = "lock_full"\ncommand = "python3 benches/settle.py --stage full"\n'
                 f"{cells.group(1)}\nminutes = 240\n")
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
