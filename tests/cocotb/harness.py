# ----------------------------------------------------------------------------
# harness.py   Stimulus and divider model for pll_logic cases
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Edge, FallingEdge, RisingEdge, Timer

REF_NS = 20.0

# ============================================================================
# Register map
# ============================================================================

CONTROL, WAIT, BAND, PRESET, STEP_ACQ, STEP_LOCK, STATUS, CODE = range(8)

# Accumulator: a 7-bit DAC code over 13 fraction bits. The acquisition step
# register counts 16 accumulator units, the lock step register one.
FRACTION_BITS = 13
ACQUIRE_UNITS = 16
MANUAL, FORCE_ENABLE, FORCE_MODE = 0x01, 0x02, 0x04

S_OFF, S_START, S_CAL, S_ACQ, S_LOCK, S_LOSS, S_FAIL, S_CLOSE = range(8)


def bit(signal):
    return int(signal.value)


def state(dut):
    return int(dut.u_seq.state.value)


def acc(dut):
    return int(dut.u_integrator.acc.value)


def dac_code(dut):
    therm = int(dut.therm.value)
    return 16 * bin(therm).count("1") + int(dut.bin.value)


# ============================================================================
# Start-up
# ============================================================================

async def start(dut, ratio=16):
    """Clock running, enable low, every input at a legal value.

    Returns the clock task, which a case may cancel to stop the reference.
    """
    dut.enable.value = 0
    dut.ratio.value = ratio
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.sign.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.count.value = 0
    dut.divout.value = 0
    dut.loss.value = 0
    dut.gate_ack.value = 0
    clock = cocotb.start_soon(Clock(dut.clk, REF_NS, unit="ns").start())
    await ClockCycles(dut.clk, 8)
    return clock


async def write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_rdata.value)


async def manual_start(dut, band=3, trim=8, preset=64, step_acq=128,
                       step_lock=16, control=MANUAL, fraction=None):
    """Enable with register values and a short start wait, into acquisition."""
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    await ClockCycles(dut.clk, 3)
    await write(dut, CONTROL, control)
    await write(dut, BAND, (band << 4) | trim)
    await write(dut, PRESET, preset)
    if fraction is not None:
        await write(dut, CODE, fraction)
    await write(dut, STEP_ACQ, step_acq)
    await write(dut, STEP_LOCK, step_lock)
    await write(dut, WAIT, 0)
    for _ in range(20):
        await RisingEdge(dut.clk)
        if state(dut) in (S_ACQ, S_CAL):
            break
    await FallingEdge(dut.clk)


# ============================================================================
# Sampling path stand-ins
# ============================================================================

async def drive_decisions(dut, pattern):
    """Apply (sign, early, late) tuples, one per cycle, just after clk rises."""
    for sign, early, late in pattern:
        await RisingEdge(dut.clk)
        await Timer(500, unit="ps")
        dut.sign.value = sign
        dut.early.value = early
        dut.late.value = late


async def toggling_lock(dut, cycles):
    await drive_decisions(dut, [(n % 2, 0, 0) for n in range(cycles)])


# ============================================================================
# Divider stand-in
# ============================================================================

class Divider:
    """Divout edges as the divider gives them after a restart.

    A restart seen on clk falling loads the divider half a ring cycle after
    the next clk rising edge. Its first divout edge follows N - 1 ring cycles
    later and then one every N ring cycles. The ring period is the reference
    period over N times the frequency factor.
    """

    def __init__(self, dut, ratio=16, factor=1.0):
        self.dut = dut
        self.ratio = ratio
        self.factor = factor
        self.generation = 0
        self.loads = 0
        cocotb.start_soon(self._watch())

    def ring_ps(self):
        return int(round(REF_NS * 1000 / (self.ratio * self.factor)))

    async def _watch(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            if not bit(dut.div_en):
                self.generation += 1
                dut.divout.value = 0
                continue
            if bit(dut.div_restart):
                self.generation += 1
                cocotb.start_soon(self._run(self.generation))

    async def _run(self, generation):
        dut = self.dut
        ring = self.ring_ps()
        await RisingEdge(dut.clk)
        await Timer(ring // 2, unit="ps")
        if generation != self.generation:
            return
        self.loads += 1
        await Timer(ring * (self.ratio - 1) - ring // 2, unit="ps")
        high = ring * (self.ratio // 2)
        while generation == self.generation and bit(dut.div_en):
            dut.divout.value = 1
            await Timer(high, unit="ps")
            dut.divout.value = 0
            await Timer(ring * self.ratio - high, unit="ps")


# ============================================================================
# Waiting
# ============================================================================

async def cycles_until(dut, condition, limit):
    """Falling edges until condition(dut) holds, or None after limit."""
    for n in range(1, limit + 1):
        await FallingEdge(dut.clk)
        if condition(dut):
            return n
    return None


# Lock to sub-sampling, reference cycles of mirror settling
SETTLE_CYCLES = 16


async def lock_up(dut, **registers):
    """Manual start and toggling decisions until lock is asserted."""
    await manual_start(dut, **registers)
    toggler = cocotb.start_soon(toggling_lock(dut, 100000))
    n = await cycles_until(dut, lambda d: bit(d.lock), 200)
    assert n is not None, "no lock with toggling signs"
    n = await cycles_until(dut, lambda d: bit(d.mode), SETTLE_CYCLES + 4)
    assert n is not None, "no sub-sampling after the filter settling time"
    return toggler


# ============================================================================
# Clock gate stand-in
# ============================================================================

async def clock_gate(dut, close_cycles):
    """gate_ack follows gate_en, closing close_cycles reference cycles late."""
    while True:
        await Edge(dut.gate_en)
        if bit(dut.gate_en):
            await Timer(3, unit="ns")
            dut.gate_ack.value = 1
        else:
            await Timer(int(close_cycles * REF_NS + 3), unit="ns")
            dut.gate_ack.value = 0
