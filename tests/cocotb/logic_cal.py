# ----------------------------------------------------------------------------
# logic_cal.py   Band search, gain count and preset cases
# ----------------------------------------------------------------------------

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (ACQUIRE_UNITS, FRACTION_BITS, REF_NS, S_ACQ, S_CAL, S_FAIL, S_LOCK,
                     S_LOSS, WAIT, Divider, acc, bit, cycles_until, dac_code, start,
                     state, toggling_lock, write)

# Gm against trim relative to trim 8, times 256, and the nominal ring gain
# over 64 codes, times 256, as pll_trim_law and pll_cal hold them (model
# bench at tt)
TRIM_SCALE = [215, 224, 229, 238, 238, 247, 251, 259,
              256, 264, 267, 275, 275, 282, 285, 292]
GAIN_NOMINAL = 52
STEP_ACQUIRE = 8
STEP_LOCK    = 8


class Ring:
    """Ring frequency by band and DAC code, and the divider's gated count.

    Band k runs at centre * spacing**k at code 64, and each code adds
    gain of that frequency, less bend times the square of the distance
    from code 64. Higher bands are slower.
    """

    def __init__(self, dut, centre_mhz, spacing, gain=0.003, bend=0.0):
        self.dut = dut
        self.centre = centre_mhz
        self.spacing = spacing
        self.gain = gain
        self.bend = bend
        self.windows = []
        cocotb.start_soon(self._count())

    def mhz(self, band, code):
        step = code - 64
        return self.centre * self.spacing ** band * (1 + self.gain * step - self.bend * step ** 2)

    def code_for(self, band, mhz):
        """Code that gives mhz in a band, on the rising side of the curve."""
        share = mhz / (self.centre * self.spacing ** band) - 1
        if not self.bend:
            return 64 + share / self.gain
        root = math.sqrt(self.gain ** 2 - 4 * self.bend * share)
        return 64 + (self.gain - root) / (2 * self.bend)

    async def _count(self):
        dut = self.dut
        while True:
            await Edge(dut.div_gate)
            if not bit(dut.div_gate):
                continue
            opened = get_sim_time("ns")
            dut.count.value = 0
            band, code = int(dut.band.value), dac_code(dut)
            await FallingEdge(dut.div_gate)
            width = get_sim_time("ns") - opened
            self.windows.append((round(width / 20), band, code))
            dut.count.value = min(2047, int(width * self.mhz(band, code) / 1000))


def counted_gain(ring, band, ratio):
    """Ring gain over codes 32 to 96 as a share of the target, as counted."""
    return (ring.mhz(band, 96) - ring.mhz(band, 32)) / (ratio * 50)


def trim_errors(counted):
    return [abs(scale * counted - GAIN_NOMINAL) for scale in TRIM_SCALE]


def assert_nearest_trim(dut, counted):
    errors = trim_errors(counted)
    chosen = int(dut.trim.value)
    assert errors[chosen] <= min(errors) + 0.01 * GAIN_NOMINAL, \
        f"trim {chosen} against the nearest {errors.index(min(errors))}"


def scaled(value, trim):
    return max(1, (value * TRIM_SCALE[trim] + 128) >> 8) if value else 0


async def calibrate(dut, ratio, ring):
    await FallingEdge(dut.clk)
    dut.ratio.value = ratio
    dut.enable.value = 1
    await cycles_until(dut, lambda d: bit(d.u_seq.writes_open), 10)
    await write(dut, WAIT, 0)
    return await cycles_until(dut, lambda d: state(d) in (S_ACQ, S_FAIL), 1500)


