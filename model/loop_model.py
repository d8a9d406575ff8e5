# ----------------------------------------------------------------------------
# loop_model.py   Sampled z-domain model of the loop
# ----------------------------------------------------------------------------
"""One step a reference cycle, both modes, the FLL and reference gating.

Assumptions, each a simplification of the transistor loop:

- The edge error e is the time of the target ring edge after the sampling
  instant. Over one reference period it moves by N/f - T_ref at the mean
  ring frequency f of that period, less the edge advance of the kick.
- A kick decays on V_ctl with vctl_tau_s. The share that has decayed by the
  next sampling instant acts there, the rest one cycle later. The advance
  per coulomb (kick_s_per_c) is the measured one at every band and ratio.
- The sampled tap is a trapezoid of slope S around its rising crossing, with
  falling crossings half a ring period away, clipped to the sampler's rails.
- Bands other than the preset band have the preset band's frequency shape
  against code, scaled between their own code 0 and code 127 frequencies.
- Trim scales the transconductor's charge about its zero-input charge by the
  measured trim gain, and the charge never exceeds the ends of its table.
- The sampling-mode window edges are a fixed share of the ring period, as
  measured at window_hz. A restart loads the divider after the next sample,
  on the ring edge nearest it. In sub-sampling mode the qualifier samples
  the ring's tap subsampling_window_s before and after the sampling
  instant, with the tap high for half a ring period after each rising
  edge. An edge outside that window reads early or late, which the logic
  takes as a slip.
- The sampling path retimes mode on the reference's falling edge. For one
  reference cycle from a retimed change to sampling mode the window is
  masked, so the first sample in sampling mode is inside.
- The mirror's filter node follows the DAC code through mirror_tau_s in
  every state. In acquisition the ring follows the code through
  bypass_tau_s instead, and the release adds release_step_lsb.
- Without a reference the logic stops, so the DAC holds its last
  instantaneous code. The loss latch sets once the time since the last
  edge reaches loss_delay_s, checked up to the next edge or the end of a
  reference period without one.
- The logic follows the RTL at the level of reference cycles, and its
  constants and register defaults are those of LogicSettings. A sample
  reaches the accumulator two edges after the one that took it, because
  the falling-edge capture is retimed on the rising edge, and the DAC one
  edge later, because the modulator takes the registered accumulator. The
  step is registered, so it follows the state and trim one edge late.
- The linear closed loop takes the comparator and accumulator as a gain,
  the bang-bang gain sqrt(2/pi)/sigma at an edge jitter sigma of
  BANG_BANG_SIGMA_S (the total of the loop's jitter budget), because a sign
  detector behind Gaussian jitter has that small-signal slope.
"""

import math
from dataclasses import dataclass, fields, replace

import control
import numpy as np

from model.parameters import Parameters

# ============================================================================
# Constants
# ============================================================================

ACC_BITS          = 20
FRACTION_BITS     = 13
# The acquisition step register counts in 1/512 LSB, sixteen accumulator units
ACQUIRE_STEP_SHIFT = 4
ACC_MAX           = (1 << ACC_BITS) - 1
CODE_MAX          = 127
LINEAR_SPAN_V     = 0.15
BANG_BANG_SIGMA_S = 8.7e-12
RATIOS            = (12, 16, 20)
START_PHASES      = 31
DROPOUT_S         = 5e-6
# A run that has not locked after this many cycles counts as this long
RUN_LIMIT         = 5000
# geometric centre of the specification's bandwidth range
BANDWIDTH_CENTRE_HZ = math.sqrt(1e6 * 3e6)
ENABLE_SYNC_CYCLES = 4

START, CAL, ACQ, LOCK, LOSS, FAIL, CLOSE = \
    "start", "cal", "acq", "lock", "loss", "fail", "close"


class ModelError(Exception):
    pass


# ============================================================================
# Blocks
# ============================================================================

def wrap(error, period):
    """Error of the ring edge nearest the sampling instant, in (-T/2, T/2]."""
    return error - period * math.floor(error / period + 0.5)


def numeric(parameters):
    """Raises ModelError naming every entry that is not a finite number."""
    garbled = []
    for item in fields(parameters):
        value = getattr(parameters, item.name)
        values = value if isinstance(value, list) else [value]
        if item.name in ("corner", "runs"):
            continue
        for entry in values:
            if isinstance(entry, bool) or not isinstance(entry, (int, float)) or \
                    not math.isfinite(entry):
                garbled.append(item.name)
                break
    if garbled:
        raise ModelError("model parameters not finite numbers: " + ", ".join(garbled))


