# ----------------------------------------------------------------------------
# fit_osc.py   Fit of the oscillator stand-in at one corner
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import pathlib
import threading

import numpy as np

from model import spice
from model.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDIN = ROOT / "model" / "standins" / "osc.sp"
OUTPUTS = ("taps", "clkr0", "clkr1", "clkd", "clko")
DRIVES = {"taps": "t5", "clkr0": "r05", "clkr1": "r15", "clkd": "k6", "clko": "o1"}

TARGET_HZ = 800e6
RUN_NS = 30
SETTLED_NS = 12
WIDTH = 3          # ngspice runs at a time, each on one thread


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level."""
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges):
    """Least-squares period of a train of edges."""
    if len(edges) < 4:
        raise SpiceError("too few edges for a period")
    index = np.arange(len(edges))
    slope, _ = np.polyfit(index, edges, 1)
    return slope


def edge_slope(time, value, when, span=10e-12):
    return abs(np.interp(when + span, time, value) - np.interp(when - span, time, value)) / (2 * span)


def edge_timing(time, waves, vdd, names, start):
    """Period of taps and each node's edge phases as shares of it.

    Phases are taken from the taps rising edge that opens the window, so
    a node's rise and fall phases lie in [0, 1).
    """
    keep = time >= start
    time = time[keep]
    waves = {name: value[keep] for name, value in waves.items()}
    half = vdd / 2
    taps = crossings(time, waves["taps"], half)
    ring_period = period(taps)
    anchor = taps[1]
    timing = {"period": ring_period, "anchor": anchor}
    for name in names:
        rises = crossings(time, waves[name], half, rising=True)
        falls = crossings(time, waves[name], half, rising=False)
        rise = rises[rises > anchor]
        fall = falls[falls > anchor]
        if not len(rise) or not len(fall):
            raise SpiceError(f"no edges on {name}")
        timing[name] = {
            "rise": ((rise[0] - anchor) / ring_period) % 1.0,
            "fall": ((fall[0] - anchor) / ring_period) % 1.0,
            "slope": 0.5 * (edge_slope(time, waves[name], rise[0]) +
                            edge_slope(time, waves[name], fall[0])),
        }
    return timing


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def band_sources(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))


def dac_deck(header, netlist, vdd):
    therm = "\n".join(
        f"bt{k} therm{k} 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) > {k} ? 1 : 0)" for k in range(7))
    binary = "\n".join(
        f"bb{j} bin{j} 0 v = {vdd} * (floor(v(code) / {2 ** j} + 1e-3)"
        f" - 2 * floor(v(code) / {2 ** (j + 1)} + 1e-3))" for j in range(4))
    return f"""dac code to control voltage
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vacq acq 0 0
vcode code 0 0
{therm}
{binary}
xbias vdd 0 en ibias bias
xdac vdd 0 ibias therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin3 bin2 bin1 bin0 iint dac
xctrl vdd 0 iint acq vctl ctrl
.dc vcode 0 127 1
.control
run
wrdata dac.dat v(vctl) v(xctrl.lpg) v(iint)
.endc
.end
"""


# clock gate nodes in the ring decks: closed, with the ring's bias on
GATE_NODES = {"vdd": "vdd", "vss": "0", "clko": "clko", "en": "gate_en", "clk_out": "clk_out",
              "ack": "gate_ack", "bias_en": "vdd"}


def gate_instance(netlist):
    """Clock gate instance line, by the port names of the netlist's clockgate."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: no such netlist")
    circuits = spice.subcircuits(path.read_text())
    if "clockgate" not in circuits:
        raise SpiceError(f"{path}: no subcircuit clockgate")
    ports = circuits["clockgate"][0]
    unknown = [port for port in ports if port.lower() not in GATE_NODES]
    if unknown:
        raise SpiceError(f"clockgate port {unknown[0]} has no node in the ring deck")
    return "xgate " + " ".join(GATE_NODES[port.lower()] for port in ports) + " clockgate"


