#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_state.py   Saved register state of pll_logic for loop runs
# ----------------------------------------------------------------------------
"""Builds benches/loop_logic.sv with the flop list of the RTL and checks the
state files and simulator logs of the runs that use it.

The list comes from Yosys (read_slang, proc) at every build, so a flop added
to the RTL is never left out, and a storage cell that has no Icarus name
stops the build. Generated files go into the run folder.
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "loop_logic.sv"
LOGIC = "pll_logic"
TOP = "loop_logic"
INSTANCE = "u_logic"

INCLUDE = "logic_state.svh"
LIST = "logic_state.flops"
SCRIPT = "logic_state.ys"
NETLIST = "logic_state.json"
HEADER = "pll_logic_state"

STORAGE = {
    "$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce",
    "$aldff", "$aldffe", "$dffsr", "$dffsre", "$ff",
    "$dlatch", "$adlatch", "$dlatchsr", "$sr",
}
MEMORY = {
    "$mem", "$mem_v2", "$memrd", "$memrd_v2", "$memwr", "$memwr_v2",
    "$meminit", "$meminit_v2",
}

SCOPE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])*\Z")
VARIABLE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
BINARY = re.compile(r"[01]+\Z")

# ngspice lower-cases the strings of a .model line and splits them at '='
# and blanks, so only these characters reach vvp unchanged.
PLAIN_PATH = re.compile(r"[a-z0-9_./-]+\Z")


class StateError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    name: str
    width: int
    source: str


# ----------------------------------------------------------------------------
# Flops from the RTL
# ----------------------------------------------------------------------------

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise StateError("no RTL under rtl/")
    return sources


def read_rtl(sources, folder, top=LOGIC):
    """Flops and ports of top, from a Yosys netlist written into folder."""
    if shutil.which("yosys") is None:
        raise StateError("yosys not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / SCRIPT
    netlist = folder / NETLIST
    paths = [str(Path(source).resolve()) for source in sources] + [str(netlist)]
    if any(re.search(r"[\s\"';]", path) for path in paths):
        raise StateError("a path with blanks, quotes or ';' cannot go into a Yosys script")
    script.write_text(f"read_slang --top {top} {' '.join(paths[:-1])}\nproc\n"
                      f"write_json {netlist}\n")
    netlist.unlink(missing_ok=True)
    run = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True,
                         cwd=ROOT)
    if run.returncode != 0 or not netlist.exists():
        raise StateError("yosys failed:\n" + run.stdout + run.stderr)
    modules = json.loads(netlist.read_text())["modules"]
    if top not in modules:
        raise StateError(f"yosys netlist has no module {top}")
    module = modules[top]
    return flops_of(module), ports_of(module)


def ports_of(module):
    return [(name, port["direction"], len(port["bits"]))
            for name, port in module["ports"].items()]


def source_line(where):
    """File and line of a Yosys src attribute, the file relative to the project."""
    match = re.match(r"(.*?):(\d+)", where)
    if not match:
        return where
    path = (ROOT / match.group(1)).resolve()
    if path.is_relative_to(ROOT):
        path = path.relative_to(ROOT)
    return f"{path}:{match.group(2)}"


def hierarchical_name(netname, net):
    parts = net["attributes"].get("hdlname", netname).split(" ")
    if not all(SCOPE.match(part) for part in parts[:-1]) or not VARIABLE.match(parts[-1]):
        raise StateError(f"flop {netname} has no plain Icarus name")
    return ".".join(parts)


def flops_of(module):
    nets = module["netnames"]
    owners = {}
    for netname, net in nets.items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                owners.setdefault(bit, []).append((netname, index))

    registered = {}
    sources = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        where = cell["attributes"].get("src", "?")
        if kind in MEMORY:
            raise StateError(f"memory {cell_name} ({where}) cannot be saved")
        if not kind.startswith("$") or kind.startswith("$_"):
            raise StateError(f"cell {cell_name} of type {kind} ({where}) is not a "
                             "word-level cell, so its state is unknown")
        if kind not in STORAGE:
            continue
        for bit in cell["connections"]["Q"]:
            names = owners.get(bit, [])
            if len(names) != 1:
                listed = ", ".join(name for name, _ in names) or "no public name"
                raise StateError(f"flop {cell_name} ({where}) drives {listed}")
            netname, index = names[0]
            if index in registered.setdefault(netname, set()):
                raise StateError(f"{netname}[{index}] has two drivers")
            registered[netname].add(index)
            sources.setdefault(netname, set()).add(source_line(where))

    flops = []
    for netname, indices in registered.items():
        width = len(nets[netname]["bits"])
        if len(indices) != width:
            raise StateError(f"{netname} is registered in {len(indices)} of {width} bits")
        flops.append(Flop(hierarchical_name(netname, nets[netname]), width,
                          " ".join(sorted(sources[netname]))))
    if not flops:
        raise StateError("no flops found")
    return sorted(flops, key=lambda flop: flop.name)


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def offsets(flops):
    positions = []
    total = 0
    for flop in flops:
        positions.append(total)
        total += flop.width
    return positions, total


def include_text(flops):
    positions, total = offsets(flops)
    lines = [
        "// " + "-" * 76,
        f"// {INCLUDE}   Flops of {LOGIC}, written by logic_state.py",
        "// " + "-" * 76,
        "",
        f"localparam int STATE_FLOPS = {len(flops)};",
        f"localparam int STATE_BITS  = {total};",
        "",
        "logic [STATE_BITS-1:0] saved;",
        "",
    ]

    for function, values in (("state_name", [f'"{flop.name}"' for flop in flops]),
                             ("state_width", [str(flop.width) for flop in flops]),
                             ("state_offset", [str(position) for position in positions])):
        kind = "string" if function == "state_name" else "int"
        default = '""' if kind == "string" else "-1"
        lines.append(f"function automatic {kind} {function}(input int index);")
        lines.append("  case (index)")
        lines += [f"    {index:<4}: return {value};" for index, value in enumerate(values)]
        lines.append(f"    default: return {default};")
        lines.append("  endcase")
        lines.append("endfunction")
        lines.append("")

    lines.append("task force_state;")
    for flop, position in zip(flops, positions):
        top_bit = position + flop.width - 1
        lines.append(f"  force {INSTANCE}.{flop.name} = saved[{top_bit}:{position}];")
    lines.append("endtask")
    lines.append("")

    lines.append("task release_state;")
    lines += [f"  release {INSTANCE}.{flop.name};" for flop in flops]
    lines.append("endtask")
    lines.append("")

    lines.append("task strobe_state(input int file, input longint time_ps);")
    lines.append(f'  $fstrobe(file, "{HEADER} flops %0d time_ps %0d", STATE_FLOPS, time_ps')
    lines += [f'    , "\\n{flop.name} %b", {INSTANCE}.{flop.name}' for flop in flops]
    lines.append("  );")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def write_list(flops, path):
    rows = [f"{flop.name:<28} {flop.width:>3}  {flop.source}" for flop in flops]
    Path(path).write_text("\n".join(rows) + "\n")


def read_list(folder):
    path = Path(folder) / LIST
    if not path.exists():
        raise StateError(f"{path}: no flop list, run the build first")
    flops = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(None, 2)
        if len(fields) != 3 or not fields[1].isdigit():
            raise StateError(f"{path}:{number}: not a flop line")
        flops.append(Flop(fields[0], int(fields[1]), fields[2]))
    if not flops:
        raise StateError(f"{path}: empty flop list")
    return flops


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def image_ports(image, kind=TOP):
    """Ports of the one scope of type kind in a vvp image, and the root modules."""
    scope = re.compile(r'^S_0x[0-9a-f]+ \.scope module, "([^"]+)" "([^"]+)" [0-9 ]+(, .*)?;$')
    port = re.compile(r'^\s+\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "([^"]+)";$')
    found = []
    roots = []
    current = None
    for line in Path(image).read_text().splitlines():
        match = scope.match(line)
        if match:
            current = [] if match.group(2) == kind else None
            if current is not None:
                found.append(current)
            if match.group(3) is None:
                roots.append(match.group(2))
            continue
        match = port.match(line)
        if match and current is not None:
            current.append((match.group(3), match.group(1).lower(), int(match.group(2))))
    if len(found) != 1:
        raise StateError(f"{image}: {len(found)} scopes of type {kind}")
    return found[0], roots


def build(run, output, extra_sources=(), top=TOP):
    """Writes the include and the flop list into run and compiles the image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise StateError(f"{tool} not found")
    run = Path(run).resolve()
    output = Path(output).resolve()
    sources = rtl_sources()
    flops, ports = read_rtl(sources, run)
    (run / INCLUDE).write_text(include_text(flops))
    write_list(flops, run / LIST)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-I", str(run), "-I", str(WRAPPER.parent),
               "-o", str(output),
               str(WRAPPER), *map(str, extra_sources), *map(str, sources)]
    compile_step = subprocess.run(command, capture_output=True, text=True)
    if compile_step.returncode != 0 or not output.exists():
        raise StateError("iverilog failed:\n" + compile_step.stderr)

    # The d_cosim instance lines of pll_logic must fit the wrapper unchanged
    wrapper_ports, roots = image_ports(output)
    if wrapper_ports != ports:
        raise StateError(f"{TOP} ports differ from those of {LOGIC}")
    if top == TOP and roots != [TOP]:
        raise StateError(f"{output}: root modules {roots}, not {TOP} alone")
    return flops


