#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_deck.py   Deck parts shared by the loop benches
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_state                               # noqa: E402
from model import fit_osc, spice                              # noqa: E402
from model.spice import SpiceError                            # noqa: E402

RATIO            = 16
REF_PERIOD       = 20e-9
REF_HIGH         = 9.8e-9
REF_EDGE         = 200e-12
FIRST_EDGE       = 5e-9
# about the clkbuf_4 delay from the source's mid-swing to the pin
REF_BUFFER       = 120e-12

# register map of pll_regs
ADDR_CONTROL, ADDR_WAIT, ADDR_BAND, ADDR_PRESET = 0, 1, 2, 3
ADDR_STEP_ACQ, ADDR_STEP_LOCK, ADDR_CODE = 4, 5, 7
MANUAL, FORCE_SAMPLING, FORCE_SUBSAMPLING = 0b001, 0b011, 0b111

# logic outputs that drive the core, in the order of the preset's report
PINS = ("bias_en", "band2", "band1", "band0",
        "therm6", "therm5", "therm4", "therm3", "therm2", "therm1", "therm0",
        "bin3", "bin2", "bin1", "bin0", "acq", "mode", "prop_en",
        "trim3", "trim2", "trim1", "trim0", "div_en", "div_restart", "div_gate",
        "div_ratio4", "div_ratio3", "div_ratio2", "div_ratio1", "div_ratio0",
        "loss_clear", "gate_en")

# gm output devices, which carry the proportional charge into vctl
PROP_SOURCE = "@m.xcore.xgm.xpao.msky130_fd_pr__pfet_01v8[id]"
PROP_SINK   = "@m.xcore.xgm.xndo.msky130_fd_pr__nfet_01v8[id]"


# ----------------------------------------------------------------------------
# Stimulus and reference
# ----------------------------------------------------------------------------

def stimulus(writes, stop):
    """d_source lines: enable, ratio and register writes.

    Each write is set up at the reference falling edge before the rising
    edge that takes it, and released at the next falling edge.
    """
    ratio = " ".join("1s" if RATIO >> bit & 1 else "0s" for bit in range(4, -1, -1))

    def row(when, write=None):
        if write is None:
            fields = "0s  0s 0s 0s  " + " ".join(["0s"] * 8)
        else:
            address, data = write
            fields = "1s  " + " ".join("1s" if address >> bit & 1 else "0s" for bit in (2, 1, 0))
            fields += "  " + " ".join("1s" if data >> bit & 1 else "0s" for bit in range(7, -1, -1))
        return f"{when * 1e9:.4f}n  1s  {ratio}  {fields}"

    lines = [row(0.0)]
    for edge, write in writes:
        lines.append(row(edge - REF_PERIOD + REF_HIGH + REF_EDGE, write))
        lines.append(row(edge + REF_HIGH + REF_EDGE))
    lines.append(row(stop))
    return "\n".join(lines) + "\n"


