# ----------------------------------------------------------------------------
# logic_lock.py   Lock detection and loss-of-lock cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (S_ACQ, S_LOCK, Divider, acc, bit, cycles_until,
                     drive_decisions, lock_up, manual_start, start, state,
                     toggling_lock)


def runs(length, cycles, start_sign=0):
    return [((n // length + start_sign) % 2, 0, 0) for n in range(cycles)]


# ============================================================================
# Lock detection
# ============================================================================

@cocotb.test()
async def lock_after_64_toggling(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    assert state(dut) == S_ACQ
    cocotb.start_soon(toggling_lock(dut, 200))
    n = await cycles_until(dut, lambda d: bit(d.lock), 120)
    assert n is not None and 64 <= n <= 70, f"lock after {n} cycles"
    assert bit(dut.acq) == 0 and bit(dut.gate_en) == 1 and bit(dut.mode) == 0
    n = await cycles_until(dut, lambda d: bit(d.mode), 30)
    assert n is not None and 16 <= n <= 18, f"sub-sampling {n} cycles after lock"
    assert bit(dut.div_en) == 0
    assert bit(dut.div_en) == 0 and bit(dut.prop_en) == 1
    assert state(dut) == S_LOCK

    # Lock step, 16 as the harness writes it
    await FallingEdge(dut.clk)
    before = acc(dut)
    await FallingEdge(dut.clk)
    assert abs(acc(dut) - before) == 16, f"step {acc(dut) - before} in lock"


@cocotb.test()
async def runs_of_seventeen_never_lock(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    cocotb.start_soon(drive_decisions(dut, runs(17, 400)))
    n = await cycles_until(dut, lambda d: bit(d.lock), 380)
    assert n is None, f"lock after {n} cycles with runs of 17"


@cocotb.test()
async def runs_of_sixteen_lock(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    cocotb.start_soon(drive_decisions(dut, runs(16, 400)))
    n = await cycles_until(dut, lambda d: bit(d.lock), 120)
    assert n is not None, "no lock with runs of 16"


@cocotb.test()
async def early_restarts_lock_count(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    pattern = [(n % 2, 0, 0) for n in range(50)] + [(0, 1, 0)] + \
              [(n % 2, 0, 0) for n in range(150)]
    cocotb.start_soon(drive_decisions(dut, pattern))
    n = await cycles_until(dut, lambda d: bit(d.lock), 200)
    assert n is not None and n >= 51 + 64, f"lock after {n} cycles, early ignored"


# ============================================================================
# Loss of lock
# ============================================================================

async def expect_sampling(dut, limit):
    """Lock drops, and the loop is back in acquisition in sampling mode."""
    restart = False
    for n in range(1, limit + 1):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        restart |= bit(dut.div_restart) == 1
        if not bit(dut.lock):
            break
    else:
        return None
    await FallingEdge(dut.clk)
    restart |= bit(dut.div_restart) == 1
    assert state(dut) == S_ACQ
    assert bit(dut.mode) == 0 and bit(dut.div_en) == 1 and bit(dut.acq) == 1
    assert restart, "no divider restart on the way back to sampling mode"
    return n


@cocotb.test()
async def run_of_512_loses_lock(dut):
    await start(dut)
    Divider(dut)
    toggler = await lock_up(dut)
    toggler.cancel()

    # One 0 ends the toggling, then the run of 1s starts. A decision is
    # counted at the third rising edge after it is applied, and lock falls
    # one edge later.
    await FallingEdge(dut.clk)
    cocotb.start_soon(drive_decisions(dut, [(0, 0, 0)] + [(1, 0, 0)] * 700))
    n = await cycles_until(dut, lambda d: not bit(d.lock), 600)
    assert n is not None, "a run of 512 equal signs kept lock"
    assert n - 1 == 512 + 3, f"lock fell after a run of {n - 4}"
    await FallingEdge(dut.clk)
    assert state(dut) == S_ACQ and bit(dut.mode) == 0 and bit(dut.div_en) == 1


@cocotb.test()
async def limit_hold_loses_lock(dut):
    await start(dut)
    Divider(dut)
    toggler = await lock_up(dut, preset=126, step_lock=255)
    toggler.cancel()
    cocotb.start_soon(drive_decisions(dut, [(0, 0, 0)] * 400))
    n = await cycles_until(dut, lambda d: bit(d.u_integrator.at_limit), 100)
    assert n is not None, "code never reached 127"
    held = await cycles_until(dut, lambda d: not bit(d.lock), 40)
    assert held is not None, "lock kept with the DAC at its end code"
    assert 16 <= held <= 19, f"lock dropped after {held} cycles at the limit"
    assert state(dut) == S_ACQ and bit(dut.mode) == 0


@cocotb.test()
async def fll_counts_and_miscount(dut):
    await start(dut)
    divider = Divider(dut)
    await lock_up(dut)

    # Right frequency: windows of 16 edges, lock kept
    wakes = 0
    for _ in range(300):
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        wakes += bit(dut.div_restart)
        assert bit(dut.lock) == 1, "lock lost at the right frequency"
    assert wakes >= 4, f"{wakes} FLL wake-ups in 300 cycles"
    assert int(dut.u_fll.edges.value) == 16

    # One ring cycle in sixteen too fast
    divider.factor = 17 / 16
    n = await expect_sampling(dut, 100)
    assert n is not None, "a miscount kept lock"
    assert int(dut.u_fll.edges.value) == 17


@cocotb.test()
async def fll_slow_miscount(dut):
    await start(dut)
    divider = Divider(dut)
    await lock_up(dut)
    divider.factor = 15 / 16
    n = await expect_sampling(dut, 100)
    assert n is not None, "a slow ring kept lock"
    assert int(dut.u_fll.edges.value) == 15


# ============================================================================
# Slips in sub-sampling
# ============================================================================

async def one_outside(dut, early, late):
    """Toggling signs with one early or late decision at the next edge."""
    await FallingEdge(dut.clk)
    cocotb.start_soon(drive_decisions(dut, [(0, early, late)] +
                                      [(n % 2, 0, 0) for n in range(200)]))


@cocotb.test()
async def early_in_subsampling_is_a_slip(dut):
    await start(dut)
    Divider(dut)
    toggler = await lock_up(dut)
    toggler.cancel()
    await one_outside(dut, 1, 0)
    # taken on clk falling, retimed on the next rising edge, acted on at the one after
    n = await expect_sampling(dut, 10)
    assert n is not None and n <= 3, f"lock fell {n} cycles after a slip"


@cocotb.test()
async def late_in_subsampling_is_a_slip(dut):
    await start(dut)
    Divider(dut)
    toggler = await lock_up(dut)
    toggler.cancel()
    await one_outside(dut, 0, 1)
    # taken on clk falling, retimed on the next rising edge, acted on at the one after
    n = await expect_sampling(dut, 10)
    assert n is not None and n <= 3, f"lock fell {n} cycles after a slip"


async def outside_at_mode_switch(dut, first_subsampling):
    """Lock, then early on the last sample in sampling mode or on the first
    one in sub-sampling. Returns whether lock fell."""
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    toggle = 0
    mode_edge = None
    for cycle in range(300):
        await RisingEdge(dut.clk)
        await Timer(500, unit="ps")
        toggle ^= 1
        dut.sign.value = toggle
        # The sample of the edge at which mode rises is still taken in
        # sampling mode; the next one is the first in sub-sampling.
        if mode_edge is None and bit(dut.mode):
            mode_edge = cycle
        outside = mode_edge is not None and cycle == mode_edge + int(first_subsampling)
        dut.early.value = int(outside)
        if mode_edge is not None and cycle > mode_edge + 8:
            break
    assert mode_edge is not None, "no sub-sampling after lock"
    return not bit(dut.lock)


@cocotb.test()
async def early_on_last_sampling_sample_is_no_slip(dut):
    fell = await outside_at_mode_switch(dut, False)
    assert not fell, "a sample taken in sampling mode counted as a slip"


@cocotb.test()
async def early_on_first_subsampling_sample_is_a_slip(dut):
    fell = await outside_at_mode_switch(dut, True)
    assert fell, "the first sample in sub-sampling was not a slip"


# ============================================================================
# FLL count stretched by a missing reference edge
# ============================================================================

@cocotb.test()
async def fll_extra_edge_counts_again(dut):
    # One divout edge more in a window, as a window stretched by a missing
    # reference edge gives it, is counted again at once and is no miscount.
    await start(dut)
    Divider(dut)
    await lock_up(dut)
    n = await cycles_until(dut, lambda d: bit(d.div_restart) and bit(d.mode), 100)
    assert n is not None, "no FLL wake"
    for _ in range(8):
        await RisingEdge(dut.clk)
    await Timer(12, unit="ns")
    dut.divout.value = 1
    await Timer(1, unit="ns")
    dut.divout.value = 0

    n = await cycles_until(dut, lambda d: bit(d.div_restart), 20)
    assert n is not None, "the stretched window was not counted again at once"
    assert int(dut.u_fll.edges.value) == 17
    for _ in range(24):
        await FallingEdge(dut.clk)
        assert bit(dut.lock) and bit(dut.mode), "lock lost after one extra edge"
    assert int(dut.u_fll.edges.value) == 16
