# ----------------------------------------------------------------------------
# logic_enable.py   Enable fall, output gate and reset cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from harness import (S_OFF, S_START, Divider, bit, clock_gate, cycles_until,
                     lock_up, start, state)


def held_outputs(dut):
    return (int(dut.band.value), int(dut.therm.value), int(dut.bin.value),
            bit(dut.bias_en))


async def enable_fall(dut):
    """Enable falls between edges and gate_en follows at once. Returns the
    outputs held once the logic has seen enable low, and the cycles since."""
    await FallingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.enable.value = 0
    await Timer(1, unit="ns")
    assert bit(dut.gate_en) == 0, "gate_en still high 1 ns after enable fell"
    n = await cycles_until(dut, lambda d: bit(d.u_seq.freeze), 3)
    assert n is not None, "enable low not seen"
    return held_outputs(dut), n


@cocotb.test()
async def gate_closes_before_reset(dut):
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=1))
    await lock_up(dut, band=2, preset=90)
    await ClockCycles(dut.clk, 4)
    assert bit(dut.gate_en) == 1 and bit(dut.gate_ack) == 1

    held, seen = await enable_fall(dut)
    assert held[0] == 2 and held[3] == 1

    # Band, code and bias hold until the gate has closed
    changed = await cycles_until(dut, lambda d: held_outputs(d) != held, 40)
    assert changed is not None, "logic never reset"
    assert not bit(dut.gate_ack), "outputs changed while the gate was open"
    assert seen + changed <= 8, f"reset {seen + changed} cycles after enable fell"
    assert held_outputs(dut)[0] == 4, "band not back to its reset value"
    assert state(dut) == S_OFF and bit(dut.bias_en) == 0


@cocotb.test()
async def gate_timeout_without_ring(dut):
    await start(dut)
    Divider(dut)
    await lock_up(dut, band=2)
    dut.gate_ack.value = 1
    await ClockCycles(dut.clk, 4)
    held, seen = await enable_fall(dut)

    # Four cycles after enable is seen low, whatever gate_ack says
    changed = await cycles_until(dut, lambda d: held_outputs(d) != held, 60)
    assert changed is not None and 6 <= seen + changed <= 8, \
        f"reset after {seen + changed} cycles"
    assert held_outputs(dut) == (4, 0b0001111, 0, 0)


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

    # The gate stays closed from the dip until the logic has reset
    for _ in range(20):
        await Timer(1, unit="ns")
        assert bit(dut.gate_en) == 0, "gate reopened after a short dip of enable"
        await FallingEdge(dut.clk)
        if state(dut) == S_OFF:
            break
    assert state(dut) == S_OFF, "a short dip of enable did not reset the logic"
    n = await cycles_until(dut, lambda d: state(d) == S_START, 5)
    assert n is not None, "no restart after the dip"
    assert bit(dut.gate_en) == 0 and bit(dut.lock) == 0


@cocotb.test()
async def enable_dip_between_edges_restarts(dut):
    # A 6 ns dip that no clock edge sees still resets the logic
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=1))
    await lock_up(dut)
    await FallingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.enable.value = 0
    await Timer(6, unit="ns")
    dut.enable.value = 1

    for _ in range(20):
        await Timer(1, unit="ns")
        assert bit(dut.gate_en) == 0, "gate reopened after a 6 ns dip of enable"
        await FallingEdge(dut.clk)
        if state(dut) == S_OFF:
            break
    assert state(dut) == S_OFF, "a 6 ns dip of enable did not reset the logic"
    n = await cycles_until(dut, lambda d: state(d) == S_START, 5)
    assert n is not None, "no restart after the dip"
    assert bit(dut.gate_en) == 0 and bit(dut.lock) == 0