@cocotb.test()
async def search_and_preset(dut):
    await start(dut)
    ring = Ring(dut, 1250, 0.92)
    n = await calibrate(dut, 16, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.band.value) == 5, f"band {int(dut.band.value)}"

    preset = 64 + (800 / ring.mhz(5, 64) - 1) / ring.gain
    code = acc(dut) >> FRACTION_BITS
    assert abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"

    # Every count is 32 cycles, the gain counts taken in two halves
    assert all(w[0] == 32 for w in ring.windows), f"windows {ring.windows}"
    search, gains = ring.windows[:3], ring.windows[3:]
    assert [(w[1], w[2]) for w in search] == [(4, 64), (6, 64), (5, 64)], \
        f"search {search}"
    assert [(w[1], w[2]) for w in gains] == [(5, 32)] * 2 + [(5, 96)] * 2 + [(5, 64)] * 2, \
        f"gain counts {gains}"

    # Measured Gm law nearest to nominal over counted gain
    assert_nearest_trim(dut, counted_gain(ring, 5, 16))
    assert bit(dut.cal_fail) == 0 and bit(dut.gate_en) == 0

    # Acquisition step scaled like Gm
    await FallingEdge(dut.clk)
    before = acc(dut)
    await FallingEdge(dut.clk)
    expected = scaled(STEP_ACQUIRE, int(dut.trim.value)) * ACQUIRE_UNITS
    assert acc(dut) - before == expected, f"acquisition step {acc(dut) - before}, not {expected}"


@cocotb.test()
async def preset_out_of_range_moves_band(dut):
    await start(dut)
    ring = Ring(dut, 790 / 0.8 ** 3, 0.8)
    n = await calibrate(dut, 13, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.band.value) == 4, f"band {int(dut.band.value)}"
    preset = 64 + (650 / ring.mhz(4, 64) - 1) / ring.gain
    code = acc(dut) >> FRACTION_BITS
    assert 8 <= code <= 119 and abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"
    assert [(w[1], w[2]) for w in ring.windows[3:]] == \
        [(3, 32)] * 2 + [(3, 96)] * 2 + [(3, 8)] * 2 + \
        [(4, 32)] * 2 + [(4, 96)] * 2 + [(4, 64)] * 2


@cocotb.test()
async def unreachable_target_fails(dut):
    await start(dut)
    ring = Ring(dut, 700, 0.95)
    n = await calibrate(dut, 20, ring)
    assert n is not None and state(dut) == S_FAIL, "no failure for 1 GHz"
    await FallingEdge(dut.clk)
    assert bit(dut.cal_fail) == 1 and bit(dut.gate_en) == 0 and bit(dut.prop_en) == 0


# ============================================================================
# Curved ring
# ============================================================================

# Gain falls from 0.0043 a code at code 10 to 0.0015 at code 127, about the
# ratio of the tt ring table's end segments
BEND = 0.003 / 253


async def curved_preset(dut, ratio, band, code, third):
    """Target at a code of the band that the search picks, on a curved ring."""
    await start(dut)
    target = ratio * 50
    shape = 1 + 0.003 * (code - 64) - BEND * (code - 64) ** 2
    ring = Ring(dut, target / (0.92 ** band * shape), 0.92, bend=BEND)
    n = await calibrate(dut, ratio, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.band.value) == band, f"band {int(dut.band.value)}"
    preset = acc(dut) >> FRACTION_BITS
    assert abs(preset - ring.code_for(band, target)) <= 1.5, \
        f"preset {preset} against {ring.code_for(band, target):.1f}"
    assert [(w[1], w[2]) for w in ring.windows[3:]] == \
        [(band, 32)] * 2 + [(band, 96)] * 2 + [(band, third)] * 2, \
        f"gain counts {ring.windows}"
    assert_nearest_trim(dut, counted_gain(ring, band, ratio))


@cocotb.test()
async def low_target_in_slowest_band(dut):
    await curved_preset(dut, 12, 7, 10, 8)


@cocotb.test()
async def high_target_in_fastest_band(dut):
    await curved_preset(dut, 20, 0, 115, 119)


@cocotb.test()
async def middle_target_off_the_line(dut):
    await curved_preset(dut, 16, 3, 50, 64)


# ============================================================================
# Gain spread
# ============================================================================

async def lock_step(dut):
    """Accumulator step in lock, with toggling decisions."""
    cocotb.start_soon(toggling_lock(dut, 400))
    n = await cycles_until(dut, lambda d: state(d) == S_LOCK, 200)
    assert n is not None, "no lock after calibration"
    await FallingEdge(dut.clk)
    before = acc(dut)
    await FallingEdge(dut.clk)
    return abs(acc(dut) - before)