def reference_edges(first, cycles, step_cycle=None, step=0.0, stop=None):
    """PWL points of the reference source, low at time zero."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = first + cycle * REF_PERIOD + (step if step_cycle is not None and cycle >= step_cycle else 0.0)
        fall = rise + REF_EDGE + REF_HIGH
        points += [(rise, 0.0), (rise + REF_EDGE, 1.0), (fall, 1.0), (fall + REF_EDGE, 0.0)]
    if stop is not None and stop > points[-1][0]:
        points.append((stop, 0.0))
    return points


def pwl_text(points, vdd):
    return " ".join(f"{time * 1e9:.6f}n {level * vdd:.4g}" for time, level in points)


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def plain_folder(folder):
    """The folder under a name that d_cosim passes through unchanged.

    ngspice lower-cases the strings of a .model line, so a run folder with
    other characters is reached through a link.
    """
    folder = pathlib.Path(folder).resolve()
    if logic_state.PLAIN_PATH.match(str(folder)):
        return folder
    link = pathlib.Path("/tmp") / ("laostep_" + re.sub(r"[^a-z0-9]+", "_", str(folder).lower()))
    if link.is_symlink() and link.resolve() != folder:
        link.unlink()
    if not link.exists():
        link.symlink_to(folder, target_is_directory=True)
    return link


def cosim_model(image, load=None, dump=None, dump_ps=None, dump_mode=None):
    """d_cosim model line; dump_mode moves the dump to 15 ns after that many
    reference edges in sub-sampling mode, with dump_ps as the latest time."""
    line = logic_state.model_line(image, load=load, dump=dump, dump_ps=dump_ps)
    if dump_mode is None:
        return line
    if dump is None or int(dump_mode) <= 0:
        raise SpiceError("a dump on mode needs a dump file and a positive edge count")
    if not line.endswith("]"):
        raise SpiceError(f"unexpected d_cosim model line: {line}")
    return line[:-1] + f' "+state_dump_mode+{int(dump_mode)}"]'


def run_end(cycles):
    """Digital chain that raises the analog node done 16 ns after the given
    number of successive reference edges with mode high.

    It follows the logic wrapper's own count on the routed copy of mode, so
    ngspice stops 1 ns after the wrapper has written its state.
    """
    if int(cycles) <= 0:
        raise SpiceError("the run end needs a positive edge count")
    lines = [
        ".model end_flop   d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)",
        ".model end_invert d_inverter(rise_delay=10p fall_delay=10p)",
        ".model end_delay  d_buffer(rise_delay=16n fall_delay=10p)",
        ".model end_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)",
        "aend_clear d_mode d_mode_low end_invert",
    ]
    previous = "d_mode"
    for stage in range(1, int(cycles) + 1):
        lines.append(f"aend{stage:<6} {previous:<10} d_clk NULL d_mode_low d_end{stage:<4} NULL end_flop")
        previous = f"d_end{stage}"
    lines += [f"aend_delay {previous} d_done end_delay",
              "aend_bridge [d_done] [done] end_bridge",
              "rend done 0 1meg"]
    return "\n".join(lines) + "\n"


def preset_logic(folder, writes):
    """Takes the logic from reset through the register writes to the edge
    before acquisition, alone in Icarus, and saves its state 15 ns after it.

    The run that loads the state then enters acquisition on its own first
    edge, so the divider restart that comes with it is armed as in use.
    """
    folder = plain_folder(folder)
    lines = [f"write(3'd{address}, 8'd{data});" for address, data in writes]
    (folder / "preset_writes.svh").write_text("\n".join(lines) + "\n")
    image = folder / "preset.vvp"
    flops = logic_state.build(folder, image, extra_sources=[ROOT / "benches" / "loop_preset.sv"],
                              top="loop_preset")
    first = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    match = re.search(r"loop_preset: acquisition from (\d+) ps", first.stdout)
    if first.returncode != 0 or not match:
        raise logic_state.StateError("preset run did not reach acquisition:\n" + first.stdout[-2000:])
    dump_ps = int(match.group(1)) - round(REF_PERIOD * 1e12) + 15000
    state = folder / "preset.state"
    second = subprocess.run(["vvp", "-n", str(image), f"+state_dump+{state}",
                             f"+state_dump_ps+{dump_ps}"], capture_output=True, text=True)
    if second.returncode != 0:
        raise logic_state.StateError("preset dump failed:\n" + second.stdout[-2000:])
    logic_state.confirm(second.stdout, flops, dump=state)
    match = re.search(rf"loop_preset: pins at {dump_ps} ps ([01]+)", first.stdout)
    if not match or len(match.group(1)) != len(PINS):
        raise logic_state.StateError("preset run did not report its pins")
    return state, dict(zip(PINS, map(int, match.group(1))))


def drivers(levels):
    """Driver instances of the logic outputs, each holding its start level."""
    return "\n".join(f"xd_{pin:<12} d_{pin:<12} {pin:<12} vdd_logic logic_driver init={levels[pin]}"
                     for pin in PINS)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SpiceError(f"unfilled placeholders {sorted(set(left))}")
    return text


# ----------------------------------------------------------------------------
# Carried state
# ----------------------------------------------------------------------------

def last_values(path):
    """Node voltages that the deck echoes as 'carry NODE = VALUE'."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*carry\s+(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SpiceError(f"{path}: no carried node values")
    return values


def carry_control(nodes):
    """Control lines that echo the last value of every node."""
    lines = ["let last = length(time) - 1"]
    for index, node in enumerate(nodes):
        lines.append(f"let carry{index} = v({node})[last]")
        lines.append(f'echo "carry {node} = $&carry{index}"')
    return "\n".join(lines)


