# ----------------------------------------------------------------------------
# test_loop_transistor.py   Locked logic, decks and charge sign of the loop bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import logic_state, loop, loop_deck, loop_post
from model import loop_model, parameters as model_parameters

ROOT    = pathlib.Path(__file__).resolve().parents[1]
PDK     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
TT_CASE = ROOT / "tests" / "cases" / "model_parameters_tt.json"
SOURCE  = "@m.xp.msky130_fd_pr__pfet_01v8[id]"
SINK    = "@m.xn.msky130_fd_pr__nfet_01v8[id]"


# ----------------------------------------------------------------------------
# Locked logic
# ----------------------------------------------------------------------------

UNIT = 1 << loop_model.FRACTION_BITS


def test_accumulator_of_a_locked_state():
    assert loop.accumulator({"code": 83, "fraction": 4101}) == 83 * UNIT + 4101
    assert loop.accumulator({"code": 5.0, "fraction": 0.0}) == 5 * UNIT


@pytest.mark.parametrize("code, fraction", [(128, 0), (-1, 0), (83, UNIT), (83, 0.8),
                                            (83.5, 10), ("83", 10)])
def test_accumulator_out_of_range_fails(code, fraction):
    with pytest.raises(loop.LoopError):
        loop.accumulator({"code": code, "fraction": fraction})


def test_logic_saved_in_lock_at_the_target(tmp_path):
    target = {"band": 5, "trim": 11, "code": 70, "fraction": 4811}
    saved, levels, flops = loop.lock_logic(tmp_path, target)
    _, values = logic_state.read_state(saved, flops)
    assert int(values["u_integrator.acc"], 2) == 70 * UNIT + 4811

    # The lock step that calibration gives at trim 11, 8 units scaled by 275/256
    assert int(values["step"], 2) == 9 and int(values["u_regs.step_lock"], 2) == 9
    assert int(values["band"], 2) == 5 and int(values["trim"], 2) == 11
    assert values["u_seq.mode"] == "1" and values["u_seq.lock"] == "1"
    assert values["u_seq.acq"] == "0" and values["u_seq.div_en"] == "0"
    assert int(values["u_fll.phase"], 2) <= loop.FLL_PHASE_MAX
    assert (levels["mode"], levels["acq"], levels["div_en"], levels["gate_en"]) == (1, 0, 0, 1)
    assert (levels["band2"], levels["band1"], levels["band0"]) == (1, 0, 1)


def test_logic_target_out_of_range_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.lock_logic(tmp_path, {"band": 8, "trim": 8, "code": 70, "fraction": 0})


def test_decks_end_before_the_fll_wakes():
    longest = max(loop.TO_SUBSAMPLING + 2 + loop.SWITCH_CYCLES,
                  loop.SETTLE_CYCLES + loop.STEP_CYCLES)
    assert longest < loop.FLL_WAKE_PHASE - loop.FLL_PHASE_MAX


# ----------------------------------------------------------------------------
# Restart with the measured fit error
# ----------------------------------------------------------------------------

def test_code_moves_against_the_fit_error():
    state = {"band": 3, "trim": 7, "code": 45, "fraction": 281}
    # +200 ppm of 800 MHz over 2.5 MHz a code is 0.064 codes
    one = 1 << loop.FRACTION_BITS
    fast = loop.shifted_state(state, 200e-6, 2.5e6)
    slow = loop.shifted_state(state, -200e-6, 2.5e6)
    assert loop.accumulator(fast) == 45 * one + 281 - round(0.064 * one)
    assert loop.accumulator(slow) == 45 * one + 281 + round(0.064 * one)
    assert fast["band"] == 3 and fast["trim"] == 7


def test_code_moved_out_of_the_dac_fails():
    with pytest.raises(loop.LoopError):
        loop.shifted_state({"band": 3, "trim": 7, "code": 0, "fraction": 3}, 0.01, 2.5e6)


