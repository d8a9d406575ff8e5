#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Logic bench: pll_logic against the sampled loop model
# ----------------------------------------------------------------------------

import argparse
import ast
import json
import os
import pathlib
import sys

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cocotb" / "logic_bench.py"
TABLE  = ROOT / "tests" / "cases" / "model_parameters_tt.json"
MODULE = "logic_bench"
TOP    = "pll_logic"

FIELDS = {"case": str, "passed": bool, "reason": str, "miscounts": int, "escapes": int,
          "edges": int}


class ResultError(Exception):
    pass


# ============================================================================
# Case list
# ============================================================================

def case_names(path=CASES):
    """Names of the module's functions decorated with bench_case, in order."""
    tree = ast.parse(pathlib.Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            if any(isinstance(d, ast.Name) and d.id == "bench_case" for d in node.decorator_list):
                names.append(node.name)
    if not names:
        raise ResultError(f"{path}: no bench cases")
    return names


# ============================================================================
# Results
# ============================================================================

def summarise(text, names):
    """Failed cases [(name, reason)] and the sum of miscount escapes.

    Every name must have exactly one well-formed record, and no other case
    may appear.
    """
    records = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise ResultError(f"results line {number} is not JSON")
        if not isinstance(record, dict) or set(record) != set(FIELDS):
            raise ResultError(f"results line {number} has fields {sorted(record)}")
        for key, kind in FIELDS.items():
            value = record[key]
            if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
                raise ResultError(f"results line {number}: {key} is not {kind.__name__}")
            if kind is int and value < 0:
                raise ResultError(f"results line {number}: {key} is negative")
        name = record["case"]
        if name not in names:
            raise ResultError(f"results line {number}: unknown case {name}")
        if name in records:
            raise ResultError(f"results line {number}: case {name} twice")
        if record["escapes"] > record["miscounts"]:
            raise ResultError(f"results line {number}: more escapes than miscounts")
        records[name] = record

    missing = [name for name in names if name not in records]
    if missing:
        raise ResultError("no result for " + ", ".join(missing))
    failed = [(name, records[name]["reason"] or "failed")
              for name in names if not records[name]["passed"]]
    escapes = sum(record["escapes"] for record in records.values())
    return failed, escapes


def report(failed, escapes):
    lines = [f"miss {name}: " + reason.replace("=", " is ") for name, reason in failed]
    lines.append(f"failures = {len(failed)}")
    lines.append(f"miscount_escapes = {escapes}")
    return "\n".join(lines)


# ============================================================================
# Simulation
# ============================================================================

def simulate(folder, cases, parameters, rtl=ROOT / "rtl"):
    """Build the RTL and run the cases; returns the results text and the
    number of cases and failures in cocotb's own report."""
    from cocotb_tools.runner import get_results, get_runner

    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise ResultError(f"no RTL under {rtl}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)

    environment = {"LOGIC_BENCH_RESULTS": str(results),
                   "LOGIC_BENCH_PARAMETERS": str(pathlib.Path(parameters).resolve())}

    # The runner hands its own sys.path to the simulator as PYTHONPATH. It is
    # set to the project root and the cases' folder, so that the cases find
    # the model package and harness and nothing of benches/. Under pytest the runner also exits on the first
    # failed case, so the bench runs it as if outside and counts failures
    # itself.
    saved_path = list(sys.path)
    sys.path[:] = [str(ROOT), str(CASES.parent)] + \
        [path for path in sys.path if pathlib.Path(path or ".").resolve() != ROOT / "benches"]
    marker = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        xml = runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "sim",
                          test_dir=folder, testcase=cases, seed=1, extra_env=environment,
                          log_file=folder / "cases.log")
    except SystemExit as stop:
        raise ResultError(f"the simulator exited with {stop.code} (see {folder / 'cases.log'})")
    finally:
        sys.path[:] = saved_path
        if marker is not None:
            os.environ["PYTEST_CURRENT_TEST"] = marker
    total, failures = get_results(pathlib.Path(xml))
    return read_results(results), total, failures


def read_results(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise ResultError(f"the cases wrote no results to {path}")
    return path.read_text()


def parameter_table(named=None):
    """The named table, else the one that the model bench made at tt."""
    path = pathlib.Path(named) if named else TABLE
    if not path.exists():
        raise ResultError(f"no model parameter table {path}")
    return path


def bench(folder, cases, parameters, rtl=ROOT / "rtl"):
    names = case_names()
    if cases is not None:
        unknown = sorted(set(cases) - set(names))
        if unknown:
            raise ResultError("unknown cases " + ", ".join(unknown))
        names = [name for name in names if name in cases]
    text, total, failures = simulate(folder, names if cases is not None else None, parameters, rtl)
    failed, escapes = summarise(text, names)
    if total != len(names) or failures != len(failed):
        raise ResultError(f"cocotb ran {total} cases with {failures} failures, the results "
                          f"list {len(names)} with {len(failed)}")
    return failed, escapes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--parameters", help="model parameter table in place of the tt case file")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL to test")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args()

    if args.out:
        folder = pathlib.Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        folder = ROOT / "build" / "logic"
    try:
        table = parameter_table(args.parameters)
        print(f"model table {table.relative_to(ROOT) if table.is_relative_to(ROOT) else table}")
        failed, escapes = bench(folder, args.case, table, args.rtl)
    except (ResultError, RuntimeError, OSError, SyntaxError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(report(failed, escapes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
