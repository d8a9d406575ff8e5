#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agreement.py   Model against transistors on a reference phase step
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))

from benches import logic_state, loop, loop_post                # noqa: E402
from benches.waves import crossings                             # noqa: E402
from model import fit_osc, parameters as model_parameters, spice  # noqa: E402
from model.spice import SpiceError                              # noqa: E402

RATIO          = 16
STEP           = 50e-12
SETTLE_CYCLES  = 10
CYCLES         = 30
BASELINE       = 3
REF_PERIOD     = loop.REF_PERIOD
# first reference edge of the run, 4 ns in as in the loop bench's transistor run
FIRST_EDGE     = 4e-9
DUMP_AFTER     = 15e-9
# the last measured ring edge lies within a ring period of its reference edge
TAIL           = 5e-9
# highest FLL phase at the saved state, so that no wake falls in the run
FLL_PHASE_MAX  = 1
FLL_WAKE_PHASE = 44
ACC_BITS       = 9
RING_NODE      = "tap0"
COLUMNS        = ("ref", "taps", "mode", "lock", "div_en", "vctl", "ivdd", "tap0")


class AgreementError(Exception):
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
        raise AgreementError(f"locked code {code!r} is not an integer from 0 to 127")
    if not isinstance(fraction, (int, np.integer)) or not 0 <= fraction < 1 << ACC_BITS:
        raise AgreementError(f"locked fraction {fraction!r} is not an integer from 0 to "
                             f"{(1 << ACC_BITS) - 1}")
    return int(code) << ACC_BITS | int(fraction)


def lock_logic(folder, state):
    """Takes the logic alone in Icarus to lock in sub-sampling mode at the
    state's band, trim and accumulator, and saves it 15 ns after that edge.

    Returns the state file, the pin levels there and the flop list.
    """
    band, trim = int(state["band"]), int(state["trim"])
    if not 0 <= band <= 7 or not 0 <= trim <= 15:
        raise AgreementError(f"band {band} or trim {trim} out of range")
    arguments = [f"+band+{band}", f"+trim+{trim}", f"+acc+{accumulator(state)}",
                 f"+fll_phase_max+{FLL_PHASE_MAX}"]
    folder = loop.plain_folder(folder)
    image = folder / "lock.vvp"
    flops = logic_state.build(folder, image, top="agreement_lock",
                              extra_sources=[ROOT / "benches" / "agreement_lock.sv"])

    first = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    match = re.search(r"agreement_lock: ready at (\d+) ps", first.stdout)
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

    pins = re.search(rf"agreement_lock: pins at {dump_ps} ps ([01]+)", first.stdout)
    if not pins or len(pins.group(1)) != len(loop.PINS):
        raise logic_state.StateError("the lock run did not report its pins")
    levels = dict(zip(loop.PINS, map(int, pins.group(1))))
    if not (levels["mode"] and levels["prop_en"]) or levels["acq"] or levels["div_en"]:
        raise logic_state.StateError("the saved logic is not locked in sub-sampling mode")
    return saved, levels, flops


# ----------------------------------------------------------------------------
# Edge error
# ----------------------------------------------------------------------------