class Blocks:
    """Static characteristics of the analog blocks at one corner."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            raise ModelError("parameters must be a model.parameters.Parameters")
        self.p = parameters.check()
        p = self.p
        numeric(p)
        pairs = sorted(zip(p.dac_codes, p.ring_hz))
        self.codes = np.array([c for c, _ in pairs], dtype=float)
        self.hz = np.array([f for _, f in pairs], dtype=float)
        if self.codes[0] != 0 or self.codes[-1] != CODE_MAX:
            raise ModelError("dac_codes must include 0 and 127")
        if self.hz[-1] <= self.hz[0]:
            raise ModelError("ring_hz must rise from code 0 to code 127")
        self.shape = (self.hz - self.hz[0]) / (self.hz[-1] - self.hz[0])
        # A segment boundary may step back, so the inverse takes the running maximum
        self.rising = np.maximum.accumulate(self.shape)
        self.band_low = list(p.band_low_hz)
        self.band_high = list(p.band_high_hz)
        self.band_low[p.band] = self.hz[0]
        self.band_high[p.band] = self.hz[-1]

        gm = sorted(zip(p.gm_error_v, p.gm_charge_c))
        self.gm_v = np.array([v for v, _ in gm])
        self.gm_q = np.array([q for _, q in gm])
        self.gm_low = float(self.gm_q.min())
        self.gm_high = float(self.gm_q.max())
        self.gm_slope = p.gm_slope_c_per_v(span=LINEAR_SPAN_V)
        if self.gm_slope >= 0:
            raise ModelError("gm charge must fall as the held voltage rises")

        self.reference_s = 1.0 / p.ref_hz
        self.kick_share = 1.0 - math.exp(
            -(self.reference_s - p.pulse_start_s - p.pulse_width_s / 2) / p.vctl_tau_s)

    # Ring
    def ring_hz(self, band, code):
        """Steady frequency at a (fractional) code in a band."""
        share = float(np.interp(code, self.codes, self.shape))
        return self.band_low[band] + share * (self.band_high[band] - self.band_low[band])

    def code_for(self, band, hz):
        """Fractional code that gives hz in a band, unclipped by the table."""
        share = (hz - self.band_low[band]) / (self.band_high[band] - self.band_low[band])
        if share <= 0:
            return share * CODE_MAX
        if share >= 1:
            return CODE_MAX + (share - 1) * CODE_MAX
        return float(np.interp(share, self.rising, self.codes))

    def hz_per_code(self, band, code):
        return (self.ring_hz(band, min(code + 0.5, CODE_MAX)) -
                self.ring_hz(band, max(code - 0.5, 0))) / \
               (min(code + 0.5, CODE_MAX) - max(code - 0.5, 0))

    # Sampler
    def held(self, error, period):
        """Held voltage less vmid for an edge error, from the tap's trapezoid."""
        p = self.p
        tau = wrap(-error, period)
        if abs(tau) > period / 4:
            tau = math.copysign(period / 2, tau) - tau
        volts = p.slope_at(1.0 / period) * tau
        return min(max(volts, p.held_min_v - p.vmid_v), p.held_max_v - p.vmid_v)

    # Transconductor
    def charge(self, held, early, late, trim):
        """Charge put on V_ctl by one pulse, positive speeds the ring up."""
        p = self.p
        if early:
            return p.gm_full_scale_c
        if late:
            return -p.gm_full_scale_c
        table = float(np.interp(held, self.gm_v, self.gm_q))
        scaled = p.gm_zero_charge_c + p.gm_trim_gain[trim] * (table - p.gm_zero_charge_c)
        return min(max(scaled, self.gm_low), self.gm_high)

    # Window
    def window(self, error, period):
        """(early, late) of the sampling-mode window around the target edge."""
        scale = period * self.p.window_hz
        return (error > self.p.window_early_s * scale,
                error < -self.p.window_late_s * scale)

    def tap_window(self, error, period):
        """(early, late) of the sub-sampling qualifier: the tap must be low
        at the window's early edge and high at its late edge."""
        window = self.p.subsampling_window_s

        def high(time):
            return (time - error) % period < period / 2

        return (not high(window), high(-window))

    def beta(self, trim, fout):
        """Proportional correction per cycle as a share of the edge error."""
        p = self.p
        return -p.kick_s_per_c * self.gm_slope * p.gm_trim_gain[trim] * p.slope_at(fout)


# ============================================================================
# Analog loop
# ============================================================================

