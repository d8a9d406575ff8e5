# ----------------------------------------------------------------------------
# logic_pipeline.py   Registered step, modulator retime and fraction width
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (ACQUIRE_UNITS, CODE, FRACTION_BITS, S_ACQ, S_LOCK, Divider, acc,
                     cycles_until, manual_start, read, start, state, toggling_lock)

UNIT = 1 << FRACTION_BITS


async def sample_edges(dut, cycles):
    """Accumulator, DAC code and state just after each of the next rising edges."""
    samples = []
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        samples.append((acc(dut), int(dut.u_dsm.code.value), state(dut)))
    return samples


# ============================================================================
# Fraction width
# ============================================================================

@cocotb.test()
async def accumulator_has_thirteen_fraction_bits(dut):
    await start(dut)
    assert len(dut.u_integrator.acc) == 7 + FRACTION_BITS
    assert len(dut.u_dsm.fraction_1) == FRACTION_BITS
    await manual_start(dut, preset=0x2a, fraction=0xc3, step_acq=0, step_lock=1)
    assert state(dut) == S_ACQ
    assert acc(dut) == 0x2a * UNIT + 0xc3 * (UNIT >> 8), f"accumulator {acc(dut):#x}"
    assert await read(dut, CODE) == 0x2a

    # One unit of the lock step is 1/8192 LSB
    cocotb.start_soon(toggling_lock(dut, 300))
    n = await cycles_until(dut, lambda d: state(d) == S_LOCK, 120)
    assert n is not None, "no lock with toggling signs"
    samples = await sample_edges(dut, 8)
    moves = {abs(b[0] - a[0]) for a, b in zip(samples, samples[1:])}
    assert moves == {1}, f"accumulator moves {sorted(moves)} with a lock step of 1"


# ============================================================================
# Modulator retime
# ============================================================================

@cocotb.test()
async def dac_follows_the_registered_accumulator(dut):
    """The preset load reaches the DAC one edge after the accumulator."""
    await start(dut)
    samples = []
    watcher = cocotb.start_soon(record_until_acquisition(dut, samples))
    await manual_start(dut, preset=40, step_acq=0)
    await watcher
    loaded = next(k for k, sample in enumerate(samples) if sample[0] == 40 * UNIT)
    assert samples[loaded - 1][1] == 64 and samples[loaded][1] == 64, \
        f"code {samples[loaded][1]} at the edge that loads the accumulator"
    assert samples[loaded + 1][1] == 40, f"code {samples[loaded + 1][1]} one edge after the load"


async def record_until_acquisition(dut, samples):
    for _ in range(400):
        samples.extend(await sample_edges(dut, 1))
        if samples[-1][2] == S_ACQ and len(samples) > 3 and samples[-3][2] == S_ACQ:
            return


@cocotb.test()
async def sample_reaches_the_dac_three_edges_later(dut):
    """Sign set just after edge k is the sample taken at k. It moves the
    accumulator at k + 2, and the code after every edge comes from the
    accumulator before it."""
    await start(dut)
    await manual_start(dut, preset=64, step_acq=255)
    dut.sign.value = 1
    downs = await sample_edges(dut, 40)
    assert downs[-1][0] < downs[0][0], "accumulator does not fall with sign high"
    fraction_1 = int(dut.u_dsm.fraction_1.value)
    fraction_2 = int(dut.u_dsm.fraction_2.value)

    dut.sign.value = 0
    trace = downs[-1:] + await sample_edges(dut, 40)
    moves = [b[0] - a[0] for a, b in zip(trace, trace[1:])]
    step = 255 * ACQUIRE_UNITS
    assert moves[:3] == [-step, +step, +step], f"accumulator moves {moves[:3]}"

    # Second-order error feedback on the accumulator one edge back
    for k in range(1, len(trace)):
        shaped = trace[k - 1][0] + 2 * fraction_1 - fraction_2
        fraction_1, fraction_2 = shaped % UNIT, fraction_1
        code = min(max(shaped >> FRACTION_BITS, 0), 127)
        assert trace[k][1] == code, f"code {trace[k][1]} at edge {k}, {code} expected"


# ============================================================================
# Registered step
# ============================================================================

@cocotb.test()
async def step_follows_the_state_one_edge_late(dut):
    await start(dut)
    Divider(dut)
    await manual_start(dut, preset=64, step_acq=3, step_lock=5)
    cocotb.start_soon(toggling_lock(dut, 300))
    trace = []
    for _ in range(160):
        trace.extend(await sample_edges(dut, 1))
        if trace[-1][2] == S_LOCK and len(trace) > 4:
            break
    trace.extend(await sample_edges(dut, 4))
    entered = next(k for k, sample in enumerate(trace) if sample[2] == S_LOCK)
    moves = [abs(trace[k + 1][0] - trace[k][0]) for k in range(entered - 2, entered + 3)]
    assert moves == [3 * ACQUIRE_UNITS] * 3 + [5] * 2, f"steps {moves} around lock entry"
    assert int(dut.step.value) == 5
