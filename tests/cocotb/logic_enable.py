# ----------------------------------------------------------------------------
# logic_enable.py   Enable fall, output gate and reset cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, Edge, FallingEdge, Timer

from harness import (S_OFF, S_START, Divider, bit, cycles_until, lock_up,
                     start, state)


async def clock_gate(dut, close_cycles):
    """gate_ack follows gate_en, closing close_cycles reference cycles late."""
    while True:
        await Edge(dut.gate_en)
        if bit(dut.gate_en):
            await Timer(3, unit="ns")
            dut.gate_ack.value = 1
        else:
            await Timer(int(close_cycles * 20 + 3), unit="ns")
            dut.gate_ack.value = 0


def held_outputs(dut):
    return (int(dut.band.value), int(dut.therm.value), int(dut.bin.value),
            bit(dut.bias_en))


@cocotb.test()
async def gate_closes_before_reset(dut):
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=6))
    await lock_up(dut, band=2, preset=90)
    await ClockCycles(dut.clk, 4)
    assert bit(dut.gate_en) == 1 and bit(dut.gate_ack) == 1

    await FallingEdge(dut.clk)
    dut.enable.value = 0
    n = await cycles_until(dut, lambda d: not bit(d.gate_en), 4)
    assert n is not None, "gate_en still high three cycles after enable fell"
    held = held_outputs(dut)
    assert held[0] == 2 and held[3] == 1

    # Band, code and bias hold until the gate has closed
    changed = await cycles_until(dut, lambda d: held_outputs(d) != held, 40)
    assert changed is not None, "logic never reset"
    assert not bit(dut.gate_ack), "outputs changed while the gate was open"
    assert changed >= 6, f"reset {changed} cycles after gate_en fell"
    assert held_outputs(dut)[0] == 4, "band not back to its reset value"
    assert state(dut) == S_OFF and bit(dut.bias_en) == 0


@cocotb.test()
async def gate_timeout_without_ring(dut):
    await start(dut)
    Divider(dut)
    await lock_up(dut, band=2)
    dut.gate_ack.value = 1
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    n = await cycles_until(dut, lambda d: not bit(d.gate_en), 4)
    assert n is not None, "gate_en still high three cycles after enable fell"
    held = held_outputs(dut)
    changed = await cycles_until(dut, lambda d: held_outputs(d) != held, 60)
    assert changed is not None and 29 <= changed <= 33, f"reset after {changed} cycles"


@cocotb.test()
async def short_enable_dip_restarts(dut):
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=1))
    await lock_up(dut)
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    n = await cycles_until(dut, lambda d: state(d) == S_OFF, 20)
    assert n is not None, "a short dip of enable did not reset the logic"
    n = await cycles_until(dut, lambda d: state(d) == S_START, 5)
    assert n is not None, "no restart after the dip"
    assert bit(dut.gate_en) == 0 and bit(dut.lock) == 0