def step_errors(time, waves, vdd, ratio, step_index, cycles, step, ring="taps"):
    """Edge error at each reference edge from step_index on, against the mean
    of the BASELINE edges before it, in seconds, positive when the ring is late,
    and the error at the first edge against the same mean.

    The reference edges are those of the pin, and each ring edge is the rising
    edge of the ring node nearest the reference edge plus the locked delay.
    """
    for name in ("ref", ring):
        if not np.all(np.isfinite(waves[name])):
            raise AgreementError(f"{name} holds values that are not finite")
    ref_edges = loop_post.reference_edges(time, waves, vdd)
    ring_edges = crossings(time, waves[ring], vdd / 2)
    if step_index < BASELINE or len(ref_edges) < step_index + cycles:
        raise AgreementError(f"{len(ref_edges)} reference edges, not {BASELINE} before and "
                             f"{cycles} from edge {step_index}")
    ref_period = float(np.median(np.diff(ref_edges)))
    measured = ref_edges[step_index] - ref_edges[step_index - 1] - ref_period
    if abs(measured - step) > abs(step) / 4 + 1e-12:
        raise AgreementError(f"the reference moves by {1e12 * measured:.1f} ps at edge "
                             f"{step_index}, not {1e12 * step:g} ps")

    ring_period = ref_period / ratio
    if len(ring_edges) < 2 or ring_edges[-1] < ref_edges[step_index + cycles - 1] + ring_period / 2:
        raise AgreementError("the ring edges end before the last measured reference edge")
    before = ref_edges[step_index - BASELINE:step_index]
    delay = loop_post.locked_delay(before, ring_edges, ring_period, BASELINE)
    errors = loop_post.edge_errors(ref_edges, ring_edges, delay)
    counts = loop_post.ring_count(ref_edges[:step_index + cycles], ring_edges, delay, ring_period)
    wrong = np.nonzero(counts != ratio)[0]
    if len(wrong):
        raise AgreementError(f"reference cycle {wrong[0]} holds {counts[wrong[0]]} "
                             f"ring edges, not {ratio}")
    baseline = float(np.mean(errors[step_index - BASELINE:step_index]))
    return errors[step_index:step_index + cycles] - baseline, errors[0] - baseline


