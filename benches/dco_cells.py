import re
from pathlib import Path

from dco_deck import UNITS
from netlist import instance_model, subckt_body

ROOT = Path(__file__).resolve().parent.parent


def read_cell(name):
    return (ROOT / "cells" / f"{name}.sp").read_text()


# CORE VARIANTS

def sensed_core(text):
    """dco_core with its starve node split between the ring and the two DACs.

    The DACs' side comes out as an extra last port, dacout, so the deck can put a 0 V ammeter between
    istarve and dacout and read the DAC current that the starve diode carries.
    """
    ports, body = subckt_body(text, "dco_core")
    if "istarve" not in ports:
        raise ValueError("dco_core has no istarve port")
    lines = [".subckt dco_core_sensed " + " ".join(ports + ["dacout"])]
    moved = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower().startswith("x") and instance_model(tokens) in ("dco_band_dac", "dco_fine_dac"):
            if "istarve" not in tokens:
                raise ValueError(f"{tokens[0]} does not reach istarve")
            tokens = ["dacout" if token == "istarve" else token for token in tokens]
            moved.append(instance_model(tokens))
        lines.append(" ".join(tokens))
    if sorted(moved) != ["dco_band_dac", "dco_fine_dac"]:
        raise ValueError(f"expected one band DAC and one fine DAC on istarve, found {moved}")
    lines.append(".ends dco_core_sensed")
    return "\n".join(lines) + "\n"


def starve_load(core_text, ring_text, fine_text=None, name="dco_core_dc"):
    """dco_core as its DACs see it without the ring's stages: the starve diode, its decap and the enable
    pull-up (off while en is high) take the place of the ring.

    The DACs' side of the starve node comes out as the extra port dacout, as in sensed_core, and the
    ring's outputs are dropped. With fine_text, the fine DAC is its per-cell copy from fine_cells, and
    each cell's output comes out as a port of its own.
    """
    ports, body = subckt_body(core_text, "dco_core")
    ring_ports, ring_body = subckt_body(ring_text, "dco_ring")
    extra = ["dacout"]
    lines = []
    rings = 0
    moved = []
    for line in body:
        tokens = line.split()
        model = instance_model(tokens) if tokens[0].lower().startswith("x") else ""
        if model == "dco_ring":
            rings += 1
            nets = dict(zip(ring_ports, tokens[1:1 + len(ring_ports)]))
            for device in ring_body:
                parts = device.split()
                if not parts[0].lower().startswith("x") or "fet" not in instance_model(parts):
                    continue
                drain, gate, source = parts[1:4]
                if "istarve" not in (drain, source) and not (gate == "istarve" and drain == source):
                    continue
                mapped = [nets.get(node, f"ring_{node}") for node in parts[1:5]]
                lines.append(" ".join([f"{parts[0]}_ring"] + mapped + parts[5:]))
            continue
        if model in ("dco_band_dac", "dco_fine_dac"):
            tokens = ["dacout" if token == "istarve" else token for token in tokens]
            moved.append(model)
            if model == "dco_fine_dac" and fine_text is not None:
                cells = [f"cell_{cell}" for cell in fine_cells(fine_text)[1]]
                names = [token for token in tokens if "=" not in token]
                tokens = names[:-1] + cells + ["dco_fine_dac_cells"] + [t for t in tokens if "=" in t]
                extra += cells
        lines.append(" ".join(tokens))
    if rings != 1 or sorted(moved) != ["dco_band_dac", "dco_fine_dac"]:
        raise ValueError("dco_core does not hold one ring and one band and one fine DAC on istarve")

    # a wire whose net only the ring used (vbn) would float without it
    devices = {token for line in lines if not line.lower().startswith("c") for token in line.split()[1:]}
    lines = [line for line in lines
             if not line.lower().startswith("c") or all(net in devices for net in line.split()[1:3])]
    used = {token for line in lines for token in line.split()[1:]}
    header = ".subckt " + name + " " + " ".join(port for port in ports + extra if port in used)
    return "\n".join([header] + lines + [f".ends {name}"]) + "\n"


def fine_cells(fine_text):
    """The fine DAC with an output port of its own for every current cell.

    Returns the subcircuit dco_fine_dac_cells, whose ports are those of dco_fine_dac followed by
    cell_NAME for each cell instance NAME on iout, and the list of those instance names in order.
    """
    ports, body = subckt_body(fine_text, "dco_fine_dac")
    if "iout" not in ports:
        raise ValueError("dco_fine_dac has no iout port")
    cells = []
    lines = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower().startswith("x") and "iout" in tokens[1:]:
            cells.append(tokens[0].lower())
            tokens = [f"cell_{tokens[0].lower()}" if token == "iout" else token for token in tokens]
        lines.append(" ".join(tokens))
    if len(cells) < 32:
        raise ValueError(f"only {len(cells)} current cells on the fine DAC's iout")
    header = ".subckt dco_fine_dac_cells " + " ".join(ports + [f"cell_{cell}" for cell in cells])
    return "\n".join([header] + lines + [".ends dco_fine_dac_cells"]) + "\n", cells


# TDC DUMMIES

def _section(body_text, title):
    """Device lines under the comment line '* TITLE' of a cell file, up to the next capitalised comment."""
    lines = body_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if line.strip().upper() == f"* {title}":
            start = index + 1
            break
    if start is None:
        raise ValueError(f"no section {title!r}")
    devices = []
    for line in lines[start:]:
        stripped = line.strip()
        if stripped.startswith("*") and stripped[1:].strip() and stripped[1:].strip() == stripped[1:].strip().upper():
            break
        if stripped.lower().startswith(".ends"):
            break
        if stripped and not stripped.startswith("*"):
            devices.append(stripped)
    return devices


