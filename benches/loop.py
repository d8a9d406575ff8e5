#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Loop bench: transistor core started in the model's lock
# ----------------------------------------------------------------------------

import argparse
import datetime
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_state, loop_deck, loop_post, model_bench      # noqa: E402
from model import fit_osc, loop_model, spice                             # noqa: E402
from model import parameters as model_parameters                         # noqa: E402
from model.spice import SpiceError                                       # noqa: E402

RATIO          = loop_deck.RATIO
REF_PERIOD     = loop_deck.REF_PERIOD
STEP           = 50e-12
SETTLE_CYCLES  = 10
SWITCH_CYCLES  = 10
STEP_CYCLES    = 30
# forced writes are taken on these edges, and the mode follows one edge later
TO_SAMPLING    = SETTLE_CYCLES - 1
TO_SUBSAMPLING = TO_SAMPLING + SWITCH_CYCLES
# first reference edge of both decks; the saved logic expects its next edge about here
FIRST_EDGE     = 4e-9
TAIL           = 5e-9
CHECK_AFTER    = 1.5e-9
DUMP_BEFORE    = 5e-9
DUMP_AFTER     = 15e-9
FIT_LIMIT_PPM  = 100.0
# logic share of the supply power, the plan's budget, until the flow reports one
LOGIC_MW       = 0.5
# highest FLL phase at the saved state, so that no wake falls in either deck
FLL_PHASE_MAX  = 1
FLL_WAKE_PHASE = 44
FRACTION_BITS  = loop_model.FRACTION_BITS
POLL_S         = 2.0

VECTORS = {
    "ref": "v(ref)", "taps": "v(xcore.taps)", "tap0": "v(xcore.tap0)", "clk_out": "v(clk_out)",
    "mode": "v(mode)", "lock": "v(lock)", "div_en": "v(div_en)", "div_restart": "v(div_restart)",
    "divout": "v(divout)", "early": "v(early)", "late": "v(late)", "vctl": "v(xcore.vctl)",
    "iint": "v(xcore.iint)", "vs": "v(xcore.vs)", "vmid": "v(xcore.vmid)",
    "pulse": "v(xcore.pulse)", "ivdd": "i(vcore)", "iprop": "iprop",
}


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Locked logic
# ----------------------------------------------------------------------------

def accumulator(state):
    """Integrator value of a locked state: code above the fraction bits."""
    code, fraction = state["code"], state["fraction"]
    if isinstance(code, float) and code.is_integer():
        code = int(code)
    if isinstance(fraction, float) and fraction.is_integer():
        fraction = int(fraction)
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise LoopError(f"locked code {code!r} is not an integer from 0 to 127")
    if not isinstance(fraction, (int, np.integer)) or not 0 <= fraction < 1 << FRACTION_BITS:
        raise LoopError(f"locked fraction {fraction!r} is not an integer from 0 to "
                        f"{(1 << FRACTION_BITS) - 1}")
    return int(code) << FRACTION_BITS | int(fraction)


def lock_logic(folder, state):
    """Takes the logic alone in Icarus to lock in sub-sampling mode at the
    state's band, trim and accumulator, and saves it 15 ns after that edge.

    Returns the state file, the pin levels there and the flop list.
    """
    band, trim = int(state["band"]), int(state["trim"])
    if not 0 <= band <= 7 or not 0 <= trim <= 15:
        raise LoopError(f"band {band} or trim {trim} out of range")
    arguments = [f"+band+{band}", f"+trim+{trim}", f"+acc+{accumulator(state)}",
                 f"+fll_phase_max+{FLL_PHASE_MAX}"]
    folder = loop_deck.plain_folder(folder)
    image = folder / "lock.vvp"
    flops = logic_state.build(folder, image, top="loop_lock",
                              extra_sources=[ROOT / "benches" / "loop_lock.sv"])

    first = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    match = re.search(r"loop_lock: ready at (\d+) ps", first.stdout)
    if first.returncode != 0 or not match:
        raise logic_state.StateError("the logic did not reach lock at the target:\n"
                                     + first.stdout[-2000:] + first.stderr[-2000:])
    dump_ps = int(match.group(1)) + round(DUMP_AFTER * 1e12)
    saved = folder / "lock.state"
    second = subprocess.run(["vvp", "-n", str(image), *arguments, f"+state_dump+{saved}",
                             f"+state_dump_ps+{dump_ps}"], capture_output=True, text=True)
    if second.returncode != 0:
        raise logic_state.StateError("the lock dump failed:\n" + second.stdout[-2000:])
    logic_state.confirm(second.stdout, flops, dump=saved)

    pins = re.search(rf"loop_lock: pins at {dump_ps} ps ([01]+)", first.stdout)
    if not pins or len(pins.group(1)) != len(loop_deck.PINS):
        raise logic_state.StateError("the lock run did not report its pins")
    levels = dict(zip(loop_deck.PINS, map(int, pins.group(1))))
    if not (levels["mode"] and levels["prop_en"]) or levels["acq"] or levels["div_en"]:
        raise logic_state.StateError("the saved logic is not locked in sub-sampling mode")
    return saved, levels, flops


