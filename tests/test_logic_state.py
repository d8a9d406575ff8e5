# ----------------------------------------------------------------------------
# test_logic_state.py   Saved register state of pll_logic in Icarus
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_state  # noqa: E402
from logic_state import StateError  # noqa: E402
from model import loop_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
TESTBENCH = CASES / "logic_state_tb.sv"
KNOWN_FLOPS = CASES / "logic_state_flops.sv"

PERIOD  = 20000
DUMP_PS = 55 * PERIOD + 5000
STOP_PS = 120 * PERIOD + 5000
END_PS  = STOP_PS - 5000

TRACE = re.compile(r"^logic_state_tb (sample|change) (\d+) ([01]{43})$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    run = tmp_path_factory.mktemp("logic_state")
    image = run / "logic_state_tb.vvp"
    flops = logic_state.build(run, image, extra_sources=[TESTBENCH], top="logic_state_tb")
    return run, image, flops


def simulate(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs],
                          capture_output=True, text=True, timeout=60)


def finished(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "logic_state_tb done" in result.stdout
    assert "loop_logic: error" not in result.stdout
    return result.stdout


def trace(text, after):
    """Output samples and last output value at each change time, after a time."""
    samples = {}
    changes = {}
    for match in map(TRACE.match, text.splitlines()):
        if match and int(match.group(2)) > after:
            found = samples if match.group(1) == "sample" else changes
            found[int(match.group(2))] = match.group(3)
    return samples, changes


def full_run(bench, dump_ps, name):
    run, image, flops = bench
    state = run / name
    text = finished(simulate(image, f"+stop_ps+{STOP_PS}",
                             f"+state_dump+{state}", f"+state_dump_ps+{dump_ps}"))
    logic_state.confirm(text, flops, dump=state)
    return state, text


def resumed_run(bench, saved, name, stop_ps=STOP_PS, dump_ps=END_PS - DUMP_PS):
    run, image, flops = bench
    state = run / name
    text = finished(simulate(image, f"+start_ps+{DUMP_PS}", f"+stop_ps+{stop_ps}",
                             f"+state_load+{saved}",
                             f"+state_dump+{state}", f"+state_dump_ps+{dump_ps}"))
    logic_state.confirm(text, flops, load=saved, dump=state)
    return state, text


@pytest.fixture(scope="module")
def saved(bench):
    return full_run(bench, DUMP_PS, "saved.state")[0]


def rewrite(source, target, change):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(change(lines)) + "\n")
    return target


def fails_to_load(bench, state):
    _, image, flops = bench
    result = simulate(image, f"+start_ps+{DUMP_PS}", f"+stop_ps+{DUMP_PS + PERIOD}",
                      f"+state_load+{state}")
    assert result.returncode != 0
    assert "loop_logic: error" in result.stdout + result.stderr
    assert "loop_logic: loaded" not in result.stdout
    with pytest.raises(StateError):
        logic_state.confirm(result.stdout + result.stderr, flops, load=state)
    with pytest.raises(StateError):
        logic_state.read_state(state, flops)


# ----------------------------------------------------------------------------
# Flop list
# ----------------------------------------------------------------------------

def test_flop_list_known_answer(tmp_path):
    flops, ports = logic_state.read_rtl([KNOWN_FLOPS], tmp_path, top="flops_top")
    assert [(flop.name, flop.width) for flop in flops] == [
        ("count", 3), ("fall", 1), ("latched", 1),
        ("u_small.hold", 2), ("u_small.q", 2), ("u_wide.hold", 4), ("u_wide.q", 4)]
    assert ports[:3] == [("clk", "input", 1), ("reset_n", "input", 1), ("open", "input", 1)]


def test_flop_list_refuses_a_memory(tmp_path):
    with pytest.raises(StateError, match="memory"):
        logic_state.read_rtl([KNOWN_FLOPS], tmp_path, top="flops_memory")


def test_flop_list_covers_every_clocked_block(tmp_path):
    flops, _ = logic_state.read_rtl(logic_state.rtl_sources(), tmp_path)
    listed = {flop.name: flop.width for flop in flops}
    for name, width in (("sign_fall", 1), ("u_fll.gray_sync", 6), ("u_fll.divout_binary", 6),
                        ("u_seq.state", 3), ("u_integrator.acc", 20),
                        ("u_regs.preset_fraction", 8)):
        assert listed.get(name) == width, name

    blocks = set()
    for source in logic_state.rtl_sources():
        for number, line in enumerate(source.read_text().splitlines(), 1):
            if re.match(r"\s*(always_ff|always_latch|always\s*@\s*\(\s*(pos|neg)edge)", line):
                blocks.add(f"{source.relative_to(ROOT)}:{number}")
    found = {where for flop in flops for where in flop.source.split()}
    assert blocks and blocks <= found, sorted(blocks - found)