class Analog:
    """The analog blocks around the logic, one reference cycle a call.

    cycle(pins) takes the logic's outputs after a reference edge, runs the
    blocks to the next edge and returns the logic's inputs sampled there.
    jitter_s is the rms of a white jitter added to each sampled edge, from a
    generator seeded with seed; it does not accumulate in the ring's phase.
    """

    def __init__(self, parameters, ratio=16, seed=1, jitter_s=0.0,
                 start_phase_s=0.0, band=None, code=None):
        self.blocks = Blocks(parameters)
        self.p = self.blocks.p
        self.ratio = ratio
        self.random = np.random.default_rng(seed)
        self.jitter_s = jitter_s
        self.reference_s = self.blocks.reference_s
        self.start_phase_s = start_phase_s

        self.time_s = 0.0
        self.bias_since_s = None
        self.running = False
        self.band = self.p.band if band is None else band
        self.filter_code = 64.0 if code is None else float(code)
        self.drive_code = self.filter_code
        self.acq = 1
        self.ring_hz = 0.0
        self.error_s = 0.0
        self.carry_s = 0.0
        self.wrapped_s = 0.0
        self.ring_cycles = 0.0

        self.sample = None
        self.mode_retimed = 0
        self.entry_mask = False
        self.edge_came = True
        self.loss = False
        self.since_edge_s = 0.0
        self.gate_open = False
        self.gate_start = 0.0
        self.count = 0
        self.restart_armed = False
        self.divider_on = False
        self.divider_start = 0.0
        self.divout_base = 0

    # ------------------------------------------------------------------------

    def start_running(self, band, code, error_s=0.0, sample=True):
        """Puts the ring in steady state at a code, as in lock or from a preset."""
        self.running = True
        self.bias_since_s = self.time_s - self.p.startup_s
        self.band = band
        self.filter_code = self.drive_code = float(code)
        self.acq = 0
        self.ring_hz = self.blocks.ring_hz(band, code)
        self.error_s = error_s
        self.divider_on = True
        self.mode_retimed = 1
        self.entry_mask = False
        if sample:
            self.sample = self.decide(mode=1, div_en=0)

    def divout_edges(self, cycles):
        """Divider output edges counted since reset, at a ring phase in cycles.

        The logic's counter keeps its value while the divider is off.
        """
        if not self.divider_on:
            return self.divout_base
        elapsed = cycles - self.divider_start - (self.ratio - 1)
        return self.divout_base + (0 if elapsed < 0 else int(math.floor(elapsed / self.ratio)) + 1)

    def decide(self, mode, div_en):
        period = 1.0 / self.ring_hz
        error = self.error_s
        if self.jitter_s:
            error += self.jitter_s * float(self.random.standard_normal())
        if self.entry_mask:
            early = late = False
        elif mode:
            early, late = self.blocks.tap_window(error, period)
        elif div_en and self.divider_on:
            early, late = self.blocks.window(error, period)
        else:
            # A stopped divider holds divout low, so A reads low
            early, late = True, False
        held = self.blocks.held(error, period)
        return {"held": held, "early": early, "late": late,
                "sign": held > self.p.comparator_offset_v, "error": error}

    # ------------------------------------------------------------------------

    def cycle(self, pins, reference=True):
        p = self.p
        blocks = self.blocks
        period_s = self.reference_s

        # Bias and ring start
        if pins["bias_en"]:
            if self.bias_since_s is None:
                self.bias_since_s = self.time_s
        else:
            self.bias_since_s = None
            self.running = False
        run_s = 0.0
        starting = False
        if self.bias_since_s is not None:
            start_s = self.bias_since_s + p.startup_s
            run_s = min(period_s, max(0.0, self.time_s + period_s - start_s))
            if run_s > 0 and not self.running:
                self.running = starting = True

        # Proportional kick from this edge's sample
        advance = 0.0
        if self.sample is not None and pins["prop_en"] and not self.loss:
            charge = blocks.charge(self.sample["held"], self.sample["early"],
                                   self.sample["late"], pins["trim"])
            advance = p.kick_s_per_c * charge
        self.sample = None

        # Integral path. The filter node follows the code through the mirror
        # pole in every state, and the ring's current follows the diode in
        # acquisition or the filter node in lock.
        self.band = pins["band"]
        code = pins["code"]
        if self.acq and not pins["acq"]:
            self.filter_code += p.release_step_lsb
        self.acq = pins["acq"]
        decay = math.exp(-period_s / p.mirror_tau_s)
        filter_mean = code + (self.filter_code - code) * p.mirror_tau_s / period_s * (1 - decay)
        self.filter_code = code + (self.filter_code - code) * decay
        if self.acq:
            fast = math.exp(-period_s / p.bypass_tau_s)
            mean_code = code + (self.drive_code - code) * p.bypass_tau_s / period_s * (1 - fast)
            self.drive_code = code + (self.drive_code - code) * fast
        else:
            mean_code = filter_mean
            self.drive_code = self.filter_code
        hz = blocks.ring_hz(self.band, mean_code) if self.running else 0.0
        self.ring_hz = blocks.ring_hz(self.band, self.drive_code) if self.running else 0.0

        # The start phase sets both the first edge and the count's phase
        if starting:
            self.error_s = self.start_phase_s
            self.ring_cycles = (self.start_phase_s * hz) % 1.0

        # Mode retime on the falling edge, which follows only an edge that came
        if self.edge_came:
            self.entry_mask = bool(self.mode_retimed) and not pins["mode"]
            self.mode_retimed = pins["mode"]
        self.edge_came = reference

        # Divider restart is armed here and loads after the next sample
        if not pins["div_en"]:
            self.divout_base = self.divout_edges(self.ring_cycles)
            self.divider_on = False
            self.restart_armed = False
        elif pins["div_restart"]:
            self.restart_armed = True

        # Ring phase and gated count
        start_cycles = self.ring_cycles
        self.ring_cycles += hz * run_s
        middle_cycles = start_cycles + hz * min(run_s, period_s / 2)
        if pins["div_gate"]:
            if not self.gate_open:
                self.gate_open = True
                self.gate_start = start_cycles
            self.count = int(math.floor(self.ring_cycles) - math.floor(self.gate_start))
        else:
            self.gate_open = False
        divout_middle = self.divout_edges(middle_cycles)

        # Edge error at the next edge
        if self.running and run_s == period_s:
            self.error_s += self.ratio / hz - period_s
            self.error_s -= advance * blocks.kick_share + self.carry_s
            self.carry_s = advance * (1 - blocks.kick_share)
        self.time_s += period_s

        # Reference loss latch
        if pins["loss_clear"]:
            self.loss = False
        self.since_edge_s += period_s
        if self.since_edge_s >= p.loss_delay_s:
            self.loss = True
        if reference:
            self.since_edge_s = 0.0

        # Sample at the next edge
        result = {"sign": 0, "early": 0, "late": 0, "loss": int(self.loss),
                  "gate_ack": int(bool(pins["gate_en"]) and self.running),
                  "count": self.count & 0x7FF, "ring_hz": self.ring_hz,
                  "edge_error_s": self.error_s, "divout_edges": divout_middle}
        if reference and self.running:
            self.sample = self.decide(pins["mode"], pins["div_en"])
            result.update(sign=int(self.sample["sign"]), early=int(self.sample["early"]),
                          late=int(self.sample["late"]))
        elif reference:
            result.update(early=1)

        # Divider load on the first falling edge after the sample
        if self.restart_armed and reference and self.running:
            self.divout_base = self.divout_edges(self.ring_cycles)
            wrapped = wrap(self.error_s, 1.0 / self.ring_hz)
            self.wrapped_s += self.error_s - wrapped
            self.error_s = wrapped
            self.divider_on = True
            self.divider_start = self.ring_cycles
            self.restart_armed = False
        return result


# ============================================================================
# Logic
# ============================================================================

# Kick charge per volt against trim code over trim 8's, times 256, as the
# RTL's trim law holds it
RTL_TRIM_LAW = (215, 224, 229, 238, 238, 247, 251, 259,
                256, 264, 267, 275, 275, 282, 285, 292)


@dataclass
class LogicSettings:
    """Register defaults and constants of the logic, as the RTL holds them.

    gain_nominal is the counted gain, (count at 96 - count at 32) / (64 N),
    for which trim 8 is right, and trim_law the transconductor's gain at
    each trim code over trim 8's. Set to None, each is taken from the
    parameters in use instead (the gain at N = 16 in the preset band).
    """

    start_wait:     int   = 50
    start_min:      int   = 4
    step_acquire:   int   = 8
    step_lock:      int   = 8
    gain_nominal:   float = 52 / 256
    trim_law:       tuple = tuple(value / 256 for value in RTL_TRIM_LAW)

    band_start:     int   = 4
    band_slows:     bool  = True
    cal_settle:     int   = 4
    cal_read:       int   = 3
    count_cycles:   int   = 32
    gain_halves:    int   = 2
    check_cycles:   int   = 16
    check_attempts: int   = 3
    code_search:    int   = 64
    code_low:       int   = 32
    code_high:      int   = 96
    code_middle:    int   = 64
    preset_min:     int   = 8
    preset_max:     int   = 119
    divide_cycles:  int   = 20

    lock_cycles:    int   = 64
    toggle_run:     int   = 16
    loss_run:       int   = 512
    limit_hold:     int   = 16
    settle_cycles:  int   = 16
    close_cycles:   int   = 4

    fll_wake:       int   = 44
    fll_sleep:      int   = 62
    fll_open:       int   = 47
    fll_close:      int   = 63
    fll_target:     int   = 16
    loss_clear_at:  int   = 7
    loss_check_at:  int   = 11


def resolve(settings, parameters):
    """Settings with a nominal gain and trim law of None filled in."""
    s = settings or LogicSettings()
    if s.gain_nominal is None:
        blocks = Blocks(parameters)
        band = parameters.band
        gain = (blocks.ring_hz(band, s.code_high) - blocks.ring_hz(band, s.code_low)) / \
            (16 * parameters.ref_hz)
        s = replace(s, gain_nominal=gain)
    if s.trim_law is None:
        s = replace(s, trim_law=tuple(parameters.gm_trim_gain))
    if len(s.trim_law) != 16:
        raise ModelError("trim_law needs 16 codes")
    return s


