# ----------------------------------------------------------------------------
# parameters.py   Block parameters of the sampled loop model
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

# ============================================================================
# Table
# ============================================================================

# The model bench measures every entry at one corner and writes the table as
# JSON. The sampled loop model and the logic bench read it. Units are SI
# (s, Hz, V, C). Edge error is positive when the ring's edge is late.


@dataclass
class Parameters:
    corner:               str
    vdd:                  float
    ref_hz:               float = 50e6

    # ring and DAC in the preset band, integral path
    band:                 int = 3
    band_low_hz:          list = field(default_factory=list)   # 8 bands, DAC code 0
    band_high_hz:         list = field(default_factory=list)   # 8 bands, DAC code 127
    dac_codes:            list = field(default_factory=list)   # codes of ring_hz, ascending, 0 and 127 included
    ring_hz:              list = field(default_factory=list)   # ring frequency at each code, steady V_ctl
    dac_vctl_v:           list = field(default_factory=list)   # V_ctl at each code, steady, acq high
    dac_iint_v:           list = field(default_factory=list)   # ctrl's diode node iint at each code
    dac_lsb_hz:           float = math.nan                     # mean gain per DAC code at the preset
    dac_step_63_64_lsb:   float = math.nan                     # 63-to-64 step in mean LSB
    mirror_tau_s:         float = math.nan                     # integral low-pass, acq low
    bypass_tau_s:         float = math.nan                     # integral path with the mirror bypassed, acq high
    release_step_lsb:     float = math.nan                     # code step at the bypass release

    # V_ctl and proportional path
    vctl_lock_v:          float = math.nan                     # V_ctl in lock at 800 MHz
    vctl_tau_s:           float = math.nan                     # decay of a charge kick on V_ctl
    kick_s_per_c:         float = math.nan                     # edge advance per coulomb put on V_ctl
    vmid_v:               float = math.nan                     # held common mode of sampler and gm
    held_min_v:           float = math.nan                     # sampler rails
    held_max_v:           float = math.nan
    slope_hz:             list = field(default_factory=lambda: [0.6e9, 0.8e9, 1.0e9])
    slope_v_per_s:        list = field(default_factory=list)   # sampled edge slope at each slope_hz
    pulse_start_s:        float = math.nan                     # gm pulse start after the sampling instant
    pulse_width_s:        float = math.nan
    gm_error_v:           list = field(default_factory=list)   # held error vs - vmid, ascending
    gm_charge_c:          list = field(default_factory=list)   # charge on V_ctl at trim 8, same points
    gm_zero_charge_c:     float = math.nan                     # charge at zero held error, trim 8
    gm_trim_gain:         list = field(default_factory=list)   # 16 codes, slope relative to trim 8
    gm_full_scale_c:      float = math.nan                     # charge for early or late, trim 8, positive
    comparator_offset_v:  float = 0.0

    # windows, divider, gating and start
    window_early_s:       float = math.nan                     # sampling-mode window edges from the target edge
    window_late_s:        float = math.nan
    window_hz:            float = 0.8e9                        # ring frequency of the window edges (Hz)
    subsampling_window_s: float = 100e-12                      # matched delay each side of the sampling instant
    divider_latency_cycles: float = math.nan                   # ring cycles from restart load to A
    loss_delay_s:         float = math.nan                     # last reference edge to the loss flag
    startup_s:            float = math.nan                     # enable to the ring's first edge

    # sources
    runs:                 dict = field(default_factory=dict)   # entry group -> run that measured it

    # ------------------------------------------------------------------------

    def beta(self, trim=8, fout=0.8e9):
        """Proportional correction per reference cycle as a share of the edge error."""
        slope = self.slope_at(fout)
        return self.kick_s_per_c * self.gm_slope_c_per_v() * self.gm_trim_gain[trim] * slope

    def slope_at(self, fout):
        pairs = sorted(zip(self.slope_hz, self.slope_v_per_s))
        hz = [p[0] for p in pairs]
        values = [p[1] for p in pairs]
        if fout <= hz[0]:
            return values[0]
        if fout >= hz[-1]:
            return values[-1]
        for index in range(1, len(hz)):
            if fout <= hz[index]:
                share = (fout - hz[index - 1]) / (hz[index] - hz[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        raise ValueError(f"no slope at {fout} Hz")

    def gm_slope_c_per_v(self, span=0.05):
        """Small-signal charge per volt of held error at trim 8, over +-span."""
        inside = [(v, q) for v, q in zip(self.gm_error_v, self.gm_charge_c) if abs(v) <= span]
        if len(inside) < 2:
            raise ValueError("fewer than two gm points within the span")
        mean_v = sum(v for v, _ in inside) / len(inside)
        mean_q = sum(q for _, q in inside) / len(inside)
        num = sum((v - mean_v) * (q - mean_q) for v, q in inside)
        den = sum((v - mean_v) ** 2 for v, _ in inside)
        return num / den

    def check(self):
        """Raises ValueError naming every entry that is missing or not finite."""
        missing = []
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                missing.append(item.name)
            elif isinstance(value, list) and not value:
                missing.append(item.name)
        if len(self.band_low_hz) != 8 or len(self.band_high_hz) != 8:
            missing.append("band_low_hz/band_high_hz (8 bands)")
        if len(self.gm_trim_gain) != 16:
            missing.append("gm_trim_gain (16 codes)")
        if len(self.dac_codes) != len(self.ring_hz):
            missing.append("dac_codes/ring_hz (lengths differ)")
        if len(self.dac_codes) != len(self.dac_vctl_v) or len(self.dac_codes) != len(self.dac_iint_v):
            missing.append("dac_codes/dac_vctl_v/dac_iint_v (lengths differ)")
        if len(self.gm_error_v) != len(self.gm_charge_c):
            missing.append("gm_error_v/gm_charge_c (lengths differ)")
        if len(self.slope_hz) != len(self.slope_v_per_s):
            missing.append("slope_hz/slope_v_per_s (lengths differ)")
        if missing:
            raise ValueError("model parameters missing or not finite: " + ", ".join(missing))
        return self


# ============================================================================
# Files
# ============================================================================

def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    data = json.loads(Path(path).read_text())
    known = {item.name for item in fields(Parameters)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ValueError(f"{path}: unknown model parameters {unknown}")
    return Parameters(**data).check()