def test_wrapper_keeps_the_port_order(bench, tmp_path):
    ports, roots = logic_state.image_ports(bench[1])
    assert len(ports) == 31 and roots == ["logic_state_tb"]
    assert ports[:3] == [("clk", "input", 1), ("enable", "input", 1), ("ratio", "input", 5)]
    assert ports[-2:] == [("loss_clear", "output", 1), ("gate_en", "output", 1)]

    image = tmp_path / "loop_logic.vvp"
    assert logic_state.main(["build", "--run", str(tmp_path), "--output", str(image)]) == 0
    assert logic_state.image_ports(image) == (ports, ["loop_logic"])


# ----------------------------------------------------------------------------
# Dump and load
# ----------------------------------------------------------------------------

def test_saved_state_is_not_trivial(bench, saved):
    _, values = logic_state.read_state(saved, bench[2])
    assert values["u_seq.state"] == "011"
    assert values["u_seq.mode"] == "1"
    assert values["u_regs.manual"] == "1"
    assert values["band"] == "101" and values["trim"] == "0011"
    assert values["u_regs.preset"] == f"{80:07b}"
    assert values["u_regs.preset_fraction"] == "10100101"
    assert values["u_dsm.fraction_2"] != "000000000"
    assert values["u_fll.phase"] != "000000"
    assert values["u_fll.gray_meta"] != values["u_fll.gray_sync"]


def test_resumed_run_matches_full_run(bench, saved):
    end_full, full_text = full_run(bench, END_PS, "end_full.state")
    end_resumed, resumed_text = resumed_run(bench, saved, "end_resumed.state")

    full_samples, full_changes = trace(full_text, DUMP_PS)
    resumed_samples, resumed_changes = trace(resumed_text, DUMP_PS)
    assert len(full_samples) == (STOP_PS - DUMP_PS) // (PERIOD // 2)
    assert len(full_changes) >= 40
    assert resumed_samples == full_samples

    # the routed outputs take the loaded state within the first picosecond
    loaded = [when for when in resumed_changes if when <= DUMP_PS + 1]
    assert len(loaded) == 1
    _, before = trace(full_text, 0)
    held = before[max(when for when in before if when <= DUMP_PS)]
    assert resumed_changes.pop(loaded[0]) == held
    assert resumed_changes == full_changes

    flops = bench[2]
    time_full, values_full = logic_state.read_state(end_full, flops)
    time_resumed, values_resumed = logic_state.read_state(end_resumed, flops)
    assert (time_full, time_resumed) == (END_PS, END_PS - DUMP_PS)
    assert values_resumed == values_full


def final_values(waves):
    """Last value of every variable in a VCD file, by hierarchical name."""
    scopes = []
    names = {}
    values = {}
    for line in waves.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "$scope":
            scopes.append(fields[2])
        elif fields[0] == "$upscope":
            scopes.pop()
        elif fields[0] == "$var":
            names.setdefault(fields[3], []).append(".".join(scopes + [fields[4]]))
        elif fields[0][0] in "bBrR" and len(fields) == 2:
            values[fields[1]] = fields[0][1:]
        elif fields[0][0] in "01xXzZ" and len(fields) == 1:
            values[fields[0][1:]] = fields[0][0]
    return {name: values.get(code, "x") for code, listed in names.items() for name in listed}


def test_every_signal_restored_before_first_edge(bench, saved, tmp_path):
    # Compares every variable of the logic, not only the listed flops. A flop
    # left out of the load stays unknown, and the testbench's x-to-0 step on
    # clk at time 0 would clock a negedge flop that the load does not hold.
    _, image, flops = bench
    waves_full = tmp_path / "full.vcd"
    waves_resumed = tmp_path / "resumed.vcd"
    finished(simulate(image, f"+stop_ps+{DUMP_PS + 4}", f"+waves+{waves_full}"))
    text = finished(simulate(image, f"+start_ps+{DUMP_PS}", f"+stop_ps+{DUMP_PS + 4}",
                             f"+state_load+{saved}", f"+waves+{waves_resumed}"))
    logic_state.confirm(text, flops, load=saved)

    full = final_values(waves_full)
    resumed = final_values(waves_resumed)
    scope = "logic_state_tb.dut.u_logic."
    assert len(full) > 300
    assert all(scope + flop.name in full for flop in flops)
    assert not [name for name, value in full.items() if re.search("[xXzZ]", value)]
    assert resumed == full


def test_changed_flop_changes_the_run(bench, saved):
    run = bench[0]

    # Code LSB of the accumulator
    bit = -(loop_model.FRACTION_BITS + 1)

    def flip(lines):
        return [line[:bit] + ("1" if line[bit] == "0" else "0") + line[bit + 1:]
                if line.startswith("u_integrator.acc ") else line for line in lines]

    changed = rewrite(saved, run / "changed.state", flip)
    assert changed.read_text() != saved.read_text()
    _, full_text = full_run(bench, END_PS, "end_reference.state")
    _, changed_text = resumed_run(bench, changed, "end_changed.state")
    assert trace(changed_text, DUMP_PS)[0] != trace(full_text, DUMP_PS)[0]


# ----------------------------------------------------------------------------
# Faulty state files and settings
# ----------------------------------------------------------------------------

