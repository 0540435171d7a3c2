import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"


def device_lines(text):
    """Device lines with their continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line for line in lines if line[0].lower() == "x" or line[0].lower() == "m"]


def multiplier_mismatches(text):
    """Devices whose m has no equal mult, so that a mismatch run would give the array one draw."""
    wrong = []
    for line in device_lines(text):
        fields = dict(re.findall(r"\b(m|mult)=(\S+)", line))
        if "m" in fields and fields.get("mult") != fields["m"]:
            wrong.append(line.split()[0])
    return wrong


def test_mismatch_of_a_device_array_needs_mult():
    assert multiplier_mismatches("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8\n") == []
    assert multiplier_mismatches("xb d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=8\n") == ["xb"]
    assert multiplier_mismatches("xc d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n+ m=4 mult=2\n") == ["xc"]
    assert multiplier_mismatches("* xd d g s b sky130_fd_pr__nfet_01v8 m=4\n") == []


@pytest.mark.parametrize("cell", sorted(CELLS.glob("*.sp")), ids=lambda path: path.stem)
def test_every_array_of_a_cell_carries_mult(cell):
    assert multiplier_mismatches(cell.read_text()) == []


# STARVE BIAS STAND-INS
# The TDC benches copy the ring's starve diode, vbn branch and decaps into their own decks.

STARVE_DEVICES = ("xdiode", "xdecapp", "xmirror", "xdioden", "xdecapn")


def device_sizes(lines):
    """Model and size fields of each named device line, keyed by instance name."""
    sizes = {}
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() in STARVE_DEVICES:
            model = next(token for token in tokens[1:] if token.startswith("sky130_fd_pr__"))
            sizes[tokens[0].lower()] = (model, sorted(token for token in tokens if "=" in token))
    return sizes


def test_device_sizes_compare_by_model_and_size():
    ring = device_sizes(["xmirror vbn istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7"])
    assert device_sizes(["xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=200"]) == ring
    assert device_sizes(["xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7"]) != ring
    assert device_sizes(["xother a b c d sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7"]) == {}


@pytest.mark.parametrize("bench", ["benches/tdc.sp", "benches/tdc_sweep.py"])
def test_starve_stand_in_matches_the_ring(bench):
    root = CELLS.parent
    ring = device_sizes(device_lines((CELLS / "dco_ring.sp").read_text()))
    text = (root / bench).read_text()
    quoted = re.findall(r'"(x\w+ [^"]*)"', text) if bench.endswith(".py") else device_lines(text)
    stand_in = device_sizes(quoted)
    assert set(stand_in) == set(STARVE_DEVICES)
    assert stand_in == {name: ring[name] for name in STARVE_DEVICES}


# WIRE ON EVERY NET
# Every net of a cell carries its estimated wire as a capacitor, because a net with gates alone is not what
# layout gives and is stiff for ngspice at the cold fast corner. A cell's own ports are left to the level
# that routes them, and plevane_core, which holds every cell, checks those.

SUPPLIES = {"vdd", "vss", "0"}
KIT_CAPACITORS = ("sky130_fd_pr__cap_",)
KIT_LEAVES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")


def subcircuits(text):
    """Each subcircuit's ports, default parameters and body lines, keyed by lower-case name."""
    cells = {}
    current = None
    for line in device_lines_all(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1].lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError("an .ends without its .subckt")
            current = None
        elif current is None:
            raise ValueError(f"a line outside any subcircuit: {line}")
        else:
            cells[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def device_lines_all(text):
    """Every line with its continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def flat_devices(cells, name, nets=None, path=""):
    """(instance path, model, nodes) of every leaf device under cell name, nodes named from the top."""
    ports, body = cells[name]
    nets = nets if nets is not None else {port: port for port in ports}

    def net(node):
        node = node.lower()
        if node in nets:
            return nets[node]
        return node if node in SUPPLIES else path + node

    devices = []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "c":
            devices.append((path + tokens[0], "c", [net(tokens[1]), net(tokens[2])]))
        elif kind == "r":
            devices.append((path + tokens[0], "r", [net(tokens[1]), net(tokens[2])]))
        elif kind == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise ValueError(f"instance without nodes: {line}")
            model, nodes = positional[-1].lower(), [net(node) for node in positional[:-1]]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise ValueError(f"{tokens[0]} gives {len(nodes)} nodes to {model}'s {len(inner_ports)} ports")
                devices += flat_devices(cells, model, dict(zip(inner_ports, nodes)), f"{path}{tokens[0].lower()}.")
            elif model.startswith(KIT_LEAVES):
                devices.append((path + tokens[0], model, nodes))
            else:
                raise ValueError(f"{tokens[0]} names {model}, which is neither a cell nor a kit device")
        else:
            raise ValueError(f"unread line: {line}")
    return devices


def bare_nets(cells, name, ports=False):
    """Nets of the flattened cell that carry no capacitor, leaving out the supplies and, unless ports is
    set, the cell's own ports."""
    devices = flat_devices(cells, name)
    covered, nodes = set(), set()
    for _, model, pins in devices:
        nodes.update(pins)
        if model == "c" or model.startswith(KIT_CAPACITORS):
            covered.update(pins)
    skipped = SUPPLIES | (set() if ports else set(cells[name][0]))
    return sorted(nodes - covered - skipped)


def all_cells():
    cells = {}
    for path in sorted(CELLS.glob("*.sp")):
        for name, cell in subcircuits(path.read_text()).items():
            if name in cells:
                raise ValueError(f"subcircuit {name} is defined twice")
            cells[name] = cell
    return cells


PLANTED = """
.subckt inv a y VDD VSS
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inv
.subckt pair a y VDD VSS
xi1 a mid VDD VSS inv
xi2 mid y VDD VSS inv
cmid mid VSS 1f
.ends pair
"""


def test_a_bare_net_is_found():
    cells = subcircuits(PLANTED)
    assert bare_nets(cells, "pair") == []
    assert bare_nets(cells, "pair", ports=True) == ["a", "y"]
    bare = subcircuits(PLANTED.replace("cmid mid VSS 1f\n", ""))
    assert bare_nets(bare, "pair") == ["mid"]
    coupled = subcircuits(PLANTED.replace("cmid mid VSS 1f", "cmid mid a 1f"))
    assert bare_nets(coupled, "pair", ports=True) == ["y"]


def test_a_garbled_netlist_fails():
    with pytest.raises(ValueError):
        bare_nets(subcircuits(PLANTED.replace("xi2 mid y VDD VSS inv", "xi2 mid y VDD inv")), "pair")
    with pytest.raises(ValueError):
        bare_nets(subcircuits(PLANTED.replace("xi1 a mid VDD VSS inv", "xi1 a mid VDD VSS inverter")), "pair")
    with pytest.raises(ValueError):
        subcircuits(PLANTED.replace(".ends pair", ""))
    with pytest.raises(ValueError):
        bare_nets(subcircuits(PLANTED.replace("cmid", "lmid")), "pair")


@pytest.mark.parametrize("cell", sorted(path.stem for path in CELLS.glob("*.sp")))
def test_every_net_of_a_cell_carries_wire(cell):
    assert bare_nets(all_cells(), cell) == []