class Calibration:
    """Band search, gain counts, preset and trim, one reference cycle a step."""

    def __init__(self, settings, ratio):
        self.s = settings
        self.ratio = ratio
        self.band = settings.band_start
        self.code = settings.code_search
        self.trim = 8
        self.step_name = "settle"
        self.timer = 0
        self.gate = 0
        self.phase = "search"
        self.bit = 2
        self.result = 0
        self.moved = False
        self.halves = []
        self.count_low = 0
        self.count_high = 0
        self.segment = None
        self.compute_cycles = 0
        self.preset = None

    def pause(self):
        """A reference loss drops any count in progress."""
        if self.step_name in ("settle", "gate", "read"):
            self.step_name, self.timer, self.gate = "settle", 0, 0
            self.halves = []

    def step(self, count):
        """Returns 'done', 'fail' or None."""
        s = self.s
        self.timer += 1
        if self.step_name == "compute":
            if self.timer < self.compute_cycles:
                return None
            self.step_name, self.timer = "settle", 0
            return self.finish()
        if self.step_name == "settle":
            if self.timer == s.cal_settle:
                self.step_name, self.timer, self.gate = "gate", 0, 1
        elif self.step_name == "gate":
            if self.timer == s.count_cycles:
                self.step_name, self.timer, self.gate = "read", 0, 0
        elif self.step_name == "read" and self.timer == s.cal_read:
            self.step_name, self.timer = "settle", 0
            if self.phase == "search":
                self.search(count)
                return None
            self.halves.append(count)
            if len(self.halves) < s.gain_halves:
                return None
            total, self.halves = sum(self.halves), []
            return self.gain_count(total)
        return None

    def target(self):
        return self.s.count_cycles * self.s.gain_halves * self.ratio

    def gain_count(self, total):
        """Takes a whole gain count at the current code; returns 'fail' or None.

        The ring is concave in the code, so a line through the counts at
        code_low and code_high misses the target by several codes. A third
        count is taken at code_middle for a target between those counts, or
        at the end of the preset range on the target's side, and the preset
        is interpolated between the two counts on either side of the target.
        A target beyond an end count lies outside the preset range and
        moves the band once.
        """
        s = self.s
        target = self.target()
        if self.phase == "low":
            self.count_low, self.phase, self.code = total, "high", s.code_high
            return None

        if self.phase == "high":
            if total <= self.count_low:
                return "fail"
            self.count_high, self.phase = total, "third"
            if target < self.count_low:
                self.code = s.preset_min
            elif target > total:
                self.code = s.preset_max
            else:
                self.code = s.code_middle
            return None

        below, above = target < self.count_low, target > self.count_high
        if (below and target < total) or (above and target > total):
            at_end = (self.band == 7) if below == s.band_slows else (self.band == 0)
            if self.moved or at_end:
                return "fail"
            self.band += 1 if below == s.band_slows else -1
            self.moved, self.phase, self.code = True, "low", s.code_low
            return None
        if below:
            self.segment = (s.preset_min, s.code_low, total, self.count_low)
        elif above:
            self.segment = (s.code_high, s.preset_max, self.count_high, total)
        elif target >= total and self.count_high > total:
            self.segment = (s.code_middle, s.code_high, total, self.count_high)
        else:
            self.segment = (s.code_low, s.code_middle, self.count_low, total)

        # The preset division takes one cycle a quotient bit and one to
        # round, and the trim search one cycle a trim code
        self.step_name, self.timer = "compute", 0
        self.compute_cycles = s.divide_cycles + 1 + len(s.trim_law)
        return None

    def search(self, count):
        s = self.s
        target = s.count_cycles * self.ratio
        keep = count >= target if s.band_slows else count <= target
        if keep:
            self.result = self.band
        kept = self.band if keep else self.result
        if self.bit == 0:
            self.band, self.phase, self.code = kept, "low", s.code_low
        else:
            self.band = kept | (1 << (self.bit - 1))
            self.bit -= 1

    def finish(self):
        """Preset on the segment's secant, rounded, and the trim."""
        first, last, count_first, count_last = self.segment
        quotient = int(math.floor((self.target() - count_first) * (last - first) /
                                  (count_last - count_first) + 0.5))
        self.preset = self.code = first + quotient
        self.trim = self.trim_for(self.count_high)
        return "done"

    def trim_for(self, count_high):
        """Trim whose gain, times the counted gain, lies nearest the nominal
        gain, the lowest of equals."""
        s = self.s
        gain = (count_high - self.count_low) / (s.count_cycles * s.gain_halves * self.ratio)
        errors = [abs(gain * scale - s.gain_nominal) for scale in s.trim_law]
        return errors.index(min(errors))


class BandCheck:
    """A count at a held end code, taken as two halves that must agree.

    Halves that differ by more than N/2 are counted again, and the third
    disagreement in a row ends the check as inside.
    """

    def __init__(self, settings, ratio, top):
        self.s, self.ratio, self.top = settings, ratio, top
        self.step_name, self.timer, self.gate = "settle", 0, 0
        self.halves = []
        self.retries = 0

    def step(self, count):
        """Returns 'outside', 'inside' or None."""
        s = self.s
        self.timer += 1
        if self.step_name == "settle" and self.timer == s.cal_settle:
            self.step_name, self.timer, self.gate = "gate", 0, 1
        elif self.step_name == "gate" and self.timer == s.check_cycles:
            self.step_name, self.timer, self.gate = "read", 0, 0
        elif self.step_name == "read" and self.timer == s.cal_read:
            self.step_name, self.timer = "settle", 0
            self.halves.append(count)
            if len(self.halves) < 2:
                return None
            first, second = self.halves
            self.halves = []
            if abs(first - second) > self.ratio // 2:
                self.retries += 1
                return "inside" if self.retries == s.check_attempts else None
            target = 2 * s.check_cycles * self.ratio
            total = first + second
            return "outside" if (total < target if self.top else total > target) else "inside"
        return None