def test_restart_model_carries_the_measured_error(tmp_path):
    bench = loop.LoopBench(tmp_path, tmp_path / "h", tmp_path / "n", 1.8)
    bench.parameters = model_parameters.load(TT_CASE)
    bench.blocks = loop_model.Blocks(bench.parameters)
    bench.state = loop_model.locked_state(bench.parameters, ratio=16)
    vctl = float(bench.state["vctl_v"])
    table = bench.model_hz(vctl)
    bench.carried = -250e-6
    assert bench.model_hz(vctl) == pytest.approx(table * (1 - 250e-6), rel=1e-12)

    # the moved code puts the carrying model back near the table's frequency
    # at the lock; the chord gain differs from the local slope by 11 % here
    moved = loop.shifted_state(bench.state, bench.carried,
                               (bench.blocks.ring_hz(bench.state["band"], 96) -
                                bench.blocks.ring_hz(bench.state["band"], 32)) / 64)
    code = loop.accumulator(moved) / (1 << loop.FRACTION_BITS)
    carried = (1 + bench.carried) * bench.blocks.ring_hz(bench.state["band"], code)
    locked = bench.blocks.ring_hz(bench.state["band"], loop.accumulator(bench.state) /
                                  (1 << loop.FRACTION_BITS))
    assert carried == pytest.approx(locked, rel=0.15 * 250e-6)
    assert abs(carried / locked - 1) < abs(bench.model_hz(vctl) / table - 1)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_deck_pauses_for_its_first_cycles_and_takes_the_charge():
    template = (ROOT / "benches" / "loop_transistor.sp").read_text()
    values = {name: f"/x/{name.lower()}" for name in ("HEADER", "NETLIST", "KITCELLS",
                                                       "BUFFERED_DRIVER", "COMMON", "START")}
    text = loop.deck_text(template, {**values, "REF_EDGES": "0 0 1n 1.8", "STOP": "789.050n",
                                     "CHECK": "2.055e-07"}, loop_post.FIRST_COLUMNS)
    control = text[text.index(".control"):]
    order = [control.index(word) for word in ("stop when time > 2.055e-07", "run",
                                              "wrdata first.tmp", "shell mv first.tmp first.dat",
                                              "delete all", "resume", "let iprop", "wrdata loop.dat")]
    assert order == sorted(order)
    charge = loop_post.charge_current(loop_deck.PROP_SOURCE, loop_deck.PROP_SINK)
    assert f"let iprop = {charge}\n" in control
    assert loop_deck.PROP_SOURCE in text[:text.index(".control")]
    written = re.search(r"wrdata loop\.dat (.*)", control).group(1).split()
    assert written == list(loop.VECTORS.values())
    assert tuple(loop.VECTORS) == loop_post.TRANSISTOR_COLUMNS
    assert ".tran 25p 789.050n" in text and "@" not in text.replace("@m.", "")


# ----------------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------------

RC_DECK = """rc deck
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p {stop}n
.control
stop when time > 20n
run
wrdata first.tmp v(a) v(b)
shell mv first.tmp first.dat
delete all
resume
wrdata loop.dat v(a) v(b)
.endc
.end
"""


def rc_decks(tmp_path, stops):
    decks = []
    for index, stop in enumerate(stops):
        path = tmp_path / f"deck{index}" / "deck.sp"
        path.parent.mkdir()
        path.write_text(RC_DECK.format(stop=stop))
        decks.append(loop.Deck(f"deck{index}", path))
    return decks


def test_decks_run_together_and_pass_the_first_check(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"
    seen = []
    decks = rc_decks(tmp_path, (400, 600))
    assert loop.run_side_by_side(decks, lambda found: seen.append(len(found)) or True)
    assert seen == [2]
    for deck in decks:
        assert deck.status == 0 and deck.cpu_s > 0
        time = np.loadtxt(deck.folder / "loop.dat")[:, 0]
        assert time[-1] == pytest.approx(400e-9 if deck.name == "deck0" else 600e-9)
        assert np.loadtxt(deck.folder / "first.dat")[-1, 0] < 21e-9


def test_decks_stop_when_the_first_check_fails(tmp_path):
    decks = rc_decks(tmp_path, (20000, 20000))
    assert loop.run_side_by_side(decks, lambda found: False) is False
    for deck in decks:
        assert deck.status is not None and not (deck.folder / "loop.dat").exists()


def test_failing_deck_raises(tmp_path):
    decks = rc_decks(tmp_path, (400, 400))
    decks[1].path.write_text(RC_DECK.format(stop=400).replace("r1 a b 1k", "r1 a b nokit_r"))
    with pytest.raises(loop.SpiceError):
        loop.run_side_by_side(decks, lambda found: True)


# ----------------------------------------------------------------------------
# Sign of gm's charge in ngspice
# ----------------------------------------------------------------------------

def kit_header():
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor",
                                              "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    for name in ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"):
        path = PDK / name
        assert path.is_file(), f"{path} not found"
        lines.append(f".include {path}")
    return "\n".join(lines)