def read_raw_ascii(path):
    """Variables and values of an ngspice ASCII raw file."""
    text = pathlib.Path(path).read_text().splitlines()
    names, values, mode, count = [], [], None, 0
    for line in text:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            mode = "variables"
        elif line.startswith("Values:"):
            mode = "values"
        elif mode == "variables" and line.strip():
            names.append(line.split()[1])
        elif mode == "values" and line.strip():
            words = line.split()
            values.append(float(words[-1]))
    if not count or len(names) != count or len(values) % count:
        raise SpiceError(f"{path}: garbled raw file")
    data = np.array(values).reshape(-1, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def ring_snapshot(raw, ring_period, phase, vdd):
    """Ring and tap-buffer node voltages at a given share of a cycle after a taps rising edge."""
    time = raw["time"]
    taps = fit_osc.crossings(time, raw["v(taps)"], vdd / 2)
    if len(taps) < 2:
        raise SpiceError("too few taps edges in the snapshot run")
    when = taps[0] + phase * ring_period
    if when > time[-1]:
        raise SpiceError("snapshot instant past the end of the run")
    state = {}
    for name, value in raw.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in name:
            continue
        node = match.group(1)
        if node.startswith(("xring.", "xtapbuf.")) or node in (
                "tap0", "tap1", "tap2", "taps", "clkr0", "clkr1", "clkd", "clko"):
            state[node] = float(np.interp(when, time, value))
    return state


# ----------------------------------------------------------------------------
# Transistor core
# ----------------------------------------------------------------------------

class CoreBench:
    """Run folders, figures and CPU times of one loop bench, with the deck
    parts that every run of the transistor core shares."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.vdd = float(vdd)
        self.figures = {}
        self.cpu = {}

    def path(self, *parts):
        path = self.folder.joinpath(*parts)
        path.parent.mkdir(parents=True, exist_ok=True)
        return path

    def core_files(self, run, netlist_text, image, state, levels):
        """Kit cells with the transistor core, and the common part of the deck."""
        kit = self.path(run, "kit.sp")
        kit.write_text(spice.kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16",
                                        "sky130_fd_sc_hd__buf_1"], netlist_text)
                       + (ROOT / "ip" / "pll_core.sp").read_text())
        common = self.path(run, "common.sp")
        common.write_text(fill((ROOT / "benches" / "loop_common.sp").read_text(), {
            "CORE": "pll_core",
            "LOGIC_MODEL": cosim_model(image, load=state),
            "DRIVERS": drivers(levels),
            "STIMULUS": self.path(run, "stimulus.txt"),
        }))
        return kit, common

    def divider_state(self, state, run="transistor"):
        """Operating point of the transistor divider alone at the carried inputs.

        The divider is dynamic and stopped in sub-sampling mode, and the whole
        core's operating point does not converge without a guess for it.
        """
        folder = self.path(run, "divider", "deck.sp").parent
        inputs = {"clkd": "xcore.clkd", "refs": "xcore.refs", "en": "div_en",
                  "restart": "div_restart", "gate": "div_gate",
                  **{f"ratio{bit}": f"div_ratio{bit}" for bit in range(5)}}
        lines = ["divider operating point", f".include {self.header}", f".include {self.netlist}",
                 f"vsupply vdd 0 {self.vdd}"]
        lines += [f"v{port} {port} 0 {state[node]:.6g}" for port, node in inputs.items()]
        ports = ("vdd 0 clkd refs en restart ratio4 ratio3 ratio2 ratio1 ratio0 gate divout "
                 + " ".join(f"count{bit}" for bit in range(10, -1, -1)))
        lines += [f"xdivider {ports} divider", ".control", "op", "set filetype=ascii",
                  "write op.raw", ".endc", ".end"]
        deck = folder / "deck.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.cpu["divider_op"] = spice.run(deck, folder)
        raw = read_raw_ascii(folder / "op.raw")
        found = {}
        for name, value in raw.items():
            match = re.fullmatch(r"v\((xdivider\.[^#)]+|divout|count\d+)\)", name)
            if match:
                node = match.group(1)
                found[f"xcore.{node}" if node.startswith("xdivider.") else node] = float(value[0])
        if not any(node.startswith("xcore.xdivider.") for node in found):
            raise SpiceError("no divider nodes in its operating point")
        return found