def held_in_lock(time, waves, vdd, ref_edges):
    """The logic must stay locked in sub-sampling mode with the divider off."""
    half = vdd / 2
    for name, wanted in (("mode", True), ("lock", True)):
        levels = loop_post.level_at(time, waves[name], ref_edges) > half
        if not np.all(levels == wanted):
            index = int(np.nonzero(levels != wanted)[0][0])
            raise AgreementError(f"{name} is {'low' if wanted else 'high'} at the reference "
                                 f"edge at {1e6 * ref_edges[index]:.4f} us")
    if np.any(waves["div_en"] > half):
        raise AgreementError("the divider woke during the run")


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def transistor_step(folder, header, netlist, vdd, state, step_s=STEP,
                    settle_cycles=SETTLE_CYCLES, cycles=CYCLES, start_error_s=0.0,
                    unstepped=False):
    """The whole transistor loop started in lock at state (locked_state of the
    model), stepped by step_s in the reference phase after settle_cycles.
    The ring's first edge is placed start_error_s late of its locked place.

    Returns the edge errors of the cycles after the step (s, positive late),
    the start error, the fit error and the CPU seconds. With unstepped, the
    same run without the step is made as well, and the errors of the stepped
    run less those of the unstepped one are returned too.
    """
    if settle_cycles < BASELINE or cycles < 1:
        raise AgreementError(f"at least {BASELINE} settle cycles and one measured cycle")
    if settle_cycles + cycles >= FLL_WAKE_PHASE - FLL_PHASE_MAX:
        raise AgreementError("the run would reach the FLL's wake")
    vdd = float(vdd)
    bench = loop.LoopBench(folder, header, netlist, vdd)
    netlist_text = bench.netlist.read_text()
    cpu = {}

    # logic locked at the state, and an image that loads it
    saved, levels, flops = lock_logic(bench.path("lock", "x").parent, state)
    logic = loop.plain_folder(bench.path("logic", "x").parent)
    image = logic / "loop_logic.vvp"
    logic_state.build(logic, image)

    # The filter node starts at the transistor DAC's own level for the
    # model's code and fraction. Its 170 ns pole carries any start error
    # through the run, and 0.3 mV there, which a table of every 16th code
    # misses by, moves the ring by about 900 ppm.
    fitter = fit_osc.Fitter(bench.path("ring"), header, netlist, vdd)
    dac = fitter.dac()
    mean_code = accumulator(state) / (1 << ACC_BITS)
    vctl = float(np.interp(mean_code, dac["code"], dac["vctl"]))
    iint = float(np.interp(mean_code, dac["code"], dac["iint"]))
    print(f"agreement: V_ctl {vctl:.5f} V and filter {iint:.5f} V at code {mean_code:.3f}, "
          f"the model's {float(state['vctl_v']):.5f} V and {float(state['iint_v']):.5f} V",
          file=sys.stderr)

    # transistor ring at that V_ctl, its edge where the loop holds it
    timing = fitter.oscillator(int(state["band"]), vctl, save_all=True)
    cpu["snapshot"] = fitter.cpu
    ring_period = timing["period"]
    target = RATIO / REF_PERIOD
    fit_error_ppm = 1e6 * (target - 1.0 / ring_period) * ring_period
    print(f"agreement: the transistor ring at {vctl:.4f} V runs {-fit_error_ppm:+.0f} ppm from "
          f"{target / 1e6:g} MHz", file=sys.stderr)
    tap_delay = (1.0 - timing["tap0"]["rise"]) % 1.0 * ring_period
    pin = FIRST_EDGE + loop.REF_EDGE / 2 + loop.REF_BUFFER
    phase = (-(pin + tap_delay + start_error_s) / ring_period) % 1.0
    raw = loop.read_raw_ascii(timing["folder"] / "state.raw")
    start = {f"xcore.{node}": value
             for node, value in loop.ring_snapshot(raw, ring_period, phase, vdd).items()}

    # control node and filter at the state, loss detector cleared
    start.update({
        "xcore.vctl": vctl, "xcore.iint": iint, "xcore.xctrl.filt": iint,
        "xcore.xctrl.lpg": float(np.interp(mean_code, dac["code"], dac["lpg"])),
        "xcore.xrefloss.ramp": 0.0, "loss": 0.0, "xcore.xrefloss.lossb": vdd,
        "xcore.xrefloss.set": 0.0, "xcore.xrefloss.setb": vdd,
    })
    pins = {name: levels[name] * vdd for name in loop.PINS}
    start.update(bench.divider_state({**start, **pins, "xcore.refs": 0.0}, "step"))
    cpu["divider_op"] = bench.cpu["divider_op"]
    start_file = bench.path("step", "start.sp")
    start_file.write_text("".join(f".ic v({node})={value:.6g}\n"
                                  for node, value in sorted(start.items())))

    # one deck a reference: stepped, and unstepped when asked
    edges = settle_cycles + cycles
    stop = FIRST_EDGE + (edges - 1) * REF_PERIOD + TAIL

    def run(name, step):
        points = loop.reference_edges(FIRST_EDGE, edges, settle_cycles, step, stop)
        bench.path(name, "stimulus.txt").write_text(loop.stimulus([], stop))
        kit, common = bench.core_files(name, netlist_text, image, saved, levels)
        deck = loop.fill((ROOT / "benches" / "agreement.sp").read_text(), {
            "HEADER": bench.header, "NETLIST": bench.netlist, "KITCELLS": kit,
            "BUFFERED_DRIVER": ROOT / "benches" / "loop_driver_buffered.sp",
            "COMMON": common, "START": start_file, "REF_EDGES": loop.pwl_text(points, vdd),
            "STOP": f"{stop * 1e9:.3f}n",
        })
        path = bench.path(name, "deck.sp")
        path.write_text(deck)
        cpu[name] = spice.run(path, path.parent)
        logic_state.confirm((path.parent / "deck.log").read_text(), flops, load=saved)

        time, waves = loop_post.read_wrdata(path.parent / "agreement.dat", COLUMNS, stop)
        held_in_lock(time, waves, vdd, loop_post.reference_edges(time, waves, vdd))

        # The edge is taken on the ring's own tap. The sampler loads taps less
        # while it holds, so a step that moves the sampling instant against
        # the edge also moves the taps crossing, by about 6 ps at tt, while
        # the ring and the output clock keep their phase.
        errors, start_error = step_errors(time, waves, vdd, RATIO, settle_cycles, cycles, step,
                                          RING_NODE)
        taps_errors, _ = step_errors(time, waves, vdd, RATIO, settle_cycles, cycles, step, "taps")
        return errors, taps_errors, start_error

    errors, taps_errors, start_error = run("step", step_s)
    result = {
        "errors_s": errors,
        "taps_errors_s": taps_errors,
        "start_error_s": float(start_error),
        "fit_error_ppm": fit_error_ppm,
    }
    if unstepped:
        drift, _, _ = run("unstepped", 0.0)
        result["drift_s"] = drift
        result["differential_errors_s"] = errors - drift
    result["cpu"] = cpu
    result["cpu_s"] = sum(cpu.values())
    return result


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(parameters, transistor_errors, model_errors=None, step_s=STEP,
            settle_cycles=SETTLE_CYCLES):
    """Largest difference of the two edge responses as a share of the step.

    Without model_errors the model's own response at these parameters is run.
    """
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors is None:
        from model import loop_model
        model_errors = loop_model.edge_response(parameters, step_s=step_s, ratio=RATIO,
                                                settle_cycles=settle_cycles,
                                                cycles=len(transistor_errors))
    model_errors = np.asarray(model_errors, dtype=float)
    if transistor_errors.ndim != 1 or not len(transistor_errors):
        raise AgreementError("no transistor edge errors")
    if model_errors.shape != transistor_errors.shape:
        raise AgreementError(f"{len(model_errors)} model cycles against "
                             f"{len(transistor_errors)} transistor cycles")
    if not np.all(np.isfinite(transistor_errors)) or not np.all(np.isfinite(model_errors)):
        raise AgreementError("edge errors that are not finite")
    if not math.isfinite(step_s) or step_s == 0:
        raise AgreementError(f"step {step_s!r} is not a finite non-zero time")
    difference = np.abs(transistor_errors - model_errors)
    worst = int(np.argmax(difference))
    return {
        "model_error_pct": 100.0 * float(difference[worst]) / abs(step_s),
        "model_error_cycle": worst,
    }