def phase_dummies(tdc_text):
    """Subcircuits of one dummy TDC flop input and one dummy divider input, cut from the TDC's own dummies."""
    flop = [line for line in _section(tdc_text, "DUMMY FLOP INPUTS") if "p0" in line.split()[1:5]]
    divider = [line for line in _section(tdc_text, "DUMMY DIVIDER INPUTS") if "p1" in line.split()[1:5]]
    if not flop or not divider:
        raise ValueError("the TDC's dummy sections hold no devices on p0 or p1")
    text = [".subckt plevane_flop_dummy VDD VSS p"]
    text += [" ".join("p" if token == "p0" else token for token in line.split()) for line in flop]
    text += [".ends plevane_flop_dummy", ".subckt plevane_divider_dummy VDD VSS p"]
    text += [" ".join("p" if token == "p1" else token for token in line.split()) for line in divider]
    text += [".ends plevane_divider_dummy"]
    return "\n".join(text) + "\n"


# FINE DAC CELLS

def window_flops(fine_text):
    """The fine DAC's window drivers, with their switch-gate nets: [(instance, on net, off net)].

    A window driver is an instance whose subcircuit has on and off ports and no iout, that is, one that
    drives a current cell's switches rather than being one.
    """
    _, body = subckt_body(fine_text, "dco_fine_dac")
    flops = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or "fet" in instance_model(tokens):
            continue
        ports, _ = subckt_body(fine_text, instance_model(tokens))
        if "on" not in ports or "off" not in ports or "iout" in ports:
            continue
        nodes = tokens[1:1 + len(ports)]
        flops.append((tokens[0].lower(), nodes[ports.index("on")], nodes[ports.index("off")]))
    if not flops:
        raise ValueError("the fine DAC has no window drivers")
    return flops


def cell_roles(fine_text):
    """The fine DAC's current cells by role.

    Returns the thermometer cells in the order in which they turn on (th0 first), and the window cells
    as {pwm, trima, trimb, quarter}. A thermometer cell's on gate comes from the latch of its th input;
    the PWM cell is the window cell built like a thermometer unit, and the trims and the quarter LSB are
    told apart by their subcircuits' names, the trims in the order of the file.
    """
    _, body = subckt_body(fine_text, "dco_fine_dac")
    _, cells = fine_cells(fine_text)
    latch_of = {}
    for line in body:
        tokens = line.split()
        match = re.fullmatch(r"th(\d+)", tokens[1]) if len(tokens) > 2 else None
        if tokens[0].lower().startswith("x") and match:
            latch_of[tokens[2]] = int(match.group(1))
    thermometer = {}
    windows = []
    models = {}
    for line in body:
        tokens = line.split()
        name = tokens[0].lower()
        if name not in cells:
            continue
        model = instance_model(tokens)
        ports, _ = subckt_body(fine_text, model)
        if "on" not in ports:
            raise ValueError(f"current cell {name} has no on port")
        on_net = tokens[1 + ports.index("on")]
        models[name] = model
        if on_net in latch_of:
            thermometer[latch_of[on_net]] = name
        else:
            windows.append((name, on_net))
    if sorted(thermometer) != list(range(UNITS)):
        raise ValueError(f"found thermometer cells for {sorted(thermometer)}, expected 0..{UNITS - 1}")
    unit_model = models[thermometer[0]]
    roles = {}
    trims = [name for name, _ in windows if "trim" in models[name]]
    for name, _ in windows:
        if models[name] == unit_model:
            roles["pwm"] = name
        elif "trim" not in models[name]:
            roles["quarter"] = name
    if len(trims) == 2:
        roles["trima"], roles["trimb"] = trims
    if sorted(roles) != ["pwm", "quarter", "trima", "trimb"] or len(windows) != 4:
        raise ValueError(f"window cells not recognised: {windows}")
    return [thermometer[index] for index in range(UNITS)], roles


def window_nets(fine_text, roles):
    """The on and off gate nets of the pwm, trima, trimb and quarter cells, as each cell sees them."""
    _, body = subckt_body(fine_text, "dco_fine_dac")
    nets = {}
    for line in body:
        tokens = line.split()
        if tokens[0].lower() in roles.values():
            ports, _ = subckt_body(fine_text, instance_model(tokens))
            nets[tokens[0].lower()] = (f"xdco.xfine.{tokens[1 + ports.index('on')]}",
                                       f"xdco.xfine.{tokens[1 + ports.index('off')]}")
    return [nets[roles[role]] for role in ("pwm", "trima", "trimb", "quarter")]


# SUPPORT NETLISTS

def write_support(folder):
    """Writes the netlists that the decks include beside the signoff netlist: the phase dummies and the
    sensed and DC variants of dco_core."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "phase_dummies.sp").write_text(phase_dummies(read_cell("tdc")))
    core = read_cell("dco_core")
    (folder / "dco_core_sensed.sp").write_text(sensed_core(core))
    (folder / "dco_core_dc.sp").write_text(starve_load(core, read_cell("dco_ring")))
    fine = read_cell("dco_fine_dac")
    (folder / "dco_core_charge.sp").write_text(
        fine_cells(fine)[0] + starve_load(core, read_cell("dco_ring"), fine, "dco_core_charge"))
    return dict(plain=ROOT / "cells" / "dco_core.sp", sensed=folder / "dco_core_sensed.sp",
                dc=folder / "dco_core_dc.sp", charge=folder / "dco_core_charge.sp")
