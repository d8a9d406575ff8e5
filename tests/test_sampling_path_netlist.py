# ----------------------------------------------------------------------------
# test_sampling_path_netlist.py   Sampling path load matching and qualifier logic
# ----------------------------------------------------------------------------

import itertools
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# ============================================================================
# Netlist reading
# ============================================================================

def subcircuits(path):
    """Subcircuit name -> (ports, [(instance, nodes, cell, params)])."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() in "xc":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if words[0][0].lower() == "c":
                found[name][1].append((words[0], nodes[:2], "cap", {"value": nodes[2]}))
            else:
                found[name][1].append((words[0], nodes[:-1], nodes[-1], params))
    return found


def gate_loads(cells, top, node):
    """Gates (type, W, L) and capacitors on a node of top, through every level."""
    loads = Counter()

    def walk(name, mapping, prefix):
        for instance, nodes, cell, params in cells[name][1]:
            local = [mapping.get(n, prefix + n) for n in nodes]
            if cell == "cap":
                if node in local:
                    loads[("cap", params["value"])] += 1
            elif cell in (NFET, PFET, NFET + "_lvt", PFET + "_lvt"):
                if local[1] == node:
                    loads[(cell, params["w"], params["l"])] += 1
            elif cell in cells:
                walk(cell, dict(zip(cells[cell][0], local)), f"{prefix}{instance}.")

    walk(top, {}, "")
    return loads


# ============================================================================
# Switch-level evaluation of the qualifier's static gates
# ============================================================================

def settle(cells, top, inputs):
    """Logic levels of a static CMOS net, from the given node levels."""
    devices = []

    def walk(name, mapping, prefix):
        for instance, nodes, cell, params in cells[name][1]:
            local = [mapping.get(n, prefix + n) for n in nodes]
            if cell in (NFET, PFET):
                devices.append((cell, *local[:3]))
            elif cell in cells:
                walk(cell, dict(zip(cells[cell][0], local)), f"{prefix}{instance}.")

    walk(top, {}, "")
    levels = dict(inputs, vdd=1, vss=0)
    for _ in range(len(devices)):
        on = [(d, s) for kind, d, g, s in devices
              if g in levels and levels[g] == (1 if kind == NFET else 0)]
        changed = False
        for rail in (0, 1):
            reached = {"vdd" if rail else "vss"}
            grown = True
            while grown:
                grown = False
                for a, b in on:
                    for x, y in ((a, b), (b, a)):
                        if x in reached and y not in reached and y not in inputs:
                            reached.add(y)
                            grown = True
            for net in reached - {"vdd", "vss"}:
                if levels.get(net) != rail:
                    levels[net] = rail
                    changed = True
        if not changed:
            return levels
    raise AssertionError("the qualifier gates do not settle")


def qualifier_subckt(cells):
    """A top cell holding only the qualifier's output gates, with their nodes."""
    keep = {"xmqn", "xeo", "xlo", "xlon"}
    ports, instances = cells["sampling_path"]
    chosen = [i for i in instances if i[0] in keep]
    assert {i[0] for i in chosen} == keep
    return dict(cells, qualifier=(["vdd", "vss"], chosen))


@pytest.fixture(scope="module")
def cells():
    return subcircuits(ROOT / "ip" / "sampling_path.sp")


# ============================================================================
# Tests
# ============================================================================

def test_taps_and_replica_carry_the_same_gates(cells):
    # The window pick-off on rp (xwq) has its copy on taps inside tapbuf.
    tapbuf = subcircuits(ROOT / "ip" / "tapbuf.sp")
    taps = gate_loads(cells, "sampling_path", "taps") + gate_loads(tapbuf, "tapbuf", "taps")
    taps = Counter({k: v for k, v in taps.items() if k[0] != "cap"})
    replica = Counter({k: v for k, v in gate_loads(cells, "sampling_path", "rp").items()
                       if k[0] != "cap"})
    assert taps == replica
    assert taps


@pytest.mark.parametrize("tap, copy", [("tpn", "rpn"), ("tpd", "rpd"), ("tpen", "rpen"), ("tpe", "rpe")])
def test_pick_off_chain_and_its_copy_match(cells, tap, copy):
    assert gate_loads(cells, "sampling_path", tap) == gate_loads(cells, "sampling_path", copy)


def test_sub_sampling_flops_read_taps_on_the_window_edges(cells):
    flops = {i[0]: i[1] for i in cells["sampling_path"][1] if i[2] == "sampling_path_flop"}
    assert flops["xqe"][2:4] == ["tpd", "wa"]
    assert flops["xql"][2:4] == ["tpe", "wb"]
    assert flops["xqa"][2:4] == ["wina", "ck"]
    assert flops["xqb"][2:4] == ["winb", "ck"]


@pytest.mark.parametrize("qa, qb", list(itertools.product((0, 1), repeat=2)))
def test_sampling_mode_reads_the_divider_window(cells, qa, qb):
    table = qualifier_subckt(cells)
    for te, tl in itertools.product((0, 1), repeat=2):
        levels = settle(table, "qualifier", {"modeq": 0, "qa": qa, "qb": qb, "te": te, "tl": tl})
        assert (levels["early"], levels["late"]) == (1 - qa, qb)


@pytest.mark.parametrize("te, tl, early, late", [
    (0, 1, 0, 0),   # low at wa, high at wb: inside
    (1, 1, 0, 1),   # already high at wa: the ring leads
    (0, 0, 1, 0),   # still low at wb: the ring lags
    (1, 0, 1, 0),   # falling edge inside the window
])
def test_sub_sampling_reads_taps(cells, te, tl, early, late):
    table = qualifier_subckt(cells)
    # the divider window's flops read inside in sub-sampling
    levels = settle(table, "qualifier", {"modeq": 1, "qa": 1, "qb": 0, "te": te, "tl": tl})
    assert (levels["early"], levels["late"]) == (early, late)
