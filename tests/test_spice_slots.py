# ----------------------------------------------------------------------------
# test_spice_slots.py   Core slots shared by the benches' ngspice runs
# ----------------------------------------------------------------------------

import subprocess
import threading
import time

import pytest

from model import spice


@pytest.fixture
def one_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("LAOSTEP_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("LAOSTEP_SLOTS", "1")
    monkeypatch.setattr(spice, "SLOT_WAIT_S", 0.05)


def waiter(done):
    with spice.Slot():
        done.set()


def test_second_run_waits_for_the_slot(one_slot):
    first = spice.Slot().acquire()
    done = threading.Event()
    thread = threading.Thread(target=waiter, args=(done,))
    thread.start()
    assert not done.wait(0.3)
    first.release()
    assert done.wait(5)
    thread.join()


def test_child_keeps_the_slot_until_it_ends(one_slot):
    slot = spice.Slot().acquire()
    child = subprocess.Popen(["sleep", "0.5"], pass_fds=(slot.fileno(),))
    slot.hand_over()
    started = time.monotonic()
    with spice.Slot():
        waited = time.monotonic() - started
    child.wait()
    assert waited >= 0.3


def test_call_runs_in_a_slot_and_frees_it(one_slot):
    status, cpu = spice.call(["true"])
    assert status == 0 and cpu >= 0
    with spice.Slot():
        pass


def test_default_pool_leaves_the_settling_cores(monkeypatch):
    monkeypatch.delenv("LAOSTEP_SLOTS", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.Slot.count() == 8 - spice.SETTLING_CORES
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 2)
    assert spice.Slot.count() == 1


def test_no_slot_runs_outside_the_pool(one_slot, monkeypatch):
    monkeypatch.setenv(spice.NO_SLOT, "1")
    with spice.Slot():
        status, _ = spice.call(["true"])
    assert status == 0
