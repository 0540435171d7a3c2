import os
import re
from collections import namedtuple
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from netlist import logical_lines, subckt_body  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NSEL_OF_N = {12: 0, 14: 1, 16: 2}
BANDS = 128
UNITS = 31
N_TABLE = 16

# The loop deck's absolute tolerances: a fifth less run time for 0.03 % of frequency (ci_run_time.rst).
TOLERANCES = "abstol=1e-10 vntol=1e-4 chgtol=1e-13"

# Estimated wire on each phase, as in plevane_core: 15 fF to the TDC and divider, 50 fF to the PHY driver.
WIRE_TDC = "15f"
WIRE_PHY = "50f"


class SimulationError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=int(os.environ.get("SIGNOFF_SEED", "0") or 0),
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set; run through signoff") from None


# FINE WORD

def fine_codes(fine, n):
    """DAC codes for fine word F at ratio N with no fraction and no step: (units, m, j, u)."""
    if not 0 <= fine <= 255 or int(fine) != fine:
        raise ValueError(f"fine word {fine} is outside 0..255")
    if n not in NSEL_OF_N:
        raise ValueError(f"ratio {n} is not one of {sorted(NSEL_OF_N)}")
    units, k = fine >> 3, fine & 7
    m = (k * n + 4) >> 3
    return units, m, 8 + k * n - 8 * m, n // 2


def code_levels(band, fine, n):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    units, m, j, u = fine_codes(fine, n)
    levels = {f"b{bit}": band >> bit & 1 for bit in range(7)}
    levels.update({f"th{index}": int(index < units) for index in range(UNITS)})
    levels.update({f"m{bit}": m >> bit & 1 for bit in range(4)})
    levels.update({f"j{bit}": j >> bit & 1 for bit in range(5)})
    levels.update({f"u{bit}": u >> bit & 1 for bit in range(5)})
    levels.update(nsel1=NSEL_OF_N[n] >> 1 & 1, nsel0=NSEL_OF_N[n] & 1)
    return levels


# NETLIST TEXT

def instance_model(tokens):
    """The subcircuit that an x instance line calls (parameters come after it)."""
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower()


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


# DECK PARTS

def read_cell(name):
    return (ROOT / "cells" / f"{name}.sp").read_text()


def header_lines(env, title, core_file):
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {core_file}",
    ]


