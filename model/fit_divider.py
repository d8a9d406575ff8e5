#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit_divider.py   Divider stand-in fitted to the transistor divider
# ----------------------------------------------------------------------------
"""Fits the delays of the divider_fit stand-in to the transistor divider at
one corner, from the header and cell netlist of a sign-off command bench,
and checks the stand-in against it."""

import argparse
import dataclasses
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import spice  # noqa: E402
from waves import crossings  # noqa: E402

SOURCE      = ROOT / "model" / "standins" / "divider.sv"
STANDIN     = ROOT / "model" / "standins" / "divider.sp"
TOP         = "divider_fit_cosim"
PLAIN_PATH  = re.compile(r"[a-z0-9_./-]+\Z")

CLOCK_HZ    = 800e6
REF_PERIOD  = 20e-9
REF_START   = 1e-9
LOGIC_DELAY = 0.7e-9
CLOCK_LEAD  = 0.415e-9
RATIO       = 16
COUNT_BITS  = 11

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
VECTORS   = ("clkd", "refs", "gate", "divout") + tuple(f"count{bit}" for bit in range(COUNT_BITS))

# ngspice carries on after these, so each is taken as a failed run
FAILURE = re.compile(r"error|failed|cannot|mismatched|duplicate value|timestep too small"
                     r"|simulation interrupted|not found", re.IGNORECASE)


# gmin stepping that fails hands over to source stepping, which a later line judges
GMIN_STEP = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$")


class DividerFitError(Exception):
    pass


@dataclasses.dataclass
class DividerEdges:
    """Divider behaviour after the restart load, times in seconds."""
    load: float
    restart_edges: int
    rise_times: list
    fall_times: list
    rise_delays: list
    fall_delays: list
    periods: list
    high_edges: list
    count: int
    count_rise_delays: list
    count_fall_delays: list
    cpu_s: float = 0.0          # the run's own CPU seconds


def instance_parameters(parameters):
    return " ".join(f"{name}={value * 1e12:.1f}p" for name, value in parameters.items())


# ----------------------------------------------------------------------------
# Waveform analysis
# ----------------------------------------------------------------------------