def charge_sign_misses(module, folder):
    """Runs one kit pfet sourcing into a node and one nfet sinking from it,
    each through a 0 V meter, at two bias points; returns every point where
    module's charge expression differs from the meters or has the wrong sign."""
    assert shutil.which("ngspice"), "ngspice not found"
    expression = module.charge_current(SOURCE, SINK)
    points = ((0.6, 0.5, 1), (0.9, 1.5, -1))
    control = []
    for index, (pgate, ngate, _) in enumerate(points):
        control += [f"alter vgp dc={pgate}", f"alter vgn dc={ngate}", "op",
                    f"let measured = {expression}", "let meter = i(vsource) - i(vsink)",
                    f'echo "point {index} $&measured $&meter"']
    deck = "\n".join([
        "gm output devices against series meters",
        kit_header(),
        "vdd vdd 0 1.8", "vout out 0 0.9",
        "vsource sp out 0", "vsink out sn 0",
        "xp sp gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5",
        "xn sn gn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1",
        "vgp gp 0 0.9", "vgn gn 0 0.9",
        ".control", "set num_threads=1", *control, ".endc", ".end"])
    path = pathlib.Path(folder) / "sign.sp"
    path.write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    found = {int(index): (float(measured), float(meter)) for index, measured, meter in
             re.findall(r"point (\d) (\S+) (\S+)", run.stdout)}
    assert run.returncode == 0 and len(found) == len(points), run.stdout[-2000:]
    misses = []
    for index, (_, _, sign) in enumerate(points):
        measured, meter = found[index]
        if np.sign(meter) != sign or abs(meter) < 1e-6:
            misses.append(f"point {index}: the meters read {meter:.4g} A")
        if abs(measured - meter) > 1e-3 * abs(meter):
            misses.append(f"point {index}: {measured:.4g} A against the meters' {meter:.4g} A")
    return misses


def test_charge_current_matches_the_series_meters(tmp_path):
    assert charge_sign_misses(loop_post, tmp_path) == []


def test_planted_charge_sign_slip_is_caught(tmp_path):
    copy = tmp_path / "benches"
    copy.mkdir()
    for name in ("loop_post.py", "waves.py"):
        shutil.copy(ROOT / "benches" / name, copy / name)
    patch = ROOT / "tests" / "faults" / "loop_post_charge_sign.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location("loop_post_fault", copy / "loop_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    misses = charge_sign_misses(module, tmp_path)
    assert len(misses) == 2 and all("against the meters" in miss for miss in misses)


# ----------------------------------------------------------------------------
# Model step from a given lock
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_lock():
    parameters = model_parameters.load(TT_CASE)
    state = loop_model.locked_state(parameters, ratio=16)
    start = {"acc": state["code"] << loop_model.FRACTION_BITS | state["fraction"],
             "code": state["filter_code"], "held_v": 0.0, "fit_error": 0.0}
    return parameters, start


def test_step_from_a_lock_starts_at_minus_the_step_and_corrects(tt_lock):
    parameters, start = tt_lock
    errors = loop_model.edge_response_from(parameters, start, step_s=50e-12, cycles=30)
    assert len(errors) == 30
    assert errors[0] == pytest.approx(-50e-12, abs=1e-15)
    assert -50e-12 < errors[1] < 0 and abs(errors[5]) < 25e-12
    negative = loop_model.edge_response_from(parameters, start, step_s=-50e-12, cycles=3)
    assert negative[0] == pytest.approx(50e-12, abs=1e-15) and 0 < negative[1] < 50e-12


def test_step_from_a_fast_ring_runs_early(tt_lock):
    parameters, start = tt_lock
    fitted = loop_model.edge_response_from(parameters, start, cycles=10)
    fast = loop_model.edge_response_from(parameters, {**start, "fit_error": 500e-6}, cycles=10)
    # 500 ppm is 10 ps a reference cycle
    assert fast[1] - fitted[1] == pytest.approx(-10e-12, abs=2e-12)
    assert np.all(np.diff(fast - fitted) < 0)


def test_step_from_a_held_error_starts_off_the_balance(tt_lock):
    parameters, start = tt_lock
    held = loop_model.edge_response_from(parameters, {**start, "held_v": 0.05}, cycles=5)
    assert held[0] == pytest.approx(-50e-12, abs=1e-15)
    balanced = loop_model.edge_response_from(parameters, start, cycles=5)
    assert np.max(np.abs(held - balanced)) > 1e-12


@pytest.mark.parametrize("change", [{"acc": -1}, {"acc": 1 << 20}, {"code": float("nan")},
                                    {"held_v": None}, {"fit_error": "x"}])
