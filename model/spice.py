# ----------------------------------------------------------------------------
# spice.py   ngspice runs for the fits and the loop bench
# ----------------------------------------------------------------------------

import fcntl
import os
import pathlib
import re
import subprocess
import tempfile
import time

import numpy as np

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INIT_LINES = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
              "set numdgt=10", "set ngbehavior=hsa")

# "singular matrix" also appears as a warning while gmin stepping recovers,
# so only the failures below count.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|no such vector|"
                   r"could not find a valid modelname|unable to open|"
                   r"failed to load simulation binary|time reversal|already run and can not be reused",
                   re.IGNORECASE | re.MULTILINE)


# cores kept free of the slot pool for the settle bench, one a corner, whose
# runs set NO_SLOT in their environment
SETTLING_CORES = 3
SLOT_WAIT_S    = 0.5
NO_SLOT        = "LAOSTEP_NO_SLOT"


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Core slots
# ----------------------------------------------------------------------------

class Slot:
    """One of the machine's cores, held by an ngspice run for its whole life.

    Every run that the project's benches start takes a slot from one pool
    shared by all of them through lock files, so that their runs side by
    side never outnumber the cores. More runs than cores raised each run's
    CPU time by about 1.5 times on this host, where eight at once cost
    nothing extra. The settle bench, whose settling runs are the longest of
    the sign-off, bypasses the pool and keeps SETTLING_CORES cores of its
    own.
    """

    def __init__(self):
        self.handle = None

    @staticmethod
    def folder():
        name = os.environ.get("LAOSTEP_SLOT_DIR") or \
            os.path.join(tempfile.gettempdir(), f"laostep-pll-slots-{os.getuid()}")
        path = pathlib.Path(name)
        path.mkdir(parents=True, exist_ok=True)
        return path

    @staticmethod
    def count():
        value = os.environ.get("LAOSTEP_SLOTS")
        if value:
            return max(1, int(value))
        return max(1, (os.cpu_count() or 1) - SETTLING_CORES)

    def acquire(self):
        folder, count = self.folder(), self.count()
        while True:
            for index in range(count):
                handle = open(folder / f"slot{index:02d}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(SLOT_WAIT_S)

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def hand_over(self):
        """Closes this process's copy of the held slot. A child started with
        pass_fds=(fileno(),) keeps the lock until it ends."""
        if self.handle is not None:
            self.handle.close()
            self.handle = None

    def fileno(self):
        return self.handle.fileno()

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *_):
        self.release()


def environment(folder):
    """ngspice's start-up file: the sign-off command's, or one of our own."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def call(command, slot=True, **options):
    """Run a program to its end in a core slot, or without one when slot is
    False; returns its exit status and the CPU seconds of that process alone
    (with any children it waited for).

    The process is reaped with wait4, so the figure stays its own while other
    runs start and end beside it, which a RUSAGE_CHILDREN delta would not.
    """
    slot = slot and not os.environ.get(NO_SLOT)
    held = Slot().acquire() if slot else None
    try:
        process = subprocess.Popen(command, **options)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    finally:
        if held is not None:
            held.release()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, folder, log=None, slot=True):
    """Run one deck in batch mode; any error line or a non-zero exit raises.

    Returns the CPU seconds that this run took, even while others run beside it.
    """
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    log = pathlib.Path(log or deck.with_suffix(".log"))
    with open(log, "w") as stream:
        status, cpu = call(["ngspice", "-b", str(deck)], slot=slot, cwd=folder,
                           stdout=stream, stderr=subprocess.STDOUT,
                           env=environment(folder))
    text = log.read_text(errors="replace")
    match = ERROR.search(text)
    if status != 0 or match:
        reason = match.group(0).strip() if match else f"exit {status}"
        raise SpiceError(f"{deck.name}: {reason} (see {log})")
    return cpu


def read_wrdata(path, names):
    """ngspice wrdata: a time column before every vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def kit_cells(names, present="", library=None):
    """Subcircuits of the kit's standard cells, except those already in `present`."""
    library = pathlib.Path(library or KIT_CELLS)
    text = library.read_text()
    blocks = []
    for name in names:
        if re.search(rf"^\.subckt\s+{name}\s", present, re.MULTILINE | re.IGNORECASE):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SpiceError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuit name -> (ports, body lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def _device_nodes(words, known):
    """Nodes of one instance line and the subcircuit it calls, if known."""
    kind = words[0][0].lower()
    if kind in "rcl":
        return words[1:3], None
    if kind in "vibe":
        return words[1:3], None
    if kind != "x":
        return [], None
    names = [word for word in words[1:] if "=" not in word]
    model = names[-1].lower()
    return names[:-1], (model if model in known else None)


def node_names(text, top, skip=()):
    """Every circuit node below subcircuit `top`, as ngspice names them.

    Nodes inside instances whose path starts with one of `skip` are left
    out, and so are the ports of `top`, which the deck names itself.
    """
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise SpiceError(f"no subcircuit {top}")
    found = []

    def walk(name, path, mapping):
        ports, body = circuits[name]
        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            nodes, child = _device_nodes(words, circuits)
            for node in nodes:
                if node not in mapping and node != "0":
                    mapping[node] = f"{path}{node}".lower()
                    found.append(mapping[node])
            if child is not None:
                instance = f"{path}{words[0].lower()}."
                if any(instance.startswith(prefix) for prefix in skip):
                    continue
                child_ports = circuits[child][0]
                if len(child_ports) != len(nodes):
                    raise SpiceError(f"{words[0]}: {len(nodes)} nodes for {child}")
                walk(child, instance, {port: mapping.get(node, node)
                                        for port, node in zip(child_ports, nodes)})

    ports = circuits[top.lower()][0]
    walk(top.lower(), "", {port: port for port in ports})
    return sorted(set(found))
