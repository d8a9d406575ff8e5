# ----------------------------------------------------------------------------
# logic_loss.py   Reference loss hold, clear and restart cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, Timer

from harness import (REF_NS, S_ACQ, S_CAL, S_FAIL, S_LOSS, Divider, acc, bit,
                     cycles_until, lock_up, start, state)


async def loss_latch(dut):
    """The detector latch: set by the bench, cleared only by loss_clear."""
    while True:
        await Edge(dut.loss_clear)
        if bit(dut.loss_clear):
            dut.loss.value = 0


async def dropout(dut, clock, microseconds):
    clock.cancel()
    await Timer(60, unit="ns")
    dut.loss.value = 1
    await Timer(int(microseconds * 1000), unit="ns")
    return cocotb.start_soon(Clock(dut.clk, REF_NS, unit="ns").start())


@cocotb.test()
async def dropout_in_lock(dut):
    clock = await start(dut)
    Divider(dut)
    cocotb.start_soon(loss_latch(dut))
    await lock_up(dut)
    await FallingEdge(dut.clk)
    held = acc(dut)
    await dropout(dut, clock, 5)

    n = await cycles_until(dut, lambda d: state(d) == S_LOSS, 5)
    assert n is not None, "loss not taken"
    assert bit(dut.lock) == 0 and bit(dut.prop_en) == 0
    drift = abs(acc(dut) - held)
    assert drift <= 2 * 16, f"accumulator moved {drift} before the loss was seen"
    held = acc(dut)

    # Eight clean cycles, then one clear pulse
    cycles = 0
    while not bit(dut.loss_clear):
        await FallingEdge(dut.clk)
        cycles += 1
        assert acc(dut) == held, "accumulator moved during the loss"
        assert bit(dut.ref_loss) == 1
        assert cycles < 20, "no loss_clear"
    assert 8 <= cycles <= 9, f"loss_clear after {cycles} cycles"
    await FallingEdge(dut.clk)
    assert bit(dut.loss_clear) == 0, "loss_clear longer than one cycle"

    # Back to sampling mode with a restart
    restart = False
    for _ in range(6):
        await FallingEdge(dut.clk)
        restart |= bit(dut.div_restart) == 1
        if state(dut) == S_ACQ:
            break
    assert state(dut) == S_ACQ, "no return to acquisition"
    assert restart and bit(dut.mode) == 0 and bit(dut.div_en) == 1
    await FallingEdge(dut.clk)
    assert bit(dut.ref_loss) == 0 and bit(dut.gate_en) == 1


@cocotb.test()
async def loss_set_again_waits(dut):
    clock = await start(dut)
    Divider(dut)
    await lock_up(dut)
    await dropout(dut, clock, 1)
    n = await cycles_until(dut, lambda d: state(d) == S_LOSS, 5)
    assert n is not None, "loss not taken"

    # Latch not cleared by the bench: the logic pulses again and waits
    pulses = 0
    for _ in range(60):
        await FallingEdge(dut.clk)
        pulses += bit(dut.loss_clear)
        assert state(dut) == S_LOSS
    assert pulses >= 4, f"{pulses} clear pulses in 60 cycles"


@cocotb.test()
async def dropout_in_calibration_resumes(dut):
    clock = await start(dut)
    cocotb.start_soon(loss_latch(dut))
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    n = await cycles_until(dut, lambda d: state(d) == S_CAL, 80)
    assert n is not None, "calibration never started"
    await cycles_until(dut, lambda d: bit(d.div_gate), 20)
    await dropout(dut, clock, 1)
    n = await cycles_until(dut, lambda d: state(d) == S_LOSS, 5)
    assert n is not None, "loss not taken in calibration"
    assert bit(dut.div_gate) == 0, "count window kept open through the loss"
    n = await cycles_until(dut, lambda d: state(d) != S_LOSS, 20)
    assert n is not None and state(dut) == S_CAL, f"state {state(dut)} after the loss"


@cocotb.test()
async def returning_decisions_masked(dut):
    clock = await start(dut)
    Divider(dut)
    cocotb.start_soon(loss_latch(dut))
    toggler = await lock_up(dut)
    await FallingEdge(dut.clk)
    toggler.cancel()
    dut.sign.value = 0
    await dropout(dut, clock, 1)

    # The first two returning edges may still take the last two decisions
    # from before the dropout, which wait in the capture and retiming
    # flops. From the next edge on the accumulator must hold.
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    held = acc(dut)
    for _ in range(12):
        await FallingEdge(dut.clk)
        assert acc(dut) == held, f"accumulator moved by {acc(dut) - held} after the dropout"
    assert state(dut) == S_LOSS


@cocotb.test()
async def loss_cleared_in_failure(dut):
    clock = await start(dut, ratio=21)
    cocotb.start_soon(loss_latch(dut))
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    n = await cycles_until(dut, lambda d: state(d) == S_FAIL, 100)
    assert n is not None, "an illegal ratio did not fail"
    await dropout(dut, clock, 1)

    n = await cycles_until(dut, lambda d: bit(d.loss_clear), 20)
    assert n is not None, "loss latch never cleared in the failure state"
    n = await cycles_until(dut, lambda d: not bit(d.ref_loss), 10)
    assert n is not None, "ref_loss kept after the latch cleared"
    await FallingEdge(dut.clk)
    assert state(dut) == S_FAIL and bit(dut.cal_fail) == 1 and bit(dut.gate_en) == 0
