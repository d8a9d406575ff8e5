# ----------------------------------------------------------------------------
# logic_endcode.py   End-code clamp, band check and restart cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (FRACTION_BITS, REF_NS, S_ACQ, S_CLOSE, S_FAIL, S_LOCK, S_START,
                     Divider, acc, bit, clock_gate, cycles_until, lock_up, start, state)


class Decisions:
    """One decision a cycle, toggling or held at one sign."""

    def __init__(self, dut):
        self.dut = dut
        self.sign = None
        cocotb.start_soon(self._drive())

    async def _drive(self):
        toggle = 0
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(500, unit="ps")
            toggle ^= 1
            self.dut.sign.value = toggle if self.sign is None else self.sign


class Counter:
    """Ring cycles in each div_gate window, at a fixed ring frequency."""

    def __init__(self, dut, mhz):
        self.dut = dut
        self.mhz = mhz
        self.windows = []
        self.stretch_ns = 0
        cocotb.start_soon(self._count())

    async def _count(self):
        dut = self.dut
        while True:
            await Edge(dut.div_gate)
            if not bit(dut.div_gate):
                continue
            opened = get_sim_time("ns")
            dut.count.value = 0
            held = acc(dut)
            await FallingEdge(dut.div_gate)
            width = get_sim_time("ns") - opened
            self.windows.append((round(width / REF_NS), held, acc(dut)))
            dut.count.value = min(2047, int((width + self.stretch_ns) * self.mhz / 1000))
            self.stretch_ns = 0


async def setup(dut, preset, mhz):
    await start(dut)
    Divider(dut)
    cocotb.start_soon(clock_gate(dut, close_cycles=1))
    counter = Counter(dut, mhz)
    toggler = await lock_up(dut, preset=preset, step_lock=128)
    toggler.cancel()
    decisions = Decisions(dut)
    assert bit(dut.gate_en) == 1
    return counter, decisions


async def band_check(dut, counter, limit, halves=2):
    """Waits for the halves of one end-code count and checks the clamp
    around each."""
    n = await cycles_until(dut, lambda d: bit(d.div_gate) and state(d) == S_ACQ, limit)
    assert n is not None, "no count with the DAC held at an end code"
    for half in range(halves):
        if half:
            n = await cycles_until(dut, lambda d: bit(d.div_gate), 10)
            assert n is not None, f"no half {half + 1} of the end-code count"
        await cycles_until(dut, lambda d: not bit(d.div_gate), 40)
        width, before, after = counter.windows[-1]
        assert width == 16, f"end-code half of {width} cycles"
        assert before == after and (before >> FRACTION_BITS) in (0, 127), \
            f"accumulator {before:#x} to {after:#x} during the count"


async def restart(dut):
    """The gate closes first, band and DAC hold until it has, then START."""
    n = await cycles_until(dut, lambda d: not bit(d.gate_en), 8)
    assert n is not None, "gate kept open"
    held = (int(dut.band.value), acc(dut))
    assert state(dut) == S_CLOSE
    while bit(dut.gate_ack):
        assert (int(dut.band.value), acc(dut)) == held, "band or DAC moved before the gate closed"
        await FallingEdge(dut.clk)
    n = await cycles_until(dut, lambda d: state(d) == S_START, 6)
    assert n is not None, "sequence not restarted after the gate closed"


@cocotb.test()
async def target_above_band_restarts_then_fails(dut):
    counter, decisions = await setup(dut, preset=126, mhz=760)
    decisions.sign = 0
    n = await cycles_until(dut, lambda d: not bit(d.lock), 200)
    assert n is not None, "lock kept at the top code"

    await band_check(dut, counter, 40)
    await restart(dut)
    assert bit(dut.cal_fail) == 0, "cal_fail on the first restart"

    # Second time without a lock between
    n = await cycles_until(dut, lambda d: state(d) == S_ACQ, 20)
    assert n is not None
    await band_check(dut, counter, 60)
    n = await cycles_until(dut, lambda d: bit(d.cal_fail), 8)
    assert n is not None, "no cal_fail on the second restart"
    assert state(dut) == S_FAIL and bit(dut.gate_en) == 0


@cocotb.test()
async def target_inside_band_resumes(dut):
    counter, decisions = await setup(dut, preset=1, mhz=790)
    decisions.sign = 1
    n = await cycles_until(dut, lambda d: not bit(d.lock), 200)
    assert n is not None, "lock kept at the bottom code"

    # The ring at code 0 is below the target, so the count finds it inside
    await band_check(dut, counter, 40)
    for _ in range(6):
        await FallingEdge(dut.clk)
        assert state(dut) == S_ACQ and bit(dut.gate_en) == 1, "relock turned into a restart"

    # Decisions that follow the ring back up, then balance
    decisions.sign = 0
    n = await cycles_until(dut, lambda d: (acc(d) >> FRACTION_BITS) >= 3, 40)
    assert n is not None, "integration did not resume after the count"
    decisions.sign = None
    n = await cycles_until(dut, lambda d: state(d) == S_LOCK, 120)
    assert n is not None, "no relock after the count"
    assert bit(dut.cal_fail) == 0 and bit(dut.gate_en) == 1


@cocotb.test()
async def lock_clears_restart_count(dut):
    counter, decisions = await setup(dut, preset=126, mhz=760)
    decisions.sign = 0
    await band_check(dut, counter, 240)
    await restart(dut)

    # Lock found again, then a second end-code failure is a restart only
    decisions.sign = None
    n = await cycles_until(dut, lambda d: state(d) == S_LOCK, 200)
    assert n is not None, "no lock after the restart"
    decisions.sign = 0
    await band_check(dut, counter, 240)
    await restart(dut)
    assert bit(dut.cal_fail) == 0, "cal_fail after a lock between restarts"


@cocotb.test()
async def missing_edge_repeats_end_code_count(dut):
    # One reference period more in the first half, as a missing edge gives
    # it, would take a single 32-cycle count at 790 MHz past the 800 MHz
    # target. The halves disagree, so both are counted again.
    counter, decisions = await setup(dut, preset=1, mhz=790)
    decisions.sign = 1
    n = await cycles_until(dut, lambda d: not bit(d.lock), 200)
    assert n is not None, "lock kept at the bottom code"
    counter.stretch_ns = REF_NS
    await band_check(dut, counter, 40, halves=4)
    for _ in range(6):
        await FallingEdge(dut.clk)
        assert state(dut) == S_ACQ and bit(dut.gate_en) == 1, "the stretched count restarted"
    assert bit(dut.prop_en) == 1, "acquisition not resumed after the second count"