def shifted_state(state, fit_error, gain_hz):
    """The locked state with its code moved by -fit_error over the counted gain."""
    target = RATIO / REF_PERIOD
    acc = accumulator(state) - round(fit_error * target / gain_hz * (1 << FRACTION_BITS))
    if not 0 <= acc < 128 << FRACTION_BITS:
        raise LoopError(f"the moved code {acc / (1 << FRACTION_BITS):.3f} lies outside the DAC")
    return {**state, "code": acc >> FRACTION_BITS, "fraction": acc & ((1 << FRACTION_BITS) - 1)}


# ----------------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------------

def deck_text(template, values, first_vectors):
    """The deck with its saved vectors, its first-cycles file and its run."""
    names = " ".join(VECTORS.values())
    saves = " ".join(value for value in VECTORS.values() if value != "iprop")
    first = " ".join(VECTORS[name] for name in loop_post.FIRST_COLUMNS)
    control = "\n".join([
        f"stop when time > {values['CHECK']}",
        "run",
        f"wrdata first.tmp {first}",
        "shell mv first.tmp first.dat",
        "delete all",
        "resume",
        f"let iprop = {loop_post.charge_current(loop_deck.PROP_SOURCE, loop_deck.PROP_SINK)}",
        f"wrdata loop.dat {names}",
    ])
    return loop_deck.fill(template, {**values, "SAVES": saves, "PROP": f"{loop_deck.PROP_SOURCE} "
                                     f"{loop_deck.PROP_SINK}", "CONTROL": control})


class Deck:
    """One ngspice run in its own folder, started and reaped by the bench."""

    def __init__(self, name, path):
        self.name = name
        self.path = pathlib.Path(path)
        self.folder = self.path.parent
        self.log = self.path.with_suffix(".log")
        self.process = None
        self.cpu_s = 0.0
        self.status = None
        self.slot = spice.Slot()

    def start(self):
        for stale in ("first.dat", "first.tmp", "loop.dat"):
            (self.folder / stale).unlink(missing_ok=True)
        # The run holds its core slot until it ends, so a finished deck frees
        # its core even while the bench waits for a slot for the next one.
        self.slot.acquire()
        try:
            with open(self.log, "w") as stream:
                self.process = subprocess.Popen(["ngspice", "-b", str(self.path)],
                                                cwd=self.folder, stdout=stream,
                                                stderr=subprocess.STDOUT,
                                                env=spice.environment(self.folder),
                                                pass_fds=(self.slot.fileno(),))
        finally:
            self.slot.hand_over()

    def poll(self, block=False):
        """True once the run has ended; its CPU time is then known."""
        if self.status is not None:
            return True
        pid, status, usage = os.wait4(self.process.pid, 0 if block else os.WNOHANG)
        if pid == 0:
            return False
        self.status = os.waitstatus_to_exitcode(status)
        self.process.returncode = self.status
        self.cpu_s = usage.ru_utime + usage.ru_stime
        return True

    def stop(self):
        if self.status is None and self.process is not None:
            self.process.kill()
            self.poll(block=True)

    def first_ready(self):
        return (self.folder / "first.dat").exists()

    def check(self):
        """Raises SpiceError on a failed run, as spice.run does."""
        text = self.log.read_text(errors="replace")
        match = spice.ERROR.search(text)
        if self.status != 0 or match:
            reason = match.group(0).strip() if match else f"exit {self.status}"
            raise SpiceError(f"{self.name} deck: {reason} (see {self.log})")


