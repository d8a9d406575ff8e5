#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Loop bench: settling run and transistor run
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_state, loop_post                    # noqa: E402
from model import fit_divider, fit_osc, spice                  # noqa: E402
from model.spice import SpiceError                             # noqa: E402

RATIO            = 16
REF_PERIOD       = 20e-9
REF_HIGH         = 9.8e-9
REF_EDGE         = 200e-12
FIRST_EDGE       = 5e-9
START_ERROR      = 200e-12
SETTLE_CYCLES    = 180
# the settling run ends 16 ns after this many reference edges in sub-sampling
SETTLE_END_CYCLES = loop_post.LOCK_CYCLES + 1
FULL_CYCLES      = 170
TRANSISTOR_CYCLES = 35
# forced writes are taken on these edges, and the mode follows one edge later
TO_SAMPLING      = 9
TO_SUBSAMPLING   = 19
STEP_CYCLE       = 31
STEP             = 50e-12
TRIM             = 8
STEP_ACQUIRE     = 4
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

def settle_core(core_text, oscillator, divider):
    """pll_core with the ring and tap buffers, and the divider, swapped for stand-ins."""
    lines = spice.logical_lines(core_text)
    body, swapped = [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name == ".subckt" and words[1].lower() == "pll_core":
            body.append(line.replace(words[1], "pll_core_settle", 1))
        elif name == ".ends":
            body.append(".ends pll_core_settle")
        elif name == "xring":
            swapped.add(name)
            body.append("xosc vdd vss vctl band2 band1 band0 taps clkr1 clkr0 clkd clko osc_fit "
                        + " ".join(f"{key}={value:.10g}" for key, value in oscillator.items()))
        elif name == "xtapbuf":
            swapped.add(name)
        elif name == "xdivider":
            swapped.add(name)
            ports = " ".join(words[1:-1])
            body.append(f"xdivider {ports} divider_fit "
                        + " ".join(f"{key}={value:.10g}" for key, value in divider.items()))
        else:
            body.append(line)
    if swapped != {"xring", "xtapbuf", "xdivider"}:
        raise SpiceError(f"pll_core: stand-ins not placed for {sorted({'xring', 'xtapbuf', 'xdivider'} - swapped)}")
    return "\n".join(body) + "\n"


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SpiceError(f"unfilled placeholders {left}")
    return text


def settle_end(dumped, end):
    """End of the settling run, which must come 1 to 2 ns after the logic's dump."""
    if not 1e-9 - 1e-12 <= end - dumped <= 2e-9:
        raise SpiceError(f"the settling run ends at {end * 1e6:.6f} us, not 1 to 2 ns after "
                         f"the logic's state at {dumped * 1e6:.6f} us")
    return end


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
# Runs
# ----------------------------------------------------------------------------

class LoopBench:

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

    # ------------------------------------------------------------------------

    def fit(self):
        self.osc = fit_osc.fit_oscillator(self.path("fit"), self.header, self.netlist, self.vdd)
        self.divider = fit_divider.fit_divider(self.path("divider"), self.header, self.netlist, self.vdd)
        self.cpu["fit"] = self.osc["cpu_s"] + self.divider.get("cpu_s", 0.0)
        code = self.osc["code"]
        self.figures["fit_band"] = self.osc["band"]
        self.figures["fit_code"] = code
        self.figures["fit_vctl_v"] = self.osc["vctl"]
        self.figures["fit_skew_ps"] = 1e12 * self.osc["skew_s"]

    def preset_writes(self):
        code = self.osc["code"]
        whole = int(math.floor(code))
        fraction = min(int(round((code - whole) * 256)), 255)
        return [(ADDR_CONTROL, MANUAL), (ADDR_BAND, self.osc["band"] << 4 | TRIM),
                (ADDR_PRESET, whole), (ADDR_CODE, fraction),
                (ADDR_STEP_ACQ, STEP_ACQUIRE), (ADDR_WAIT, 4)]

    # ------------------------------------------------------------------------

    def settle(self):
        folder = self.path("settle", "deck.sp").parent
        netlist_text = self.netlist.read_text()
        core = settle_core((ROOT / "ip" / "pll_core.sp").read_text(),
                           self.osc["standin"], self.divider["parameters"])
        standins = self.path("settle", "standins.sp")
        standins.write_text(
            f".include {fit_osc.STANDIN}\n.include {fit_divider.STANDIN}\n"
            + fit_divider.model_line(self.divider, folder) + "\n"
            + spice.kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16"], netlist_text)
            + core)

        # logic taken from reset through the preset writes, alone
        preset, levels = preset_logic(self.path("preset", "x").parent, self.preset_writes())
        logic = plain_folder(self.path("logic", "x").parent)
        image = logic / "loop_logic.vvp"
        self.flops = logic_state.build(logic, image)

        # The logic's state is saved 15 ns after the eleventh reference edge
        # in sub-sampling mode, and ngspice stops 1 ns later, so that the file
        # is closed and no clock edge falls between the two. Without that
        # switch the run ends after SETTLE_CYCLES in the same way.
        dump_at = FIRST_EDGE + (SETTLE_CYCLES - 1) * REF_PERIOD + 15e-9
        stop = dump_at + 1e-9
        dump = plain_folder(folder) / "end.state"
        self.path("settle", "stimulus.txt").write_text(stimulus([], stop))

        # Start phase: the sampled tap crosses about one tap-buffer delay
        # after the reference pin, and the run starts 200 ps late of that.
        # The sampled edge comes while the sampler holds, when taps is
        # lightly loaded and its phase shifted.
        pin = FIRST_EDGE + REF_EDGE / 2 + REF_BUFFER
        target = pin + self.osc["tap_delay_s"] + START_ERROR - self.osc["holding_shift_s"]
        phase = (-fit_osc.TARGET_HZ * target) % 1.0

        nodes = spice.node_names(netlist_text + core, "pll_core_settle",
                                 skip=("xosc.", "xdivider."))
        self.carried_nodes = [f"xcore.{node}" for node in nodes] + list(PINS)
        start = self.path("settle", "start.sp")
        start.write_text("\n".join([
            f".ic v(xcore.vctl)={self.osc['vctl']:.6f} v(xcore.xctrl.lpg)={self.osc['lpg']:.6f}",
            f".ic v(xcore.iint)={self.osc['iint']:.6f} v(xcore.xctrl.filt)={self.osc['iint']:.6f}",
            f".ic v(xcore.xosc.phase)={phase:.6f}",
            "* loss detector just reset by a reference edge, flag clear",
            f".ic v(xcore.xrefloss.ramp)=0 v(loss)=0 v(xcore.xrefloss.lossb)={self.vdd}",
            f".ic v(xcore.xrefloss.set)=0 v(xcore.xrefloss.setb)={self.vdd}",
        ]) + "\n")

        common = self.path("settle", "common.sp")
        common.write_text(fill((ROOT / "benches" / "loop_common.sp").read_text(), {
            "CORE": "pll_core_settle",
            "LOGIC_MODEL": cosim_model(image, load=preset, dump=dump, dump_ps=round(dump_at * 1e12),
                                       dump_mode=SETTLE_END_CYCLES),
            "DRIVERS": drivers(levels),
            "STIMULUS": self.path("settle", "stimulus.txt"),
        }))
        deck = fill((ROOT / "benches" / "loop_settle.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "STANDINS": standins,
            "COMMON": common, "START": start, "REF_DELAY": f"{FIRST_EDGE * 1e9:.3f}n",
            "STOP": f"{stop * 1e9:.3f}n", "RUN_END": run_end(SETTLE_END_CYCLES),
        })
        save = " ".join(f"v({node})" for node in self.carried_nodes)
        deck = deck.replace("+ v(xcore.xctrl.lpg)", f"+ {save}\n+ v(xcore.xctrl.lpg)")
        deck = deck.replace("rusage totcputime", carry_control(self.carried_nodes) + "\nrusage totcputime")
        path = self.path("settle", "deck.sp")
        path.write_text(deck)
        self.cpu["settle"] = spice.run(path, folder)
        logic_state.confirm((folder / "deck.log").read_text(), self.flops, load=preset, dump=dump)

        # the run must reach 1 ns past the dump and end before the next edge
        dumped, _ = logic_state.read_state(dump, self.flops)
        time, _ = spice.read_wrdata(folder / "carry.dat", ("vctl", "lpg", "iint", "phase"))
        self.settle_stop = settle_end(dumped * 1e-12, float(time[-1]))
        self.figures["settle_end_us"] = 1e6 * self.settle_stop

        figures = loop_post.settle_figures(folder / "settle.dat", self.vdd, RATIO,
                                           stop=dumped * 1e-12 + 1e-9)
        self.figures.update(figures)
        self.carry = last_values(folder / "deck.log")
        self.end_state = dump
        self.image = image
        time, waves = spice.read_wrdata(folder / "carry.dat", ("vctl", "lpg", "iint", "phase"))
        self.end_vctl = float(waves["vctl"][-1])

        # ring phase at the end, from the last taps edges, as a share of a cycle
        time, waves = spice.read_wrdata(folder / "settle.dat", loop_post.SETTLE_COLUMNS)
        edges = fit_osc.crossings(time, waves["taps"], self.vdd / 2)
        if len(edges) < 4:
            raise SpiceError("too few taps edges at the end of the settling run")
        period = float(np.mean(np.diff(edges[-4:])))
        self.end_phase = (time[-1] - edges[-1]) / period
        if not 0.0 <= self.end_phase < 1.0:
            raise SpiceError(f"taps phase {self.end_phase:.3f} at the end of the settling run")

    # ------------------------------------------------------------------------

    def transistor(self):
        folder = self.path("transistor", "deck.sp").parent
        netlist_text = self.netlist.read_text()

        # the transistor ring at the carried control voltage
        fitter = fit_osc.Fitter(self.path("transistor", "ring"), self.header, self.netlist, self.vdd)
        timing = fitter.oscillator(self.osc["band"], self.end_vctl, save_all=True)
        self.cpu["snapshot"] = fitter.cpu
        standin_hz = fit_osc.standin_frequency(self.osc["standin"], self.end_vctl)
        transistor_hz = 1.0 / timing["period"]
        self.figures["fit_error_ppm"] = 1e6 * (standin_hz - transistor_hz) / transistor_hz
        raw = read_raw_ascii(timing["folder"] / "state.raw")
        ring = ring_snapshot(raw, timing["period"], self.end_phase, self.vdd)

        # every other node from the settling run's end, the divider from its own op
        state = {node: value for node, value in self.carry.items()
                 if not re.fullmatch(r"divout|count\d+", node)}
        for node, value in ring.items():
            state[f"xcore.{node}"] = value
        state.update(self.divider_state(state))
        start = self.path("transistor", "start.sp")
        start.write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items())))

        # the first reference edge after the settling run's end
        cycles = math.ceil((self.settle_stop - FIRST_EDGE) / REF_PERIOD)
        first = FIRST_EDGE + cycles * REF_PERIOD - self.settle_stop
        stop = first + (TRANSISTOR_CYCLES - 1) * REF_PERIOD + 15e-9
        edges = reference_edges(first, TRANSISTOR_CYCLES, STEP_CYCLE, STEP, stop)
        rise = [first + cycle * REF_PERIOD for cycle in range(TRANSISTOR_CYCLES)]
        writes = [(rise[TO_SAMPLING], (ADDR_CONTROL, FORCE_SAMPLING)),
                  (rise[TO_SUBSAMPLING], (ADDR_CONTROL, FORCE_SUBSAMPLING))]
        self.path("transistor", "stimulus.txt").write_text(stimulus(writes, stop))

        kit, common = self.core_files("transistor", netlist_text, self.image, self.end_state,
                                      {pin: int(self.carry[pin] > self.vdd / 2) for pin in PINS})
        deck = fill((ROOT / "benches" / "loop_transistor.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "KITCELLS": kit,
            "BUFFERED_DRIVER": ROOT / "benches" / "loop_driver_buffered.sp",
            "COMMON": common, "START": start, "REF_EDGES": pwl_text(edges, self.vdd),
            "STOP": f"{stop * 1e9:.3f}n",
            "PROP_CURRENTS": f"{PROP_SOURCE} {PROP_SINK}",
            "PROP_EXPRESSION": f"-{PROP_SOURCE} - {PROP_SINK}",
        })
        path = self.path("transistor", "deck.sp")
        path.write_text(deck)
        self.cpu["transistor"] = spice.run(path, folder)
        logic_state.confirm((folder / "deck.log").read_text(), self.flops, load=self.end_state)
        figures = loop_post.transistor_figures(
            folder / "transistor.dat", self.vdd, RATIO, step=STEP,
            step_at=rise[STEP_CYCLE] - REF_PERIOD / 2,
            forced_sampling_at=rise[TO_SAMPLING + 1], forced_subsampling_at=rise[TO_SUBSAMPLING + 1],
            stop=stop)
        self.figures.update(figures)


    def full(self):
        """The whole loop on transistors from the preset, as the settling run starts."""
        folder = self.path("full", "deck.sp").parent
        netlist_text = self.netlist.read_text()
        preset, levels = preset_logic(self.path("preset", "x").parent, self.preset_writes())
        logic = plain_folder(self.path("logic", "x").parent)
        image = logic / "loop_logic.vvp"
        self.flops = logic_state.build(logic, image)

        # transistor ring at the preset control voltage, 200 ps late
        fitter = fit_osc.Fitter(self.path("full", "ring"), self.header, self.netlist, self.vdd)
        timing = fitter.oscillator(self.osc["band"], self.osc["vctl"], save_all=True)
        self.cpu["snapshot"] = fitter.cpu
        pin = FIRST_EDGE + REF_EDGE / 2 + REF_BUFFER
        target = pin + self.osc["tap_delay_s"] + START_ERROR - self.osc["holding_shift_s"]
        phase = (-target / timing["period"]) % 1.0
        raw = read_raw_ascii(timing["folder"] / "state.raw")
        state = {f"xcore.{node}": value
                 for node, value in ring_snapshot(raw, timing["period"], phase, self.vdd).items()}

        # control path at the preset, loss detector cleared, divider from its own op
        state.update({
            "xcore.vctl": self.osc["vctl"], "xcore.xctrl.lpg": self.osc["lpg"],
            "xcore.iint": self.osc["iint"], "xcore.xctrl.filt": self.osc["iint"],
            "xcore.xrefloss.ramp": 0.0, "loss": 0.0, "xcore.xrefloss.lossb": self.vdd,
            "xcore.xrefloss.set": 0.0, "xcore.xrefloss.setb": self.vdd,
        })
        pins = {pin_name: levels[pin_name] * self.vdd for pin_name in PINS}
        state.update(self.divider_state({**state, **pins, "xcore.refs": 0.0}, "full"))
        start = self.path("full", "start.sp")
        start.write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items())))

        stop = FIRST_EDGE + (FULL_CYCLES - 1) * REF_PERIOD + 16e-9
        self.path("full", "stimulus.txt").write_text(stimulus([], stop))
        kit, common = self.core_files("full", netlist_text, image, preset, levels)
        deck = fill((ROOT / "benches" / "loop_full.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "KITCELLS": kit,
            "BUFFERED_DRIVER": ROOT / "benches" / "loop_driver_buffered.sp",
            "COMMON": common, "START": start, "REF_DELAY": f"{FIRST_EDGE * 1e9:.3f}n",
            "STOP": f"{stop * 1e9:.3f}n",
        })
        path = self.path("full", "deck.sp")
        path.write_text(deck)
        self.cpu["full"] = spice.run(path, folder)
        logic_state.confirm((folder / "deck.log").read_text(), self.flops, load=preset)
        figures = loop_post.settle_figures(folder / "full.dat", self.vdd, RATIO, stop=stop)
        self.figures.update({f"full_{name}": value for name, value in figures.items()})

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


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench: settling run and transistor run")
    parser.add_argument("--stage", choices=("fit", "settle", "all", "full"), default="all",
                        help="full: the whole loop on transistors from the preset, alone")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"loop: missing sign-off environment: {error}", file=sys.stderr)
        return 2
    bench = LoopBench(folder, header, netlist, vdd)
    try:
        bench.fit()
        if args.stage == "full":
            bench.full()
        if args.stage in ("settle", "all"):
            bench.settle()
        if args.stage == "all":
            # The transistor run starts in lock, so it is made only from a
            # settling run that ended locked in sub-sampling mode.
            if "lock_error_ps" in bench.figures:
                bench.transistor()
            else:
                print("loop: transistor run not made, because the settling run did not end "
                      "locked in sub-sampling mode", file=sys.stderr)
    except (SpiceError, loop_post.LoopDataError, logic_state.StateError) as error:
        for name, value in bench.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"loop: {error}", file=sys.stderr)
        return 2
    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_min = {seconds / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