@cocotb.test()
async def high_gain_keeps_lock_step(dut):
    await start(dut)
    Divider(dut)
    ring = Ring(dut, 1250, 0.92, gain=0.008)
    n = await calibrate(dut, 16, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.band.value) == 5
    assert_nearest_trim(dut, counted_gain(ring, 5, 16))
    assert int(dut.trim.value) == 0
    step = await lock_step(dut)
    assert step == scaled(STEP_LOCK, 0) == 7, f"lock step {step} at trim 0"


@cocotb.test()
async def low_gain_scales_steps_up(dut):
    await start(dut)
    Divider(dut)
    ring = Ring(dut, 1250, 0.92, gain=0.0012)
    n = await calibrate(dut, 16, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.trim.value) == 15
    await FallingEdge(dut.clk)
    before = acc(dut)
    await FallingEdge(dut.clk)
    assert acc(dut) - before == scaled(STEP_ACQUIRE, 15) * ACQUIRE_UNITS == 9 * 16, \
        f"acquisition step {acc(dut) - before}"
    step = await lock_step(dut)
    assert step == scaled(STEP_LOCK, 15) == 9, f"lock step {step} at trim 15"


# ============================================================================
# Reference faults during calibration
# ============================================================================

async def gain_window(dut, code):
    """First clk falling edge with a gain count open at code."""
    while True:
        await FallingEdge(dut.clk)
        if bit(dut.div_gate) and state(dut) == S_CAL and dac_code(dut) == code:
            return


@cocotb.test()
async def missing_edge_repeats_gain_count(dut):
    clock = await start(dut)
    ring = Ring(dut, 1250, 0.92)
    cocotb.start_soon(calibrate(dut, 16, ring))
    await gain_window(dut, 32)
    await Timer(10 * REF_NS, unit="ns")

    # One rising edge missing, 40 ns between edges, too short for the detector
    await FallingEdge(dut.clk)
    clock.cancel()
    await Timer(1.5 * REF_NS, unit="ns")
    cocotb.start_soon(Clock(dut.clk, REF_NS, unit="ns").start())

    n = await cycles_until(dut, lambda d: state(d) in (S_ACQ, S_FAIL), 1500)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    low = [w for w in ring.windows if w[2] == 32]
    assert len(low) == 4, f"counts at code 32: {low}, the stretched pair not repeated"
    preset = 64 + (800 / ring.mhz(5, 64) - 1) / ring.gain
    code = acc(dut) >> FRACTION_BITS
    assert abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"
    assert_nearest_trim(dut, counted_gain(ring, 5, 16))


async def loss_latch(dut):
    while True:
        await RisingEdge(dut.loss_clear)
        dut.loss.value = 0


@cocotb.test()
async def loss_in_gain_count_holds_dac(dut):
    clock = await start(dut)
    ring = Ring(dut, 1250, 0.92)
    cocotb.start_soon(loss_latch(dut))
    cocotb.start_soon(calibrate(dut, 16, ring))
    await gain_window(dut, 96)
    await Timer(20 * REF_NS, unit="ns")
    held = (acc(dut), int(dut.band.value), dac_code(dut))

    # 1 us dropout in the middle of the count at code 96
    await FallingEdge(dut.clk)
    clock.cancel()
    await Timer(60, unit="ns")
    dut.loss.value = 1
    await Timer(1000, unit="ns")
    cocotb.start_soon(Clock(dut.clk, REF_NS, unit="ns").start())

    n = await cycles_until(dut, lambda d: state(d) == S_LOSS, 5)
    assert n is not None, "loss not taken in calibration"
    assert bit(dut.div_gate) == 0, "count window kept open through the loss"
    while state(dut) == S_LOSS:
        assert (acc(dut), int(dut.band.value), dac_code(dut)) == held, \
            "band or DAC moved during the loss"
        await FallingEdge(dut.clk)
    assert state(dut) == S_CAL, f"state {state(dut)} after the loss"
    assert (acc(dut) >> FRACTION_BITS, int(dut.band.value)) == (96, 5), \
        "calibration did not resume"

    n = await cycles_until(dut, lambda d: state(d) in (S_ACQ, S_FAIL), 1500)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    high = [w for w in ring.windows if w[2] == 96 and w[0] == 32]
    assert len(high) == 2, f"whole counts at code 96: {high}"
    preset = 64 + (800 / ring.mhz(5, 64) - 1) / ring.gain
    code = acc(dut) >> FRACTION_BITS
    assert abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"