def read_waves(path, names=VECTORS):
    """ngspice wrdata writes a time column before every vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DividerFitError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DividerFitError(f"{path}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] != 2 * len(names):
        raise DividerFitError(f"{path}: expected {2 * len(names)} columns and at least "
                              f"100 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise DividerFitError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise DividerFitError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def launch_index(clock_rises, when, period):
    """Index of the last clkd rising edge before when, which must lie
    less than one period before it."""
    index = int(np.searchsorted(clock_rises, when)) - 1
    if index < 0 or when - clock_rises[index] >= period:
        raise DividerFitError(f"no clkd rising edge within one period before {when:.4e} s")
    return index


def count_value(time, waves, vdd, when):
    value = 0
    for bit in range(COUNT_BITS):
        level = float(np.interp(when, time, waves[f"count{bit}"]))
        if 0.3 * vdd < level < 0.7 * vdd:
            raise DividerFitError(f"count{bit} is {level:.3f} V at {when:.4e} s")
        if level > vdd / 2:
            value += 1 << bit
    return value


def divider_edges(time, waves, vdd, refs_edge, count_from, count_read, periods=2):
    """Measures the divider after a restart loaded on the first clkd falling
    edge after refs rising edge number refs_edge (from 1). The count is read
    at count_read, after a window that opens after count_from."""
    for name in VECTORS:
        if name not in waves:
            raise DividerFitError(f"no vector {name}")
    level = vdd / 2
    clock_rises = crossings(time, waves["clkd"], level, rising=True)
    clock_falls = crossings(time, waves["clkd"], level, rising=False)
    refs_rises = crossings(time, waves["refs"], level, rising=True)
    if len(clock_rises) < 2 or len(refs_rises) < refs_edge:
        raise DividerFitError("too few clkd or refs edges")
    period = float(np.median(np.diff(clock_rises)))

    falls_after = clock_falls[clock_falls > refs_rises[refs_edge - 1]]
    if len(falls_after) == 0:
        raise DividerFitError("no clkd falling edge after the restart")
    load = float(falls_after[0])

    divout_rises = crossings(time, waves["divout"], level, rising=True)
    divout_falls = crossings(time, waves["divout"], level, rising=False)
    divout_rises = divout_rises[divout_rises > load]
    if len(divout_rises) < periods + 1:
        raise DividerFitError(f"{len(divout_rises)} divout rising edges after the load, "
                              f"expected {periods + 1}")
    divout_rises = divout_rises[:periods + 1]
    divout_falls = divout_falls[divout_falls > divout_rises[0]]
    if len(divout_falls) < periods + 1:
        raise DividerFitError(f"{len(divout_falls)} divout falling edges, expected {periods + 1}")
    divout_falls = divout_falls[:periods + 1]

    first = int(np.searchsorted(clock_rises, load))
    rise_launch = [launch_index(clock_rises, when, period) for when in divout_rises]
    fall_launch = [launch_index(clock_rises, when, period) for when in divout_falls]

    # count window
    gate_falls = crossings(time, waves["gate"], level, rising=False)
    if not np.any((gate_falls > count_from) & (gate_falls < count_read)):
        raise DividerFitError("the count window does not close before the count is read")
    count_delays = {}
    for rising in (True, False):
        edges = crossings(time, waves["count0"], level, rising=rising)
        edges = edges[(edges > count_from) & (edges < count_read)]
        if len(edges) == 0:
            raise DividerFitError("count0 does not toggle in the count window")
        count_delays[rising] = [float(when - clock_rises[launch_index(clock_rises, when, period)])
                                for when in edges]

    return DividerEdges(
        load=load,
        restart_edges=rise_launch[0] - first + 1,
        rise_times=[float(when) for when in divout_rises],
        fall_times=[float(when) for when in divout_falls],
        rise_delays=[float(when - clock_rises[index]) for when, index in zip(divout_rises, rise_launch)],
        fall_delays=[float(when - clock_rises[index]) for when, index in zip(divout_falls, fall_launch)],
        periods=[int(b - a) for a, b in zip(rise_launch, rise_launch[1:])],
        high_edges=[int(b - a) for a, b in zip(rise_launch, fall_launch)],
        count=count_value(time, waves, vdd, count_read),
        count_rise_delays=count_delays[True],
        count_fall_delays=count_delays[False])


def check_structure(edges, ratio, count):
    """The divider behaviour that the stand-in reproduces by construction."""
    faults = []
    if edges.restart_edges != ratio - 1:
        faults.append(f"restart latency {edges.restart_edges} edges, expected {ratio - 1}")
    if any(value != ratio for value in edges.periods):
        faults.append(f"periods {edges.periods} edges, expected {ratio}")
    if any(value != 2 for value in edges.high_edges):
        faults.append(f"divout high for {edges.high_edges} edges, expected 2")
    if edges.count != count:
        faults.append(f"count {edges.count}, expected {count}")
    if faults:
        raise DividerFitError("; ".join(faults))


def largest_difference(first, second):
    """Largest difference between two lists of edge times, edge by edge."""
    if len(first) == 0 or len(first) != len(second):
        raise DividerFitError(f"edge lists of {len(first)} and {len(second)} edges")
    first, second = np.asarray(first, float), np.asarray(second, float)
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise DividerFitError("edge times that are not numbers")
    return float(np.max(np.abs(first - second)))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text, re.MULTILINE)
    return float(match.group(1)) if match else None


def kit_library(header_text):
    """The standard-cell netlist of the kit whose models the header loads."""
    match = re.search(r"(\S+?)/libs\.tech/", header_text)
    if not match:
        raise DividerFitError("the header loads no kit models under libs.tech")
    library = pathlib.Path(match.group(1)) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.exists():
        raise DividerFitError(f"{library}: no such file")
    return library


def kit_cells(header_text, netlist_text, names=KIT_CELLS):
    """Subcircuits of the named kit cells that the netlist does not define."""
    try:
        return spice.kit_cells(names, netlist_text, library=kit_library(header_text)).rstrip("\n")
    except spice.SpiceError as error:
        raise DividerFitError(str(error)) from error


def schedule(ratio):
    """Stimulus times, and a stop time that leaves three divout periods
    after the restart load."""
    period = 1 / CLOCK_HZ
    # clkd rises about 200 ps after refs, as in lock, so the restart loads
    # half a ring cycle after refs
    lead = REF_START + CLOCK_LEAD - period / 2
    return {"period":     period,
            "clock":      lead - period * np.floor(lead / period),
            "restart_on": REF_START + LOGIC_DELAY,
            "gate_on":    REF_START + 2 * REF_PERIOD + LOGIC_DELAY,
            "gate_off":   REF_START + 3 * REF_PERIOD + LOGIC_DELAY,
            "stop":       REF_START + REF_PERIOD + (3 * ratio + 4) * period + 2e-9}


def pulse(name, source, start, width, vdd):
    return (f"{name:<6} {source} 0 pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {vdd}"
            f" {start + width:.6e} {vdd} {start + width + 100e-12:.6e} 0)")


def stimulus(vdd, ratio):
    times = schedule(ratio)
    period = times["period"]
    lines = [
        f"vdut   vdut   0 {vdd}",
        f"vsup   vsup   0 {vdd}",
        "",
        f"vck    cksrc  0 pulse(0 {vdd} {times['clock']:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
        "xckn   clkd cksrc 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16",
        "xckp   clkd cksrc vsup vsup sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16",
        "cclkd  clkd   0 8f",
        "",
        f"vref   refsrc 0 pulse(0 {vdd} {REF_START:.6e} 200p 200p {REF_PERIOD / 2 - 200e-12:.6e} {REF_PERIOD:.6e})",
        "xrefb  refsrc 0 0 vsup vsup refs sky130_fd_sc_hd__clkbuf_4",
        "crefs  refs   0 15f",
        "",
        f"ven    ensrc  0 {vdd}",
        "xenb   ensrc 0 0 vsup vsup en sky130_fd_sc_hd__buf_2",
        pulse("vrst", "rstsrc", times["restart_on"], REF_PERIOD, vdd),
        "xrstb  rstsrc 0 0 vsup vsup restart sky130_fd_sc_hd__buf_2",
        pulse("vgate", "gatesrc", times["gate_on"], REF_PERIOD, vdd),
        "xgateb gatesrc 0 0 vsup vsup gate sky130_fd_sc_hd__buf_2",
    ]
    for bit in (4, 3, 2, 1, 0):
        lines.append(f"vr{bit}    r{bit}src 0 {(ratio >> bit & 1) * vdd}")
        lines.append(f"xr{bit}b   r{bit}src 0 0 vsup vsup ratio{bit} sky130_fd_sc_hd__buf_2")
    lines += ["", "xdl    divout 0 0 vsup vsup divl sky130_fd_sc_hd__inv_1", "cdiv   divout 0 10f"]
    for bit in range(COUNT_BITS):
        lines.append(f"xq{bit:<4} count{bit} 0 0 vsup vsup q{bit} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def write_deck(folder, name, header, netlist, vdd, ratio, device, extra_include=None):
    folder = pathlib.Path(folder)
    header_text = pathlib.Path(header).read_text()
    netlist_text = pathlib.Path(netlist).read_text()
    declared = header_vdd(header_text)
    if declared is not None and abs(declared - vdd) > 1e-9:
        raise DividerFitError(f"the header sets vdd = {declared}, the fit was given {vdd}")
    cells = folder / "divider_kit_cells.sp"
    cells.write_text(kit_cells(header_text, netlist_text) + "\n")
    times = schedule(ratio)
    ports = ("vdut 0 clkd refs en restart ratio4 ratio3 ratio2 ratio1 ratio0 gate divout "
             + " ".join(f"count{bit}" for bit in reversed(range(COUNT_BITS))))
    step = times["period"] / 50
    lines = [f"divider fit, {name}",
             f".include {pathlib.Path(header).resolve()}",
             f".include {pathlib.Path(netlist).resolve()}",
             f".include {cells.resolve()}"]
    if extra_include:
        lines.append(f".include {pathlib.Path(extra_include).resolve()}")
    if declared is None:
        lines.append(f".param vdd = {vdd}")
    lines += ["", stimulus(vdd, ratio), "", f"xdut   {ports}", f"+      {device}", "",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              f"tran {step:.6e} {times['stop']:.6e} 0 {step:.6e}",
              f"wrdata {name}.dat " + " ".join(f"v({vector})" for vector in VECTORS),
              ".endc",
              ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_ngspice(folder, deck):
    """Returns the result file and the run's own CPU seconds."""
    folder = pathlib.Path(folder)
    if shutil.which("ngspice") is None:
        raise DividerFitError("ngspice not found")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    result_file = folder / (pathlib.Path(deck).stem + ".dat")
    if result_file.exists():
        result_file.unlink()
    path = folder / (pathlib.Path(deck).stem + ".log")
    with open(path, "w") as stream:
        status, cpu = spice.call(["ngspice", "-b", str(pathlib.Path(deck).resolve())],
                                 cwd=folder, env=environment, stdout=stream,
                                 stderr=subprocess.STDOUT)
    log = path.read_text(errors="replace")
    if status != 0:
        raise DividerFitError(f"{deck}: ngspice exit code {status}")
    faults = [line for line in log.splitlines()
              if FAILURE.search(line) and not GMIN_STEP.search(line)]
    if faults:
        raise DividerFitError(f"{deck}: " + " | ".join(faults[:5]))
    return result_file, cpu


