# ----------------------------------------------------------------------------
# logic_dsm.py   Delta-sigma mean and thermometer decode cases
# ----------------------------------------------------------------------------

import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (ACQUIRE_UNITS, FRACTION_BITS, STEP_ACQ, dac_code, acc, manual_start,
                     start, write)

UNIT = 1 << FRACTION_BITS


async def record(dut, cycles, decide):
    """Sample acc and the DAC code at each falling edge after a decision."""
    accs, codes = [], []
    for n in range(cycles):
        await RisingEdge(dut.clk)
        await Timer(500, unit="ps")
        dut.sign.value = decide(n)
        await FallingEdge(dut.clk)
        accs.append(acc(dut))
        codes.append(dac_code(dut))
    return accs, codes


@cocotb.test()
async def mean_follows_accumulator(dut):
    await start(dut)
    await manual_start(dut, preset=61, step_acq=37)
    rng = random.Random(7)
    accs, codes = await record(dut, 4096, lambda n: int(rng.random() < 0.5))

    # The code after edge k comes from acc after edge k - 1
    mean_code = sum(codes[1:]) / (len(codes) - 1)
    mean_acc = sum(accs[:-1]) / (len(accs) - 1) / UNIT
    assert 20 < mean_acc < 107, f"accumulator wandered to {mean_acc:.2f}"
    assert abs(mean_code - mean_acc) < 1 / 512, \
        f"code mean {mean_code:.5f} against accumulator {mean_acc:.5f}"


@cocotb.test()
async def second_order_shaping(dut):
    await start(dut)
    await manual_start(dut, preset=40, step_acq=151)
    accs, _ = await record(dut, 40, lambda n: 1)
    await write(dut, STEP_ACQ, 0)
    accs, codes = await record(dut, 4096, lambda n: 1)
    held = accs[-1]
    assert all(a == held for a in accs[4:]), "accumulator moved with a zero step"
    fraction = held % UNIT
    assert fraction not in (0, UNIT // 2), "pick a step that leaves an odd fraction"

    # Mean, dither and the double sum of the error. With second-order
    # shaping the double sum is the quantiser error plus a straight line set
    # by the starting state, so what is left after a line fit stays inside
    # one LSB. A first-order modulator dithers over two levels only.
    x = held / UNIT
    error = [c - x for c in codes[8:]]
    mean = sum(codes[8:]) / len(error)
    assert abs(mean - x) < 1 / 512, f"mean {mean:.5f} against {x:.5f}"
    assert len(set(codes[8:])) >= 3, "code does not dither over three levels"
    first = second = 0.0
    double = []
    for e in error:
        first += e
        second += first
        double.append(second)
    n = len(double)
    t_mean = (n - 1) / 2
    d_mean = sum(double) / n
    slope = sum((t - t_mean) * (d - d_mean) for t, d in enumerate(double)) / \
        sum((t - t_mean) ** 2 for t in range(n))
    worst = max(abs(d - d_mean - slope * (t - t_mean)) for t, d in enumerate(double))
    assert worst < 1.0, f"double sum of the error strays {worst:.2f} LSB from a line"


@cocotb.test()
async def thermometer_decode(dut):
    await start(dut)
    # A ring that reaches the target at either end code, so the end-code
    # check resumes the ramp instead of restarting the sequence
    dut.count.value = 16 * 32
    await manual_start(dut, preset=0, step_acq=128)
    seen = set()
    for n in range(1100):
        await RisingEdge(dut.clk)
        await Timer(500, unit="ps")
        dut.sign.value = 0 if n < 550 else 1
        await FallingEdge(dut.clk)
        therm = int(dut.therm.value)
        code = int(dut.u_dsm.code.value)
        segments = bin(therm).count("1")
        assert therm == (1 << segments) - 1, f"therm {therm:07b} is not a thermometer"
        assert segments == code >> 4, f"therm {therm:07b} for code {code}"
        assert int(dut.bin.value) == code & 15, f"bin for code {code}"
        seen.add(code)
    assert seen == set(range(128)), f"{sorted(set(range(128)) - seen)} never reached"


@cocotb.test()
async def decision_direction(dut):
    await start(dut)
    await manual_start(dut, preset=64, step_acq=100)
    step = 100 * ACQUIRE_UNITS
    cases = [((0, 0, 0), +step), ((1, 0, 0), -step), ((1, 1, 0), +step),
             ((0, 0, 1), -step), ((0, 1, 1), +step)]
    for decision, change in cases:
        await RisingEdge(dut.clk)
        await Timer(500, unit="ps")
        dut.sign.value, dut.early.value, dut.late.value = decision

        # Taken on the falling edge, retimed on the next rising edge, and
        # added at the rising edge after that
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        before = acc(dut)
        await FallingEdge(dut.clk)
        assert acc(dut) - before == change, \
            f"sign, early, late = {decision} moved acc by {acc(dut) - before}"