def static_drivers(levels, vdd, shared=True):
    """Code bits from DC levels through kit buffers, as the logic's output cells drive them.

    Returns the lines and the net of each bit. A held level has no edge, so by default every bit at one
    level shares one buffer, which saves some 200 transistors of evaluation at every time step.
    """
    if not shared:
        lines = []
        for node, level in levels.items():
            lines += [f"vdrv_{node} {node}_s 0 {vdd if level else 0}",
                      f"xdrv_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]
        return lines, {node: node for node in levels}
    lines = [f"vlevel_high level_high_s 0 {vdd}", "vlevel_low level_low_s 0 0",
             "xlevel_high level_high_s 0 0 vdd vdd level_high sky130_fd_sc_hd__buf_1",
             "xlevel_low level_low_s 0 0 vdd vdd level_low sky130_fd_sc_hd__buf_1"]
    return lines, {node: "level_high" if level else "level_low" for node, level in levels.items()}


CORE_MODELS = dict(plain="dco_core", sensed="dco_core_sensed", dc="dco_core_dc", charge="dco_core_charge")


def core_instance(cores, nets, variant, ld="fb", ck="k4", state=("s43", "s42", "s41", "s40")):
    """dco_core as it stands (plain), with an ammeter on its DACs (sensed), or with only the ring's
    starve diode behind the ammeter (dc). The ports are taken from the variant's own .subckt line."""
    model = CORE_MODELS[variant]
    ports, _ = subckt_body(Path(cores[variant]).read_text(), model)
    fixed = dict(VDD="vdd", VSS="0", en=nets.get("dco_en", "dco_en"), ld=ld, ck=ck,
                 s3=state[0], s2=state[1], s1=state[2], s0=state[3])
    nodes = [fixed.get(port, nets.get(port, port)) for port in ports]
    lines = [f"xdco {' '.join(nodes)} {model}"]
    if variant != "plain":
        lines.append("vsense istarve dacout 0")
    return lines


def phase_lines():
    """Phase buffers with the loads of plevane_core; the real divider inputs sit on p0 and p4."""
    lines = []
    for i in range(8):
        lines += [
            f"xbuf{i} vdd 0 r{i} p{i} phase_buf",
            f"cwire{i} p{i} 0 {WIRE_TDC}",
            f"cphy{i} p{i} 0 {WIRE_PHY}",
            f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16",
            f"xflopa{i} vdd 0 p{i} plevane_flop_dummy",
            f"xflopb{i} vdd 0 p{i} plevane_flop_dummy",
        ]
        if i not in (0, 4):
            lines.append(f"xdivin{i} vdd 0 p{i} plevane_divider_dummy")
    return lines


def divider_lines(nets):
    nsel = f"{nets.get('nsel1', 'nsel1')} {nets.get('nsel0', 'nsel0')}"
    return ["xdiv2 vdd 0 p0 d2 d2b div_tspc2",
            f"xdiv vdd 0 d2 p4 {nsel} s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68"]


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


Run = namedtuple("Run", "name band fine n step control")


def session_drivers(levels, vdd):
    """Code bits from DC levels through kit buffers, as the logic's output cells drive them, for a
    session of runs with levels[i] in run i.

    Bits with the same level in every run share one source and buffer, which saves some 200 transistors
    of evaluation at every time step against a buffer per bit. Returns the lines, the net of each bit,
    and the level of each source that changes, run by run.
    """
    patterns = {}
    for node in levels[0]:
        patterns.setdefault(tuple(level[node] for level in levels), []).append(node)
    lines, nets, changing = [], {}, {}
    for index, (pattern, nodes) in enumerate(sorted(patterns.items())):
        if len(set(pattern)) == 1:
            net = "level_high" if pattern[0] else "level_low"
        else:
            net = f"level_{index}"
            changing[f"v{net}"] = [vdd if level else 0 for level in pattern]
        lines += [f"v{net} {net}_s 0 {vdd if pattern[0] else 0}",
                  f"x{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1"]
        nets.update({node: net for node in nodes})
    return lines, nets, changing


def ring_session(env, cores, runs, variant="plain", saves=("v(p0)",), start=None, title=None):
    """The DCO with static codes (bias, dco_core, phase buffers and loads, and the divider) for several
    runs in one ngspice session, which reads and expands the netlist once.

    Each run alters the code sources, solves its own operating point with fb held high, so that the DAC
    latches take the codes before the run starts, and with one ring node pair kicked, and writes
    NAME.raw. start adds node voltages to the operating point.
    """
    vdd = env["vdd"]
    levels = []
    for run in runs:
        level = code_levels(run.band, run.fine, run.n)
        level.update(dco_en=1, bias_en=1)
        levels.append(level)
    drivers, nets, changing = session_drivers(levels, vdd)
    initial = {"v(fb)": vdd, "v(r0)": 0, "v(r4)": vdd}
    initial.update(start or {})
    first = runs[0]
    lines = header_lines(env, title or f"plevane DCO at band {first.band}, F = {first.fine}, N = {first.n}",
                         cores[variant])
    lines += [
        f".include {env['folder'] / 'phase_dummies.sp'}",
        f".options method=trap klu {TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *core_instance(cores, nets, variant),
        *phase_lines(),
        *divider_lines(nets),
        # Mismatch is drawn device by device in the order of the deck, and sessions differ in their
        # number of code buffers, so the buffers come last to give every session the same sample.
        *drivers,
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in initial.items()),
        ".control",
        "set num_threads=1",
    ]
    for index, run in enumerate(runs):
        lines += [f"alter {source} dc = {values[index]}" for source, values in changing.items()]
        lines += ["delete all", "save v(d2) " + " ".join(saves), *run.control, f"write {run.name}.raw",
                  "destroy all"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def count_stops(edges, stop_limit, node="d2", vdd=1.8):
    """Control lines that run until p0 has risen at least edges times, or to stop_limit.

    d2 toggles on every rise of p0, so k rises of d2 mark at least 2k - 1 rises of p0.
    """
    rises = int(np.ceil((edges + 1) / 2))
    half = vdd / 2

    # A stop on a node before the run starts makes ngspice keep every vector, so the first stop is on
    # time alone.
    def control(step):
        lines = ["stop when time > 1e-12", f"tran {step} {stop_limit:.4e} 0 {step}",
                 "delete all", f"stop when v({node}) < {half}", "resume"]
        for count in range(rises):
            lines += ["delete all", f"stop when v({node}) > {half}", "resume"]
            if count < rises - 1:
                lines += ["delete all", f"stop when v({node}) < {half}", "resume"]
        return lines
    return control


# NGSPICE

ERROR_MARKS = ("error", "fatal")


def check_log(log_text, returncode, deck):
    # The kit's poly resistors raise "out of range for ^" in their body terms on some Newton iterations of
    # the operating point, which gmin stepping then completes; a failed run shows other lines as well.
    failed = [line for line in log_text.splitlines()
              if (line.lower().startswith(ERROR_MARKS) and "out of range for ^" not in line)
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {failed[:3] or returncode}")


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("{name}", name))
    log = open(folder / f"{name}.log", "w")
    job = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, log, job


def finish(folder, started, raw=True):
    name, log, job = started
    job.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    check_log(text, job.returncode, folder / f"{name}.sp")
    if not raw:
        return None
    path = folder / f"{name}.raw"
    if not path.exists():
        raise SimulationError(f"ngspice wrote no waveform for {folder / name}.sp")
    return measure.read_raw(path)


def run_all(folder, decks, parallel=2):
    """Runs {name: text} decks, parallel at a time, and returns their waveforms by name."""
    names = list(decks)
    waves = {}
    for first in range(0, len(names), parallel):
        batch = [start(folder, name, decks[name]) for name in names[first:first + parallel]]
        for started in batch:
            waves[started[0]] = finish(folder, started)
    return waves


def run_sessions(folder, sessions, parallel=2):
    """Runs {session: (text, [run names])}, parallel sessions at a time, and returns every run's
    waveform by its name."""
    names = list(sessions)
    for name in names:
        for run in sessions[name][1]:
            (folder / f"{run}.raw").unlink(missing_ok=True)
    waves = {}
    for first in range(0, len(names), parallel):
        batch = [start(folder, name, sessions[name][0]) for name in names[first:first + parallel]]
        for started in batch:
            finish(folder, started, raw=False)
            for run in sessions[started[0]][1]:
                path = folder / f"{run}.raw"
                if not path.exists():
                    raise SimulationError(f"ngspice wrote no waveform for run {run} of {folder / started[0]}.sp")
                waves[run] = measure.read_raw(path)
    return waves


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# RUNNING STATE

# The operating point leaves every stage's starved supplies at the rails, because the ring stands still,
# and once it runs they settle some 0.15 V inside them. Their charge reaches istarve through the starve
# gates, and the ring then runs up to 1.9 % fast and settles with the starve node's pole. Starting them
# at this share of their running shift cancels that kick (tt, band 41, F = 0: first divider cycle 0.06 %
# fast against 0.57 %, and -0.25 % with no share taken off).
START_SHARE = 0.69


def stage_supplies(core_text, ring_text):
    """Every ring stage's starved supplies [(vp, vn)] as a deck with dco_core as xdco names them: the
    drains of the stage devices whose gates are istarve and vbn."""
    _, core_body = subckt_body(core_text, "dco_core")
    rings = [line.split()[0].lower() for line in core_body
             if line.split()[0].lower().startswith("x") and instance_model(line.split()) == "dco_ring"]
    if len(rings) != 1:
        raise ValueError(f"dco_core holds {len(rings)} rings")
    _, ring_body = subckt_body(ring_text, "dco_ring")
    defined = {line.split()[1].lower() for line in logical_lines(ring_text) if line.split()[0].lower() == ".subckt"}
    supplies = []
    for line in ring_body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or instance_model(tokens) not in defined:
            continue
        ports, body = subckt_body(ring_text, instance_model(tokens))
        nets = dict(zip(ports, tokens[1:1 + len(ports)]))
        if nets.get("istarve") != "istarve" or nets.get("vbn") != "vbn":
            continue
        drains = {}
        for device in body:
            parts = device.split()
            if parts[0].lower().startswith("x") and "fet" in instance_model(parts) and parts[2] in ("istarve", "vbn"):
                drains.setdefault(parts[2], []).append(parts[1])
        if any(len(drains.get(gate, [])) != 1 for gate in ("istarve", "vbn")):
            raise ValueError(f"stage {tokens[0]} lacks one starve device on each of istarve and vbn")
        prefix = f"xdco.{rings[0]}.{tokens[0].lower()}"
        supplies.append((f"{prefix}.{drains['istarve'][0]}", f"{prefix}.{drains['vbn'][0]}"))
    if not supplies:
        raise ValueError("dco_ring holds no starved stages")
    return supplies


class SupplyShift:
    """Running shift (dp below VDD, dn above ground) of the stage supplies against the starve current,
    from the runs so far.

    The shift falls as the current rises: from 0.23 to 1.14 mA at tt dp went about as I^-0.42 and dn as
    I^-0.28, and ss gave some 10 % less. Before any run the law is that of tt. A run scales it, and two
    runs at least 30 % apart in current give a power law of their own.
    """

    PRIOR = (0.5e-3, 0.148, 0.162)
    POWERS = (-0.42, -0.28)
    SPAN = 1.3

    def __init__(self):
        self.points = []

    def add(self, current, dp, dn):
        if not (current > 0 and dp > 0 and dn > 0):
            raise SimulationError(f"running shift of {dp:.4f} V and {dn:.4f} V at {current * 1e6:.1f} uA")
        self.points.append((current, dp, dn))

    def __call__(self, current):
        if not self.points:
            return self._scaled(self.PRIOR, current)
        nearest = sorted(self.points, key=lambda point: abs(np.log(point[0] / current)))
        wide = [point for point in nearest[1:] if max(point[0], nearest[0][0]) / min(point[0], nearest[0][0])
                >= self.SPAN]
        if not wide:
            return self._scaled(nearest[0], current)
        (i1, p1, n1), (i2, p2, n2) = sorted([nearest[0], wide[0]])
        x = np.log(current / i1) / np.log(i2 / i1)
        return float(p1 * (p2 / p1) ** x), float(n1 * (n2 / n1) ** x)

    def _scaled(self, point, current):
        i0, dp, dn = point
        return dp * (current / i0) ** self.POWERS[0], dn * (current / i0) ** self.POWERS[1]


def supply_start(supplies, shift, vdd):
    """Node voltages that start the stage supplies at START_SHARE of a running shift (dp, dn)."""
    dp, dn = shift
    start = {}
    for vp, vn in supplies:
        start[f"v({vp})"] = vdd - START_SHARE * dp
        start[f"v({vn})"] = START_SHARE * dn
    return start


def supply_saves(supplies):
    return [f"v({node})" for pair in supplies for node in pair]


def running_shift(wave, supplies, window, vdd):
    """Mean shift (dp, dn) of the stage supplies over a window, averaged over the stages."""
    dp = np.mean([vdd - window_mean(wave, f"v({vp})", window) for vp, _ in supplies])
    dn = np.mean([window_mean(wave, f"v({vn})", window) for _, vn in supplies])
    return float(dp), float(dn)


# FREQUENCY

def edges_to_stop(settle, guess, periods, margin=1.3):
    """Rises of p0 to run for: those within settle at margin times the guessed frequency, then periods."""
    return int(np.ceil(settle * guess * margin)) + periods + 2


def whole_cycle_frequency(wave, vdd, settle, cycles, node="v(p0)", n=N_TABLE):
    """Mean frequency of node over exactly cycles divider cycles of n DCO cycles, from its first rising
    edge after settle. Any n consecutive DCO cycles make one whole divider cycle."""
    edges = measure.edges(wave["time"], wave[node], vdd / 2)
    edges = edges[edges >= settle]
    periods = cycles * n
    if edges.size < periods + 1:
        raise SimulationError(f"{edges.size} edges of {node} after {settle * 1e9:.1f} ns do not span "
                              f"{cycles} divider cycles")
    return periods / (edges[periods] - edges[0]), (edges[0], edges[periods])


RELEASE = 0.3e-9


def load_edges(wave, vdd, period, node="v(fb)"):
    """Rising edges of the divider's load after RELEASE that stay high for at least half a DCO cycle.

    fb is held high while the operating point is solved, and its release can leave a short glitch.
    """
    t = wave["time"]
    rises = measure.edges(t, wave[node], vdd / 2)
    rises = rises[rises > RELEASE]
    falls = measure.edges(t, wave[node], vdd / 2, rising=False)
    kept = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0 or after[0] - rise > period / 2:
            kept.append(rise)
    return np.array(kept)


# Control lines that wait for the first whole load after the release of fb, whose time is then tfb.
def first_load(vdd):
    return [f"stop when time > {RELEASE:.3e}"], ["delete all", f"stop when v(fb) < {vdd / 2}", "resume",
                                        "delete all", f"stop when v(fb) > {vdd / 2}", "resume",
                                        "let tfb = time[length(time) - 1]"]


def window_mean(wave, signal, window):
    """Time average of a signal over a window, by the trapezoid rule on the simulator's own points."""
    t = wave["time"]
    inside = (t > window[0]) & (t < window[1])
    grid = np.concatenate(([window[0]], t[inside], [window[1]]))
    samples = np.interp(grid, t, wave[signal])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (window[1] - window[0]))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# DC CURRENTS