class Logic:
    """Reference-cycle model of pll_logic in automatic calibration.

    preset_code, when given, replaces the calibration's preset, to place the
    worst preset error.
    """

    def __init__(self, ratio, settings=None, preset_code=None):
        self.s = settings or LogicSettings()
        self.ratio = ratio
        self.preset_code = preset_code
        self.state = START
        self.cal = None
        self.check = None
        self.wait_count = 0
        self.close_count = 0
        self.loss_count = 0
        self.loss_return = START
        self.settle_count = 0
        self.restarted = False
        self.close_to_fail = False

        self.band = self.s.band_start
        self.trim = 8
        self.acc = 64 << FRACTION_BITS
        self.fraction_1 = 0
        self.fraction_2 = 0
        self.code = 64

        self.up_last = 0
        self.run_length = 1
        self.inside_count = 0
        self.limit_count = 0
        self.detect_clear = True

        self.fall = {"sign": 0, "early": 0, "late": 0, "loss": 0, "mode": 0}
        self.held = dict(self.fall)
        self.step_held = 0
        self.loss_sync = [0, 0]
        self.count_sync = 0
        self.fll_phase = 0
        self.count_open = 0
        self.recount = False

        self.pins = {"bias_en": 0, "band": self.band, "code": self.code, "acq": 1, "mode": 0,
                     "prop_en": 0, "trim": self.trim, "div_en": 0, "div_restart": 0,
                     "div_gate": 0, "gate_en": 0, "loss_clear": 1}

    # ------------------------------------------------------------------------
    # Datapath

    def step_size(self, lock_step):
        value = self.s.step_lock if lock_step else self.s.step_acquire
        if value == 0:
            return 0
        scaled = max(1, int(math.floor(value * self.s.trim_law[self.trim] + 0.5)))
        return scaled if lock_step else scaled << ACQUIRE_STEP_SHIFT

    def dsm(self):
        # Error feedback, NTF (1 - z^-1)^2, clipped at the output only
        shaped = self.acc + (self.fraction_1 << 1) - self.fraction_2
        self.fraction_2 = self.fraction_1
        self.fraction_1 = shaped & ((1 << FRACTION_BITS) - 1)
        self.code = min(max(shaped >> FRACTION_BITS, 0), CODE_MAX)

    def lockdet(self, up, in_window, at_limit, hold):
        s = self.s
        if self.detect_clear:
            self.up_last, self.run_length = up, 1
            self.inside_count = self.limit_count = 0
            return
        if hold:
            return
        same = up == self.up_last
        toggling = (not same) or self.run_length < s.toggle_run
        self.up_last = up
        if not same:
            self.run_length = 1
        elif self.run_length < s.loss_run:
            self.run_length += 1
        self.inside_count = min(self.inside_count + 1, s.lock_cycles) \
            if in_window and toggling else 0
        self.limit_count = min(self.limit_count + 1, s.limit_hold) if at_limit else 0

    # ------------------------------------------------------------------------

    def step(self, inputs):
        """One reference edge: takes the inputs sampled at it, returns the pins."""
        s = self.s
        pins = self.pins

        # Input capture, retimed on the rising edge
        loss_sync = self.loss_sync[1]
        held = self.held
        loss_fall = held["loss"]
        up = 1 if held["early"] or (not held["late"] and not held["sign"]) else 0
        in_window = not held["early"] and not held["late"]
        count_sync = self.count_sync
        state = self.state
        checking = self.check is not None

        lock_found = self.inside_count == s.lock_cycles
        limit_held = self.limit_count == s.limit_hold
        lock_lost = self.run_length == s.loss_run or limit_held

        # FLL, with a count of one too many taken again, since a missing
        # reference edge gives it once and the N + 1 harmonic every time
        fll_active = state in (ACQ, LOCK) and pins["mode"] and not loss_sync and not loss_fall
        miscount = False
        phase_next = (self.fll_phase + 1) % 64
        if fll_active:
            if self.fll_phase == s.fll_open:
                self.count_open = count_sync
            if self.fll_phase == s.fll_close:
                edges = count_sync - self.count_open
                if edges == s.fll_target:
                    self.recount = False
                elif edges == s.fll_target + 1 and not self.recount:
                    self.recount = True
                    phase_next = s.fll_wake
                else:
                    self.recount = False
                    miscount = True
        else:
            self.recount = False
        fll_wake = fll_active and self.fll_phase == s.fll_wake
        fll_on = fll_active and s.fll_wake <= self.fll_phase < s.fll_sleep
        self.fll_phase = phase_next if fll_active else 0

        # A sample outside the sub-sampling window is a slip
        if held["mode"] and not in_window and not loss_sync and not loss_fall:
            miscount = True

        # Calibration and end-code check
        cal_active = state == CAL and not loss_sync and not loss_fall
        cal_result = None
        if state == START:
            self.cal = Calibration(s, self.ratio)
        elif cal_active:
            cal_result = self.cal.step(inputs["count"])
        elif state == CAL:
            self.cal.pause()
        check_result = self.check.step(inputs["count"]) if checking else None

        # Next state
        band_restart = check_result == "outside"
        nxt = state
        if state == START:
            if loss_sync:
                nxt = LOSS
            elif self.wait_count >= max(s.start_wait, s.start_min):
                nxt = CAL
        elif state == CAL:
            if loss_sync:
                nxt = LOSS
            elif cal_result == "fail":
                nxt = FAIL
            elif cal_result == "done":
                nxt = ACQ
        elif state == ACQ:
            if loss_sync:
                nxt = LOSS
            elif band_restart:
                nxt = CLOSE
            elif lock_found and not checking and not self.detect_clear and not miscount:
                nxt = LOCK
        elif state == LOCK:
            if loss_sync:
                nxt = LOSS
            elif (lock_lost and not self.detect_clear) or miscount:
                nxt = ACQ
        elif state == LOSS:
            if self.loss_count == s.loss_check_at and not loss_sync:
                nxt = self.loss_return
        elif state == FAIL:
            if loss_sync:
                nxt = LOSS
        elif state == CLOSE:
            if self.close_count >= s.close_cycles:
                nxt = FAIL if self.close_to_fail else START

        checking_next = state == ACQ and nxt == ACQ and \
            (check_result is None if checking else (limit_held and not self.detect_clear))
        settled = state == LOCK and self.settle_count == s.settle_cycles
        running = nxt in (ACQ, LOCK)
        if running:
            mode = nxt == LOCK and (settled or pins["mode"])
        elif nxt == LOSS:
            mode = pins["mode"]
        else:
            mode = False
        if checking_next:
            div_en = True
        elif running:
            div_en = (not mode) or fll_on
        elif nxt == CAL:
            div_en = True
        elif nxt == LOSS:
            div_en = pins["div_en"] and not mode
        else:
            div_en = False

        # Integral path
        # The modulator takes the accumulator as it was before this edge, and
        # the step register what this edge's state and trim chose.
        integrate = state in (ACQ, LOCK) and not loss_sync and not loss_fall and not checking
        step_next = self.step_size(state == LOCK)
        at_limit = (self.acc >> FRACTION_BITS) in (0, CODE_MAX)
        self.dsm()
        if state == START:
            self.acc = 64 << FRACTION_BITS
        elif cal_active:
            code = self.cal.code
            if cal_result == "done":
                code = code if self.preset_code is None else self.preset_code
                self.cal.code = code
            self.acc = code << FRACTION_BITS
        elif integrate:
            step = self.step_held
            self.acc = min(self.acc + step, ACC_MAX) if up else max(self.acc - step, 0)
        self.step_held = step_next
        self.lockdet(up, in_window, at_limit,
                     hold=checking or loss_sync or loss_fall)

        # Registers
        if state == START:
            self.band, self.trim = s.band_start, 8
        elif cal_active:
            self.band = self.cal.band
            if cal_result == "done":
                self.trim = self.cal.trim
        if checking_next and not checking:
            self.check = BandCheck(s, self.ratio, (self.acc >> FRACTION_BITS) == CODE_MAX)
        elif not checking_next:
            self.check = None
        self.settle_count = min(self.settle_count + 1, s.settle_cycles) \
            if state == LOCK and nxt == LOCK else 0
        self.wait_count = self.wait_count + 1 if state == START else 0
        self.close_count = self.close_count + 1 if state == CLOSE else 0
        loss_clear = state == LOSS and self.loss_count == s.loss_clear_at
        if state == LOSS:
            self.loss_count = 0 if self.loss_count == s.loss_check_at else self.loss_count + 1
        else:
            self.loss_count = 0
            self.loss_return = ACQ if state == LOCK else state
        # A second end-code restart without a lock between fails
        if nxt == CLOSE and state != CLOSE:
            self.close_to_fail = band_restart and self.restarted
        if nxt == LOCK:
            self.restarted = False
        elif band_restart:
            self.restarted = True

        div_restart = div_en and ((not pins["div_en"]) or (pins["mode"] and not mode) or
                                  fll_wake or (nxt == ACQ and (state != ACQ or
                                                               check_result is not None)))
        if nxt in (START, FAIL, CAL, CLOSE):
            gate_en = 0
        elif nxt == LOCK:
            gate_en = 1
        else:
            gate_en = pins["gate_en"]
        gate = (self.cal.gate if (nxt == CAL and self.cal) else 0) or \
            (self.check.gate if self.check else 0)

        self.state = nxt
        self.detect_clear = (not running) or nxt != state or check_result is not None
        self.pins = {"bias_en": 1, "band": self.band, "code": self.code,
                     "acq": pins["acq"] if nxt == LOSS else int(nxt != LOCK),
                     "mode": int(mode), "prop_en": int(running and not checking_next),
                     "trim": self.trim, "div_en": int(div_en), "div_restart": int(div_restart),
                     "div_gate": int(gate), "gate_en": gate_en, "loss_clear": int(loss_clear)}

        # Flops on the falling edge after this one, and their retiming here
        self.held = self.fall
        self.loss_sync = [inputs["loss"], self.loss_sync[0]]
        self.fall = {"sign": inputs["sign"], "early": inputs["early"], "late": inputs["late"],
                     "loss": inputs["loss"], "mode": pins["mode"]}
        self.count_sync = inputs["divout_edges"]
        return self.pins