def run_side_by_side(decks, first_check):
    """Starts every deck, then waits for all. first_check(decks) is called
    once every deck has written its first cycles; when it returns False the
    decks are stopped and False is returned."""
    for deck in decks:
        deck.start()
    checked = False
    try:
        while True:
            ended = [deck.poll() for deck in decks]
            if not checked and all(deck.first_ready() for deck in decks):
                checked = True
                if not first_check(decks):
                    for deck in decks:
                        deck.stop()
                    return False
            if all(ended):
                break
            for deck, done in zip(decks, ended):
                if done:
                    deck.check()
            clock.sleep(POLL_S)
    except BaseException:
        for deck in decks:
            deck.stop()
        raise
    for deck in decks:
        deck.check()
    if not checked:
        raise SpiceError("a deck ended without its first cycles")
    return True


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class LoopBench(loop_deck.CoreBench):

    def __init__(self, folder, header, netlist, vdd, fit_cycles=SETTLE_CYCLES):
        super().__init__(folder, header, netlist, vdd)
        self.fit_cycles = fit_cycles
        self.failed = False
        # the ring's measured offset from the model's table, carried after a restart
        self.carried = 0.0

    def measure(self, corner, table=None):
        """Block measurements at the corner, or a saved table of this bench."""
        self.measured_trim = None
        if table is not None:
            self.parameters = model_parameters.load(table)
        else:
            cpu = {}
            try:
                self.parameters, self.measured_trim = model_bench.measure_lock(
                    self.path("blocks", "x").parent, self.header, self.netlist, self.vdd,
                    corner, cpu)
            finally:
                self.cpu["blocks"] = sum(cpu.values())
        model_parameters.save(self.parameters, self.path("parameters.json"))
        self.blocks = loop_model.Blocks(self.parameters)

    def lock_model(self):
        self.state = loop_model.locked_state(self.parameters, ratio=RATIO)
        if self.measured_trim is not None and self.state["trim"] != self.measured_trim:
            raise LoopError(f"the model locks at trim {self.state['trim']}, but gm was "
                            f"measured at trim {self.measured_trim}")
        self.figures.update({"lock_band": self.state["band"], "lock_trim": self.state["trim"],
                             "lock_code": accumulator(self.state) / (1 << FRACTION_BITS)})
        band = self.state["band"]
        self.gain_hz = (self.blocks.ring_hz(band, 96) - self.blocks.ring_hz(band, 32)) / 64

    def table_code(self, vctl):
        """The model table's code at a control voltage. V_ctl may step back
        at a segment boundary (codes 63 and 64 at ff), so the code is taken
        in the first rising segment that holds it, as the model does."""
        try:
            return model_bench.code_for(self.parameters.dac_codes, self.parameters.dac_vctl_v,
                                        vctl)
        except model_bench.MeasureError as error:
            raise LoopError(f"V_ctl {vctl:.5f} V: {error}") from error

    def model_hz(self, vctl):
        """The model's ring frequency at a control voltage, in the locked band,
        with the offset carried after a restart."""
        return (1.0 + self.carried) * self.blocks.ring_hz(self.state["band"],
                                                          self.table_code(vctl))

    # ------------------------------------------------------------------------

    def start_file(self, run, state, levels):
        """.ic lines of the core at the locked state, the ring's phase from a
        transistor ring at that V_ctl, the divider from its own operating point."""
        fitter = fit_osc.Fitter(self.path(run, "ring", "x").parent, self.header, self.netlist,
                                self.vdd)

        # The filter node starts at the transistor DAC's own level for the
        # code and fraction. Its 170 ns pole carries any start error through
        # the run, and 0.3 mV there moves the ring by about 900 ppm.
        if not hasattr(self, "dac"):
            self.dac = fitter.dac()
        code = accumulator(state) / (1 << FRACTION_BITS)
        vctl = float(np.interp(code, self.dac["code"], self.dac["vctl"]))
        iint = float(np.interp(code, self.dac["code"], self.dac["iint"]))
        print(f"loop: {run}: V_ctl {vctl:.5f} V and filter {iint:.5f} V at code {code:.3f}, "
              f"the model's {float(state['vctl_v']):.5f} V and {float(state['iint_v']):.5f} V",
              file=sys.stderr)

        timing = fitter.oscillator(int(state["band"]), vctl, save_all=True)
        ring_period = timing["period"]
        print(f"loop: {run}: the transistor ring alone at {vctl:.5f} V runs "
              f"{1e6 * (REF_PERIOD / (RATIO * ring_period) - 1):+.0f} ppm from "
              f"{RATIO / REF_PERIOD / 1e6:g} MHz", file=sys.stderr)
        tap_delay = (1.0 - timing["tap0"]["rise"]) % 1.0 * ring_period
        pin = FIRST_EDGE + loop_deck.REF_EDGE / 2 + loop_deck.REF_BUFFER
        phase = (-(pin + tap_delay) / ring_period) % 1.0
        raw = loop_deck.read_raw_ascii(timing["folder"] / "state.raw")
        start = {f"xcore.{node}": value
                 for node, value in loop_deck.ring_snapshot(raw, ring_period, phase,
                                                            self.vdd).items()}
        start.update({
            "xcore.vctl": vctl, "xcore.iint": iint, "xcore.xctrl.filt": iint,
            "xcore.xctrl.lpg": float(np.interp(code, self.dac["code"], self.dac["lpg"])),
            "xcore.xrefloss.ramp": 0.0, "loss": 0.0, "xcore.xrefloss.lossb": self.vdd,
            "xcore.xrefloss.set": 0.0, "xcore.xrefloss.setb": self.vdd,
        })
        pins = {name: levels[name] * self.vdd for name in loop_deck.PINS}
        start.update(self.divider_state({**start, **pins, "xcore.refs": 0.0}, run))
        self.cpu["start"] = self.cpu.get("start", 0.0) + fitter.cpu + self.cpu.pop("divider_op")
        path = self.path(run, "start.sp")
        path.write_text("".join(f".ic v({node})={value:.6g}\n"
                                for node, value in sorted(start.items())))
        return path

    def decks(self, state, suffix=""):
        """Both decks from one locked state; returns them, or None when the
        first cycles miss the fit limit. The restart's folders end in suffix."""
        saved, levels, self.flops = lock_logic(self.path(f"lock{suffix}", "x").parent, state)
        if not hasattr(self, "image"):
            logic = loop_deck.plain_folder(self.path("logic", "x").parent)
            self.image = logic / "loop_logic.vvp"
            logic_state.build(logic, self.image)
        start = self.start_file(f"start{suffix}", state, levels)
        netlist_text = self.netlist.read_text()
        template = (ROOT / "benches" / "loop_transistor.sp").read_text()
        rise = [FIRST_EDGE + cycle * REF_PERIOD for cycle in range(SETTLE_CYCLES + STEP_CYCLES)]

        runs = {}
        switch_edges = TO_SUBSAMPLING + 2 + SWITCH_CYCLES
        step_edges = SETTLE_CYCLES + STEP_CYCLES
        plans = {
            "switch": (switch_edges, None,
                       [(rise[TO_SAMPLING], (loop_deck.ADDR_CONTROL, loop_deck.FORCE_SAMPLING)),
                        (rise[TO_SUBSAMPLING],
                         (loop_deck.ADDR_CONTROL, loop_deck.FORCE_SUBSAMPLING))]),
            "step": (step_edges, SETTLE_CYCLES, []),
        }
        for name, (edges, step_cycle, writes) in plans.items():
            run = f"{name}{suffix}"
            stop = FIRST_EDGE + (edges - 1) * REF_PERIOD + (STEP if step_cycle else 0.0) + TAIL
            points = loop_deck.reference_edges(FIRST_EDGE, edges, step_cycle, STEP, stop)
            self.path(run, "stimulus.txt").write_text(loop_deck.stimulus(writes, stop))
            kit, common = self.core_files(run, netlist_text, self.image, saved, levels)
            dump = None
            if step_cycle is not None:
                dump = loop_deck.plain_folder(self.path(run, "x").parent) / "step.state"
                dump_ps = round((rise[step_cycle] - DUMP_BEFORE) * 1e12)
                common.write_text(common.read_text().replace(
                    loop_deck.cosim_model(self.image, load=saved),
                    loop_deck.cosim_model(self.image, load=saved, dump=dump, dump_ps=dump_ps)))
            check = rise[self.fit_cycles] + CHECK_AFTER
            path = self.path(run, "deck.sp")
            path.write_text(deck_text(template, {
                "HEADER": self.header, "NETLIST": self.netlist, "KITCELLS": kit,
                "BUFFERED_DRIVER": ROOT / "benches" / "loop_driver_buffered.sp",
                "COMMON": common, "START": start,
                "REF_EDGES": loop_deck.pwl_text(points, self.vdd),
                "STOP": f"{stop * 1e9:.3f}n", "CHECK": f"{check:.6e}",
            }, loop_post.FIRST_COLUMNS))
            runs[name] = {"deck": Deck(run, path), "stop": stop, "saved": saved, "dump": dump,
                          "rise": rise[:edges]}

        def first_check(decks):
            self.fit_errors, self.first_hz = {}, {}
            for name, deck in zip(runs, decks):
                time, waves = loop_post.transistor_data(deck.folder / "first.dat",
                                                        names=loop_post.FIRST_COLUMNS)
                ppm, vctl, hz = loop_post.run_fit_error(time, waves, self.vdd, self.model_hz,
                                                        cycles=self.fit_cycles)
                print(f"loop: {deck.name}: first {self.fit_cycles} cycles at {hz / 1e6:.4f} MHz "
                      f"and mean V_ctl {vctl:.5f} V, {ppm:+.1f} ppm from the model",
                      file=sys.stderr)
                self.fit_errors[name] = ppm
                self.first_hz[name] = hz
            if self.fit_cycles < SETTLE_CYCLES:
                return False
            return max(map(abs, self.fit_errors.values())) <= FIT_LIMIT_PPM

        decks = [entry["deck"] for entry in runs.values()]
        finished = run_side_by_side(decks, first_check)
        for entry in runs.values():
            deck = entry["deck"]
            key = deck.name[:len(deck.name) - len(suffix)]
            label = key if finished else f"{key}_stopped"
            self.cpu[label] = self.cpu.get(label, 0.0) + deck.cpu_s
        if not finished:
            return None
        for entry in runs.values():
            logic_state.confirm(entry["deck"].log.read_text(), self.flops, load=entry["saved"],
                                dump=entry["dump"])
        return runs

    # ------------------------------------------------------------------------

    def transistor(self):
        """Both decks from the model's lock, started again once when their
        first cycles miss the fit limit.

        The restart moves the start code by the ring's own frequency error
        over the first cycles, over the counted gain, and takes the model
        with the measured fit error eps, as the model's step run does. The
        restart's fit error is then the ring's offset from the model carrying
        eps, and the figures count only when it is within the limit. A move
        by -eps itself, as first planned, cannot change a fit error taken at
        the same mean V_ctl, and it moved the ring away from the target at
        ss and ff (design note "Loop bench at ss: the fit error holds every
        figure back").
        """
        runs = self.decks(self.state)
        self.start_state = self.state
        self.figures["restarts"] = 0
        first = max(self.fit_errors.values(), key=abs)
        self.figures["fit_error_first_ppm"] = first
        if self.fit_cycles < SETTLE_CYCLES:
            self.figures["fit_error_ppm"] = first
            return False
        if runs is None:
            self.carried = 1e-6 * float(np.mean(list(self.fit_errors.values())))
            target = RATIO / REF_PERIOD
            ring_error = float(np.mean(list(self.first_hz.values()))) / target - 1.0
            moved = shifted_state(self.state, ring_error, self.gain_hz)
            code = accumulator(moved) / (1 << FRACTION_BITS)
            print(f"loop: fit error {1e6 * self.carried:+.1f} ppm over the first "
                  f"{SETTLE_CYCLES} cycles, beyond {FIT_LIMIT_PPM:g} ppm, with the ring "
                  f"{1e6 * ring_error:+.1f} ppm from {target / 1e6:g} MHz: both decks start "
                  f"again from code {code:.3f}, against the model carrying the fit error",
                  file=sys.stderr)
            self.figures.update({"restarts": 1, "restart_code": code,
                                 "fit_error_carried_ppm": 1e6 * self.carried,
                                 "ring_error_first_ppm": 1e6 * ring_error})
            self.start_state = moved
            runs = self.decks(moved, "_again")
        self.runs = runs
        worst = max(self.fit_errors.values(), key=abs)
        self.figures["fit_error_ppm"] = worst
        self.figures["ring_error_ppm"] = 1e6 * (float(np.mean(list(self.first_hz.values()))) /
                                                (RATIO / REF_PERIOD) - 1.0)
        return runs is not None and abs(worst) <= FIT_LIMIT_PPM

    def figures_of_runs(self):
        """The loop figures of both decks. A group whose premise fails is left
        out with its reason on stderr, and the bench then fails."""
        switch, step = self.runs["switch"], self.runs["step"]
        switch_data = loop_post.transistor_data(switch["deck"].folder / "loop.dat",
                                                switch["stop"])
        step_data = loop_post.transistor_data(step["deck"].folder / "loop.dat", step["stop"])
        found = {}
        groups = (("count_error", lambda: self.count_figure(switch_data, step_data)),
                  ("correction_errors", lambda: self.correction_figures(step_data)),
                  ("to_sampling_ps, to_subsampling_ps",
                   lambda: self.switch_figures(switch_data, switch["rise"])),
                  ("min_pulse_pct", lambda: self.pulse_figure(switch_data, step_data)),
                  ("power_mw", lambda: self.power_figures(switch_data)),
                  ("model_error_pct", lambda: self.model_figures(step_data, step["dump"])))
        for names, group in groups:
            try:
                found.update(group())
            except (loop_post.LoopDataError, loop_model.ModelError, logic_state.StateError,
                    LoopError, KeyError, ValueError) as error:
                print(f"loop: {names} not printed: {type(error).__name__}: {error}",
                      file=sys.stderr)
                self.failed = True
        return found

    def count_figure(self, switch_data, step_data):
        count = loop_post.count_error(switch_data, step_data, self.vdd, RATIO)
        return {} if count is None else {"count_error": count}

    def correction_figures(self, step_data):
        """correction_errors against gm's table at the locked trim."""
        trim = int(self.start_state["trim"])

        def charge(held):
            return self.blocks.charge(held, False, False, trim)

        errors, details = loop_post.step_corrections(*step_data, self.vdd, RATIO, SETTLE_CYCLES,
                                                     STEP, charge)
        for cycle in range(loop_post.STEP_CYCLES):
            print(f"loop: step cycle {cycle}: edge {1e12 * details['errors_s'][cycle]:+.2f} ps, "
                  f"charge change {1e15 * details['changes_c'][cycle]:+.3f} fC against the "
                  f"table's {1e15 * details['expected_c'][cycle]:+.3f} fC", file=sys.stderr)
        self.pre_step = details
        return {"correction_errors": errors, "held_error_mv": 1e3 * details["held_v"],
                "held_slope_mv_per_ps": 1e-9 * details["slope_v_per_s"]}

    def switch_figures(self, switch_data, rises):
        found = loop_post.switch_figures(*switch_data, self.vdd, RATIO, rises[TO_SAMPLING + 1],
                                         rises[TO_SUBSAMPLING + 1])
        self.qualifier_reads(switch_data, rises)
        return found

    def pulse_figure(self, switch_data, step_data):
        pulse = loop_post.deck_min_pulse([switch_data, step_data], self.vdd)
        return {} if pulse is None else {"min_pulse_pct": pulse}

    def power_figures(self, switch_data):
        return {**loop_post.power_figures(*switch_data, self.vdd, LOGIC_MW),
                "power_logic_mw": LOGIC_MW}

    def model_figures(self, step_data, dump):
        """The model from the transistors' state at the step, with the measured
        fit error, the carried one included."""
        details = getattr(self, "pre_step", None) or \
            loop_post.pre_step(*step_data, self.vdd, SETTLE_CYCLES)
        values = logic_state.read_state(dump, self.flops)[1]
        start = {
            "acc": int(values["u_integrator.acc"], 2),
            "code": self.table_code(details["vctl_v"]),
            "held_v": details["held_v"],
            "fit_error": (1.0 + self.carried) * (1.0 + 1e-6 * self.fit_errors["step"]) - 1.0,
        }
        model = loop_model.edge_response_from(self.parameters, start, step_s=STEP, ratio=RATIO,
                                              cycles=STEP_CYCLES)
        ring = loop_post.step_errors(*step_data, self.vdd, RATIO, SETTLE_CYCLES, STEP_CYCLES,
                                     STEP, "tap0")
        taps = loop_post.step_errors(*step_data, self.vdd, RATIO, SETTLE_CYCLES, STEP_CYCLES,
                                     STEP, "taps")
        found = {}
        found["model_error_pct"], found["model_error_cycle"] = \
            loop_post.model_error(ring, model, STEP)
        found["model_error_taps_pct"], _ = loop_post.model_error(taps, model, STEP)
        print(f"loop: model started at acc {start['acc']}, code {start['code']:.3f}, held "
              f"{1e3 * start['held_v']:.1f} mV, fit error {1e6 * start['fit_error']:+.1f} ppm",
              file=sys.stderr)
        print("loop: cycle   tap0 (ps)   taps (ps)  model (ps)", file=sys.stderr)
        for cycle, row in enumerate(zip(ring, taps, model)):
            print(f"loop: {cycle:5d}" + "".join(f"  {1e12 * value:9.2f}" for value in row),
                  file=sys.stderr)
        return found

    def qualifier_reads(self, data, rises):
        """Prints what the qualifier read at each sample after the forced switches."""
        time, waves = data
        for label, first in (("to sampling", TO_SAMPLING + 1),
                             ("to sub-sampling", TO_SUBSAMPLING + 1)):
            reads = []
            for edge in rises[first:first + SWITCH_CYCLES]:
                at = edge + 2e-9
                early = loop_post.level_at(time, waves["early"], at) > self.vdd / 2
                late = loop_post.level_at(time, waves["late"], at) > self.vdd / 2
                reads.append("E" if early else "L" if late else "-")
            print(f"loop: qualifier after the switch {label}: {''.join(reads)}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench: block measurements, the model's "
                                                 "lock, and the transistor core's switch and "
                                                 "step decks side by side")
    parser.add_argument("--parameters", help="model table saved by an earlier run of this "
                                             "bench at the same corner, in place of the block "
                                             "measurements")
    parser.add_argument("--slice", type=int, metavar="CYCLES",
                        help="stop both decks after this many cycles, print their fit errors "
                             "and no loop figure")
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    wall = clock.monotonic()
    print(f"loop: started at {started.isoformat(timespec='seconds')}", file=sys.stderr)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"loop: missing sign-off environment: {error}", file=sys.stderr)
        return 2

    fit_cycles = SETTLE_CYCLES if args.slice is None else args.slice
    if not 1 <= fit_cycles <= SETTLE_CYCLES:
        print(f"loop: a slice of 1 to {SETTLE_CYCLES} cycles", file=sys.stderr)
        return 2
    bench = LoopBench(folder, header, netlist, vdd, fit_cycles)
    failures = (LoopError, SpiceError, ValueError, OSError, loop_post.LoopDataError,
                logic_state.StateError, loop_model.ModelError, model_bench.MeasureError)
    status = 0
    try:
        bench.measure(corner, args.parameters)
        bench.lock_model()
        if bench.transistor():
            bench.figures.update(bench.figures_of_runs())
            status = 2 if bench.failed else 0
        elif args.slice is not None:
            print(f"loop: slice of {args.slice} cycles, no loop figure", file=sys.stderr)
            status = 2
        else:
            print(f"loop: the fit error stays beyond {FIT_LIMIT_PPM:g} ppm after the restart, "
                  f"so both decks stopped after its first {SETTLE_CYCLES} cycles and no loop "
                  f"figure counts", file=sys.stderr)
            status = 2
    except failures as error:
        print(f"loop: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_min = {seconds / 60:.3f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    total = sum(usage.ru_utime + usage.ru_stime for usage in used)
    print(f"cpu_loop_min = {total / 60:.3f}")
    print(f"loop: ended after {(clock.monotonic() - wall) / 60:.1f} minutes of wall time",
          file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