def test_step_from_a_garbled_lock_fails(tt_lock, change):
    parameters, start = tt_lock
    with pytest.raises(loop_model.ModelError):
        loop_model.edge_response_from(parameters, {**start, **change})
    missing = dict(start)
    del missing["held_v"]
    with pytest.raises(loop_model.ModelError):
        loop_model.edge_response_from(parameters, missing)


# ----------------------------------------------------------------------------
# Figures of both decks
# ----------------------------------------------------------------------------

def synthetic_bench(tmp_path, monkeypatch, step=50e-12):
    import test_loop_post as decks

    bench = loop.LoopBench(tmp_path, tmp_path / "h", tmp_path / "n", decks.VDD)
    bench.parameters = model_parameters.load(TT_CASE)
    bench.blocks = loop_model.Blocks(bench.parameters)
    state = loop_model.locked_state(bench.parameters, ratio=16)
    bench.start_state = state
    bench.fit_errors = {"switch": 12.0, "step": 10.0}
    bench.flops = []
    acc = state["code"] << loop_model.FRACTION_BITS | state["fraction"]
    monkeypatch.setattr(logic_state, "read_state",
                        lambda path, flops: (0, {"u_integrator.acc": format(acc, "020b")}))
    bench.runs = {}
    for name, (time, waves) in (("switch", decks.switch_deck()),
                                ("step", decks.step_deck(step=step, vctl=float(state["vctl_v"]),
                                                         phase=decks.followed(decks.RESPONSE, step)))):
        folder = tmp_path / name
        folder.mkdir()
        decks.write_wrdata(folder / "loop.dat", time, waves, loop_post.TRANSISTOR_COLUMNS)
        edges = decks.SWITCH_EDGES if name == "switch" else decks.STEP_EDGES
        bench.runs[name] = {"deck": loop.Deck(name, folder / "deck.sp"), "stop": time[-1],
                            "rise": [(k + 1) * decks.TREF for k in range(edges)],
                            "dump": folder / "step.state"}
    return bench


def test_figures_of_both_decks(tmp_path, monkeypatch):
    bench = synthetic_bench(tmp_path, monkeypatch)
    found = bench.figures_of_runs()
    assert not bench.failed
    assert found["count_error"] == 0
    assert found["to_sampling_ps"] == pytest.approx(0.0, abs=0.2)
    assert found["to_subsampling_ps"] == pytest.approx(0.0, abs=0.2)
    assert found["min_pulse_pct"] == pytest.approx(50.0, abs=0.5)
    assert found["power_mw"] == pytest.approx(11.3, abs=1e-3)
    assert found["power_logic_mw"] == loop.LOGIC_MW
    assert found["correction_errors"] == 3
    assert found["held_error_mv"] == pytest.approx(20.0, abs=0.1)
    assert 0.0 < found["model_error_pct"] < 1000.0
    assert found["model_error_taps_pct"] >= 0.0


def test_a_failing_group_leaves_the_others(tmp_path, monkeypatch):
    bench = synthetic_bench(tmp_path, monkeypatch, step=0.0)
    found = bench.figures_of_runs()
    assert bench.failed
    assert "correction_errors" not in found and "model_error_pct" not in found
    assert found["count_error"] == 0 and "power_mw" in found and "to_sampling_ps" in found


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 2
    assert loop.main(["--slice", "11"]) == 2


def test_model_frequency_across_a_segment_step_back(tmp_path):
    bench = loop.LoopBench(tmp_path, tmp_path / "h", tmp_path / "n", 1.8)
    bench.parameters = model_parameters.load(TT_CASE)
    codes = list(bench.parameters.dac_codes)
    volts = list(bench.parameters.dac_vctl_v)
    # V_ctl at code 64 a little below code 63, as the ff table has it
    volts[codes.index(64)] = volts[codes.index(63)] - 0.2e-3
    bench.parameters.dac_vctl_v = volts
    bench.blocks = loop_model.Blocks(bench.parameters)
    bench.state = {"band": bench.parameters.band}
    below = codes[codes.index(63) - 1]
    between = 0.5 * (volts[codes.index(below)] + volts[codes.index(63)])
    middle = 0.5 * (below + 63)
    assert bench.table_code(between) == pytest.approx(middle, abs=1e-9)
    assert bench.model_hz(between) == pytest.approx(bench.blocks.ring_hz(bench.parameters.band, middle))
    with pytest.raises(loop.LoopError):
        bench.table_code(10.0)
