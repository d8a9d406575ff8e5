# ----------------------------------------------------------------------------
# logic_modes.py   Forced modes, restart pulses and register read-back
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from harness import (BAND, CODE, CONTROL, FORCE_ENABLE, FORCE_MODE, FRACTION_BITS, MANUAL,
                     PRESET, S_ACQ, S_LOCK, STATUS, STEP_ACQ, STEP_LOCK, WAIT,
                     Divider, acc, bit, cycles_until, lock_up, manual_start,
                     read, start, state, write)


class RestartMonitor:
    """Checks every restart rule on each rising edge, and counts restarts."""

    def __init__(self, dut):
        self.dut = dut
        self.count = 0
        self.errors = []
        cocotb.start_soon(self._watch())

    async def _watch(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        previous = (bit(dut.div_en), bit(dut.mode), bit(dut.div_restart), state(dut))
        while True:
            await FallingEdge(dut.clk)
            now = (bit(dut.div_en), bit(dut.mode), bit(dut.div_restart), state(dut))
            div_en, mode, restart, current = now
            if restart:
                self.count += 1
                if previous[2]:
                    self.errors.append("restart longer than one cycle")
                if not div_en:
                    self.errors.append("restart with the divider off")
            if div_en and not previous[0] and not restart:
                self.errors.append("divider switched on without a restart")
            if previous[1] and not mode and div_en and not restart:
                self.errors.append("sampling mode entered without a restart")
            if current == S_ACQ and previous[3] != S_ACQ and not restart:
                self.errors.append("acquisition entered without a restart")
            previous = now


@cocotb.test()
async def forced_modes_from_lock(dut):
    await start(dut)
    Divider(dut)
    monitor = RestartMonitor(dut)
    await lock_up(dut)
    assert bit(dut.mode) == 1

    # Force sampling
    await write(dut, CONTROL, MANUAL | FORCE_ENABLE)
    n = await cycles_until(dut, lambda d: not bit(d.mode), 4)
    assert n is not None, "forced sampling ignored"
    assert bit(dut.div_en) == 1 and bit(dut.lock) == 1 and state(dut) == S_LOCK
    await ClockCycles(dut.clk, 100)
    assert bit(dut.mode) == 0 and bit(dut.div_en) == 1, "forced sampling left"

    # Force sub-sampling
    await write(dut, CONTROL, MANUAL | FORCE_ENABLE | FORCE_MODE)
    n = await cycles_until(dut, lambda d: bit(d.mode), 4)
    assert n is not None, "forced sub-sampling ignored"
    await FallingEdge(dut.clk)
    assert bit(dut.div_en) == 0

    # Release
    await write(dut, CONTROL, MANUAL)
    await ClockCycles(dut.clk, 3)
    assert bit(dut.mode) == 1 and state(dut) == S_LOCK
    await ClockCycles(dut.clk, 150)
    assert not monitor.errors, monitor.errors[0]
    assert monitor.count >= 4, f"only {monitor.count} restarts seen"


@cocotb.test()
async def forced_sampling_in_fll_window(dut):
    await start(dut)
    Divider(dut)
    monitor = RestartMonitor(dut)
    await lock_up(dut)
    n = await cycles_until(dut, lambda d: bit(d.div_en), 80)
    assert n is not None, "no FLL window"
    await write(dut, CONTROL, MANUAL | FORCE_ENABLE)
    n = await cycles_until(dut, lambda d: not bit(d.mode), 4)
    assert n is not None, "forced sampling ignored"
    await ClockCycles(dut.clk, 30)
    assert bit(dut.lock) == 1 and bit(dut.div_en) == 1
    assert not monitor.errors, monitor.errors[0]


@cocotb.test()
async def forced_modes_in_acquisition(dut):
    await start(dut)
    Divider(dut)
    monitor = RestartMonitor(dut)
    await manual_start(dut)
    assert state(dut) == S_ACQ and bit(dut.mode) == 0

    await write(dut, CONTROL, MANUAL | FORCE_ENABLE | FORCE_MODE)
    n = await cycles_until(dut, lambda d: bit(d.mode), 4)
    assert n is not None, "forced sub-sampling ignored in acquisition"
    await FallingEdge(dut.clk)
    assert bit(dut.div_en) == 0 and state(dut) == S_ACQ

    restarts = monitor.count
    await write(dut, CONTROL, MANUAL)
    n = await cycles_until(dut, lambda d: not bit(d.mode), 4)
    assert n is not None, "release did not return to sampling mode"
    await FallingEdge(dut.clk)
    assert bit(dut.div_en) == 1 and monitor.count > restarts
    assert not monitor.errors, monitor.errors[0]


@cocotb.test()
async def miscount_ends_forced_subsampling(dut):
    await start(dut)
    divider = Divider(dut)
    monitor = RestartMonitor(dut)
    await lock_up(dut)
    await write(dut, CONTROL, MANUAL | FORCE_ENABLE | FORCE_MODE)
    await ClockCycles(dut.clk, 70)
    assert bit(dut.mode) == 1 and bit(dut.lock) == 1

    divider.factor = 18 / 16
    n = await cycles_until(dut, lambda d: not bit(d.mode), 100)
    assert n is not None, "a miscount kept forced sub-sampling"
    await FallingEdge(dut.clk)
    assert state(dut) == S_ACQ and bit(dut.div_en) == 1
    assert await read(dut, CONTROL) == MANUAL | FORCE_MODE, "force bit not cleared"
    assert not monitor.errors, monitor.errors[0]


@cocotb.test()
async def miscount_beats_control_write(dut):
    await start(dut)
    divider = Divider(dut)
    await lock_up(dut)
    control = MANUAL | FORCE_ENABLE | FORCE_MODE
    await write(dut, CONTROL, control)
    await ClockCycles(dut.clk, 70)
    assert bit(dut.mode) == 1 and bit(dut.lock) == 1

    # CONTROL rewritten with the same value in the cycle of the miscount
    divider.factor = 17 / 16
    for _ in range(100):
        await FallingEdge(dut.clk)
        if bit(dut.u_fll.miscount):
            break
    else:
        assert False, "no miscount with the ring at 17/16"
    dut.reg_we.value = 1
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = control
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0

    # Sampling mode until a new lock could be found
    for _ in range(60):
        assert bit(dut.mode) == 0, "forced sub-sampling came back after a miscount"
        await FallingEdge(dut.clk)
    assert await read(dut, CONTROL) == MANUAL | FORCE_MODE, "force bit not cleared"


@cocotb.test()
async def register_read_back(dut):
    await start(dut)
    await FallingEdge(dut.clk)
    dut.enable.value = 1
    await ClockCycles(dut.clk, 3)

    # Defaults
    expected = {CONTROL: 0, WAIT: 50, BAND: 0x48, PRESET: 64, STEP_ACQ: 8, STEP_LOCK: 8}
    for address, value in expected.items():
        got = await read(dut, address)
        assert got == value, f"register {address} reads {got:#x}, default {value:#x}"

    # Written values
    written = {WAIT: 200, PRESET: 0x55, STEP_ACQ: 0xa3, STEP_LOCK: 0x3c, CONTROL: MANUAL}
    for address, value in written.items():
        await write(dut, address, value)
    for address, value in written.items():
        got = await read(dut, address)
        assert got == value, f"register {address} reads {got:#x}, wrote {value:#x}"

    # Band and trim in use follow the register during the start wait
    await write(dut, BAND, 0x5b)
    await ClockCycles(dut.clk, 2)
    assert await read(dut, BAND) == 0x5b
    assert int(dut.band.value) == 5 and int(dut.trim.value) == 11

    # Status in the start wait, then in acquisition
    status = await read(dut, STATUS)
    assert status == 0x80 | (1 << 4), f"status {status:#x} in the start wait"
    await write(dut, STEP_ACQ, 0)
    await write(dut, WAIT, 0)
    await ClockCycles(dut.clk, 4)
    status = await read(dut, STATUS)
    assert status == 0x80 | (S_ACQ << 4), f"status {status:#x} in acquisition"
    code = await read(dut, CODE)
    assert code == acc(dut) >> FRACTION_BITS == 0x55, f"code reads {code:#x}"


@cocotb.test()
async def preset_fraction_loads_below_the_code(dut):
    await start(dut)
    await manual_start(dut, preset=0x55, fraction=0xa7, step_acq=0, control=MANUAL)
    assert acc(dut) == (0x55 << FRACTION_BITS) | (0xa7 << (FRACTION_BITS - 8)), \
        f"accumulator {acc(dut):#x} after the preset"
    assert await read(dut, CODE) == 0x55, "a fraction write changed the code read-back"
