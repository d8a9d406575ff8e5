# ----------------------------------------------------------------------------
# logic_bench.py   pll_logic closed around the sampled loop model
# ----------------------------------------------------------------------------

import dataclasses
import functools
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, Timer

from harness import (CONTROL, FORCE_ENABLE, FORCE_MODE, FRACTION_BITS, S_ACQ, S_LOCK, acc, read,
                     state, write)

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop_model                                  # noqa: E402
from model import parameters as model_parameters              # noqa: E402

CASES          = ROOT / "tests" / "cases"
DRIFT_FILE     = CASES / "ring_drift.json"
SLOW_TABLE     = CASES / "model_parameters_ss.json"
RESULTS        = os.environ.get("LOGIC_BENCH_RESULTS")

# ============================================================================
# Reference timing, ps
# ============================================================================

REF_PS      = 20000
HIGH_PS     = 10000
EXCHANGE_PS = 1000
PULSE_PS    = 1000
RUNT_PS     = 1000

# ============================================================================
# Limits, reference edges
# ============================================================================

LOCK_LIMIT      = 5000     # enable to sub-sampling, a hang rather than the lock-time row
RELOCK_LIMIT    = 400      # returning edge to sub-sampling, 8 us
CAL_LIMIT       = 2000     # enable to the end of calibration or cal_fail
DROPOUT_EDGES   = 250      # 5 us
RESET_EDGES     = 8        # enable low to every output at its reset value
HOLD_EDGES      = 200
JITTER_EDGES    = 20000
JITTER_S        = 7e-12    # ring term of the jitter budget

# Ring drift an edge: fast enough to reach an end code through acquisition,
# and slow enough for the lock step to follow at the flattest code.
DRIFT_PER_EDGE  = 8e-6
TRACKED_DRIFT   = 2e-6

# FLL window in edges after the wake edge P0: the divider loads after P1,
# the count runs from the falling edge after P1 to the one after P17, the
# logic reads it at P19 and must be in sampling mode after P20. A count of
# 17 is taken again from P20, so after that one the deadline is P40.
WINDOW_OPEN   = 1
WINDOW_CLOSE  = 17
MODE_EDGE     = 20
RECOUNT_EDGE  = 40
FLL_TARGET    = 16

# A slip sampled at edge k is taken on the falling edge after it, retimed
# at k + 1 and acted on at k + 2, so sampling mode and lock low show after
# that edge.
SLIP_EDGES    = 2

# Slip cases: steps of the ring or the reference in lock, and a ramp
SLIP_STEPS        = (0.005, 0.01, 0.02, 0.03)
SLIP_LIMIT        = 2.0      # ring periods the edge may slip before sampling mode
SLIP_EXIT_EDGES   = 20       # step to sampling mode, a hang rather than the limit
RAMP_SHARE        = 0.01
RAMP_EDGES        = 1000

# Band check: two halves of 4 + 16 + 3 edges, counted three times at most
CHECK_EDGES       = 150

# ============================================================================
# Parameters
# ============================================================================


def parameter_file():
    return Path(os.environ.get("LOGIC_BENCH_PARAMETERS", CASES / "model_parameters_tt.json"))


def parameters():
    return model_parameters.load(parameter_file())


def scaled_table(table, factors):
    """The table with band k's frequencies multiplied by factors[k]."""
    low = [f * factors[k] for k, f in enumerate(table.band_low_hz)]
    high = [f * factors[k] for k, f in enumerate(table.band_high_hz)]
    ring = [f * factors[table.band] for f in table.ring_hz]
    return dataclasses.replace(table, band_low_hz=low, band_high_hz=high, ring_hz=ring)


class ScaledBlocks(loop_model.Blocks):
    """The model's blocks with the ring frequency scaled while a case runs.

    gain multiplies the frequency's change from code 64, and scale then
    multiplies every band. drift, when set, is (codes, factors) and
    multiplies further by a factor interpolated over the DAC code.
    """

    def __init__(self, table):
        super().__init__(table)
        self.gain = 1.0
        self.scale = 1.0
        self.drift = None

    def ring_hz(self, band, code):
        middle = super().ring_hz(band, 64)
        hz = (middle + self.gain * (super().ring_hz(band, code) - middle)) * self.scale
        if self.drift is not None:
            hz *= float(np.interp(code, *self.drift))
        return hz


def band_for(blocks, hz):
    """Band whose middle code lies nearest hz."""
    return min(range(8), key=lambda b: abs(np.log(blocks.ring_hz(b, 64) / hz)))


# ============================================================================
# Loop around the logic
# ============================================================================

PINS = ("bias_en", "band", "acq", "mode", "prop_en", "trim", "div_en", "div_restart",
        "div_gate", "gate_en", "loss_clear", "div_ratio", "lock", "cal_fail", "ref_loss",
        "therm", "bin")

OPEN_LOOPS = []


class GateOrder:
    """Band, DAC and bias change only once the logic can have seen the gate shut.

    A band change, a fall of bias_en or a load of the accumulator (a jump
    of a whole code or more, above any integral step) needs the acknowledge
    low at the three edges before it, the latency of its two flops, or the
    request gone for four edges.
    """

    def __init__(self):
        self.acks = [0, 0, 0]
        self.requests = [0, 0, 0, 0]

    def __call__(self, loop, previous, pins):
        if previous is not None:
            changes = []
            if pins["band"] != previous["band"]:
                changes.append(f"band {previous['band']} to {pins['band']}")
            if previous["bias_en"] and not pins["bias_en"]:
                changes.append("bias off")
            if previous["bias_en"] and abs(pins["acc"] - previous["acc"]) >= 1 << FRACTION_BITS:
                changes.append(f"DAC {previous['acc'] >> FRACTION_BITS} to "
                               f"{pins['acc'] >> FRACTION_BITS}")
            if changes and any(self.acks) and any(self.requests):
                loop.violation(", ".join(changes) + " before the gate's acknowledge")
        self.acks = self.acks[1:] + [pins["ack"]]
        self.requests = self.requests[1:] + [pins["gate_en"]]


