#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py   Settle bench: fitted stand-ins and the settling run
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_state, loop_deck, loop_post  # noqa: E402
from model import fit_divider, fit_osc, spice                  # noqa: E402
from model.spice import SpiceError                             # noqa: E402

START_ERROR       = 200e-12
SETTLE_CYCLES     = 180
# the settling run ends 16 ns after this many reference edges in sub-sampling
SETTLE_END_CYCLES = loop_post.LOCK_CYCLES + 1
FULL_CYCLES       = 170
TRIM              = 8
STEP_ACQUIRE      = 4

# clock gate's flops and latch in the closed state that its reset forces
GATE_CLOSED = {"m1": 1, "m1b": 0, "q1": 0, "q1b": 1, "m2": 1, "m2b": 0, "q2": 0, "q2b": 1,
               "lb": 1, "g": 0}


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


def gate_closed(netlist_text, core, top, vdd):
    """Initial conditions that start the clock gate closed.

    Its flops and latch hold their state with keepers, so the operating
    point may leave them open although gate_en has been low since reset.
    """
    nodes = set(spice.node_names(netlist_text + core, top, skip=("xosc.", "xdivider.")))
    missing = [name for name in GATE_CLOSED if f"xgate.{name}" not in nodes]
    if missing:
        raise SpiceError(f"{top}: clock gate nodes {missing} not found, so it cannot start closed")
    return {f"xcore.xgate.{name}": level * vdd for name, level in GATE_CLOSED.items()}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settle_end(dumped, end):
    """End of the settling run, which must come 1 to 2 ns after the logic's dump."""
    if not 1e-9 - 1e-12 <= end - dumped <= 2e-9:
        raise SpiceError(f"the settling run ends at {end * 1e6:.6f} us, not 1 to 2 ns after "
                         f"the logic's state at {dumped * 1e6:.6f} us")
    return end


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class SettleBench(loop_deck.CoreBench):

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
        return [(loop_deck.ADDR_CONTROL, loop_deck.MANUAL), (loop_deck.ADDR_BAND, self.osc["band"] << 4 | TRIM),
                (loop_deck.ADDR_PRESET, whole), (loop_deck.ADDR_CODE, fraction),
                (loop_deck.ADDR_STEP_ACQ, STEP_ACQUIRE), (loop_deck.ADDR_WAIT, 4)]

    # ------------------------------------------------------------------------

    def settle(self):
        folder = self.path("settle", "deck.sp").parent
        netlist_text = self.netlist.read_text()
        core = settle_core((ROOT / "ip" / "pll_core.sp").read_text(),
                           self.osc["standin"], self.divider["parameters"])
        self.path("settle", "standin.json").write_text(json.dumps(self.osc["standin"], indent=1) + "\n")
        standins = self.path("settle", "standins.sp")
        standins.write_text(
            f".include {fit_osc.STANDIN}\n.include {fit_divider.STANDIN}\n"
            + fit_divider.model_line(self.divider, folder) + "\n"
            + spice.kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16"], netlist_text)
            + core)

        # logic taken from reset through the preset writes, alone
        preset, levels = loop_deck.preset_logic(self.path("preset", "x").parent, self.preset_writes())
        logic = loop_deck.plain_folder(self.path("logic", "x").parent)
        image = logic / "loop_logic.vvp"
        self.flops = logic_state.build(logic, image)

        # The logic's state is saved 15 ns after the eleventh reference edge
        # in sub-sampling mode, and ngspice stops 1 ns later, so that the file
        # is closed and no clock edge falls between the two. Without that
        # switch the run ends after SETTLE_CYCLES in the same way.
        dump_at = loop_deck.FIRST_EDGE + (SETTLE_CYCLES - 1) * loop_deck.REF_PERIOD + 15e-9
        stop = dump_at + 1e-9
        dump = loop_deck.plain_folder(folder) / "end.state"
        self.path("settle", "stimulus.txt").write_text(loop_deck.stimulus([], stop))

        # Start phase: the sampled tap crosses about one tap-buffer delay
        # after the reference pin, and the run starts 200 ps late of that.
        # The sampled edge comes while the sampler holds, when taps is
        # lightly loaded and its phase shifted.
        pin = loop_deck.FIRST_EDGE + loop_deck.REF_EDGE / 2 + loop_deck.REF_BUFFER
        target = pin + self.osc["tap_delay_s"] + START_ERROR - self.osc["holding_shift_s"]
        phase = (-fit_osc.TARGET_HZ * target) % 1.0

        start = self.path("settle", "start.sp")
        start.write_text("\n".join([
            f".ic v(xcore.vctl)={self.osc['vctl']:.6f} v(xcore.xctrl.lpg)={self.osc['lpg']:.6f}",
            f".ic v(xcore.iint)={self.osc['iint']:.6f} v(xcore.xctrl.filt)={self.osc['iint']:.6f}",
            f".ic v(xcore.xosc.phase)={phase:.6f}",
            "* loss detector just reset by a reference edge, flag clear",
            f".ic v(xcore.xrefloss.ramp)=0 v(loss)=0 v(xcore.xrefloss.lossb)={self.vdd}",
            f".ic v(xcore.xrefloss.set)=0 v(xcore.xrefloss.setb)={self.vdd}",
            "* output gate closed since reset",
            *(f".ic v({node})={value:.6g}"
              for node, value in gate_closed(netlist_text, core, "pll_core_settle", self.vdd).items()),
        ]) + "\n")

        common = self.path("settle", "common.sp")
        common.write_text(loop_deck.fill((ROOT / "benches" / "loop_common.sp").read_text(), {
            "CORE": "pll_core_settle",
            "LOGIC_MODEL": loop_deck.cosim_model(image, load=preset, dump=dump, dump_ps=round(dump_at * 1e12),
                                       dump_mode=SETTLE_END_CYCLES),
            "DRIVERS": loop_deck.drivers(levels),
            "STIMULUS": self.path("settle", "stimulus.txt"),
        }))
        deck = loop_deck.fill((ROOT / "benches" / "loop_settle.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "STANDINS": standins,
            "COMMON": common, "START": start, "REF_DELAY": f"{loop_deck.FIRST_EDGE * 1e9:.3f}n",
            "STOP": f"{stop * 1e9:.3f}n", "RUN_END": loop_deck.run_end(SETTLE_END_CYCLES),
        })
        path = self.path("settle", "deck.sp")
        path.write_text(deck)
        # CPU counted here so that a failed run still reports its time
        started = child_cpu()
        try:
            spice.run(path, folder)
        finally:
            self.cpu["settle"] = child_cpu() - started
        logic_state.confirm((folder / "deck.log").read_text(), self.flops, load=preset, dump=dump)

        # the run must reach 1 ns past the dump and end before the next edge
        dumped, _ = logic_state.read_state(dump, self.flops)
        time, _ = spice.read_wrdata(folder / "gate.dat", loop_post.SETTLE_GATE)
        self.figures["settle_end_us"] = 1e6 * settle_end(dumped * 1e-12, float(time[-1]))
        self.figures.update(loop_post.settle_figures(
            folder / "settle.dat", self.vdd, loop_deck.RATIO, stop=dumped * 1e-12 + 1e-9,
            gate=folder / "gate.dat", frequency=self.standin_frequency))

    def standin_frequency(self, vctl):
        return fit_osc.standin_frequency(self.osc["standin"], vctl)

    def full(self):
        """The whole loop on transistors from the preset, as the settling run starts."""
        folder = self.path("full", "deck.sp").parent
        netlist_text = self.netlist.read_text()
        preset, levels = loop_deck.preset_logic(self.path("preset", "x").parent, self.preset_writes())
        logic = loop_deck.plain_folder(self.path("logic", "x").parent)
        image = logic / "loop_logic.vvp"
        self.flops = logic_state.build(logic, image)

        # transistor ring at the preset control voltage, 200 ps late
        fitter = fit_osc.Fitter(self.path("full", "ring"), self.header, self.netlist, self.vdd)
        timing = fitter.oscillator(self.osc["band"], self.osc["vctl"], save_all=True)
        self.cpu["snapshot"] = fitter.cpu
        pin = loop_deck.FIRST_EDGE + loop_deck.REF_EDGE / 2 + loop_deck.REF_BUFFER
        target = pin + self.osc["tap_delay_s"] + START_ERROR - self.osc["holding_shift_s"]
        phase = (-target / timing["period"]) % 1.0
        raw = loop_deck.read_raw_ascii(timing["folder"] / "state.raw")
        state = {f"xcore.{node}": value
                 for node, value in loop_deck.ring_snapshot(raw, timing["period"], phase, self.vdd).items()}

        # control path at the preset, loss detector cleared, divider from its own op
        state.update({
            "xcore.vctl": self.osc["vctl"], "xcore.xctrl.lpg": self.osc["lpg"],
            "xcore.iint": self.osc["iint"], "xcore.xctrl.filt": self.osc["iint"],
            "xcore.xrefloss.ramp": 0.0, "loss": 0.0, "xcore.xrefloss.lossb": self.vdd,
            "xcore.xrefloss.set": 0.0, "xcore.xrefloss.setb": self.vdd,
        })
        state.update(gate_closed(netlist_text, (ROOT / "ip" / "pll_core.sp").read_text(), "pll_core",
                                 self.vdd))
        pins = {pin_name: levels[pin_name] * self.vdd for pin_name in loop_deck.PINS}
        state.update(self.divider_state({**state, **pins, "xcore.refs": 0.0}, "full"))
        start = self.path("full", "start.sp")
        start.write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items())))

        stop = loop_deck.FIRST_EDGE + (FULL_CYCLES - 1) * loop_deck.REF_PERIOD + 16e-9
        self.path("full", "stimulus.txt").write_text(loop_deck.stimulus([], stop))
        kit, common = self.core_files("full", netlist_text, image, preset, levels)
        deck = loop_deck.fill((ROOT / "benches" / "loop_full.sp").read_text(), {
            "HEADER": self.header, "NETLIST": self.netlist, "KITCELLS": kit,
            "BUFFERED_DRIVER": ROOT / "benches" / "loop_driver_buffered.sp",
            "COMMON": common, "START": start, "REF_DELAY": f"{loop_deck.FIRST_EDGE * 1e9:.3f}n",
            "STOP": f"{stop * 1e9:.3f}n",
        })
        path = self.path("full", "deck.sp")
        path.write_text(deck)
        started = child_cpu()
        try:
            spice.run(path, folder)
        finally:
            self.cpu["full"] = child_cpu() - started
        logic_state.confirm((folder / "deck.log").read_text(), self.flops, load=preset)
        figures = loop_post.settle_figures(folder / "full.dat", self.vdd, loop_deck.RATIO, stop=stop,
                                           gate=folder / "gate.dat", frequency=self.standin_frequency)
        self.figures.update({f"full_{name}": value for name, value in figures.items()})


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle bench: stand-ins fitted at the corner and the settling run")
    parser.add_argument("--stage", choices=("fit", "settle", "full"), default="settle",
                        help="full: the whole loop on transistors from the preset, alone")
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"settle: started at {started.isoformat(timespec='seconds')}", file=sys.stderr)

    # The settling run ends the sign-off, so this bench keeps cores of its
    # own and never waits for the benches' slot pool.
    os.environ[spice.NO_SLOT] = "1"
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"settle: missing sign-off environment: {error}", file=sys.stderr)
        return 2
    bench = SettleBench(folder, header, netlist, vdd)
    status = 0
    try:
        bench.fit()
        if args.stage == "full":
            bench.full()
        if args.stage == "settle":
            bench.settle()
    except (SpiceError, loop_post.LoopDataError, logic_state.StateError) as error:
        print(f"settle: {error}", file=sys.stderr)
        status = 2
    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_min = {seconds / 60:.3f}")

    ended = datetime.datetime.now(datetime.timezone.utc)
    wall = (ended - started).total_seconds() / 60
    print(f"settle: ended at {ended.isoformat(timespec='seconds')} after {wall:.1f} minutes "
          f"of wall time", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