# ============================================================================
# Runs
# ============================================================================

class Loop:
    """Logic and analog blocks stepped together, one reference cycle a step."""

    def __init__(self, parameters, ratio, start_phase_s=0.0, settings=None,
                 preset_code=None, seed=1, jitter_s=0.0):
        self.analog = Analog(parameters, ratio=ratio, seed=seed, jitter_s=jitter_s,
                             start_phase_s=start_phase_s)
        self.logic = Logic(ratio, resolve(settings, parameters), preset_code)
        self.inputs = {"sign": 0, "early": 0, "late": 0, "loss": 0, "gate_ack": 0,
                       "count": 0, "divout_edges": 0}
        self.cycles = 0
        self.edge = True

    def step(self, reference=True):
        """One interval; reference says whether the edge that ends it comes."""
        pins = self.logic.step(self.inputs) if self.edge else self.logic.pins
        self.inputs = self.analog.cycle(pins, reference=reference)
        self.edge = reference
        self.cycles += 1
        return self.inputs

    def run_until(self, condition, limit):
        for n in range(1, limit + 1):
            self.step()
            if condition(self):
                return n
        return None


def in_subsampling(loop):
    return loop.logic.state == LOCK and loop.logic.pins["mode"] == 1


def lock_run(parameters, ratio, start_phase_s=0.0, settings=None, preset_code=None,
             limit=None):
    """Cycles from enable to sub-sampling mode, or None; and the loop."""
    loop = Loop(parameters, ratio, start_phase_s, settings, preset_code)
    cycles = loop.run_until(in_subsampling, RUN_LIMIT if limit is None else limit)
    return (None if cycles is None else cycles + ENABLE_SYNC_CYCLES), loop


def relock_run(parameters, ratio, start_phase_s=0.0, settings=None, extra_error_s=0.0,
               limit=None):
    """Cycles from the first returning edge after a dropout to sub-sampling."""
    cycles, loop = lock_run(parameters, ratio, start_phase_s, settings)
    if cycles is None:
        return None, loop
    for _ in range(64):
        loop.step()
    for _ in range(int(round(DROPOUT_S * parameters.ref_hz))):
        loop.step(reference=False)
    loop.analog.error_s += extra_error_s
    seen = []

    def relocked(run):
        seen.append(run.logic.state == LOSS)
        return any(seen) and in_subsampling(run)

    return loop.run_until(relocked, RUN_LIMIT if limit is None else limit), loop


def preset_bound_lsb(blocks, band, ratio, settings):
    """Worst preset error of the calibration in LSB: one count in each gain
    count of the segment that holds the target, and the rounding of the
    preset to a whole code."""
    s = settings
    code = blocks.code_for(band, ratio * blocks.p.ref_hz)
    if code < s.code_low:
        first, last = s.preset_min, s.code_low
    elif code > s.code_high:
        first, last = s.code_high, s.preset_max
    elif code >= s.code_middle:
        first, last = s.code_middle, s.code_high
    else:
        first, last = s.code_low, s.code_middle
    slope = (blocks.ring_hz(band, last) - blocks.ring_hz(band, first)) / \
        blocks.p.ref_hz * s.count_cycles * s.gain_halves
    return 0.5 + 2 * (last - first) / slope