def window_gates(fine_text):
    """For each window flop of the fine DAC, the hierarchical nets that hold its window off.

    The flop's on and off outputs come from single inverters, so the window is off with the gate of the
    on inverter high and that of the off inverter low. Returns [(on net, off net, {node: level})].
    """
    result = []
    for instance, on_net, off_net in window_flops(fine_text):
        _, body = subckt_body(fine_text, model_of(fine_text, instance))
        gates = {}
        for line in body:
            tokens = line.split()
            if tokens[0].lower().startswith("x") and len(tokens) > 3 and tokens[1] in ("on", "off"):
                gates.setdefault(tokens[1], set()).add(tokens[2])
        if set(gates) != {"on", "off"} or any(len(nodes) != 1 for nodes in gates.values()):
            raise ValueError(f"window flop {instance} does not drive on and off from single inverters")
        prefix = f"xdco.xfine.{instance}"
        result.append((f"xdco.xfine.{on_net}", f"xdco.xfine.{off_net}",
                       {f"{prefix}.{gates['on'].pop()}": 1, f"{prefix}.{gates['off'].pop()}": 0}))
    return result


def model_of(text, instance):
    _, body = subckt_body(text, "dco_fine_dac")
    for line in body:
        tokens = line.split()
        if tokens[0].lower() == instance:
            return instance_model(tokens)
    raise ValueError(f"no instance {instance} in dco_fine_dac")