def agreement(folder, header, netlist, vdd, parameters, step_s=STEP,
              settle_cycles=SETTLE_CYCLES, cycles=CYCLES, unstepped=False):
    """Model's locked state and step response, the transistor run and their figures.

    With unstepped, both the model and the transistor loop are also run
    without the step, and model_error_differential_pct compares the two
    differences, which leaves out whatever both runs share.
    """
    from model import loop_model
    state = loop_model.locked_state(parameters, ratio=RATIO)

    def response(step):
        return np.asarray(loop_model.edge_response(parameters, step_s=step, ratio=RATIO,
                                                   settle_cycles=settle_cycles, cycles=cycles),
                          dtype=float)

    model_errors = response(step_s)
    run = transistor_step(folder, header, netlist, vdd, state, step_s, settle_cycles, cycles,
                          unstepped=unstepped)
    figures = compare(parameters, run["errors_s"], model_errors, step_s, settle_cycles)
    taps = compare(parameters, run["taps_errors_s"], model_errors, step_s, settle_cycles)
    figures["model_error_taps_pct"] = taps["model_error_pct"]
    if unstepped:
        differential = compare(parameters, run["differential_errors_s"],
                               model_errors - response(0.0), step_s, settle_cycles)
        figures["model_error_differential_pct"] = differential["model_error_pct"]
    figures.update({
        "agreement_start_error_ps": 1e12 * run["start_error_s"],
        "agreement_fit_error_ppm": run["fit_error_ppm"],
        "cpu_transistor_min": run["cpu_s"] / 60,
    })
    return figures, run, model_errors


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistors on a 50 ps "
                                                 "reference phase step at N = 16")
    parser.add_argument("--parameters", help="model parameters of this corner (JSON); "
                                             "without it the model bench measures them")
    parser.add_argument("--unstepped", action="store_true",
                        help="also run both without the step and compare the differences")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"agreement: missing sign-off environment: {error}", file=sys.stderr)
        return 2
    from model import loop_model
    failures = (AgreementError, SpiceError, ValueError, loop_post.LoopDataError,
                logic_state.StateError, loop_model.ModelError, OSError)
    try:
        if args.parameters:
            parameters = model_parameters.load(args.parameters)
        else:
            from benches import model_bench
            failures += (model_bench.MeasureError,)
            parameters = model_bench.measure(pathlib.Path(folder) / "model", header, netlist,
                                             vdd, corner)
            model_parameters.save(parameters, pathlib.Path(folder) / "parameters.json")
        figures, run, model_errors = agreement(pathlib.Path(folder) / "agreement", header,
                                               netlist, vdd, parameters,
                                               unstepped=args.unstepped)
    except failures as error:
        print(f"agreement: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"agreement: cycle  {RING_NODE} (ps)  taps (ps)  model (ps)", file=sys.stderr)
    for cycle, values in enumerate(zip(run["errors_s"], run["taps_errors_s"], model_errors)):
        print(f"agreement: {cycle:5d}" + "".join(f"  {1e12 * value:9.2f}" for value in values),
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_agreement_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
