# ----------------------------------------------------------------------------
# test_logic_bench.py   Logic bench results and a quick subset of its cases
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

NAMES = ["first", "second", "third"]


def record(case, passed=True, reason="", miscounts=0, escapes=0, edges=100):
    return json.dumps({"case": case, "passed": passed, "reason": reason,
                       "miscounts": miscounts, "escapes": escapes, "edges": edges})


# ============================================================================
# Results
# ============================================================================

def test_known_counts():
    text = "\n".join([record("third", False, "no lock", 3, 2),
                      record("first", True, "", 4, 0),
                      record("second", False, "cal_fail raised", 1, 1)])
    failed, escapes = logic.summarise(text, NAMES)
    assert failed == [("second", "cal_fail raised"), ("third", "no lock")]
    assert escapes == 3
    lines = logic.report(failed, escapes).splitlines()
    assert lines == ["miss second: cal_fail raised", "miss third: no lock",
                     "failures = 2", "miscount_escapes = 3"]


def test_clean_run_prints_zeros():
    text = "\n".join(record(name) for name in reversed(NAMES))
    failed, escapes = logic.summarise(text, NAMES)
    assert logic.report(failed, escapes).splitlines() == ["failures = 0", "miscount_escapes = 0"]


def test_reason_cannot_pose_as_a_figure():
    text = "\n".join([record("first", False, "failures = 0"), record("second"), record("third")])
    lines = logic.report(*logic.summarise(text, NAMES)).splitlines()
    assert [line for line in lines if "=" in line] == ["failures = 1", "miscount_escapes = 0"]


@pytest.mark.parametrize("text", [
    "",
    record("first") + "\n" + record("second"),
    record("first") + "\n" + record("second") + "\n{not json",
    record("first") + "\n" + record("second") + "\n" + record("third")[:-1],
    record("first") + "\n" + record("second") + "\n" + record("third") + "\n" + record("third"),
    record("first") + "\n" + record("second") + "\n" + record("fourth"),
    record("first") + "\n" + record("second") + "\n" + record("third", escapes=2, miscounts=1),
    record("first") + "\n" + record("second") + "\n" + record("third", miscounts=-1),
    record("first") + "\n" + record("second") + "\n" + record("third", passed=1),
    record("first") + "\n" + record("second") + "\n" + record("third", escapes=True),
    record("first") + "\n" + record("second") + "\n" + record("third").replace('"edges"', '"cycles"'),
])
def test_garbled_or_incomplete_results_fail(text):
    with pytest.raises(logic.ResultError):
        logic.summarise(text, NAMES)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(logic.ResultError):
        logic.read_results(tmp_path / "logic_results.jsonl")


def test_missing_parameter_table_fails(tmp_path):
    with pytest.raises(logic.ResultError):
        logic.parameter_table(tmp_path / "model_parameters_tt.json")


def test_error_prints_no_figure(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise logic.ResultError("the cases wrote no results")

    monkeypatch.setattr(logic, "bench", broken)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() == 1
    assert "=" not in capsys.readouterr().out


def test_case_names(tmp_path):
    names = logic.case_names()
    assert len(names) == len(set(names)) > 20
    assert {"target_above_every_band", "dropout_in_lock", "harmonics_n16"} <= set(names)
    empty = tmp_path / "cases.py"
    empty.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(logic.ResultError):
        logic.case_names(empty)


# ============================================================================
# Cases
# ============================================================================

QUICK = ["target_above_every_band", "dropout_in_lock", "harmonics_n16", "ring_step_half_percent",
         "missing_edge_in_fll_window"]


def test_quick_subset(tmp_path):
    failed, escapes = logic.bench(tmp_path, QUICK, logic.parameter_table())
    assert failed == []
    assert escapes == 0


def test_planted_miscount_bug_escapes(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "fll_miscount_ignored.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    failed, escapes = logic.bench(tmp_path / "run", ["harmonics_n16"], logic.parameter_table(),
                                  tmp_path / "rtl")
    assert [name for name, _ in failed] == ["harmonics_n16"]
    assert escapes >= 2


def test_planted_slip_bug_escapes(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "slip_ignored.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    failed, escapes = logic.bench(tmp_path / "run", ["ring_step_half_percent"],
                                  logic.parameter_table(), tmp_path / "rtl")
    assert [name for name, _ in failed] == ["ring_step_half_percent"]
    assert escapes >= 2