def dc_deck(env, cores, control, codes=(0,), units=0):
    """DAC currents at DC into the ring's own starve diode, through an ammeter.

    The band code is codes[i] for the swept source vindex at i, and the thermometer count follows the
    swept source vunits, each bit through a kit buffer. ld is held high, so the latches are open, and
    the window counts are zero with the window flops set off (under .ic), so only the band DAC and the
    thermometer units conduct.
    """
    vdd = env["vdd"]
    gates = window_gates(read_cell("dco_fine_dac"))
    lines = header_lines(env, "plevane DAC currents at DC", cores["dc"])
    lines += [
        ".options klu",
        f"vdd vdd 0 {vdd}",
        "vindex index 0 0",
        f"vunits units 0 {units}",
    ]
    if len(codes) == 1:
        lines.append(f"bcode code 0 v = {codes[0]}")
    else:
        table = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
        lines.append(f"bcode code 0 v = pwl(v(index), {table})")
    for bit in range(7):
        lines.append(f"bdrv_b{bit} b{bit}_s 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"xdrv_b{bit} b{bit}_s 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1")
    for index in range(UNITS):
        lines.append(f"bdrv_th{index} th{index}_s 0 v = {vdd} * u(v(units) - {index + 0.5})")
        lines.append(f"xdrv_th{index} th{index}_s 0 0 vdd vdd th{index} sky130_fd_sc_hd__buf_1")
    held = {f"m{bit}": 0 for bit in range(4)}
    held.update({f"j{bit}": 0 for bit in range(5)})
    held.update({f"u{bit}": 0 for bit in range(5)})
    held.update(dco_en=1, bias_en=1, ld=1, ck=0)
    drivers, nets = static_drivers(held, vdd)
    lines += drivers
    lines += [
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *core_instance(cores, nets, "dc", ld=nets["ld"], ck=nets["ck"], state=["level_high"] * 4),
        ".ic " + " ".join(f"v({node})={vdd if level else 0}"
                          for _, _, nodes in gates for node, level in nodes.items()),
        ".control",
        "set num_threads=1",
        *control,
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), [(on, off) for on, off, _ in gates]


def dc_points(codes, units, gates):
    """Control lines for an operating point at every band index and thermometer count.

    A DC solution may leave a window flop's holding latch either way, even from a nodeset, so each point
    is the operating point of a transient, which holds the flops off under .ic, and the run stops at its
    first step. Each point prints one line: dcpoint index units current, then the on and off gate
    voltages of every window.
    """
    probes = [net for on, off in gates for net in (on, off)]
    lines = []
    for count in units:
        lines.append(f"alter vunits dc = {count}")
        for index in range(len(codes)):
            lines += [f"alter vindex dc = {index}", "delete all", "stop when time > 0", "tran 1p 2p",
                      "let current = i(vsense)[0]"]
            lines += [f"let gate{k} = v({net})[0]" for k, net in enumerate(probes)]
            lines.append(f"echo dcpoint {index} {count} $&current "
                         + " ".join(f"$&gate{k}" for k in range(len(probes))))
    return lines


def window_off(on, off):
    """A window is off while its switch's on gate sits well below its off gate."""
    return off > 0.3 and on < 0.3 * off


def read_dc_points(log_text, codes, units, gates):
    """Currents by (code, units) from the dcpoint lines, after checking that every window was off."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "dcpoint":
            continue
        if len(fields) != 4 + 2 * len(gates):
            raise SimulationError(f"garbled DC point: {line!r}")
        values = [float(field) for field in fields[1:]]
        index, count, current = int(values[0]), int(values[1]), values[2]
        levels = values[3:]
        for k, (on, _) in enumerate(gates):
            if not window_off(levels[2 * k], levels[2 * k + 1]):
                raise SimulationError(f"window {on} was on at the DC point of code {codes[index]}, "
                                      f"{count} units")
        found[(codes[index], count)] = current
    missing = [(code, count) for code in codes for count in units if (code, count) not in found]
    if missing:
        raise SimulationError(f"no DC current for {missing[:4]}")
    return found


def dac_currents(env, cores, name, codes, units):
    """DC currents {(code, count): amperes} for every band code in codes and thermometer count in units."""
    folder = env["folder"]
    _, gates = dc_deck(env, cores, [], codes)
    text, _ = dc_deck(env, cores, dc_points(codes, units, gates), codes)
    started = start(folder, name, text)
    finish(folder, started, raw=False)
    return read_dc_points((folder / f"{name}.log").read_text(errors="replace"), codes, units, gates)


# CODE SEARCH

# Codes whose DC currents fit the binary band DAC: zero, every bit alone, and a few more across the range.
DC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 31, 63, 95, 127]
DC_FIT_LIMIT = 5e-4


def window_share(fine, n=N_TABLE):
    """Mean current of the windowed cells in units: the PWM unit for m of n cycles, the trims of an eighth
    for (j + 1) // 2 and j // 2, the quarter LSB for u."""
    _, m, j, u = fine_codes(fine, n)
    return (m + ((j + 1) // 2 + j // 2) / 8 + u / 32) / n


class CurrentModel:
    """Mean DAC current I(band, F) at ratio N from DC currents at codes x {0, 31} units.

    The thermometer is taken as linear between 0 and 31 units, and the windowed cells as shares of the
    mean unit, which is good to well under a unit for choosing codes.
    """

    def __init__(self, currents, codes, n=N_TABLE):
        import dco_figures
        self.n = n
        self.static = {}
        for units in (0, 31):
            fit, residual = dco_figures.binary_dac_fit(codes, [currents[(code, units)] for code in codes])
            if residual > DC_FIT_LIMIT:
                raise SimulationError(f"the binary DAC model misses a DC point by {residual * 100:.3f} % "
                                      f"({units} units)")
            self.static[units] = fit(np.arange(BANDS))
            self.residual = max(getattr(self, "residual", 0.0), residual)

    def __call__(self, band, fine):
        units = fine >> 3
        low, high = self.static[0][band], self.static[31][band]
        unit = (high - low) / 31
        return low + units * unit + unit * window_share(fine, self.n)


def mean_frequency(wave, vdd, settle, periods, node="v(p0)"):
    """Mean frequency over periods cycles of node from its first rising edge after settle, and that
    window."""
    edges = measure.edges(wave["time"], wave[node], vdd / 2)
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        raise SimulationError(f"{edges.size} edges of {node} after {settle * 1e9:.1f} ns do not span {periods} periods")
    return periods / (edges[periods] - edges[0]), (edges[0], edges[periods])


# Sets the time step and first band of a search: 820 MHz at 0.5 mA with f going as I^0.71 (band 41 at
# F = 0 and the anchors of the phases bench, tt), taken 15 % fast so that no run has fewer than its steps
# a cycle.
GUESS = (1.15 * 820e6, 0.5e-3, 0.71)


def guess_frequency(current):
    f0, i0, exponent = GUESS
    return f0 * (current / i0) ** exponent


# Anchors of a band search: this many bands either side of the guess, each over a few DCO cycles from the
# third, where the started supplies leave it within about 0.1 % of its settled frequency.
ANCHOR_SPREAD = 3
ANCHOR_PERIODS = 4
SETTLE_CYCLES = 3


def find_band(env, cores, model, target, shift, n=N_TABLE, fine=128):
    """The band whose code `fine` lies nearest target, and a local power law f(I) through two anchors run
    in one session. Each anchor's running shift of the stage supplies goes into shift.

    Each anchor averages a few DCO cycles at F = 128, where only the trims and the quarter LSB are
    windowed, so it guides the choice and is no figure of its own.
    """
    vdd = env["vdd"]
    currents = np.array([model(band, fine) for band in range(BANDS)])
    centre = int(np.argmin(np.abs(guess_frequency(currents) / 1.15 - target)))
    centre = min(max(centre, ANCHOR_SPREAD), BANDS - 1 - ANCHOR_SPREAD)
    bands = (centre - ANCHOR_SPREAD, centre + ANCHOR_SPREAD)
    supplies = stage_supplies(read_cell("dco_core"), read_cell("dco_ring"))
    runs = []
    for band in bands:
        guess = guess_frequency(currents[band])
        step = f"{1 / (50 * guess):.4g}"
        edges = edges_to_stop(SETTLE_CYCLES / guess, guess, ANCHOR_PERIODS, 1.3)
        runs.append(Run(f"anchor_b{band}", band, fine, n, step, count_stops(edges, 3 * edges / guess, vdd=vdd)(step)))
    text = ring_session(env, cores, runs, saves=["v(p0)"] + supply_saves(supplies),
                        start=supply_start(supplies, shift(np.sqrt(np.prod(currents[list(bands)]))), vdd))
    waves = run_sessions(env["folder"], {"anchors": (text, [run.name for run in runs])})
    found = []
    for band, run in zip(bands, runs):
        settle = SETTLE_CYCLES / (guess_frequency(currents[band]) / 1.15)
        frequency, window = mean_frequency(waves[run.name], vdd, settle, ANCHOR_PERIODS)
        shift.add(currents[band], *running_shift(waves[run.name], supplies, window, vdd))
        found.append(frequency)
    exponent = np.log(found[1] / found[0]) / np.log(currents[bands[1]] / currents[bands[0]])
    if not 0.2 < exponent < 2:
        raise SimulationError(f"the anchors give an exponent of {exponent:.3f}")

    def law(current):
        return found[0] * (np.asarray(current) / currents[bands[0]]) ** exponent

    band = int(np.argmin(np.abs(law(currents) - target)))
    print(f"anchors: band {bands[0]} {found[0] / 1e6:.2f} MHz, band {bands[1]} {found[1] / 1e6:.2f} MHz, "
          f"exponent {exponent:.3f}; band {band} at F = {fine} by the law {law(currents[band]) / 1e6:.2f} MHz",
          file=sys.stderr)
    return band, law


# FINE DAC CELLS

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
