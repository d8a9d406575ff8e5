# ----------------------------------------------------------------------------
# logic_ratio.py   Ratio synchronisation and range cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from harness import (S_CLOSE, S_FAIL, S_START, Divider, acc, bit, clock_gate,
                     cycles_until, lock_up, manual_start, start, state)


async def skewed_change(dut, old, new, first_mask):
    """Bits in first_mask change 1 ns before clk rises, the rest 2 ns after."""
    await RisingEdge(dut.clk)
    await Timer(19, unit="ns")
    dut.ratio.value = (new & first_mask) | (old & ~first_mask & 0x1f)
    await Timer(3, unit="ns")
    dut.ratio.value = new


async def watch_ratio(dut, seen, cycles):
    for _ in range(cycles):
        await FallingEdge(dut.clk)
        seen.add(int(dut.div_ratio.value))
        assert not bit(dut.cal_fail), "cal_fail on a legal ratio"


@cocotb.test()
async def skewed_bits_never_taken(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut)
    for old, new, mask in [(16, 15, 0x10), (16, 15, 0x0f), (15, 16, 0x10),
                           (15, 16, 0x0f), (16, 13, 0x02)]:
        dut.ratio.value = old
        await ClockCycles(dut.clk, 8)
        assert int(dut.div_ratio.value) == old
        seen = set()
        watcher = cocotb.start_soon(watch_ratio(dut, seen, 16))
        await skewed_change(dut, old, new, mask)
        await watcher
        assert seen <= {old, new}, f"{old} to {new} passed through {seen - {old, new}}"
        assert int(dut.div_ratio.value) == new


@cocotb.test()
async def illegal_ratio_fails_and_gates(dut):
    await start(dut)
    Divider(dut)
    await lock_up(dut)
    assert bit(dut.gate_en) == 1
    await FallingEdge(dut.clk)
    dut.ratio.value = 21
    n = await cycles_until(dut, lambda d: bit(d.cal_fail), 20)
    assert n is not None, "ratio 21 did not raise cal_fail"
    assert bit(dut.gate_en) == 0 and state(dut) == S_FAIL
    await ClockCycles(dut.clk, 50)
    assert bit(dut.gate_en) == 0 and bit(dut.cal_fail) == 1

    dut.ratio.value = 11
    await ClockCycles(dut.clk, 10)
    assert bit(dut.cal_fail) == 1 and int(dut.div_ratio.value) == 11

    dut.ratio.value = 12
    n = await cycles_until(dut, lambda d: state(d) == S_START, 10)
    assert n is not None, "a legal ratio did not restart the sequence"
    await FallingEdge(dut.clk)
    assert bit(dut.cal_fail) == 0


@cocotb.test()
async def new_ratio_gates_and_restarts(dut):
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=2))
    await lock_up(dut, preset=90)
    await ClockCycles(dut.clk, 4)
    assert bit(dut.gate_ack) == 1
    await FallingEdge(dut.clk)
    dut.ratio.value = 18
    n = await cycles_until(dut, lambda d: not bit(d.gate_en), 10)
    assert n is not None, "gate kept open on a new ratio"
    assert bit(dut.lock) == 0 and int(dut.div_ratio.value) == 18

    # Band, DAC and bias hold until the gate reports closed
    held = (int(dut.band.value), acc(dut), bit(dut.bias_en))
    cycles = 0
    while bit(dut.gate_ack):
        assert state(dut) == S_CLOSE, f"state {state(dut)} with the gate still open"
        assert (int(dut.band.value), acc(dut), bit(dut.bias_en)) == held, \
            "band, DAC or bias moved before the gate closed"
        await FallingEdge(dut.clk)
        cycles += 1
    assert cycles >= 2, f"gate closed after {cycles} cycles"
    n = await cycles_until(dut, lambda d: state(d) == S_START, 6)
    assert n is not None, "no restart after the gate closed"