# ----------------------------------------------------------------------------
# Stand-in model
# ----------------------------------------------------------------------------

def build_model(folder, engine="verilator"):
    """Compiles the Verilog model in folder and returns the compiled image."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if engine == "icarus":
        if shutil.which("iverilog") is None:
            raise DividerFitError("iverilog not found")
        image = folder / "divider_fit.vvp"
        if image.exists():
            image.unlink()
        run = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(SOURCE)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not image.exists():
            raise DividerFitError(f"iverilog failed: {run.stderr.strip()}")
        return image
    if engine == "verilator":
        for tool in ("ngspice", "verilator"):
            if shutil.which(tool) is None:
                raise DividerFitError(f"{tool} not found")
        # vlnggen names its library after a source ending in .v
        source = folder / "divider_fit.v"
        image = folder / "divider_fit.so"
        shutil.copyfile(SOURCE, source)
        if image.exists():
            image.unlink()
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        run = subprocess.run(["ngspice", "vlnggen", "--", "--no-timing", "-sv",
                              "--top-module", TOP, source.name],
                             cwd=folder, env=environment, capture_output=True, text=True)
        (folder / "divider_fit_build.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not image.exists():
            raise DividerFitError(f"the Verilator build failed, see {folder / 'divider_fit_build.log'}")
        return image
    raise DividerFitError(f"unknown engine {engine}")


def model_line(fit, folder=None):
    """The top-level d_cosim model of the stand-in. With a folder, the
    compiled image is copied there and the line points at the copy."""
    image = pathlib.Path(fit["image"]).resolve()
    if not image.exists():
        raise DividerFitError(f"{image}: no such file")
    if folder is not None:
        copy = pathlib.Path(folder).resolve() / image.name
        if copy != image:
            shutil.copyfile(image, copy)
        image = copy
    # ngspice lower-cases the strings of a .model line
    if not PLAIN_PATH.match(str(image)):
        raise DividerFitError(f"{image}: d_cosim passes only lower-case letters, digits "
                              "and _ . / - through unchanged")
    if image.suffix == ".vvp":
        simulation = f'simulation="ivlng" sim_args=["{image}"]'
    elif image.suffix == ".so":
        simulation = f'simulation="{image}"'
    else:
        raise DividerFitError(f"{image}: neither an Icarus image nor a shared library")
    # The logic's d_cosim instance keeps the default irreversible = 1, and
    # two instances that share a value crash ngspice.
    return f".model divider_cosim d_cosim {simulation} delay=1p irreversible=2"


# ----------------------------------------------------------------------------
# Fit and check
# ----------------------------------------------------------------------------

def measure(folder, name, header, netlist, vdd, ratio, device, extra_include=None):
    deck = write_deck(folder, name, header, netlist, vdd, ratio, device, extra_include)
    result_file, cpu = run_ngspice(folder, deck)
    time, waves = read_waves(result_file)
    times = schedule(ratio)
    edges = divider_edges(time, waves, vdd, refs_edge=2,
                          count_from=times["gate_on"], count_read=times["stop"])
    check_structure(edges, ratio, count=ratio)
    edges.cpu_s = cpu
    return edges


def children_cpu():
    """CPU seconds of every reaped child, the builds included; fit_divider()
    takes a difference of it, right while it runs alone in its process, as
    in the settle bench. measure() gives each run's own in edges.cpu_s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_divider(folder, header, netlist, vdd, ratio=RATIO, engine="verilator"):
    """Fits the stand-in's delays at the corner of header. Returns a dict
    with the instance parameters in seconds under "parameters"."""
    cpu = children_cpu()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    transistor = measure(folder, "divider_transistor", header, netlist, vdd, ratio, "divider")

    fit = {"image": build_model(folder, engine)}
    floor = dict.fromkeys(("td_divout_rise", "td_divout_fall", "td_count_rise", "td_count_fall"), 1e-12)
    bare = measure(folder, "divider_bare", header, netlist, vdd, ratio,
                   "divider_fit " + instance_parameters(floor), standin_include(folder, fit))

    # the stand-in's own delay through bridges and drivers comes off
    pairs = {"td_divout_rise": "rise_delays", "td_divout_fall": "fall_delays",
             "td_count_rise": "count_rise_delays", "td_count_fall": "count_fall_delays"}
    fitted = {name: float(np.mean(getattr(transistor, field)) - np.mean(getattr(bare, field))) + 1e-12
              for name, field in pairs.items()}
    for name, value in fitted.items():
        if value < 1e-12:
            raise DividerFitError(f"{name} would be {value * 1e12:.1f} ps: the stand-in's own "
                                  "delay exceeds the transistor divider's")
    fit.update(parameters=fitted, restart_edges=transistor.restart_edges, count=transistor.count,
               transistor=transistor, cpu_s=children_cpu() - cpu)
    return fit


