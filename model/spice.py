# ----------------------------------------------------------------------------
# spice.py   ngspice runs for the fits and the loop bench
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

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


class SpiceError(Exception):
    pass


def environment(folder):
    """ngspice's start-up file: the sign-off command's, or one of our own."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(INIT_LINES) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def call(command, **options):
    """Run a program to its end; returns its exit status and the CPU seconds
    of that process alone (with any children it waited for).

    The process is reaped with wait4, so the figure stays its own while other
    runs start and end beside it, which a RUSAGE_CHILDREN delta would not.
    """
    process = subprocess.Popen(command, **options)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, folder, log=None):
    """Run one deck in batch mode; any error line or a non-zero exit raises.

    Returns the CPU seconds that this run took, even while others run beside it.
    """
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    log = pathlib.Path(log or deck.with_suffix(".log"))
    with open(log, "w") as stream:
        status, cpu = call(["ngspice", "-b", str(deck)], cwd=folder,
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