def ring_deck(header, netlist, vdd, band, vctl, loaded, standin=None, save_all=False,
              sampler_open=False):
    """The oscillator at a fixed control voltage, with or without its loads.

    The sampler tracks taps while refs is low and holds while it is high, so
    sampler_open sets refs high to take the lighter load of the holding phase.
    """
    if standin is None:
        # Started with every tap at mid-rail, so that each off band plate
        # begins near its stage's mean, and kicked into oscillation. With
        # .ic at the rails the plates start 0.9 V off and settle over about
        # 100 ns, far past the measured span. The free DC balance is no
        # start either, because at ff with the loads in place its operating
        # point needed ngspice's transient op.
        oscillator = ("xring vdd 0 vctl band2 band1 band0 tap2 tap1 tap0 ring\n"
                      "xtapbuf vdd 0 tap2 tap1 tap0 taps clkr1 clkr0 clkd clko tapbuf\n"
                      f".ic v(tap0)={vdd / 2:.4g} v(tap1)={vdd / 2:.4g} v(tap2)={vdd / 2:.4g}\n"
                      "ikick 0 tap0 pwl(0 0 50p 1m 250p 1m 300p 0)")
        probes = " ".join(f"v(xtapbuf.{node})" for node in DRIVES.values()) + " v(tap0)"
    else:
        parameters = " ".join(f"{name}={value:.9g}" for name, value in standin.items())
        oscillator = (f".include {STANDIN}\n"
                      "xosc vdd 0 vctl band2 band1 band0 taps clkr1 clkr0 clkd clko osc_fit\n"
                      f"+ {parameters}\n"
                      ".ic v(xosc.phase)=0")
        probes = " ".join(f"v(xosc.{node})" for node in DRIVES.values())
    loads = ""
    if loaded:
        loads = f"""vrefs refs 0 {vdd if sampler_open else 0}
vmode mode 0 {vdd}
vdivout divout 0 0
vgate gate_en 0 0
xsampling vdd 0 refs taps clkr1 clkr0 divout mode vmid vs sign early late sampling_path
{gate_instance(netlist)}
* estimate: wire loads as in the core, and the divider's clock input
cw_clkd clkd 0 8f
cw_clko clko 0 8f
cw_vs vs 0 6f
cw_vmid vmid 0 6f
cdivider clkd 0 3f"""
    save = "" if standin is None else "wrdata phase.dat v(xosc.phase)\n"
    if save_all:
        save += "set filetype=ascii\nwrite state.raw\n"
    tran = f".tran 10p {RUN_NS}n {RUN_NS - SETTLED_NS if save_all else 0}n"
    return f"""oscillator at a fixed control voltage
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
vvctl vctl 0 {vctl:.9g}
{band_sources(band, vdd)}
{oscillator}
{loads}
.option method=trap
{tran}
.control
run
wrdata point.dat v(taps) v(clkr0) v(clkr1) v(clkd) v(clko) {probes}
{save}.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Fitter:
    """Runs the decks of one corner in its own folder and keeps the CPU time."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.vdd = float(vdd)
        self.cpu = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def folder_for(self):
        self.count += 1
        folder = self.folder / f"run{self.count:02d}"
        folder.mkdir(exist_ok=True)
        return folder

    def run(self, text, folder=None):
        folder = folder or self.folder_for()
        deck = folder / "deck.sp"
        deck.write_text(text)
        cpu = spice.run(deck, folder)
        with self.lock:
            self.cpu += cpu
        return folder

    def dac(self):
        folder = self.run(dac_deck(self.header, self.netlist, self.vdd))
        code, waves = spice.read_wrdata(folder / "dac.dat", ("vctl", "lpg", "iint"))
        # A segment boundary may step back by a fraction of an LSB, so only
        # the trend is checked and the inverse uses the running maximum.
        vctl = waves["vctl"]
        if len(code) != 128 or vctl[-1] - vctl[0] <= 0 or \
                np.min(np.diff(vctl)) < -np.mean(np.diff(vctl)):
            raise SpiceError("control voltage not monotonic in the dac code")
        return {"code": code, **waves, "rising": np.maximum.accumulate(vctl)}

    def oscillators(self, points, **options):
        """oscillator() at each (band, vctl), WIDTH runs at a time, in order.

        Folders are numbered before the runs start, so they follow the
        order of the points as in a run one after another.
        """
        folders = [self.folder_for() for _ in points]
        with concurrent.futures.ThreadPoolExecutor(WIDTH) as pool:
            jobs = [pool.submit(self.oscillator, band, vctl, folder=folder, **options)
                    for (band, vctl), folder in zip(points, folders)]
            return [job.result() for job in jobs]

    def oscillator(self, band, vctl, loaded=True, standin=None, save_all=False, sampler_open=False,
                   folder=None):
        folder = self.run(ring_deck(self.header, self.netlist, self.vdd, band, vctl,
                                    loaded, standin, save_all, sampler_open), folder)
        names = OUTPUTS + tuple(DRIVES.values()) + (("tap0",) if standin is None else ())
        time, waves = spice.read_wrdata(folder / "point.dat", names)
        timing = edge_timing(time, waves, self.vdd, names, (RUN_NS - SETTLED_NS) * 1e-9)
        timing["folder"] = folder
        return timing


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def drive_parameters(timing, vdd):
    """Stand-in drive of each last stage from the transistor node's edges."""
    frequency = 1.0 / timing["period"]
    parameters = {}
    for output, node in DRIVES.items():
        edges = timing[node]
        low = (edges["rise"] - edges["fall"]) % 1.0
        level = math.cos(math.pi * low)
        parameters[f"phase_{output}"] = (edges["fall"] - math.asin(level) / (2 * math.pi)) % 1.0
        parameters[f"level_{output}"] = level
        swing = vdd / 2 * 2 * math.pi * frequency * math.sqrt(max(1 - level * level, 1e-3))
        parameters[f"slope_{output}"] = min(max(edges["slope"] / swing, 1.0), 30.0)
    return parameters