def test_missing_state_file_fails(bench, tmp_path):
    fails_to_load(bench, tmp_path / "absent.state")
    assert logic_state.main(["check", "--run", str(bench[0]), str(tmp_path / "absent.state")]) == 1


def swap(lines, first, second):
    """Exchanges the lines of two flops of one width, so only the names disagree."""
    names = [line.split()[0] for line in lines]
    a, b = names.index(first), names.index(second)
    lines = list(lines)
    lines[a], lines[b] = lines[b], lines[a]
    return lines


GARBLES = {
    "empty":       lambda lines: [],
    "header":      lambda lines: ["pll_logic_state flops"] + lines[1:],
    "count":       lambda lines: [lines[0].replace(" flops ", " flops 1")] + lines[1:],
    "short value": lambda lines: [line[:-1] if line.startswith("u_seq.state ") else line
                                  for line in lines],
    "unknown bit": lambda lines: [line[:-1] + "x" if line.startswith("u_integrator.acc ") else line
                                  for line in lines],
    "swapped":     lambda lines: swap(lines, "u_seq.acq", "u_seq.bias_en"),
    "renamed":     lambda lines: [line.replace("u_seq.state ", "u_seq.status ") for line in lines],
    "extra field": lambda lines: lines[:5] + [lines[5] + " 1"] + lines[6:],
    "extra line":  lambda lines: lines + ["u_seq.state 011"],
    "truncated":   lambda lines: lines[:40] + [lines[40].split()[0]],
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_state_file_fails(bench, saved, tmp_path, garble):
    state = rewrite(saved, tmp_path / "garbled.state", GARBLES[garble])
    fails_to_load(bench, state)
    assert logic_state.main(["check", "--run", str(bench[0]), str(state)]) == 1


def test_state_file_missing_a_flop_fails(bench, saved, tmp_path):
    dropped = rewrite(saved, tmp_path / "dropped.state",
                      lambda lines: [line for line in lines
                                     if not line.startswith("u_fll.gray_sync ")])
    fails_to_load(bench, dropped)

    # A count that agrees with the shorter file fails too
    recounted = rewrite(dropped, tmp_path / "recounted.state",
                        lambda lines: [re.sub(r"flops \d+", f"flops {len(lines) - 1}", lines[0])]
                        + lines[1:])
    fails_to_load(bench, recounted)


def test_good_state_file_checks(bench, saved):
    assert logic_state.main(["check", "--run", str(bench[0]), str(saved)]) == 0


@pytest.mark.parametrize("plusargs", [
    ["+state_lod+x.state"],
    ["+state_dump+x.state"],
    ["+state_dump_ps+1000"],
    ["+state_dump+x.state", "+state_dump_ps+0"],
])
def test_bad_settings_fail(bench, tmp_path, plusargs):
    result = subprocess.run(["vvp", "-n", str(bench[1]), f"+stop_ps+{PERIOD}", *plusargs],
                            capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert result.returncode != 0
    assert "loop_logic: error" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Model line and log check
# ----------------------------------------------------------------------------

def test_model_lines():
    assert logic_state.model_line("run/loop_logic.vvp", load="run/settled.state") == (
        '.model logic d_cosim simulation="ivlng" '
        'sim_args=["run/loop_logic.vvp" "+state_load+run/settled.state"]')
    assert logic_state.model_line("run/loop_logic.vvp", dump="run/settled.state",
                                  dump_ps=1805000) == (
        '.model logic d_cosim simulation="ivlng" sim_args=["run/loop_logic.vvp" '
        '"+state_dump+run/settled.state" "+state_dump_ps+1805000"]')


@pytest.mark.parametrize("arguments", [
    {"image": "Run/loop_logic.vvp"},
    {"image": "run/loop_logic.vvp", "load": "run/a b.state"},
    {"image": "run/loop_logic.vvp", "load": "run/a=b.state"},
    {"image": "run/loop_logic.vvp", "dump": "run/a.state"},
    {"image": "run/loop_logic.vvp", "dump": "run/a.state", "dump_ps": 0},
])
def test_model_line_refuses(arguments):
    with pytest.raises(StateError):
        logic_state.model_line(**arguments)


def test_confirm_reads_the_log(bench, saved):
    flops = bench[2]
    count = len(flops)
    loaded = f"loop_logic: loaded {count} flops from {saved}\n"
    wrote = f"loop_logic: wrote {count} flops to {saved} at {DUMP_PS} ps\n"
    logic_state.confirm(loaded + wrote, flops, load=saved, dump=saved)

    for log, target in ((wrote, {"load": saved}),
                        (loaded, {"dump": saved}),
                        (loaded + loaded, {"load": saved}),
                        (wrote.replace(str(DUMP_PS), str(DUMP_PS + 1)), {"dump": saved}),
                        (loaded.replace(str(count), str(count - 1)), {"load": saved}),
                        (loaded + "FATAL: loop_logic: error: late\n", {"load": saved})):
        with pytest.raises(StateError):
            logic_state.confirm(log, flops, **target)
