# ----------------------------------------------------------------------------
# logic_cal.py   Band search, gain count and preset cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Edge, FallingEdge
from cocotb.utils import get_sim_time

from harness import (S_ACQ, S_FAIL, WAIT, acc, bit, cycles_until, dac_code,
                     start, state, write)


class Ring:
    """Ring frequency by band and DAC code, and the divider's gated count.

    Band k runs at centre * spacing**k at code 64, and each code adds
    gain of that frequency. Higher bands are slower.
    """

    def __init__(self, dut, centre_mhz, spacing, gain=0.003):
        self.dut = dut
        self.centre = centre_mhz
        self.spacing = spacing
        self.gain = gain
        self.windows = []
        cocotb.start_soon(self._count())

    def mhz(self, band, code):
        return self.centre * self.spacing ** band * (1 + self.gain * (code - 64))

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
    code = acc(dut) >> 9
    assert abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"

    search = [w for w in ring.windows if w[0] == 32]
    gains = [w for w in ring.windows if w[0] == 64]
    assert [w[1] for w in search] == [4, 6, 5], f"search bands {search}"
    assert all(w[2] == 64 for w in search)
    assert [(w[1], w[2]) for w in gains] == [(5, 32), (5, 96)], f"gain counts {gains}"

    # Gm scale (15 + 2 * trim) / 30 nearest to nominal over counted gain
    counted = ring.gain * 64 * ring.mhz(5, 64) / 800
    ideal = (33 / 256 / counted * 30 - 15) / 2
    assert abs(int(dut.trim.value) - ideal) <= 0.5 + 1e-9, \
        f"trim {int(dut.trim.value)} against {ideal:.2f}"
    assert bit(dut.cal_fail) == 0 and bit(dut.gate_en) == 0

    # Acquisition step scaled like Gm, 4 * 19 / 30 rounded
    await FallingEdge(dut.clk)
    before = acc(dut)
    await FallingEdge(dut.clk)
    assert acc(dut) - before == 3, f"acquisition step {acc(dut) - before}"


@cocotb.test()
async def preset_out_of_range_moves_band(dut):
    await start(dut)
    ring = Ring(dut, 790 / 0.8 ** 3, 0.8)
    n = await calibrate(dut, 13, ring)
    assert n is not None and state(dut) == S_ACQ, "calibration did not finish"
    assert int(dut.band.value) == 4, f"band {int(dut.band.value)}"
    preset = 64 + (650 / ring.mhz(4, 64) - 1) / ring.gain
    code = acc(dut) >> 9
    assert 8 <= code <= 119 and abs(code - preset) <= 1, f"preset {code} against {preset:.1f}"
    assert [(w[1], w[2]) for w in ring.windows if w[0] == 64] == \
        [(3, 32), (3, 96), (4, 32), (4, 96)]


@cocotb.test()
async def unreachable_target_fails(dut):
    await start(dut)
    ring = Ring(dut, 700, 0.95)
    n = await calibrate(dut, 20, ring)
    assert n is not None and state(dut) == S_FAIL, "no failure for 1 GHz"
    await FallingEdge(dut.clk)
    assert bit(dut.cal_fail) == 1 and bit(dut.gate_en) == 0 and bit(dut.prop_en) == 0