def standin_include(folder, fit):
    path = pathlib.Path(folder) / "divider_standin_model.sp"
    path.write_text(f".include {STANDIN}\n{model_line(fit)}\n")
    return path


def check_divider_fit(folder, header, netlist, vdd, fit, ratio=RATIO):
    """Largest divout edge-time difference in seconds between the fitted
    stand-in and the transistor divider, over the same stimulus."""
    edges = measure(folder, "divider_standin", header, netlist, vdd, ratio,
                    "divider_fit " + instance_parameters(fit["parameters"]),
                    standin_include(folder, fit))
    reference = fit["transistor"]
    if edges.restart_edges != reference.restart_edges or edges.count != reference.count:
        raise DividerFitError("the stand-in's restart latency or count differs from the transistor's")
    return max(largest_difference(edges.rise_times, reference.rise_times),
               largest_difference(edges.fall_times, reference.fall_times))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--engine", choices=("verilator", "icarus"), default="verilator")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist or args.vdd is None:
        parser.error("--header, --netlist and --vdd are needed")
    try:
        fit = fit_divider(args.folder, args.header, args.netlist, float(args.vdd), engine=args.engine)
        difference = check_divider_fit(args.folder, args.header, args.netlist, float(args.vdd), fit)
    except DividerFitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in fit["parameters"].items():
        print(f"{name}_ps = {value * 1e12:.1f}")
    print(f"restart_edges = {fit['restart_edges']}")
    print(f"count = {fit['count']}")
    print(f"divout_edge_error_ps = {difference * 1e12:.1f}")
    print(f"fit_cpu_s = {fit['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