# ============================================================================
# Linear loop
# ============================================================================

def closed_loop(beta, integral, mirror_tau_s, reference_s, kick_share=1.0):
    """Closed loop from reference phase to edge as a discrete transfer.

    beta is the proportional correction per cycle, integral the code move
    per cycle and second of error times the edge move per cycle and code
    (step * bang-bang gain * G). The decision at edge k reaches the
    accumulator at k + 2 and the DAC at k + 3, and the code acts through the
    mirror from there.
    """
    z = control.tf([1, 0], [1], reference_s)
    decay = math.exp(-reference_s / mirror_tau_s)
    share = mirror_tau_s / reference_s * (1 - decay)
    mirror = (1 - share) + share * (1 - decay) * z ** -1 / (1 - decay * z ** -1)
    proportional = beta * (kick_share + (1 - kick_share) * z ** -1)
    correction = proportional + integral * mirror * z ** -3 / (1 - z ** -1)
    return control.minreal(correction / (z - 1 + correction), verbose=False)


def bandwidth_and_peaking(transfer, reference_s):
    """-3 dB frequency in Hz and peaking in dB of a closed-loop transfer."""
    hz = np.logspace(3, math.log10(0.5 / reference_s), 4000)
    response = transfer(np.exp(2j * np.pi * hz * reference_s))
    gain_db = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[peak:] < -3.0103)[0]
    if not len(below):
        raise ModelError("closed loop does not fall 3 dB below Nyquist")
    index = peak + below[0]
    f0, f1 = hz[index - 1], hz[index]
    g0, g1 = gain_db[index - 1], gain_db[index]
    bandwidth = f0 + (-3.0103 - g0) * (f1 - f0) / (g1 - g0)
    return bandwidth, max(0.0, float(gain_db[peak]))


def linear_loop(parameters, ratio, trim, band, code, settings=None):
    """Closed loop in lock after trim at one ratio: (transfer, beta)."""
    s = resolve(settings, parameters)
    blocks = Blocks(parameters)
    fout = ratio * parameters.ref_hz
    beta = blocks.beta(trim, fout)
    edge_per_code = blocks.reference_s * blocks.hz_per_code(band, code) / fout
    step = max(1, round(s.step_lock * s.trim_law[trim])) / (1 << FRACTION_BITS)
    bang_bang = math.sqrt(2 / math.pi) / BANG_BANG_SIGMA_S
    integral = step * bang_bang * edge_per_code
    transfer = closed_loop(beta, integral, parameters.mirror_tau_s, blocks.reference_s,
                           blocks.kick_share)
    return transfer, beta


# ============================================================================
# Figures
# ============================================================================

def worst_bandwidth(values, centre_hz=BANDWIDTH_CENTRE_HZ):
    """The bandwidth furthest from the centre of the range, on a log scale."""
    values = list(values)
    if not values:
        raise ModelError("no bandwidth to judge")
    return max(values, key=lambda hz: abs(math.log(hz / centre_hz)))


def start_phases(parameters, count=START_PHASES):
    return [k * (1.0 / parameters.ref_hz) / count for k in range(count)]


def figures(parameters, settings=None, phases=START_PHASES):
    """Lock, relock, bandwidth and peaking, each the worst over N = 12, 16, 20.

    Lock is timed from enable at start phases across a reference period, and
    from presets at the calibration's worst error. Relock is timed from the
    first edge after a dropout, at phases across a ring period.
    """
    s = resolve(settings, parameters)
    blocks = Blocks(parameters)
    reference_s = blocks.reference_s
    lock_cycles, relock_cycles = {}, {}
    failures = []
    bandwidths, peakings, betas, trims = {}, {}, {}, {}
    for ratio in RATIOS:
        lock_cycles[ratio], relock_cycles[ratio] = [], []
        states = []
        for phase in start_phases(parameters, phases):
            cycles, loop = lock_run(parameters, ratio, phase, s)
            if cycles is None:
                failures.append(f"no lock at N = {ratio}, start phase {phase * 1e9:.2f} ns, "
                                f"state {loop.logic.state}, band {loop.logic.band}")
                cycles = RUN_LIMIT
            lock_cycles[ratio].append(cycles)
            states.append(loop.logic)

        # Worst preset error within the calibration's resolution, in the band
        # that each start phase calibrates to
        logic = states[0]
        for index, phase in list(enumerate(start_phases(parameters, phases)))[::4]:
            band = states[index].band
            ideal = blocks.code_for(band, ratio * parameters.ref_hz)
            bound = preset_bound_lsb(blocks, band, ratio, s)
            for target in (ideal - bound, ideal + bound):
                code = min(max(int(round(target)), 0), CODE_MAX)
                cycles, _ = lock_run(parameters, ratio, phase, s, preset_code=code)
                if cycles is None:
                    failures.append(f"no lock at N = {ratio} from preset code {code} in band {band}")
                    cycles = RUN_LIMIT
                lock_cycles[ratio].append(cycles)

        for phase in start_phases(parameters, phases)[::2]:
            extra = phase % (1.0 / (ratio * parameters.ref_hz))
            cycles, _ = relock_run(parameters, ratio, 0.0, s, extra_error_s=extra)
            if cycles is None:
                failures.append(f"no relock at N = {ratio}, extra error {extra * 1e12:.0f} ps")
                cycles = RUN_LIMIT
            relock_cycles[ratio].append(cycles)

        transfer, beta = linear_loop(parameters, ratio, logic.trim, logic.band,
                                     blocks.code_for(logic.band, ratio * parameters.ref_hz), s)
        bandwidths[ratio], peakings[ratio] = bandwidth_and_peaking(transfer, reference_s)
        betas[ratio], trims[ratio] = beta, logic.trim

    lock_us = {n: max(cycles) * reference_s * 1e6 for n, cycles in lock_cycles.items()}
    relock_us = {n: max(cycles) * reference_s * 1e6 for n, cycles in relock_cycles.items()}
    return {
        "lock_time_us": max(lock_us.values()),
        "relock_time_us": max(relock_us.values()),
        "bandwidth_mhz": worst_bandwidth(bandwidths.values()) / 1e6,
        "peaking_db": max(peakings.values()),
        "beta_trimmed": betas[16],
        "trim": trims[16],
        "lock_time_us_by_ratio": lock_us,
        "relock_time_us_by_ratio": relock_us,
        "bandwidth_mhz_by_ratio": {n: b / 1e6 for n, b in bandwidths.items()},
        "peaking_db_by_ratio": peakings,
        "beta_by_ratio": betas,
        "trim_by_ratio": trims,
        "failures": failures,
    }


