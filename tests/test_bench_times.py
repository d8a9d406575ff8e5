# ----------------------------------------------------------------------------
# test_bench_times.py   Bench start and CPU report of the sign-off run
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_times", ROOT / ".ci" / "bench_times.py")
bench_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_times)


def run_folder(spec, bench, point, start, end, log="done\n", name="run.log"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / name).write_text(log)
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / name, (end, end))


def test_starts_and_cpu_from_the_folders(tmp_path, capsys):
    spec = tmp_path / "spec"
    run_folder(spec, "phase", "tt_s1", 1000.0, 1010.0)
    run_folder(spec, "phase", "tt_s2", 1005.0, 1025.0)
    run_folder(spec, "loop", "tt", 1120.0, 2920.0,
               "loop: started at 2026-12-21T12:00:00Z\ncpu_step_min = 24.5\ncpu_switch_min = 19\n",
               name="command.log")
    assert bench_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "loop tt: started 2.0 min (2026-12-21T12:00:00Z), ended 32.0 min" in out
    assert "cpu_step_min 24.5, cpu_switch_min 19.0" in out
    phase = next(line for line in out.splitlines() if line.startswith("phase"))
    assert phase.split()[1] == "2"
    assert "0.0 min" in phase and "0.4 min" in phase


def test_benches_in_order_of_start(tmp_path, capsys):
    spec = tmp_path / "spec"
    run_folder(spec, "ring", "tt", 1300.0, 1360.0)
    run_folder(spec, "settle", "tt", 1000.0, 1100.0)
    assert bench_times.main([str(tmp_path)]) == 0
    rows = [line.split()[0] for line in capsys.readouterr().out.splitlines()[1:3]]
    assert rows == ["settle", "ring"]


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "spec").mkdir()
    assert bench_times.main([str(tmp_path)]) == 1


def test_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    with pytest.raises(SystemExit):
        bench_times.main([str(tmp_path)])