def correct_drives(parameters, transistor, standin):
    """One correction of each drive from the output edges of both."""
    corrected = dict(parameters)
    for output in OUTPUTS:
        if output == "taps":
            shift = standin["taps_phase"]
        else:
            shift = standin["taps_phase"] + standin[output]["rise"] - transistor[output]["rise"]
            shift = ((shift + 0.5) % 1.0) - 0.5
        corrected[f"phase_{output}"] = (parameters[f"phase_{output}"] - shift) % 1.0
        if output == "taps":
            continue
        duty_transistor = (transistor[output]["fall"] - transistor[output]["rise"]) % 1.0
        duty_standin = (standin[output]["fall"] - standin[output]["rise"]) % 1.0
        level = parameters[f"level_{output}"]
        low = math.acos(max(-1.0, min(1.0, level))) / math.pi
        low = min(max(low + duty_transistor - duty_standin, 0.05), 0.95)
        corrected[f"level_{output}"] = math.cos(math.pi * low)

        # a new level moves the rising edge too, so the phase takes it back
        moved = (math.asin(corrected[f"level_{output}"]) - math.asin(level)) / (2 * math.pi)
        corrected[f"phase_{output}"] = (corrected[f"phase_{output}"] - moved) % 1.0
    return corrected


def fit_oscillator(folder, header, netlist, vdd, target=TARGET_HZ):
    fitter = Fitter(folder, header, netlist, vdd)
    dac = fitter.dac()

    # band whose middle code lies nearest the target
    middle = float(np.interp(64, dac["code"], dac["vctl"]))
    runs = fitter.oscillators([(band, middle) for band in range(8)], loaded=False)
    scan = {band: 1.0 / timing["period"] for band, timing in enumerate(runs)}
    band = min(scan, key=lambda b: abs(math.log(scan[b] / target)))

    # frequency against control voltage near the target
    guesses = [float(np.interp(code, dac["code"], dac["vctl"])) for code in (32, 64, 96)]
    frequencies = [1.0 / timing["period"]
                   for timing in fitter.oscillators([(band, v) for v in guesses])]
    estimate = float(np.interp(target, frequencies, guesses))
    step = 4 * float(np.mean(np.diff(dac["vctl"])))
    points = [estimate - step, estimate, estimate + step]
    timings = fitter.oscillators([(band, v) for v in points])
    frequencies = [1.0 / timing["period"] for timing in timings]
    gain2, gain1, centre = np.polyfit(np.array(points) - estimate, frequencies, 2)
    roots = np.roots([gain2, gain1, centre - target])
    roots = roots[np.isreal(roots)].real
    if not len(roots):
        raise SpiceError("target frequency not reached near the estimate")
    vctl = estimate + roots[np.argmin(abs(roots))]
    if not dac["vctl"][8] <= vctl <= dac["vctl"][119]:
        raise SpiceError(f"preset control voltage {vctl:.4f} V lies outside codes 8 to 119")
    code = float(np.interp(vctl, dac["rising"], dac["code"]))

    # stand-in drives at the target, then one correction
    timing = fitter.oscillator(band, vctl)
    fit = {"vcentre": vctl, "fcentre": target,
           "gain1": gain1 + 2 * gain2 * (vctl - estimate), "gain2": gain2}
    parameters = {**fit, **drive_parameters(timing, fitter.vdd)}
    check = fitter.oscillator(band, vctl, standin=parameters)
    check["taps_phase"] = taps_phase(check)
    parameters = correct_drives(parameters, timing, check)
    final = fitter.oscillator(band, vctl, standin=parameters)
    final["taps_phase"] = taps_phase(final)

    # taps moves while the sampler holds, and the sampled edge falls there
    holding = fitter.oscillator(band, vctl, standin=parameters, sampler_open=True)
    holding_shift = ((taps_phase(holding) + 0.5) % 1.0 - 0.5) * holding["period"]

    skew = max(abs(((final[name]["rise"] - timing[name]["rise"] + 0.5) % 1.0) - 0.5)
               for name in OUTPUTS) * timing["period"]
    return {
        "band": band,
        "band_scan_hz": scan,
        "code": code,
        "vctl": vctl,
        "lpg": float(np.interp(code, dac["code"], dac["lpg"])),
        "iint": float(np.interp(code, dac["code"], dac["iint"])),
        "transistor_hz": 1.0 / timing["period"],
        "standin_hz": 1.0 / final["period"],
        "skew_s": skew,
        "tap_delay_s": (1.0 - timing["tap0"]["rise"]) % 1.0 * timing["period"],
        "taps_phase": final["taps_phase"],
        "holding_shift_s": holding_shift,
        "standin": parameters,
        "dac": dac,
        "cpu_s": fitter.cpu,
        "fitter": fitter,
    }


def standin_frequency(parameters, vctl):
    offset = vctl - parameters["vcentre"]
    return parameters["fcentre"] + parameters["gain1"] * offset + parameters["gain2"] * offset ** 2


def taps_phase(timing):
    """Stand-in phase, in cycles, at its taps rising edge."""
    time, waves = spice.read_wrdata(timing["folder"] / "phase.dat", ("phase",))
    phase = np.interp(timing["anchor"], time, waves["phase"])
    return ((phase + 0.5) % 1.0) - 0.5