# ----------------------------------------------------------------------------
# State files
# ----------------------------------------------------------------------------

def read_state(path, flops):
    """Time and values of a state file; the same rules as the wrapper's loader."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if (len(header) != 5 or header[0] != HEADER or header[1] != "flops"
            or header[3] != "time_ps" or not header[2].isdigit() or not header[4].isdigit()):
        raise StateError(f"{path}: no state header")
    if int(header[2]) != len(flops):
        raise StateError(f"{path} holds {header[2]} flops, the logic has {len(flops)}")
    if len(lines) != len(flops) + 1:
        raise StateError(f"{path}: {len(lines) - 1} flop lines for {len(flops)} flops")

    values = {}
    for number, (line, flop) in enumerate(zip(lines[1:], flops), 2):
        fields = line.split()
        if len(fields) != 2:
            raise StateError(f"{path}: line {number} is not a name and a value")
        name, value = fields
        if name != flop.name:
            raise StateError(f"{path}: line {number} holds {name} where {flop.name} was expected")
        if len(value) != flop.width:
            raise StateError(f"{path}: {name} has {len(value)} bits, not {flop.width}")
        if not BINARY.match(value):
            raise StateError(f"{path}: {name} = {value} is not binary")
        values[name] = value
    return int(header[4]), values


def model_line(image, load=None, dump=None, dump_ps=None, name="logic"):
    """d_cosim model line of the wrapper for a load, a dump, both or neither."""
    if (dump is None) != (dump_ps is None):
        raise StateError("a dump needs both a file and a time")
    arguments = [str(image)]
    if load is not None:
        arguments.append(f"+state_load+{load}")
    if dump is not None:
        if int(dump_ps) <= 0:
            raise StateError("the dump time must be positive")
        arguments += [f"+state_dump+{dump}", f"+state_dump_ps+{int(dump_ps)}"]
    for path in (image, load, dump):
        if path is not None and not PLAIN_PATH.match(str(path)):
            raise StateError(f"{path}: d_cosim passes only lower-case letters, digits "
                             "and _ . / - through unchanged")
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    return f'.model {name} d_cosim simulation="ivlng" sim_args=[{quoted}]'


def confirm(log_text, flops, load=None, dump=None):
    """Checks a simulator log for the wrapper's load and dump lines."""
    lines = log_text.splitlines()
    errors = [line for line in lines if "loop_logic: error" in line]
    if errors:
        raise StateError(errors[0].strip())

    if load is not None:
        expected = f"loop_logic: loaded {len(flops)} flops from {load}"
        found = sum(1 for line in lines if line.strip() == expected)
        if found != 1:
            raise StateError(f"{found} lines '{expected}' in the log, not one")

    if dump is not None:
        pattern = re.compile(rf"^loop_logic: wrote {len(flops)} flops to {re.escape(str(dump))} "
                             r"at (\d+) ps$")
        times = [int(match.group(1)) for match in map(pattern.match, map(str.strip, lines))
                 if match]
        if len(times) != 1:
            raise StateError(f"{len(times)} dump lines for {dump} in the log, not one")
        time_ps, _ = read_state(dump, flops)
        if time_ps != times[0]:
            raise StateError(f"{dump} was taken at {time_ps} ps, the log says {times[0]} ps")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Saved register state of pll_logic")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="write the flop list and compile the wrapper")
    command.add_argument("--run", required=True, help="run folder for generated files")
    command.add_argument("--output", required=True, help="vvp image to write")

    command = commands.add_parser("model", help="print the d_cosim model line")
    command.add_argument("--image", required=True)
    command.add_argument("--load", help="state file to start from")
    command.add_argument("--dump", help="state file to write")
    command.add_argument("--dump-ps", type=int, help="dump time in ps")
    command.add_argument("--name", default="logic", help="model name")

    command = commands.add_parser("check", help="check a state file against the flop list")
    command.add_argument("--run", required=True)
    command.add_argument("file")

    command = commands.add_parser("confirm", help="check a simulator log for the load and dump")
    command.add_argument("--run", required=True)
    command.add_argument("--log", required=True)
    command.add_argument("--load")
    command.add_argument("--dump")

    command = commands.add_parser("flops", help="list the flops of the RTL")
    command.add_argument("--run", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            flops = build(arguments.run, arguments.output)
            print(f"{arguments.output}: {len(flops)} flops, "
                  f"{sum(flop.width for flop in flops)} bits")
        elif arguments.command == "model":
            print(model_line(arguments.image, arguments.load, arguments.dump,
                             arguments.dump_ps, arguments.name))
        elif arguments.command == "check":
            time_ps, values = read_state(arguments.file, read_list(arguments.run))
            print(f"{arguments.file}: {len(values)} flops at {time_ps} ps")
        elif arguments.command == "confirm":
            if arguments.load is None and arguments.dump is None:
                raise StateError("give --load, --dump or both")
            log = Path(arguments.log)
            if not log.is_file():
                raise StateError(f"{log}: no such file")
            confirm(log.read_text(errors="replace"), read_list(arguments.run),
                    arguments.load, arguments.dump)
            print(f"{log}: state " + " and ".join(
                word for word, path in (("loaded", arguments.load), ("written", arguments.dump))
                if path is not None))
        else:
            flops, _ = read_rtl(rtl_sources(), arguments.run)
            for flop in flops:
                print(f"{flop.name:<28} {flop.width:>3}  {flop.source}")
    except (StateError, OSError) as error:
        print(f"logic_state: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