def locked_state(parameters, ratio=16, settings=None):
    """The model's own lock at this corner, from enable at start phase 0."""
    cycles, loop = lock_run(parameters, ratio, 0.0, settings)
    if cycles is None:
        raise ModelError(f"no lock at N = {ratio}")
    for _ in range(64):
        loop.step()
    logic, analog = loop.logic, loop.analog
    p = analog.p
    code = logic.acc >> FRACTION_BITS
    vctl = float(np.interp(analog.drive_code, p.dac_codes, p.dac_vctl_v))
    iint = float(np.interp(analog.filter_code, p.dac_codes, p.dac_iint_v))
    return {"code": code, "fraction": logic.acc & ((1 << FRACTION_BITS) - 1),
            "vctl_v": vctl, "iint_v": iint, "trim": logic.trim, "band": logic.band,
            "dac_code": logic.code, "filter_code": analog.filter_code,
            "edge_error_s": analog.error_s, "ring_hz": analog.ring_hz}


def edge_response(parameters, step_s=50e-12, ratio=16, settle_cycles=10, cycles=30,
                  settings=None, baseline=3):
    """Edge error in each cycle after a reference phase step, from lock.

    A later reference edge (positive step) makes the ring's edge early. The
    errors are taken from the mean of the baseline cycles before the step,
    as the transistor run measures them, or as they are with baseline 0.
    """
    if not 0 <= baseline <= settle_cycles:
        raise ModelError(f"baseline of {baseline} cycles outside the "
                         f"{settle_cycles} settling cycles")
    _, loop = lock_run(parameters, ratio, 0.0, settings)
    for _ in range(64):
        loop.step()
    before = [loop.step()["edge_error_s"] for _ in range(settle_cycles)]
    reference = float(np.mean(before[-baseline:])) if baseline else 0.0

    # The step moves this edge's sample, and the kick that follows it
    loop.analog.error_s -= step_s
    if loop.analog.sample is not None:
        sample = loop.analog.decide(loop.logic.pins["mode"], loop.logic.pins["div_en"])
        loop.analog.sample = sample
        loop.inputs.update(sign=int(sample["sign"]), early=int(sample["early"]),
                           late=int(sample["late"]))
    errors = [loop.inputs["edge_error_s"] - step_s]
    errors += [loop.step()["edge_error_s"] for _ in range(cycles - 1)]
    return np.array(errors) - reference


def edge_response_from(parameters, start, step_s=50e-12, ratio=16, cycles=30, settings=None):
    """Edge error in each cycle after a reference phase step, from a given lock.

    start gives the loop at the stepped edge, before the step: acc, the
    logic's integrator; code, the fractional code that the ring follows;
    held_v, the held error there; fit_error, the ring's frequency over the
    table's, less one. The errors are taken from the edge error that
    held_v stands for, so they start at minus the step.
    """
    try:
        acc = int(start["acc"])
        code = float(start["code"])
        held = float(start["held_v"])
        fit_error = float(start["fit_error"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"start state incomplete: {error}") from error
    if not 0 <= acc <= ACC_MAX or not all(map(math.isfinite, (code, held, fit_error))):
        raise ModelError(f"start state out of range: {start}")
    cycles_to_lock, loop = lock_run(parameters, ratio, 0.0, settings)
    if cycles_to_lock is None:
        raise ModelError(f"no lock at N = {ratio}")
    for _ in range(64):
        loop.step()
    if not in_subsampling(loop):
        raise ModelError("the model left sub-sampling lock before the step")

    # The ring runs off the table by the measured fit error
    logic, analog = loop.logic, loop.analog
    blocks = analog.blocks
    table_hz = blocks.ring_hz
    blocks.ring_hz = lambda band, at: (1.0 + fit_error) * table_hz(band, at)
    logic.acc = acc
    analog.filter_code = analog.drive_code = code
    analog.ring_hz = blocks.ring_hz(analog.band, code)

    # Edge error of the held level, and the tail of the kick that it gave
    slope = analog.p.slope_at(analog.ring_hz)
    error = -held / slope
    period = 1.0 / analog.ring_hz
    if abs(error) >= period / 4:
        raise ModelError(f"held error {held:.3f} V lies outside the sampled edge")
    charge = blocks.charge(blocks.held(error, period), False, False, logic.trim)
    analog.carry_s = analog.p.kick_s_per_c * charge * (1.0 - blocks.kick_share)

    analog.error_s = error - step_s
    sample = analog.decide(logic.pins["mode"], logic.pins["div_en"])
    analog.sample = sample
    loop.inputs.update(sign=int(sample["sign"]), early=int(sample["early"]),
                       late=int(sample["late"]), edge_error_s=analog.error_s)
    errors = [analog.error_s]
    errors += [loop.step()["edge_error_s"] for _ in range(cycles - 1)]
    return np.array(errors) - error


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    import argparse
    import sys
    import time

    from model import parameters as parameters_file

    parser = argparse.ArgumentParser(description="Model figures from a parameter table")
    parser.add_argument("table", help="JSON table written by model.parameters.save")
    parser.add_argument("--step-acquire", type=int, default=None)
    parser.add_argument("--step-lock", type=int, default=None)
    arguments = parser.parse_args(argv)

    settings = LogicSettings()
    if arguments.step_acquire is not None:
        settings = replace(settings, step_acquire=arguments.step_acquire)
    if arguments.step_lock is not None:
        settings = replace(settings, step_lock=arguments.step_lock)
    start = time.process_time()
    try:
        result = figures(parameters_file.load(arguments.table), settings)
    except (ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name == "failures":
            for failure in value:
                print(f"{'failure':24s} {failure}")
            continue
        if isinstance(value, dict):
            value = ", ".join(f"N={ratio}: {entry:.4g}" for ratio, entry in value.items())
            print(f"{name:24s} {value}")
        else:
            print(f"{name:24s} {value:.4g}")
    print(f"{'cpu_s':24s} {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