class Loop:
    """The reference, the model's analog blocks and divout around the DUT.

    Each reference edge the logic's outputs are read just after the edge,
    the model runs to the next edge, and its answer is applied just after
    that edge, before the falling edge on which the logic samples it.
    """

    def __init__(self, dut, table, ratio=16, seed=1, jitter_s=0.0):
        self.dut = dut
        self.table = table
        self.seed = seed
        self.jitter_s = jitter_s
        self.handles = {name: getattr(dut, name) for name in PINS}
        self.edge = 0
        self.pins = None
        self.waiters = []
        self.violations = []
        self.ack_stuck = None
        self.ack = 0
        self.stopping = 0
        self.missing = 0
        self.runt = False

        self.reference_ps = REF_PS

        self.divout_total = 0
        self.divout_model = 0
        self.windows = []
        self.miscounts = []
        self.escapes = []
        self.slips = []
        self.slip_escapes = []
        self.pending_slips = []

        for name in ("enable", "reg_we", "reg_addr", "reg_wdata", "sign", "early", "late",
                     "count", "divout", "loss", "gate_ack", "clk"):
            getattr(dut, name).value = 0
        dut.ratio.value = ratio
        self.new_analog(ratio)
        OPEN_LOOPS.append(self)
        cocotb.start_soon(self._reference())

    def new_analog(self, ratio):
        self.analog = loop_model.Analog(self.table, ratio=ratio, seed=self.seed,
                                        jitter_s=self.jitter_s)
        if self.reference_ps != REF_PS:
            self.analog.reference_s = self.reference_ps * 1e-12
        self.blocks = ScaledBlocks(self.table)
        self.analog.blocks = self.blocks
        self.result = None
        self.watchers = [GateOrder()]

    async def reset(self, table=None, ratio=None, edges=12):
        """Enable low long enough for a reset, then fresh analog blocks. The
        case's own watchers end here."""
        self.watchers = self.watchers[:1]
        self.set_enable(0)
        self.reference_ps = REF_PS
        await self.edges(edges)
        if table is not None:
            self.table = table
        if ratio is not None:
            self.dut.ratio.value = ratio
        self.new_analog(ratio or self.analog.ratio)
        await self.edges(4)

    # ------------------------------------------------------------------------
    # Reference and divout

    async def _reference(self):
        dut = self.dut
        while True:
            runt = False
            if self.missing:
                await self._gap()
                runt = self.runt
            high = RUNT_PS if runt else HIGH_PS
            exchange = min(EXCHANGE_PS, high // 2)

            dut.clk.value = 1
            await Timer(exchange, unit="ps")
            pulses = self._exchange()
            elapsed = exchange
            if runt:
                await Timer(high - exchange, unit="ps")
                dut.clk.value = 0
                self._falling()
                elapsed = high

            elapsed += await self._pulses(pulses)

            if not runt:
                await Timer(HIGH_PS - elapsed, unit="ps")
                dut.clk.value = 0
                self._falling()
                elapsed = HIGH_PS
            await Timer(self.reference_ps - elapsed, unit="ps")

    async def _pulses(self, count):
        """divout edges that the model's divider gives before the falling
        edge; returns the time they took."""
        for _ in range(count):
            self.dut.divout.value = 1
            await Timer(PULSE_PS, unit="ps")
            self.dut.divout.value = 0
            await Timer(PULSE_PS, unit="ps")
            self.divout_total += 1
        return 2 * PULSE_PS * count

    def _divout(self):
        """Pulses due from the model's count since the divider's last load.
        At most three fit before the falling edge, and any more wait."""
        edges = self.result["divout_edges"]
        if edges < self.divout_model:
            self.divout_model = 0
        pulses = min(edges - self.divout_model, 3)
        self.divout_model += pulses
        return pulses

    async def _gap(self):
        """Missing edges: the model and the divider run on with the logic's
        outputs frozen."""
        for window in self.windows:
            window["void"] = True
        for index in range(self.missing):
            reference = index == self.missing - 1
            self.result = self.analog.cycle(self.pins, reference=reference)
            self.dut.loss.value = self.result["loss"]
            elapsed = await self._pulses(self._divout())
            await Timer(self.reference_ps - elapsed, unit="ps")
        self.missing = 0

    def _read(self):
        pins = {name: int(handle.value) for name, handle in self.handles.items()}
        pins["code"] = 16 * bin(pins.pop("therm")).count("1") + pins.pop("bin")
        pins["acc"] = acc(self.dut)
        pins["ack"] = self.ack
        pins["state"] = state(self.dut)
        pins["freeze"] = int(self.dut.u_seq.freeze.value)
        return pins

    def _exchange(self):
        dut = self.dut
        if self.result is not None:
            result = self.result
            dut.sign.value = result["sign"]
            dut.early.value = result["early"]
            dut.late.value = result["late"]
            dut.loss.value = result["loss"]
            dut.count.value = result["count"]
            self.ack = result["gate_ack"] if self.ack_stuck is None else self.ack_stuck
            dut.gate_ack.value = self.ack
        self.edge += 1

        # Outputs may be unknown only in the first cycles after power-up
        try:
            pins = self._read()
        except ValueError:
            if self.edge <= RESET_EDGES and self.pins is None:
                return 0
            raise
        previous, self.pins = self.pins, pins

        if pins["div_ratio"]:
            self.analog.ratio = pins["div_ratio"]
        self.result = self.analog.cycle(pins, reference=not self.stopping)
        self.missing, self.stopping = self.stopping, 0
        pins["ring_hz"] = self.result["ring_hz"]
        pins["error_s"] = self.result["edge_error_s"]
        pins["unwrapped_s"] = self.analog.error_s + self.analog.wrapped_s
        pins["early"] = self.result["early"]
        pins["late"] = self.result["late"]

        self._monitor(pins)
        self._slips(pins)
        for watcher in list(self.watchers):
            watcher(self, previous, pins)
        for waiter in list(self.waiters):
            if waiter["condition"](pins):
                waiter["edges"] = self.edge - waiter["start"]
            elif self.edge < waiter["deadline"]:
                continue
            self.waiters.remove(waiter)
            waiter["event"].set()

        return self._divout()

    # ------------------------------------------------------------------------
    # FLL windows

    def _monitor(self, pins):
        if pins["div_restart"] and pins["mode"] and pins["div_en"]:
            self.windows.append({"wake": self.edge, "open": None, "close": None, "void": False})
        for window in list(self.windows):
            since = self.edge - window["wake"]
            if since < MODE_EDGE:
                continue
            if window["void"] or window["open"] is None or window["close"] is None:
                self.windows.remove(window)
                continue
            count = window["close"] - window["open"]
            if count == FLL_TARGET:
                self.windows.remove(window)
                continue
            if since == MODE_EDGE:
                self.miscounts.append((window["wake"], count))
            if count == FLL_TARGET + 1 and since < RECOUNT_EDGE and pins["mode"]:
                continue
            self.windows.remove(window)
            if pins["mode"]:
                self.escapes.append((window["wake"], count))

    # ------------------------------------------------------------------------
    # Slips

    def _slips(self, pins):
        """Samples of the next edge outside the sub-sampling window, taken
        while the logic runs the loop with the loss latch clear, and whether
        the logic is back in sampling mode with lock low in time."""
        for slip in list(self.pending_slips):
            if self.edge < slip + SLIP_EDGES:
                continue
            self.pending_slips.remove(slip)
            running = pins["state"] in (S_ACQ, S_LOCK) and not pins["freeze"]
            if running and (pins["mode"] or pins["lock"]):
                self.slip_escapes.append(slip)
        # A slip sampled after enable falls belongs to the shutdown, not to the loop
        if pins["mode"] and (pins["early"] or pins["late"]) and not self.result["loss"] and \
                pins["state"] in (S_ACQ, S_LOCK) and not pins["freeze"] and not self.stopping \
                and not self.missing and int(self.dut.enable.value):
            self.slips.append(self.edge + 1)
            self.pending_slips.append(self.edge + 1)

    def _falling(self):
        for window in self.windows:
            if self.edge - window["wake"] == WINDOW_OPEN:
                window["open"] = self.divout_total
            elif self.edge - window["wake"] == WINDOW_CLOSE:
                window["close"] = self.divout_total

    # ------------------------------------------------------------------------
    # Case controls

    def watch(self, watcher):
        self.watchers.append(watcher)

    def violation(self, text):
        if len(self.violations) < 20:
            self.violations.append(f"edge {self.edge}: {text}")

    async def until(self, condition, limit):
        """Edges until condition(pins) holds after an edge, or None after limit."""
        waiter = {"condition": condition, "deadline": self.edge + limit,
                  "start": self.edge, "event": Event(), "edges": None}
        self.waiters.append(waiter)
        await waiter["event"].wait()
        return waiter["edges"]

    async def edges(self, count):
        if count > 0:
            await self.until(lambda pins: False, count)

    def drop(self, edges=DROPOUT_EDGES, runt=True):
        """Stops the reference after the next edge for `edges` edges."""
        self.stopping = edges
        self.runt = runt

    def set_enable(self, level):
        """Enable takes gate_en down at once, and the gate shuts within
        nanoseconds, so the acknowledge due at the next edge is low."""
        self.dut.enable.value = level
        if not level and self.result is not None:
            self.result["gate_ack"] = 0

    def set_ratio(self, ratio):
        self.dut.ratio.value = ratio

    def set_reference(self, factor):
        """Reference frequency times factor from the next edge, to a whole ps."""
        self.reference_ps = int(round(REF_PS / factor))
        self.analog.reference_s = self.reference_ps * 1e-12

    def check(self, failures=()):
        problems = list(failures) + self.violations[:3]
        assert not problems, "; ".join(problems)


async def open_loop(dut, table, ratio=16, jitter_s=0.0):
    """A loop with enable held low for ten edges, then fresh analog blocks.

    The simulator runs the cases one after another, so the logic starts each
    case in the state that the last one left. It is shut down unwatched here,
    and the power-up order is the reset test's.
    """
    loop = Loop(dut, table, ratio=ratio, jitter_s=jitter_s)
    loop.watchers = []
    await loop.edges(10)
    loop.new_analog(ratio)
    await loop.edges(4)
    return loop


# ============================================================================
# Watchers
# ============================================================================

def never_cal_fail(loop, previous, pins):
    if pins["cal_fail"]:
        loop.violation("cal_fail raised")


def gate_shut(loop, previous, pins):
    if pins["gate_en"] or pins["ack"]:
        loop.violation("output gate open")


def harmonic_guard(ratio):
    """Sub-sampling mode only with the ring within half a harmonic of N."""

    def watcher(loop, previous, pins):
        off = abs(pins["ring_hz"] * loop.reference_ps * 1e-12 / ratio - 1)
        if pins["mode"] and off > 0.5 / ratio:
            loop.violation(f"sub-sampling with the ring {100 * off:.1f} % off N f_ref")

    return watcher


class Hold:
    """Accumulator and band held from the returning edge until loss_clear,
    watched from the last edge before a dropout."""

    def __init__(self, loop):
        self.edge = loop.edge
        self.acc = loop.pins["acc"]
        self.band = loop.pins["band"]
        self.flagged = False
        self.cleared = None
        loop.watch(self)

    def __call__(self, loop, previous, pins):
        if self.cleared is not None:
            return
        self.flagged |= bool(pins["ref_loss"])

        # The first two returning edges integrate the two decisions sampled
        # before the reference stopped, which are valid ones.
        if loop.edge <= self.edge + 2:
            self.acc = pins["acc"]
        if pins["acc"] != self.acc:
            loop.violation(f"accumulator moved from {self.acc} to {pins['acc']}, "
                           f"{loop.edge - self.edge} edges after the last edge before "
                           "the dropout, before loss_clear")
            self.acc = pins["acc"]
        if pins["band"] != self.band:
            loop.violation("band changed before loss_clear")
            self.band = pins["band"]
        if pins["loss_clear"]:
            self.cleared = loop.edge


# ============================================================================
# Results
# ============================================================================

def bench_case(function):
    """A cocotb case that writes its outcome and FLL miscounts to the results."""

    @functools.wraps(function)
    async def case(dut):
        OPEN_LOOPS.clear()
        record = {"case": function.__name__, "passed": False, "reason": "",
                  "miscounts": 0, "escapes": 0, "edges": 0}
        try:
            await function(dut)
            record["passed"] = True
        except AssertionError as error:
            lines = str(error).splitlines()
            record["reason"] = lines[0].strip() if lines else "assertion failed"
            raise
        except Exception as error:
            lines = str(error).splitlines()
            record["reason"] = f"{type(error).__name__}: " + (lines[0].strip() if lines else "")
            raise
        finally:
            record["miscounts"] = sum(len(loop.miscounts) + len(loop.slips)
                                      for loop in OPEN_LOOPS)
            record["escapes"] = sum(len(loop.escapes) + len(loop.slip_escapes)
                                    for loop in OPEN_LOOPS)
            record["edges"] = sum(loop.edge for loop in OPEN_LOOPS)
            for loop in OPEN_LOOPS:
                for wake, count in loop.escapes:
                    dut._log.warning(f"miscount escape: count {count} in the window "
                                     f"woken at edge {wake}")
                for edge in loop.slip_escapes:
                    dut._log.warning(f"miscount escape: slip sampled at edge {edge} kept "
                                     "sub-sampling or lock")
            if RESULTS:
                with open(RESULTS, "a") as stream:
                    stream.write(json.dumps(record) + "\n")

    return cocotb.test(case)


# ============================================================================
# Sequences
# ============================================================================

def locked(pins):
    return pins["lock"] and pins["mode"]


async def cold_start(loop, limit=LOCK_LIMIT):
    """Enable and wait for sub-sampling mode; returns the edges taken."""
    loop.set_enable(1)
    edges = await loop.until(locked, limit)
    assert edges is not None, f"no lock within {limit} edges of enable"
    loop.dut._log.info(f"sub-sampling {edges} edges after enable, band {loop.pins['band']} "
                       f"code {loop.pins['acc'] >> FRACTION_BITS} trim {loop.pins['trim']}")
    return edges


async def calibration(loop, limit=CAL_LIMIT):
    """Band, trim and accumulator code at the first edge of acquisition."""
    edges = await loop.until(lambda p: p["prop_en"] or p["cal_fail"], limit)
    assert edges is not None, f"calibration did not end within {limit} edges"
    pins = loop.pins
    assert not pins["cal_fail"], "cal_fail on a reachable target"
    return pins["band"], pins["trim"], pins["acc"] >> FRACTION_BITS


def same_calibration(clean, again):
    band, trim, code = clean
    assert again[0] == band and abs(again[1] - trim) <= 1 and abs(again[2] - code) <= 1, \
        f"calibration gave band {again[0]} trim {again[1]} code {again[2]}, " \
        f"against band {band} trim {trim} code {code} without the disturbance"


async def count_window(loop, code, limit=CAL_LIMIT):
    """Waits for div_gate to open at a DAC code."""
    edges = await loop.until(lambda p: p["div_gate"] and p["code"] == code, limit)
    assert edges is not None, f"no count window at code {code}"


async def fll_wake(loop, limit=200):
    edges = await loop.until(lambda p: p["div_restart"] and p["mode"], limit)
    assert edges is not None, "no FLL window in sub-sampling mode"


async def dropout(loop):
    """A 5 us dropout after the next edge, with a runt returning edge.

    Returns the edge number of the returning edge.
    """
    loop.drop()
    await loop.edges(1)
    hold = Hold(loop)
    await loop.edges(1)
    returned = loop.edge
    edges = await loop.until(lambda p: hold.cleared is not None, 40)
    assert edges is not None, "no loss_clear within 40 edges of the return"
    assert hold.flagged, "ref_loss never raised"
    assert hold.cleared - returned >= 8, \
        f"loss_clear {hold.cleared - returned} edges after the return, fewer than 8 clean"
    return returned


def outputs_reset(pins):
    return not any(pins[name] for name in ("bias_en", "gate_en", "lock", "prop_en", "div_en",
                                           "mode", "cal_fail", "div_gate"))


# ============================================================================
# Cold start with the target at band edges
# ============================================================================

async def band_edge_starts(dut, ratio):
    """Cold starts with the ring scaled so that the target sits at code 0,
    then at code 127, of the band nearest it."""
    table = parameters()
    target = ratio * table.ref_hz
    blocks = loop_model.Blocks(table)
    band = band_for(blocks, target)
    loop = await open_loop(dut, table, ratio)
    failures = []
    for edge, code in (("low", 0), ("high", 127)):
        name = f"target at the {edge} edge of band {band}"
        factor = target / blocks.ring_hz(band, code)
        await loop.reset(table=scaled_table(table, [factor] * 8), ratio=ratio)
        loop.set_enable(1)
        edges = await loop.until(lambda p: locked(p) or p["cal_fail"], LOCK_LIMIT)
        if edges is None or not locked(loop.pins):
            reason = "cal_fail" if loop.pins["cal_fail"] else f"no lock within {LOCK_LIMIT} edges"
            failures.append(f"{name}: {reason}")
            continue
        code_locked = loop.pins["acc"] >> FRACTION_BITS
        dut._log.info(f"N {ratio}, {name}: sub-sampling {edges} edges after enable, "
                      f"band {loop.pins['band']} code {code_locked}")
        if not 8 <= code_locked <= 119:
            failures.append(f"{name}: locked at code {code_locked}")
        miscounts = len(loop.miscounts)
        await loop.edges(HOLD_EDGES)
        if not locked(loop.pins) or len(loop.miscounts) != miscounts:
            failures.append(f"{name}: lock not held for {HOLD_EDGES} edges")
    loop.check(failures)


@bench_case
async def cold_start_n12_band_edges(dut):
    await band_edge_starts(dut, 12)


@bench_case
async def cold_start_n16_band_edges(dut):
    await band_edge_starts(dut, 16)


@bench_case
async def cold_start_n20_band_edges(dut):
    await band_edge_starts(dut, 20)


# ============================================================================
# Unreachable targets
# ============================================================================

async def unreachable(dut, factors):
    table = scaled_table(parameters(), factors)
    blocks = loop_model.Blocks(table)
    target = 16 * table.ref_hz
    inside = [band for band in range(8)
              if blocks.ring_hz(band, 0) <= target <= blocks.ring_hz(band, 127)]
    assert not inside, f"the target lies in band {inside[0]} of the scaled table"
    loop = await open_loop(dut, table)
    loop.watch(gate_shut)
    loop.set_enable(1)
    edges = await loop.until(lambda p: p["cal_fail"], CAL_LIMIT)
    assert edges is not None, f"no cal_fail within {CAL_LIMIT} edges of enable"

    def failed_state(loop, previous, pins):
        if not pins["cal_fail"] or pins["prop_en"] or pins["lock"]:
            loop.violation("failure state left")

    loop.watch(failed_state)
    await loop.edges(HOLD_EDGES)
    loop.check()


@bench_case
async def target_above_every_band(dut):
    table = parameters()
    blocks = loop_model.Blocks(table)
    fastest = max(blocks.ring_hz(band, 127) for band in range(8))
    await unreachable(dut, [16 * table.ref_hz / (1.1 * fastest)] * 8)


@bench_case
async def target_below_every_band(dut):
    table = parameters()
    blocks = loop_model.Blocks(table)
    slowest = min(blocks.ring_hz(band, 0) for band in range(8))
    await unreachable(dut, [16 * table.ref_hz / (0.9 * slowest)] * 8)


@bench_case
async def target_in_band_gap(dut):
    # Bands up to `band` are moved 3 % above the target at code 0, and the
    # slower ones 3 % below it at code 127.
    table = parameters()
    blocks = loop_model.Blocks(table)
    target = 16 * table.ref_hz
    band = min(band_for(blocks, target), 6)
    fast = 1.03 * target / blocks.ring_hz(band, 0)
    slow = 0.97 * target / blocks.ring_hz(band + 1, 127)
    await unreachable(dut, [fast if k <= band else slow for k in range(8)])


# ============================================================================
# Reference dropouts
# ============================================================================

async def dropout_in_count(dut, code):
    table = parameters()
    loop = await open_loop(dut, table)
    loop.set_enable(1)
    clean = await calibration(loop)

    await loop.reset()
    loop.watch(never_cal_fail)
    loop.set_enable(1)
    await count_window(loop, code)
    await loop.edges(8)
    returned = await dropout(loop)
    same_calibration(clean, await calibration(loop))
    edges = await loop.until(locked, LOCK_LIMIT)
    assert edges is not None, f"no lock within {LOCK_LIMIT} edges after calibration"
    dut._log.info(f"sub-sampling {loop.edge - returned} edges after the returning edge")
    loop.check()


@bench_case
async def dropout_in_band_search(dut):
    await dropout_in_count(dut, 64)


@bench_case
async def dropout_in_low_gain_count(dut):
    await dropout_in_count(dut, 32)


@bench_case
async def dropout_in_high_gain_count(dut):
    await dropout_in_count(dut, 96)


@bench_case
async def dropout_in_lock(dut):
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    band = loop.pins["band"]
    await loop.edges(100)
    returned = await dropout(loop)
    edges = await loop.until(lambda p: p["div_restart"] and not p["mode"], 6)
    assert edges is not None, "no divider restart in sampling mode after loss_clear"
    edges = await loop.until(locked, RELOCK_LIMIT - (loop.edge - returned))
    assert edges is not None, f"no relock within {RELOCK_LIMIT} edges of the return"
    dut._log.info(f"relock {loop.edge - returned} edges after the returning edge")
    assert loop.pins["band"] == band, "band changed across the dropout"
    loop.check()


# ============================================================================
# Harmonic lock in sub-sampling
# ============================================================================

async def harmonics(dut, ratio):
    """The ring moved to (N + 1) and then (N - 1) f_ref at an FLL wake, each
    from its own cold start."""
    table = parameters()
    loop = await open_loop(dut, table, ratio)
    failures = []
    for step in (1, -1):
        await loop.reset()
        loop.watch(never_cal_fail)
        await cold_start(loop)
        await fll_wake(loop)
        loop.blocks.scale = (ratio + step) / ratio
        miscounts = len(loop.miscounts)
        await loop.edges(RECOUNT_EDGE + 1)
        if len(loop.miscounts) == miscounts:
            failures.append(f"N {ratio} {step:+d}: no miscount in the window after the move")
        if loop.pins["mode"]:
            failures.append(f"N {ratio} {step:+d}: not in sampling mode after the count")
        loop.watch(harmonic_guard(ratio))
        await loop.edges(HOLD_EDGES)
    loop.check(failures)


@bench_case
async def harmonics_n12(dut):
    await harmonics(dut, 12)


@bench_case
async def harmonics_n13(dut):
    await harmonics(dut, 13)


@bench_case
async def harmonics_n14(dut):
    await harmonics(dut, 14)


@bench_case
async def harmonics_n15(dut):
    await harmonics(dut, 15)


@bench_case
async def harmonics_n16(dut):
    await harmonics(dut, 16)


@bench_case
async def harmonics_n17(dut):
    await harmonics(dut, 17)


@bench_case
async def harmonics_n18(dut):
    await harmonics(dut, 18)


@bench_case
async def harmonics_n19(dut):
    await harmonics(dut, 19)


@bench_case
async def harmonics_n20(dut):
    await harmonics(dut, 20)


# ============================================================================
# Ratio change with skewed bits
# ============================================================================

async def ratio_change(dut, in_lock):
    table = parameters()
    loop = await open_loop(dut, table, ratio=15)
    loop.watch(never_cal_fail)

    def ratios(loop, previous, pins):
        if pins["div_ratio"] not in (15, 16):
            loop.violation(f"divider ratio {pins['div_ratio']} taken")

    loop.watch(ratios)
    if in_lock:
        await cold_start(loop)
        await fll_wake(loop)
    else:
        loop.set_enable(1)
        await count_window(loop, 32)
    await loop.edges(8)

    # 15 to 16: bits 4 and 0 change 1 ns before an edge, bits 3 to 1 1 ns after it
    await Timer(REF_PS - EXCHANGE_PS - 1000, unit="ps")
    loop.set_ratio(0b11110)
    await Timer(2000, unit="ps")
    loop.set_ratio(16)
    changed = loop.edge
    edges = await loop.until(lambda p: p["div_ratio"] == 16, 8)
    assert edges is not None, "ratio 16 not taken within 8 edges"
    if in_lock:
        edges = await loop.until(lambda p: not p["gate_en"], 4)
        assert edges is not None, "output gate not closed for the new ratio"
    edges = await loop.until(lambda p: locked(p) and p["div_ratio"] == 16, LOCK_LIMIT)
    assert edges is not None, f"no lock at the new ratio within {LOCK_LIMIT} edges"
    dut._log.info(f"sub-sampling at N 16 {loop.edge - changed} edges after the change")
    off = loop.pins["ring_hz"] / (16 * table.ref_hz) - 1
    assert abs(off) < 0.5 / 16, f"locked with the ring {100 * off:.1f} % off 16 f_ref"
    loop.check()


@bench_case
async def ratio_change_in_fll_count(dut):
    await ratio_change(dut, True)


@bench_case
async def ratio_change_in_gain_count(dut):
    await ratio_change(dut, False)


# ============================================================================
# Enable toggled during a count
# ============================================================================

async def enable_in_count(dut, in_lock):
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    loop.set_enable(1)
    clean = await calibration(loop)
    if in_lock:
        edges = await loop.until(locked, LOCK_LIMIT)
        assert edges is not None, f"no lock within {LOCK_LIMIT} edges"
        await fll_wake(loop)
    else:
        await loop.reset()
        loop.watch(never_cal_fail)
        loop.set_enable(1)
        await count_window(loop, 64)
    await loop.edges(6)

    loop.set_enable(0)
    edges = await loop.until(outputs_reset, RESET_EDGES)
    assert edges is not None, f"outputs not at reset {RESET_EDGES} edges after enable fell"
    await loop.edges(12)
    loop.set_enable(1)
    same_calibration(clean, await calibration(loop))
    edges = await loop.until(locked, LOCK_LIMIT)
    assert edges is not None, f"no lock within {LOCK_LIMIT} edges of the second enable"
    loop.check()


@bench_case
async def enable_toggled_in_band_search(dut):
    await enable_in_count(dut, False)


@bench_case
async def enable_toggled_in_fll_count(dut):
    await enable_in_count(dut, True)


# ============================================================================
# Register write in the miscount cycle
# ============================================================================

@bench_case
async def control_write_in_miscount_cycle(dut):
    # A count of 17 is taken again from P20, so the logic reads the second
    # count at P39 and acts at P40. The same forcing value is written so that
    # it lands at P39 and then at P40.
    table = parameters()
    loop = await open_loop(dut, table)
    forced = FORCE_ENABLE | FORCE_MODE
    failures = []
    for landing in (RECOUNT_EDGE - 1, RECOUNT_EDGE):
        await loop.reset()
        loop.watch(never_cal_fail)
        await cold_start(loop)
        await write(dut, CONTROL, forced)
        await loop.edges(4)
        await fll_wake(loop)
        wake = loop.edge
        loop.blocks.scale = 17 / 16
        await loop.edges(landing - 1)
        await write(dut, CONTROL, forced)
        await loop.edges(wake + RECOUNT_EDGE + 1 - loop.edge)
        loop.watch(harmonic_guard(16))
        control = await read(dut, CONTROL)
        if control & FORCE_ENABLE:
            failures.append(f"write at P{landing}: forced mode kept after the miscount")
        await loop.edges(HOLD_EDGES)
    if loop.escapes:
        failures.append(f"{len(loop.escapes)} miscounts kept sub-sampling")
    loop.check(failures)


# ============================================================================
# Entry to sampling mode
# ============================================================================

class EntrySamples:
    """early and late of the first samples after each switch to sampling mode."""

    def __init__(self, count):
        self.count = count
        self.entries = []

    def __call__(self, loop, previous, pins):
        if previous is not None and previous["mode"] and not pins["mode"]:
            self.entries.append([])
        if self.entries and len(self.entries[-1]) < self.count:
            self.entries[-1].append((loop.result["early"], loop.result["late"]))


@bench_case
async def forced_sampling_entry(dut):
    # The first sample after each switch finds the divider restarting and is
    # masked. A locked loop reads inside at that sample and every later one.
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    samples = EntrySamples(32)
    loop.watch(samples)
    for _ in range(2):
        await write(dut, CONTROL, FORCE_ENABLE)
        await loop.edges(40)
        await write(dut, CONTROL, FORCE_ENABLE | FORCE_MODE)
        await loop.edges(40)
    await write(dut, CONTROL, 0)
    await loop.edges(HOLD_EDGES)

    failures = []
    if len(samples.entries) != 2:
        failures.append(f"{len(samples.entries)} entries to sampling mode, 2 forced")
    for number, entry in enumerate(samples.entries, start=1):
        outside = [index + 1 for index, (early, late) in enumerate(entry) if early or late]
        if len(entry) < samples.count or outside:
            failures.append(f"entry {number}: early or late at samples {outside} "
                            f"of {len(entry)}")
    if not locked(loop.pins):
        failures.append("not back in sub-sampling lock after the release")
    loop.check(failures)


# ============================================================================
# End codes
# ============================================================================

def drift_to(loop, final, rate=DRIFT_PER_EDGE):
    """Ramps the ring's scale to `final` at `rate` an edge; returns the edges."""
    start, initial = loop.edge, loop.blocks.scale
    ramp = max(1, int(abs(final - initial) / rate))

    def drift(loop, previous, pins):
        share = min(1.0, (loop.edge - start) / ramp)
        loop.blocks.scale = initial + share * (final - initial)

    loop.watch(drift)
    return ramp


async def drift_to_end(dut, top):
    # The ring drifts until its top (bottom) code is 3 % too slow (fast) for
    # the target, so the band must change.
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    band = loop.pins["band"]
    target = 16 * table.ref_hz
    plain = loop_model.Blocks(table)
    final = 0.97 * target / plain.ring_hz(band, 127) if top else \
        1.03 * target / plain.ring_hz(band, 0)
    ramp = drift_to(loop, final)
    end = 127 if top else 0
    edges = await loop.until(lambda p: p["acc"] >> FRACTION_BITS == end, ramp + LOCK_LIMIT)
    assert edges is not None, f"code never reached {end}"
    edges = await loop.until(lambda p: locked(p) and p["band"] != band, 2 * LOCK_LIMIT)
    assert edges is not None, \
        f"no relock in another band within {2 * LOCK_LIMIT} edges of code {end}"
    dut._log.info(f"relock in band {loop.pins['band']} {edges} edges after code {end}")
    moved = loop.pins["band"] - band
    assert (moved < 0) == top, f"band moved from {band} to {loop.pins['band']}"
    loop.check()


@bench_case
async def drift_to_top_code(dut):
    await drift_to_end(dut, True)


@bench_case
async def drift_to_bottom_code(dut):
    await drift_to_end(dut, False)


async def relock_near_end(dut, top):
    # The ring drifts in lock until the code that holds the target is 10
    # from the end, then the reference drops out.
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    band = loop.pins["band"]
    plain = loop_model.Blocks(table)
    aim = 117 if top else 10
    ramp = drift_to(loop, 16 * table.ref_hz / plain.ring_hz(band, aim), TRACKED_DRIFT)

    def near(pins):
        code = pins["acc"] >> FRACTION_BITS
        return (127 - code if top else code) <= 16

    await loop.edges(ramp)
    edges = await loop.until(lambda p: locked(p) and near(p), LOCK_LIMIT)
    assert edges is not None, "no lock within 16 codes of the end after the drift"
    await loop.edges(HOLD_EDGES)
    locked_code = loop.pins["acc"] >> FRACTION_BITS
    assert locked(loop.pins) and near(loop.pins), \
        f"lock not held within 16 codes of the end (code {locked_code})"
    assert loop.pins["band"] == band, "band changed during the drift"
    returned = await dropout(loop)
    edges = await loop.until(locked, RELOCK_LIMIT - (loop.edge - returned))
    assert edges is not None, \
        f"no relock within {RELOCK_LIMIT} edges of the return from code {locked_code}"
    dut._log.info(f"relock from code {locked_code} {loop.edge - returned} edges after the return")
    assert loop.pins["band"] == band, "band changed across the dropout"
    loop.check()


@bench_case
async def relock_near_top_code(dut):
    await relock_near_end(dut, True)


@bench_case
async def relock_near_bottom_code(dut):
    await relock_near_end(dut, False)


# ============================================================================
# Enable falling around the gate request
# ============================================================================

class Shutdown:
    """Enable fallen: request off at once, DAC held until the reset."""

    def __init__(self, loop):
        self.fell = loop.edge
        self.acc = None
        self.reset = None
        loop.watch(self)

    def __call__(self, loop, previous, pins):
        since = loop.edge - self.fell
        if since == 1 and pins["gate_en"]:
            loop.violation("gate request still high after enable fell")
        if self.reset is not None:
            return
        if outputs_reset(pins):
            self.reset = since
        elif since == 3:
            self.acc = pins["acc"]
        elif since > 3 and pins["acc"] != self.acc:
            loop.violation("DAC moved after enable fell, before the reset")
            self.acc = pins["acc"]


async def enable_fall(loop, opened, fall_at, ratio_at=None, ack_stuck=None):
    """A cold start that repeats the first run exactly, with enable falling
    `fall_at` edges after it rose and the ratio stepped to 17 at `ratio_at`.

    Returns the reason for a failure, or None.
    """
    await loop.reset(ratio=16)
    loop.set_enable(1)
    start = loop.edge
    rose = []
    loop.watch(lambda loop, previous, pins:
               rose.append(loop.edge - start) if pins["gate_en"] and not rose else None)
    if ratio_at is not None and ratio_at < fall_at:
        await loop.edges(ratio_at - (loop.edge - start))
        loop.set_ratio(17)
    await loop.edges(fall_at - (loop.edge - start))
    loop.ack_stuck = ack_stuck
    loop.set_enable(0)
    shutdown = Shutdown(loop)
    await loop.edges(RESET_EDGES + 4)
    loop.ack_stuck = None
    loop.watchers.remove(shutdown)
    if fall_at > opened and rose != [opened]:
        return f"the gate request rose {rose} edges after enable, not {opened} as in the first run"
    if shutdown.reset is None or shutdown.reset > RESET_EDGES:
        return f"outputs not at reset {RESET_EDGES} edges after enable fell"
    return None


@bench_case
async def enable_fall_around_gate_request(dut):
    # A first run finds the edges, counted from enable, at which the gate
    # request rises in lock and falls for a new ratio. The later runs repeat
    # it with enable falling around each, and once with the acknowledge
    # stuck high.
    table = parameters()
    loop = await open_loop(dut, table)
    loop.set_enable(1)
    start = loop.edge
    edges = await loop.until(lambda p: p["gate_en"], LOCK_LIMIT)
    assert edges is not None, "gate request never raised"
    opened = loop.edge - start
    await loop.edges(100)
    ratio_at = loop.edge - start
    loop.set_ratio(17)
    edges = await loop.until(lambda p: not p["gate_en"], 10)
    assert edges is not None, "gate request not dropped for a new ratio"
    closed = loop.edge - start

    runs = [(opened + k, None, None) for k in range(-3, 5)] + \
           [(closed + k, ratio_at, None) for k in range(-2, 3)] + \
           [(opened + 20, None, 1)]
    failures = []
    for fall_at, ratio_step, stuck in runs:
        reason = await enable_fall(loop, opened, fall_at, ratio_step, stuck)
        if reason:
            failures.append(f"enable falling {fall_at} edges after enable"
                            + (" with the acknowledge stuck high" if stuck else "") + f": {reason}")
    loop.check(failures)


# ============================================================================
# Trim at the ends of the gain spread
# ============================================================================

async def trim_end(dut, share, end):
    # The ring's gain per code is set to `share` of the nominal counted gain,
    # beyond the reach of the trim, in the band nearest the target.
    table = parameters()
    target = 16 * table.ref_hz
    blocks = loop_model.Blocks(table)
    band = band_for(blocks, target)
    counted = (blocks.ring_hz(band, 96) - blocks.ring_hz(band, 32)) / target
    loop = await open_loop(dut, table)
    loop.blocks.gain = share * loop_model.LogicSettings().gain_nominal / counted
    loop.watch(never_cal_fail)
    await cold_start(loop)
    assert loop.pins["trim"] == end, f"trim {loop.pins['trim']} at {share} of the nominal gain"

    moves = []
    loop.watch(lambda loop, previous, pins: moves.append(pins["acc"] != previous["acc"]))
    await loop.edges(HOLD_EDGES)
    assert locked(loop.pins), f"lock not held for {HOLD_EDGES} edges at trim {end}"
    assert sum(moves) >= HOLD_EDGES // 2, \
        f"the accumulator moved on {sum(moves)} of {HOLD_EDGES} edges in lock at trim {end}"
    loop.check()


@bench_case
async def trim_at_high_gain_end(dut):
    await trim_end(dut, 1.4, 0)


@bench_case
async def trim_at_low_gain_end(dut):
    await trim_end(dut, 0.7, 15)


# ============================================================================
# Long lock with ring jitter
# ============================================================================

@bench_case
async def lock_held_with_ring_jitter(dut):
    table = parameters()
    loop = await open_loop(dut, table, jitter_s=JITTER_S)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    drops = []

    def watcher(loop, previous, pins):
        if not locked(pins):
            drops.append(loop.edge)

    loop.watch(watcher)
    await loop.edges(JITTER_EDGES)
    assert not drops, f"lock or sub-sampling lost {len(drops)} times, first at edge {drops[0]}"
    assert not loop.miscounts, f"{len(loop.miscounts)} FLL miscounts in lock"
    loop.check()


# ============================================================================
# Calibration at one temperature extreme, running at the other
# ============================================================================

async def across_extremes(dut, cold_first):
    # The ring's frequency ratio between ss and ss_cold at codes 32, 64 and
    # 96 multiplies the tt table, from one end to the other at a rate that
    # lock follows.
    drift = json.loads(DRIFT_FILE.read_text())
    codes = np.array(drift["codes"], dtype=float)
    hot = np.array(drift["ss_over_ss_cold"], dtype=float)
    start, end = (0.0, 1.0) if cold_first else (1.0, 0.0)
    ramp_edges = int(np.max(np.abs(hot - 1)) / TRACKED_DRIFT)

    def factors(share):
        weight = start + share * (end - start)
        return codes, 1 + weight * (hot - 1)

    table = parameters()
    loop = await open_loop(dut, table)
    loop.blocks.drift = factors(0.0)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    began = loop.edge

    def ramp(loop, previous, pins):
        share = min(1.0, (loop.edge - began) / ramp_edges)
        loop.blocks.drift = factors(share)

    loop.watch(ramp)
    await loop.edges(ramp_edges)
    edges = await loop.until(locked, LOCK_LIMIT)
    assert edges is not None, f"not locked within {LOCK_LIMIT} edges after the drift"
    lost = []
    loop.watch(lambda loop, previous, pins: lost.append(loop.edge) if not locked(pins) else None)
    await loop.edges(HOLD_EDGES)
    assert not lost, f"lock lost {len(lost)} times after the drift"
    off = loop.pins["ring_hz"] / (16 * table.ref_hz) - 1
    assert abs(off) < 0.5 / 16, f"locked with the ring {100 * off:.1f} % off 16 f_ref"
    loop.check()


@bench_case
async def calibrated_cold_running_hot(dut):
    await across_extremes(dut, True)


@bench_case
async def calibrated_hot_running_cold(dut):
    await across_extremes(dut, False)


# ============================================================================
# Slips in sub-sampling
# ============================================================================

class SlipWatch:
    """Exits from sub-sampling lock to sampling mode with lock low, each with
    the edge's slip in ring periods from its place at the last sample that
    read inside while locked."""

    def __init__(self, loop):
        self.anchor = None
        self.outside = False
        self.exits = []
        self(loop, None, loop.pins)
        loop.watch(self)

    def __call__(self, loop, previous, pins):
        # An edge that has slipped a whole period reads inside again, so the
        # place is kept from the first sample outside until the exit.
        if previous is not None and locked(previous) and not pins["mode"] and not pins["lock"]:
            slipped = abs(previous["unwrapped_s"] - self.anchor) * pins["ring_hz"] \
                if self.anchor is not None else float("inf")
            self.exits.append((loop.edge, slipped))
            self.outside = False
        if locked(pins):
            if pins["early"] or pins["late"]:
                self.outside = True
            elif not self.outside:
                self.anchor = pins["unwrapped_s"]


def slip_failures(name, watch, exits_before=0):
    return [f"{name}: edge slipped {slipped:.2f} ring periods before sampling mode at edge {edge}"
            for edge, slipped in watch.exits[exits_before:] if not slipped < SLIP_LIMIT]


async def relock_and_hold(loop, name, watch, since):
    """Relock and hold it; returns failures."""
    edges = await loop.until(locked, LOCK_LIMIT)
    if edges is None:
        return [f"{name}: no relock within {LOCK_LIMIT} edges of {since}"]
    loop.dut._log.info(f"{name}: locked {edges} edges after {since}")
    exits = len(watch.exits)
    loop.watch(harmonic_guard(loop.analog.ratio))
    await loop.edges(HOLD_EDGES)
    if not locked(loop.pins) or len(watch.exits) != exits:
        return [f"{name}: lock not held for {HOLD_EDGES} edges after the relock"]
    return []


async def slip_steps(dut, reference, share):
    # Each sign from its own cold start, after 100 edges of lock
    table = parameters()
    loop = await open_loop(dut, table)
    failures = []
    for sign in (1, -1):
        factor = 1 + sign * share
        name = f"{'reference' if reference else 'ring'} step of {100 * (factor - 1):+.1f} %"
        await loop.reset()
        loop.watch(never_cal_fail)
        await cold_start(loop)
        await loop.edges(100)
        watch = SlipWatch(loop)
        escapes = len(loop.slip_escapes)
        if reference:
            loop.set_reference(factor)
        else:
            loop.blocks.scale = factor
        edges = await loop.until(lambda p: not p["mode"] and not p["lock"], SLIP_EXIT_EDGES)
        if edges is None or not watch.exits:
            failures.append(f"{name}: sub-sampling or lock kept for {SLIP_EXIT_EDGES} edges")
            continue
        dut._log.info(f"{name}: sampling mode {edges} edges after the step, edge slipped "
                      f"{watch.exits[0][1]:.2f} ring periods")
        failures += slip_failures(name, watch)
        failures += await relock_and_hold(loop, name, watch, "sampling mode")
        if len(loop.slip_escapes) != escapes:
            failures.append(f"{name}: {len(loop.slip_escapes) - escapes} slips kept "
                            "sub-sampling or lock")
    loop.check(failures)


@bench_case
async def ring_step_half_percent(dut):
    await slip_steps(dut, False, 0.005)


@bench_case
async def ring_step_one_percent(dut):
    await slip_steps(dut, False, 0.01)


@bench_case
async def ring_step_two_percent(dut):
    await slip_steps(dut, False, 0.02)


@bench_case
async def ring_step_three_percent(dut):
    await slip_steps(dut, False, 0.03)


@bench_case
async def reference_step_half_percent(dut):
    await slip_steps(dut, True, 0.005)


@bench_case
async def reference_step_one_percent(dut):
    await slip_steps(dut, True, 0.01)


@bench_case
async def reference_step_two_percent(dut):
    await slip_steps(dut, True, 0.02)


@bench_case
async def reference_step_three_percent(dut):
    await slip_steps(dut, True, 0.03)


@bench_case
async def ring_ramp_one_percent(dut):
    # The ring slows by 1 % over 1,000 edges from lock. Every exit from
    # sub-sampling on the way must come before the edge has slipped two ring
    # periods, and the loop must be locked and holding after the ramp.
    table = parameters()
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    await loop.edges(100)
    watch = SlipWatch(loop)
    drift_to(loop, 1 - RAMP_SHARE, RAMP_SHARE / RAMP_EDGES)
    await loop.edges(RAMP_EDGES)
    name = "1 % ramp"
    slipped = ", ".join(f"{periods:.2f}" for _, periods in watch.exits)
    dut._log.info(f"{name}: {len(watch.exits)} exits from sub-sampling during the ramp, "
                  f"edge slipped {slipped} ring periods")
    failures = slip_failures(name, watch)
    failures += await relock_and_hold(loop, name, watch, "the end of the ramp")
    if loop.slip_escapes:
        failures.append(f"{name}: {len(loop.slip_escapes)} slips kept sub-sampling or lock")
    loop.check(failures)


# ============================================================================
# One missing reference edge
# ============================================================================

def slow_detector(table):
    """The table with the slow corner's loss delay, under which one missing
    edge (40 ns) does not trip the detector."""
    slow = model_parameters.load(SLOW_TABLE).loss_delay_s
    assert slow > 2 * REF_PS * 1e-12, \
        f"the slow corner's loss delay {slow * 1e9:.1f} ns trips on one missing edge"
    return dataclasses.replace(table, loss_delay_s=slow)


def never_flagged(loop, previous, pins):
    if pins["ref_loss"]:
        loop.violation("ref_loss raised by one missing edge")


@bench_case
async def missing_edge_in_fll_window(dut):
    # One edge goes missing in the middle of an FLL window, which then
    # spans 17 reference periods. Lock and sub-sampling must hold.
    table = slow_detector(parameters())
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    await fll_wake(loop)
    loop.watch(never_flagged)
    await loop.edges(8)
    loop.drop(edges=1, runt=False)
    drops = []
    loop.watch(lambda loop, previous, pins: drops.append(loop.edge) if not locked(pins) else None)
    await loop.edges(MODE_EDGE)
    stretched = int(dut.u_fll.edges.value)
    dut._log.info(f"FLL count {stretched} in the window with the missing edge")
    await loop.edges(HOLD_EDGES)
    failures = []
    if stretched != FLL_TARGET + 1:
        failures.append(f"the window with the missing edge counted {stretched}, not 17")
    if drops:
        failures.append(f"lock or sub-sampling lost {len(drops)} times, first at edge {drops[0]}")
    loop.check(failures)


@bench_case
async def missing_edge_in_end_code_count(dut):
    # The ring drifts in lock until code 0 is 0.1 % fast for the target, so
    # the loop slips and the code is held at 0 until the band check starts.
    # Once the count runs, the ring moves so that the target lies at code 4,
    # 2.6 % above code 0, where a 32-cycle count stretched by one edge would
    # pass the target. One edge then goes missing in the count. The check
    # must resume acquisition in the same band with the gate open.
    table = slow_detector(parameters())
    loop = await open_loop(dut, table)
    loop.watch(never_cal_fail)
    await cold_start(loop)
    band = loop.pins["band"]
    target = 16 * table.ref_hz
    plain = loop_model.Blocks(table)
    ramp = drift_to(loop, 1.001 * target / plain.ring_hz(band, 0), TRACKED_DRIFT)
    edges = await loop.until(lambda p: p["div_gate"] and p["state"] == S_ACQ, ramp + LOCK_LIMIT)
    assert edges is not None, "no end-code count after the drift"
    # Drift stops here
    loop.watchers = [watcher for watcher in loop.watchers
                     if getattr(watcher, "__name__", "") != "drift"]
    loop.blocks.scale = target / plain.ring_hz(band, 4)
    loop.watch(never_flagged)
    loop.watch(lambda loop, previous, pins:
               loop.violation("output gate closed") if not pins["gate_en"] else None)
    await loop.edges(6)
    loop.drop(edges=1, runt=False)
    edges = await loop.until(lambda p: p["prop_en"] or p["state"] != S_ACQ, CHECK_EDGES)
    assert edges is not None, f"band check not over within {CHECK_EDGES} edges"
    assert loop.pins["state"] == S_ACQ and loop.pins["band"] == band, \
        f"state {loop.pins['state']} band {loop.pins['band']} after the check, not acquisition " \
        f"in band {band}"
    loop.check()
    edges = await loop.until(locked, LOCK_LIMIT)
    assert edges is not None, f"no relock within {LOCK_LIMIT} edges of the check"
    dut._log.info(f"relock in band {loop.pins['band']} code {loop.pins['acc'] >> FRACTION_BITS}, "
                  f"{edges} edges after the check")
    assert loop.pins["band"] == band, f"band moved from {band} to {loop.pins['band']}"
    loop.check()
