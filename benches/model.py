#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from netlist import subckt_body  # noqa: E402
import plevane  # noqa: E402

F_REF = plevane.F_REF
RATIOS = (12, 14, 16)
BANDS = plevane.BANDS
TOLERANCES = "abstol=1e-10 vntol=1e-4 chgtol=1e-13"
CORNER_FOLDER = ROOT / "model" / "corners"


class SimulationError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set; run through signoff") from None


# NETLIST TEXT

def cell_text(name):
    return (ROOT / "cells" / f"{name}.sp").read_text()


def device_nets(line):
    """(drain, gate, source) of a transistor instance line, or None for anything else."""
    tokens = line.split()
    names = [token for token in tokens[1:] if "=" not in token]
    if not tokens[0].lower().startswith("x") or "fet" not in names[-1]:
        return None
    return names[0], names[1], names[2]


def release_network(ring_text):
    """The ring's enable and release path as subcircuit plevane_release (VDD VSS en hold enb), with the
    gates of the stop devices as its load. Only devices whose nets all lie on that path are kept."""
    _, body = subckt_body(ring_text, "dco_ring")
    path = {"VDD", "VSS", "en", "enb", "late", "hold"}
    kept, loads = [], []
    for line in body:
        tokens = line.split()
        names = [token for token in tokens[1:] if "=" not in token]
        if not tokens[0].lower().startswith("x") or names[-1] == "dco_ring_stage":
            continue
        nets = device_nets(line)
        if nets is None:
            if set(names[:-1]) <= path:
                kept.append(line)
            continue
        if set(nets) <= path:
            kept.append(line)
        elif nets[1] in ("hold", "enb"):
            loads.append(" ".join([tokens[0] + "_load", "VSS", nets[1], "VSS"] + tokens[4:]))
    if not any("late" in line.split() for line in kept) or not loads:
        raise ValueError("dco_ring has no release path from en through late to hold")
    return "\n".join([".subckt plevane_release VDD VSS en hold enb"] + kept + loads + [".ends plevane_release"]) + "\n"


def starve_network(ring_text):
    """The ring's starve node without its stages, as plevane_starve (VDD VSS en istarve vbn): the diode,
    its decap, the NMOS bias and their enable devices, with the stages' starve gates as load."""
    _, body = subckt_body(ring_text, "dco_ring")
    stage_ports, stage_body = subckt_body(ring_text, "dco_ring_stage")
    kept = []
    for line in body:
        tokens = line.split()
        names = [token for token in tokens[1:] if "=" not in token]
        if names[-1] == "dco_ring_stage":
            nets = dict(zip(stage_ports, names[:-1]))
            for device in stage_body:
                found = device_nets(device)
                if found and found[1] in ("istarve", "vbn"):
                    parts = device.split()
                    rail = "VDD" if "pfet" in device else "VSS"
                    kept.append(" ".join([f"{parts[0]}_{tokens[0]}", rail, nets[found[1]], rail, rail] + parts[5:]))
            continue
        nets = device_nets(line)
        if nets and ({"istarve", "vbn"} & set(nets) or nets[0] == "enb"):
            kept.append(line)
    if not any("istarve" in line.split()[1:4] for line in kept):
        raise ValueError("dco_ring has no starve devices on istarve")
    return "\n".join([".subckt plevane_starve VDD VSS en istarve vbn"] + kept + [".ends plevane_starve"]) + "\n"


def phase_inputs(tdc_text):
    """One TDC flop input and one divider clock input, cut from the dummies that tdc places on the phases."""
    lines = tdc_text.splitlines()

    def section(title, node):
        found = [index for index, line in enumerate(lines) if line.strip() == f"* {title}"]
        if not found:
            raise ValueError(f"tdc has no section {title}")
        devices = []
        for line in lines[found[0] + 1:]:
            text = line.strip()
            if text.startswith(".ends") or (text.startswith("*") and text[1:].strip().isupper()):
                break
            if text and not text.startswith("*") and node in text.split()[1:5]:
                devices.append(" ".join("p" if token == node else token for token in text.split()))
        if not devices:
            raise ValueError(f"tdc section {title} holds no device on {node}")
        return devices

    flop = section("DUMMY FLOP INPUTS", "p0")
    divider = section("DUMMY DIVIDER INPUTS", "p1")
    return "\n".join([".subckt plevane_flop_input VDD VSS p", *flop, ".ends plevane_flop_input",
                      ".subckt plevane_divider_input VDD VSS p", *divider, ".ends plevane_divider_input"]) + "\n"


def write_support(folder):
    path = folder / "model_support.sp"
    ring = cell_text("dco_ring")
    path.write_text(release_network(ring) + starve_network(ring) + phase_inputs(cell_text("tdc")))
    return path


# DECK PARTS

def bus(prefix, width):
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def deck_head(env, title, support):
    return [title, f".include {env['header']}", f".include {env['netlist']}", f".include {support}"]


def levels(vdd):
    """A high and a low level from kit buffers, for static codes and enables."""
    return [f"vlevel_high level_high_s 0 {vdd}", "vlevel_low level_low_s 0 0",
            "xlevel_high level_high_s 0 0 vdd vdd level_high sky130_fd_sc_hd__buf_1",
            "xlevel_low level_low_s 0 0 vdd vdd level_low sky130_fd_sc_hd__buf_1"]


def level(bit):
    return "level_high" if bit else "level_low"


def band_code(band):
    return " ".join(level(band >> bit & 1) for bit in reversed(range(7)))


def bias_and_band(band, en="level_high", load="level_high"):
    """The bias and the band DAC, loaded while load is high, sinking from dacout."""
    return [f"xbias vdd 0 {en} nbias ready bias_bmult",
            f"xband vdd 0 nbias {load} {band_code(band)} dacout icopy dco_band_dac"]


def phase_loads():
    """Buffers on the ring's nodes, each loaded as in plevane_core: two TDC flop inputs, a divider input,
    the PHY's clock buffer and 65 fF of estimated wire."""
    lines = []
    for i in range(8):
        lines += [f"xbuf{i} vdd 0 r{i} p{i} phase_buf", f"cwire{i} p{i} 0 65f",
                  f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16",
                  f"xflopa{i} vdd 0 p{i} plevane_flop_input", f"xflopb{i} vdd 0 p{i} plevane_flop_input",
                  f"xdivin{i} vdd 0 p{i} plevane_divider_input"]
    return lines


# NGSPICE

def check_log(text, returncode, deck):
    # The kit's poly resistors report "out of range for ^" on some Newton steps of the operating point,
    # which gmin stepping then completes; a failed run shows other lines as well.
    failed = [line for line in text.splitlines()
              if (line.lower().startswith(("error", "fatal")) and "out of range for ^" not in line)
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {failed[:3] or returncode}")


def run_spice(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines).replace("{name}", name) + "\n")
    before = cpu_minutes()
    with open(folder / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    print(f"{name}: {cpu_minutes() - before:.2f} CPU-minutes", file=sys.stderr)
    text = (folder / f"{name}.log").read_text(errors="replace")
    check_log(text, result.returncode, deck)
    return text


def read_plot(path):
    """Vectors of an ngspice binary raw file of any analysis, real or complex, by lower-case name."""
    data = Path(path).read_bytes()
    position, header, names = 0, {}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        if key == "Variables":
            break
        header[key] = value.strip()
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    while len(names) < count:
        end = data.find(b"\n", position)
        fields = data[position:end].decode("latin-1").split()
        position = end + 1
        if len(fields) < 2:
            raise ValueError(f"{path}: unexpected variable line {fields}")
        names.append(fields[1].lower())
    end = data.find(b"\n", position)
    if data[position:end].decode("latin-1").strip() != "Binary:":
        raise ValueError(f"{path} is not a binary raw file")
    body = data[end + 1:]
    complex_data = "complex" in header.get("Flags", "")
    width = 16 if complex_data else 8
    if len(body) < width * count * points:
        raise ValueError(f"{path} holds {len(body)} bytes of data, its header implies {width * count * points}")
    table = np.frombuffer(body[:width * count * points], dtype="<f8")
    if complex_data:
        table = table.reshape(points, count, 2)
        table = table[..., 0] + 1j * table[..., 1]
    else:
        table = table.reshape(points, count)
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if any(np.isnan(np.real(vector)).any() for vector in vectors.values()):
        raise ValueError(f"{path} holds NaN")
    return vectors


def echoed(text, name):
    """The number that a control script echoed as 'name = value'; a missing or garbled one fails."""
    found = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the run reported {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise SimulationError(f"the run reported {name} = {found[0]}")
    return value


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def time_of_process():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# BIAS START-UP
# The bias from its enable, with the band DAC's gates on nbias: ready's delay from en.

def bias_startup(env, support, band):
    vdd = env["vdd"]
    lines = deck_head(env, "plevane bias start-up for the model", support) + [
        ".options method=trap",
        f"vdd vdd 0 {vdd}", *levels(vdd),
        f"ven en_s 0 pwl(0 0 100n 0 100.1n {vdd})",
        "xen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        *bias_and_band(band, en="en"),
        "xstarve vdd 0 level_high istarve vbn plevane_starve",
        "vsense istarve dacout 0",
        ".control",
        "set num_threads=1",
        "tran 1n 4u 0 2n",
        f"meas tran t_en when v(en)={vdd / 2} rise=1",
        f"meas tran t_ready when v(ready)={vdd / 2} rise=1",
        "meas tran i_dac find i(vsense) at=3.99u",
        "let ready_us = (t_ready - t_en) * 1e6",
        "let dac_ua = i_dac * 1e6",
        'echo "ready_us = $&ready_us"',
        'echo "dac_ua = $&dac_ua"',
        ".endc",
        ".end",
    ]
    text = run_spice(env["folder"], "bias_startup", lines)
    return echoed(text, "ready_us") * 1e-6, echoed(text, "dac_ua") * 1e-6


# RING RELEASE
# The ring's release path from en to hold, whose fall lets r0..r3 go and starts the ring.

def ring_release(env, support):
    vdd = env["vdd"]
    lines = deck_head(env, "plevane ring release for the model", support) + [
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"ven en_s 0 pwl(0 0 20n 0 20.1n {vdd})",
        "xen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "xrelease vdd 0 en hold enb plevane_release",
        ".control",
        "set num_threads=1",
        "tran 0.5n 1.5u 0 1n",
        f"meas tran t_en when v(en)={vdd / 2} rise=1",
        f"meas tran t_hold when v(hold)={vdd / 2} fall=1",
        "let release_ns = (t_hold - t_en) * 1e9",
        'echo "release_ns = $&release_ns"',
        ".endc",
        ".end",
    ]
    return echoed(run_spice(env["folder"], "ring_release", lines), "release_ns") * 1e-9


# BAND DAC CURRENTS
# Operating points of the bias and band DAC into the starve diode at single-bit codes, summed as a
# binary DAC and checked against the full code.

DC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127]
DC_FIT_LIMIT = 5e-3


def band_currents(env, support):
    vdd = env["vdd"]
    drivers = []
    for bit in range(7):
        drivers += [f"vb{bit} b{bit}_s 0 dc 0", f"xb{bit} b{bit}_s 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1"]
    control = ["set num_threads=1"]
    for code in DC_CODES:
        control += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(7)]
        control += ["op", f'echo "code_{code} = $&i(vsense)"']
    lines = deck_head(env, "plevane band DAC currents for the model", support) + [
        f"vdd vdd 0 {vdd}", *levels(vdd), *drivers,
        "xbias vdd 0 level_high nbias ready bias_bmult",
        "xband vdd 0 nbias level_high " + " ".join(bus("b", 7)) + " dacout icopy dco_band_dac",
        "xstarve vdd 0 level_high istarve vbn plevane_starve",
        "vsense istarve dacout 0",
        ".control", *control, ".endc", ".end",
    ]
    text = run_spice(env["folder"], "band_currents", lines)
    measured = {code: echoed(text, f"code_{code}") for code in DC_CODES}
    return binary_table(measured)


def binary_table(measured):
    """Currents of all 128 codes from code 0 and each bit alone, checked against code 127."""
    base = measured[0]
    weights = [measured[1 << bit] - base for bit in range(7)]
    if base <= 0 or min(weights) <= 0:
        raise SimulationError(f"the band DAC is not monotonic in its bits: {measured}")
    table = np.array([base + sum(weights[bit] for bit in range(7) if code >> bit & 1) for code in range(BANDS)])
    error = abs(table[127] / measured[127] - 1)
    if error > DC_FIT_LIMIT:
        raise SimulationError(f"the bits' sum misses code 127 by {error * 100:.2f} %")
    return table


# RING RUNS
# Bias, band DAC and ring with the buffered phases loaded as in plevane_core. The fine DAC is left out,
# so the band DAC alone sets the starve current, which the ammeter reads. The runs share one session,
# because expanding the kit's devices takes longer than a short run. Kicks are triangles of charge
# into r0 from a source that is off in the other runs.

KICK_CHARGE = 5e-15
KICK_WIDTH = 20e-12


def kick_shape(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    return f"vkshape kshape 0 pwl({' '.join(points)})"


def ring_runs(env, support, runs, kicks=()):
    """Transients of the ring for each run {name, band, step, stop, kicks, temperature}, by name."""
    vdd = env["vdd"]
    drivers = []
    for bit in range(7):
        drivers += [f"vb{bit} b{bit}_s 0 dc 0", f"xb{bit} b{bit}_s 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1"]
    control = ["set num_threads=1"]
    for run in runs:
        control += [f"alter vb{bit} dc = {vdd if run['band'] >> bit & 1 else 0}" for bit in range(7)]
        control += [f"alter vkamp dc = {1 if run.get('kicks') else 0}",
                    f"option temp = {run.get('temperature', env['temp'])}",
                    f"tran {run['step']:.4e} {run['stop']:.4e} 0 {run['step']:.4e}",
                    f"write {run['name']}.raw v(p0) i(vsense) " + " ".join(f"v(r{i})" for i in range(8)),
                    "destroy all"]
    lines = deck_head(env, "plevane ring runs for the model", support) + [
        f".options method=trap klu {TOLERANCES}",
        f"vdd vdd 0 {vdd}", *levels(vdd), *drivers,
        "xbias vdd 0 level_high nbias ready bias_bmult",
        "xband vdd 0 nbias level_high " + " ".join(bus("b", 7)) + " dacout icopy dco_band_dac",
        "vsense istarve dacout 0",
        "xring vdd 0 level_high istarve vbn " + " ".join(f"r{i}" for i in range(8)) + " dco_ring",
        *phase_loads(),
        kick_shape(kicks), "vkamp kamp 0 dc 0", "bkick 0 r0 i = v(kamp) * v(kshape)",
        f".ic v(r0)=0 v(r4)={vdd}",
        ".control", *control, ".endc", ".end",
    ]
    run_spice(env["folder"], "ring_runs", lines)
    return {run["name"]: measure.read_raw(env["folder"] / f"{run['name']}.raw") for run in runs}


def ring_frequency(wave, vdd, skip, cycles):
    """Frequency of p0 over cycles whole periods after the first skip rising edges, and the mean starve
    current over the same span."""
    edges = measure.edges(wave["time"], wave["v(p0)"], vdd / 2)[skip:]
    if edges.size < cycles + 1:
        raise SimulationError(f"{edges.size + skip} edges of p0 do not span {skip} and {cycles} cycles")
    span = (edges[0], edges[cycles])
    t = wave["time"]
    inside = (t > span[0]) & (t < span[1])
    grid = np.concatenate(([span[0]], t[inside], [span[1]]))
    current = np.interp(grid, t, wave["i(vsense)"])
    mean_current = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)) / (span[1] - span[0])
    return cycles / (span[1] - span[0]), float(mean_current), edges


def bias_points(wave, edge, period, count):
    """Ring node voltages at count points of one cycle from a p0 edge."""
    times = edge + period * np.arange(count) / count
    return np.array([[np.interp(t, wave["time"], wave[f"v(r{i})"]) for i in range(8)] for t in times])


def power_law(currents, frequencies):
    """(exponent, scale) of f = scale I^e, least squares in logs over two or more points."""
    currents, frequencies = np.asarray(currents, float), np.asarray(frequencies, float)
    if currents.size < 2 or np.any(currents <= 0) or np.any(frequencies <= 0) or np.isnan(currents).any():
        raise ValueError("a power law needs two or more positive points")
    if np.ptp(np.log(currents)) < 1e-6:
        raise ValueError("the points of a power law must differ in current")
    exponent, log_scale = np.polyfit(np.log(currents), np.log(frequencies), 1)
    return float(exponent), float(np.exp(log_scale))


# IMPULSE SENSITIVITY
# Kicks of charge into r0 3.618 cycles apart. The golden fraction spreads their phases over the cycle
# even where the period is a few percent off its guess, which a step of 1/20 would bunch. A kick's phase
# is its time after the last p0 edge before it, and its effect is the change of the interval from that
# edge to the second edge after it. The period it is taken against is the mean of the clean intervals
# just before and after, which follows the ring's slow settling.

KICKS = 20
KICK_SPACING = 3 + (math.sqrt(5) - 1) / 2


def kick_times(first, period):
    return [first + index * KICK_SPACING * period for index in range(KICKS)]


def isf_from_edges(edges, kicks, charge=KICK_CHARGE):
    """(phases, h, period) with h the output delay per injected charge in s/C, phases in cycles from p0's
    rise, sorted by phase, and the mean of the clean periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4 or np.isnan(edges).any() or np.any(np.diff(edges) <= 0):
        raise ValueError("p0 edges are missing or not increasing")
    phases, sensitivity, clean = [], [], []
    for kick in kicks:
        before = np.searchsorted(edges, kick) - 1
        if before < 1 or before + 3 >= edges.size:
            raise ValueError(f"no p0 edges around the kick at {kick:.4e} s")
        local = 0.5 * ((edges[before] - edges[before - 1]) + (edges[before + 3] - edges[before + 2]))
        clean.append(local)
        phases.append((kick - edges[before]) / local)
        sensitivity.append((edges[before + 2] - edges[before] - 2 * local) / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivity)[order], float(np.mean(clean))


def periodic_interp(phase, phases, values):
    """Linear interpolation on one cycle that wraps from its last sample to its first."""
    phases = np.asarray(phases, dtype=float)
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.mod(phase, 1.0), extended, np.tile(values, 3))


# SPLIT DELAY
# The TDC with its replica on the starve bias of the band, and a reference edge through a kit clock
# buffer from a 50 ohm source: tau_s is the split clock's delay after the flops' clock.

def split_delay(env, support, band):
    vdd = env["vdd"]
    tdc = [f"xtdc vdd 0 ref istarve vbn {' '.join(['level_low'] * 8)} {' '.join(['level_low'] * 8)} "
           + " ".join(bus("q", 17)) + " tdc"]
    lines = deck_head(env, "plevane split delay for the model", support) + [
        f".include {ROOT / 'cells' / 'tdc.sp'}",
        ".options method=trap",
        f"vdd vdd 0 {vdd}", *levels(vdd),
        *bias_and_band(band),
        "xstarve vdd 0 level_high istarve vbn plevane_starve",
        "vsense istarve dacout 0",
        f"vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)",
        "rref refsrc refin 50",
        "xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        *tdc,
        ".control",
        "set num_threads=1",
        "tran 5p 5n 0 5p",
        f"meas tran t_ck when v(xtdc.ck)={vdd / 2} rise=1",
        f"meas tran t_cks when v(xtdc.cks)={vdd / 2} rise=1",
        "let split_ps = (t_cks - t_ck) * 1e12",
        'echo "split_ps = $&split_ps"',
        ".endc",
        ".end",
    ]
    return echoed(run_spice(env["folder"], "split_delay", lines), "split_ps") * 1e-12


# FINE DAC CELLS
# The fine DAC into the starve diode, with each cell's output on its own ammeter. A window's charge per
# count is its cell's current for one DCO cycle, since each window is registered on the divider's clock.
# The charge that a switching cell loses at each window is not taken here.

WINDOW_MODEL = "dco_fine_dac_window"


def code_bits(units, m, j, u):
    bits = {f"th{index}": int(index < units) for index in range(31)}
    bits.update({f"m{bit}": m >> bit & 1 for bit in range(4)})
    bits.update({f"j{bit}": j >> bit & 1 for bit in range(5)})
    bits.update({f"u{bit}": u >> bit & 1 for bit in range(5)})
    return bits


CELL_ROLES = {"dco_fine_dac_unit": "pwm", "dco_fine_dac_trim": "trim", "dco_fine_dac_quarter": "quarter"}


def window_roles(fine_text):
    """{role: window instance} for the pwm, trim_a, trim_b and quarter windows, matched to the cells they
    switch by the window's on net."""
    _, body = subckt_body(fine_text, "dco_fine_dac")
    window_ports, _ = subckt_body(fine_text, WINDOW_MODEL)
    on_net = {}
    for line in body:
        names = [token for token in line.split()[1:] if "=" not in token]
        if names[-1] == WINDOW_MODEL:
            on_net[dict(zip(window_ports, names[:-1]))["on"]] = line.split()[0]
    roles = {}
    for line in body:
        names = [token for token in line.split()[1:] if "=" not in token]
        if names[-1] in CELL_ROLES and names[1] in on_net:
            role = CELL_ROLES[names[-1]]
            if role == "trim":
                role = "trim_a" if "trim_a" not in roles else "trim_b"
            roles[role] = on_net[names[1]]
    if sorted(roles) != ["pwm", "quarter", "trim_a", "trim_b"]:
        raise ValueError(f"fine DAC windows not recognised: {roles}")
    return roles


def split_fine_dac(fine_text):
    """dco_fine_dac as dco_fine_dac_split, with each current cell's output on a port of its own, and the
    cells' instance names."""
    ports, body = subckt_body(fine_text, "dco_fine_dac")
    cells, lines = [], []
    for line in body:
        tokens = line.split()
        names = [token for token in tokens[1:] if "=" not in token]
        if names[-1] in CELL_ROLES and "iout" in names:
            cells.append(tokens[0])
            tokens = [f"cell_{tokens[0]}" if token == "iout" else token for token in tokens]
        lines.append(" ".join(tokens))
    if len(cells) < 32:
        raise ValueError(f"only {len(cells)} current cells on the fine DAC's iout")
    header = ".subckt dco_fine_dac_split " + " ".join(ports + [f"cell_{cell}" for cell in cells])
    return "\n".join([header] + lines + [".ends dco_fine_dac_split"]) + "\n", cells


def fine_cells(env, support, band):
    """Each fine cell's current with every window loaded on, and the noise of the DAC's output current.

    The loads are held open (ld high) and one edge of the window clock loads every window with a count
    that is not 0, as the divider's load does. The currents are read 2 ns after that edge. The noise is
    taken at the operating point, where the window latches hold whatever state it gives them. The
    thermometer holds 16 units, as at F = 128. Returns {cell: current}, the windows and the noise plot.
    """
    vdd = env["vdd"]
    fine_text = cell_text("dco_fine_dac")
    windows = window_roles(fine_text)
    split, cells = split_fine_dac(fine_text)
    (env["folder"] / "fine_split.sp").write_text(split)
    bits = code_bits(16, 1, 2, 1)
    codes = " ".join(level(bits[node]) for node in bus("th", 31) + bus("m", 4) + bus("j", 5) + bus("u", 5))
    meters = [f"vc_{cell} cell_{cell} dacout 0" for cell in cells]
    chain = [f"hsum{index} sum{index + 1} sum{index} vc_{cell} 1" for index, cell in enumerate(cells)]
    lines = deck_head(env, "plevane fine DAC cells for the model", support) + [
        f".include {env['folder'] / 'fine_split.sp'}",
        f"vdd vdd 0 {vdd}", *levels(vdd),
        f"vck ck_s 0 pulse(0 {vdd} 1n 50p 50p 1n 10n)",
        "xck ck_s 0 0 vdd vdd ck sky130_fd_sc_hd__buf_1",
        *bias_and_band(band),
        f"xfine vdd 0 icopy level_high ck {codes} level_low level_low level_low level_low dacout "
        + " ".join(f"cell_{cell}" for cell in cells) + " dco_fine_dac_split",
        *meters, "vsum0 sum0 0 0", *chain,
        "xstarve vdd 0 level_high istarve vbn plevane_starve",
        "vsense istarve dacout 0",
        "iprobe istarve 0 dc 0 ac 1",
        ".control", "set num_threads=1", "set numdgt=12",
        "tran 20p 4n 0 20p",
        *[f"meas tran cell_{cell} find i(vc_{cell}) at=4n" for cell in cells],
        *[f"meas tran on_{role} find v(xfine.{instance}.b) at=4n" for role, instance in windows.items()],
        f"noise v(sum{len(cells)}) iprobe {NOISE_GRID}", "setplot noise1", "write fine_noise.raw",
        ".endc", ".end",
    ]
    text = run_spice(env["folder"], "fine_cells", lines)
    for role in windows:
        if echoed(text, f"on_{role}") > vdd / 2:
            raise SimulationError(f"the {role} window did not load on")
    currents = {cell: -echoed(text, f"cell_{cell}") for cell in cells}
    return currents, windows, read_plot(env["folder"] / "fine_noise.raw")


def fine_ratios(currents, fine_text):
    """Each window cell's current in LSB, a thermometer unit being 8 LSB, from {cell: current}."""
    _, body = subckt_body(fine_text, "dco_fine_dac")
    model_of = {}
    on_of = {}
    for line in body:
        names = [token for token in line.split()[1:] if "=" not in token]
        if line.split()[0] in currents:
            model_of[line.split()[0]] = names[-1]
            on_of[line.split()[0]] = names[1]
    if any(not math.isfinite(value) for value in currents.values()):
        raise SimulationError("a fine cell's current is not finite")
    units = [currents[cell] for cell in currents if re.fullmatch(r"xth\d+", cell)]
    on_units = [value for value in units if value > 0.5 * max(units)]
    if len(on_units) != 16:
        raise SimulationError(f"{len(on_units)} thermometer units carry current, 16 are on")
    lsb = float(np.mean(on_units)) / 8
    windowed = {cell: currents[cell] / lsb for cell in currents if not re.fullmatch(r"xth\d+", cell)}
    by_model = {}
    for cell, value in windowed.items():
        by_model.setdefault(model_of[cell], []).append(value)
    try:
        pwm = by_model["dco_fine_dac_unit"]
        trims = by_model["dco_fine_dac_trim"]
        quarter = by_model["dco_fine_dac_quarter"]
    except KeyError as missing:
        raise SimulationError(f"no {missing} cell among the fine DAC's windows") from None
    if len(pwm) != 1 or len(trims) != 2 or len(quarter) != 1 or min(pwm + trims + quarter) <= 0:
        raise SimulationError(f"window cells out of range: {by_model}")
    return dict(pwm_lsb=pwm[0], trim_lsb=float(np.mean(trims)), quarter_lsb=quarter[0], unit_current=8 * lsb,
                trim_mismatch=trims[0] - trims[1], unit_spread=float(np.ptp(on_units) / np.mean(on_units)))


# NOISE AT THE CYCLE'S BIAS POINTS
# Bias, band DAC and the ring, whose eight nodes are held at a point of the cycle by sources; the fine DAC
# has its own noise run. At the first point the supply side is measured: the transfer from a current at
# istarve to istarve and vbn, and the noise of each device at both nodes. Then at every point, the noise
# current of each device of the stage that drives r0 into r0's source. KLU is left out, because it breaks
# .noise.

NOISE_POINTS = 32
NOISE_GRID = "dec 5 1e3 1e9 1"           # the last field asks for each device's share
RING_NOISE_FREQUENCY = 1e6


def noise_deck(env, support, name, band, points):
    vdd = env["vdd"]
    holders = [f"vr{i} r{i} 0 dc {points[0][i]:.6f}" for i in range(8)]
    control = ["set num_threads=1", "op", 'echo "dac_current = $&i(vsense)"',
               "ac dec 10 1e3 1e9", f"write {name}_ac.raw",
               f"noise v(istarve) iprobe {NOISE_GRID}", "setplot noise1", f"write {name}_istarve.raw",
               f"noise v(vbn) iprobe {NOISE_GRID}", "setplot noise3", f"write {name}_vbn.raw"]
    for index, point in enumerate(points):
        control += [f"alter vr{i} dc = {point[i]:.6f}" for i in range(8)]
        control += [f"noise v(hout) iprobe lin 2 {RING_NOISE_FREQUENCY:g} {2 * RING_NOISE_FREQUENCY:g} 1",
                    f"setplot noise{5 + 2 * index}", f"write {name}_point{index}.raw"]
    return deck_head(env, f"plevane noise at band {band} for the model", support) + [
        f"vdd vdd 0 {vdd}", *levels(vdd),
        *bias_and_band(band),
        "vsense istarve dacout 0",
        "iprobe istarve 0 dc 0 ac 1",
        "xring vdd 0 level_high istarve vbn " + " ".join(f"r{i}" for i in range(8)) + " dco_ring",
        *holders,
        "hsense hout 0 vr0 1",
        ".control", *control, ".endc", ".end",
    ]


def device_noise(vectors):
    """{device path: (total, flicker)} densities from a noise plot, per its frequencies.

    A transistor is one element. The kit's resistors hold a body and a head element, which are summed in
    power under the resistor's path.
    """
    powers = {}
    for key, value in vectors.items():
        transistor = re.fullmatch(r"onoise\.m\.(.+)\.m[a-z0-9_]+(\.1overf)?", key)
        resistor = re.fullmatch(r"onoise_r\.(.+)\.(r[a-z0-9]+)(_1overf)?", key)
        if transistor:
            path, element, flicker = transistor.group(1), "", transistor.group(2)
        elif resistor:
            path, element, flicker = resistor.group(1), resistor.group(2), resistor.group(3)
        else:
            continue
        part = "flicker" if flicker else "total"
        elements = powers.setdefault(path, {})
        elements.setdefault(element, {})[part] = np.abs(value) ** 2
    devices, missing = {}, []
    for path, elements in powers.items():
        if any(set(parts) != {"total", "flicker"} for parts in elements.values()):
            missing.append(path)
            continue
        devices[path] = tuple(np.sqrt(sum(parts[part] for parts in elements.values())) for part in ("total", "flicker"))
    if not devices or missing:
        raise SimulationError(f"device noise incomplete for {missing[:3] or 'every device'}")
    return devices


SUPPLY_GROUPS = (("bias", r"xbias\."), ("band DAC", r"xband\."),
                 ("starve mirror", r"xring\.(xdiode|xdecapp|xmirror)$"), ("vbn diode", r"xring\.(xdioden|xdecapn)$"))
VBN_ONLY = r"xring\.(xmirror|xdioden|xdecapn)$"


WEIGHT_P, WEIGHT_N = 0.5, 0.5


def transfers(ac, frequency):
    """The starve node's and vbn's response to a current at istarve, on the given frequencies."""
    def at(name):
        return (np.interp(frequency, np.real(ac["frequency"]), np.real(ac[name]))
                + 1j * np.interp(frequency, np.real(ac["frequency"]), np.imag(ac[name])))
    return at("v(istarve)"), at("v(vbn)")


def current_shaping(ac, frequency, current, exponent):
    """Fractional frequency per ampere at istarve: the P and N starve devices move by the same share
    of their current, filtered by their nodes, and each side's share of the frequency is taken as a half."""
    z_i, z_n = transfers(ac, frequency)
    return np.abs(WEIGHT_P * z_i / z_i[0] + WEIGHT_N * z_n / z_n[0]) * exponent / current


def fine_source(fine_noise, ac, current, exponent):
    """The fine DAC's own devices, as a current at istarve."""
    frequency = np.real(fine_noise["frequency"])
    shaping = current_shaping(ac, frequency, current, exponent)
    psd = sum(value[0] ** 2 for path, value in device_noise(fine_noise).items() if path.startswith("xfine."))
    return plevane.Source("fine DAC", "fine DAC", list(frequency), list(np.maximum(psd * shaping ** 2, 1e-40)))


def supply_sources(ac, at_istarve, at_vbn, current, exponent):
    """Fractional-frequency noise of the supply side, one source a group.

    A device upstream of istarve acts as a current there. A device on vbn alone moves the N side only.
    """
    frequency = np.real(at_istarve["frequency"])
    z_i, z_n = transfers(ac, frequency)
    z_n0 = z_n[0]
    weight_n = WEIGHT_N
    shaping = current_shaping(ac, frequency, current, exponent)
    upstream = device_noise(at_istarve)
    on_vbn = device_noise(at_vbn)
    sources = []
    for group, pattern in SUPPLY_GROUPS:
        psd = np.zeros_like(frequency)
        members = 0
        for path in upstream:
            if not re.match(pattern, path):
                continue
            members += 1
            if re.match(VBN_ONLY, path):
                psd += (exponent * weight_n * on_vbn[path][0] / (current * abs(z_n0))) ** 2
            else:
                psd += (upstream[path][0] / np.abs(z_i) * shaping) ** 2
        if not members:
            raise SimulationError(f"no device of the {group} in the noise run")
        sources.append(plevane.Source(group, group, list(frequency), list(np.maximum(psd, 1e-40))))
    return sources


def starve_pole(ac):
    """Time constant of istarve from the frequency where its impedance falls 3 dB."""
    frequency = np.real(ac["frequency"])
    magnitude = np.abs(ac["v(istarve)"])
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise SimulationError("the starve node's impedance shows no pole in the sweep")
    i = below[0]
    level_db = 20 * np.log10(magnitude[[i - 1, i]] / magnitude[0])
    share = (-3.0103 - level_db[0]) / (level_db[1] - level_db[0])
    corner = math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1]))
    return 1 / (2 * math.pi * corner)


def stage_roles(ring_text, node="r0"):
    """The stage that drives node, and each of its transistors as (role, sign, partner).

    role is the output it drives as seen from node ("near", "far") or "starve" for the devices on the
    stage's supply nodes. sign is +1 for PMOS and -1 for NMOS, the direction in which a rise of the
    device's current moves its node. partner is the device with outa and outb swapped.
    """
    _, body = subckt_body(ring_text, "dco_ring")
    ports, stage = subckt_body(ring_text, "dco_ring_stage")
    for line in body:
        names = [token for token in line.split()[1:] if "=" not in token]
        if names[-1] != "dco_ring_stage":
            continue
        nets = dict(zip(ports, names[:-1]))
        if node not in (nets["outa"], nets["outb"]):
            continue
        near = "outa" if nets["outa"] == node else "outb"
        swap = {"outa": "outb", "outb": "outa", "ina": "inb", "inb": "ina"}
        devices = {}
        terminals = {}
        for device in stage:
            found = device_nets(device)
            if found:
                terminals[device.split()[0]] = found
        for name, (drain, gate, source) in terminals.items():
            role = "near" if drain == near else "far" if drain in ("outa", "outb") else "starve"
            swapped = (swap.get(drain, drain), swap.get(gate, gate), swap.get(source, source))
            partner = next(other for other, nets_other in terminals.items() if nets_other == swapped)
            sign = 1 if "pfet" in next(d for d in stage if d.split()[0] == name) else -1
            devices[name] = (role, sign, partner)
        return line.split()[0], devices
    raise ValueError(f"no ring stage drives {node}")


def ring_sources(stage, roles, phases, isf, point_noise, frequency=RING_NOISE_FREQUENCY):
    """White and flicker fractional-frequency noise of the ring's own devices.

    point_noise[j] maps a device path to its (total, flicker) density into r0's source at bias point j,
    at phase j / J. A device's noise reaches r0 and the far output r4 of its stage together; r4's share
    at phase x is its partner's into r0 at x + 1/2, and r4's ISF is r0's at x + 1/2. A device on the
    stage's supply node moves both outputs the same way, a device on one output moves the other output
    the opposite way. The four stages contribute alike.
    """
    count = len(point_noise)
    if count % 2:
        raise ValueError("an even number of bias points is needed")
    grid = np.arange(count) / count
    h_near = periodic_interp(grid, phases, isf)
    h_far = np.roll(h_near, -count // 2)
    white, flicker = 0.0, 0.0
    for name, (role, sign, partner) in roles.items():
        def densities(device, column):
            path = f"xring.{stage}.{device}"
            try:
                values = [point[path] for point in point_noise]
            except KeyError:
                raise SimulationError(f"no noise of {path} at r0") from None
            total = np.array([float(value[0][0]) for value in values])
            flick = np.array([float(value[1][0]) for value in values])
            return np.sqrt(np.maximum(total ** 2 - flick ** 2, 0.0)) if column == 0 else flick
        near_sign = sign if role in ("near", "starve") else -sign
        far_sign = sign if role in ("far", "starve") else -sign
        for column in (0, 1):
            own = densities(name, column)
            other = np.roll(densities(partner, column), -count // 2)
            g = near_sign * h_near * own + far_sign * h_far * other
            if column == 0:
                white += np.mean(g ** 2)
            else:
                flicker += np.mean(g * math.sqrt(frequency)) ** 2
    return [plevane.white_source("ring white", "ring", 4 * white),
            plevane.flicker_source("ring flicker", "ring", 4 * flicker)]


# MEASUREMENT OF THE BLOCKS

# First law of each corner, f at 0.5 mA and its exponent, from the model bench's own runs of the present
# ring. A corner's guess that misses a target by more than OFF_TARGET costs a second pair of ring runs.
GUESS = {"tt": (809e6, 0.5e-3, 0.75), "ss": (773e6, 0.5e-3, 0.69), "ff": (924e6, 0.5e-3, 0.78)}
TARGETS = {12: 600e6, 14: 700e6, 16: 800e6}
FREQUENCY_STEPS = 50                 # a DCO cycle, for frequency
KICK_STEPS = 60                      # a DCO cycle, for the kicks


def nearest_band(currents, law, target):
    return int(np.argmin(np.abs(law(currents) - target)))


OFF_TARGET = 0.04
RUN_CYCLES = 22                      # cycles of a frequency run, the last LAW_CYCLES measured
LAW_CYCLES = 8
KICK_SETTLE = 8                      # cycles before the first kick


def frequency_run(name, band, frequency, temperature=None):
    period = 1 / frequency
    run = dict(name=name, band=band, step=period / FREQUENCY_STEPS, stop=(RUN_CYCLES + 2) * period * 1.1)
    if temperature is not None:
        run["temperature"] = temperature
    return run


def settled(wave, vdd):
    """Frequency and starve current over the last LAW_CYCLES whole cycles of a run, and the p0 edges."""
    edges = measure.edges(wave["time"], wave["v(p0)"], vdd / 2)
    if edges.size < LAW_CYCLES + 8:
        raise SimulationError(f"only {edges.size} p0 edges in a ring run")
    return ring_frequency(wave, vdd, edges.size - LAW_CYCLES - 1, LAW_CYCLES)


def measure_blocks(env, log=print):
    folder = env["folder"]
    support = write_support(folder)
    vdd = env["vdd"]
    found = dict(corner=env["name"], temperature=env["temp"])

    # band DAC and a first law
    currents = band_currents(env, support)
    found["band_current"] = currents
    guess = GUESS.get(env["name"], GUESS["tt"])
    guess_scale = guess[0] / guess[1] ** guess[2]

    def law(current, scale=guess_scale, exponent=guess[2]):
        return scale * np.asarray(current) ** exponent

    # ring at 600 and 700 MHz, and the law through them
    bands = {n: nearest_band(currents, law, TARGETS[n]) for n in (12, 14)}
    waves = ring_runs(env, support, [frequency_run(f"ring_n{n}", bands[n], float(law(currents[bands[n]])))
                                     for n in (12, 14)])
    runs = {}
    for n in (12, 14):
        frequency, current, edges = settled(waves[f"ring_n{n}"], vdd)
        runs[n] = dict(band=bands[n], frequency=frequency, current=current,
                       points=bias_points(waves[f"ring_n{n}"], edges[-2], 1 / frequency, NOISE_POINTS))
        log(f"ring at band {bands[n]}: {frequency / 1e6:.2f} MHz at {current * 1e6:.1f} uA")
    exponent, scale = power_law([runs[n]["current"] for n in (12, 14)], [runs[n]["frequency"] for n in (12, 14)])

    # kicks at 800 MHz, the temperature ends, and again any ratio whose band missed its target by more
    # than OFF_TARGET because the first law was a guess
    band = nearest_band(currents, lambda current: law(current, scale, exponent), TARGETS[16])
    period = 1 / float(law(currents[band], scale, exponent))
    kicks = kick_times((KICK_SETTLE + 0.5) * period, period)
    plan = [dict(name="ring_kicks", band=band, step=period / KICK_STEPS, stop=kicks[-1] + 4.5 * period,
                 kicks=True)]
    ends = [temperature for temperature in (plevane.RAMP_HOT, plevane.RAMP_COLD)
            if abs(temperature - env["temp"]) > 1]
    for temperature in ends:
        plan.append(frequency_run(f"ring_{temperature:.0f}".replace("-", "m"), band, 1 / period, temperature))
    again = [n for n in (12, 14) if abs(runs[n]["frequency"] / TARGETS[n] - 1) > OFF_TARGET]
    for n in again:
        bands[n] = nearest_band(currents, lambda current: law(current, scale, exponent), TARGETS[n])
        plan.append(frequency_run(f"ring_n{n}_again", bands[n], float(law(currents[bands[n]], scale, exponent))))
    waves = ring_runs(env, support, plan, kicks)
    for n in again:
        frequency, current, edges = settled(waves[f"ring_n{n}_again"], vdd)
        runs[n] = dict(band=bands[n], frequency=frequency, current=current,
                       points=bias_points(waves[f"ring_n{n}_again"], edges[-2], 1 / frequency, NOISE_POINTS))
        log(f"ring at band {bands[n]} again: {frequency / 1e6:.2f} MHz at {current * 1e6:.1f} uA")
    wave = waves["ring_kicks"]
    edges = measure.edges(wave["time"], wave["v(p0)"], vdd / 2)
    phases, isf, clean = isf_from_edges(edges, kicks)
    last = edges[np.searchsorted(edges, kicks[-1]) + 2]
    t = wave["time"]
    current = float(np.mean(wave["i(vsense)"][t > kicks[0]]))
    runs[16] = dict(band=band, frequency=1 / clean, current=current, phases=phases, isf=isf,
                    points=bias_points(wave, last, clean, NOISE_POINTS))
    log(f"ring at band {band}: {1e-6 / clean:.2f} MHz at {current * 1e6:.1f} uA; ISF "
        + " ".join(f"{phase:.2f}:{value * 1e-3:+.2f}" for phase, value in zip(phases, isf)) + " ps/fC")
    found["runs"] = runs
    found["exponent"], found["scale"] = power_law([runs[n]["current"] for n in RATIOS],
                                                  [runs[n]["frequency"] for n in RATIOS])
    # the kick run stands for the corner's own temperature where that is an end of the range
    ends = {temperature: settled(waves[f"ring_{temperature:.0f}".replace("-", "m")], vdd)[0] for temperature in ends}
    for temperature in (plevane.RAMP_HOT, plevane.RAMP_COLD):
        ends.setdefault(temperature, runs[16]["frequency"])
    found["drift_cold"] = ends[plevane.RAMP_COLD] / ends[plevane.RAMP_HOT]
    log(f"band {band} at 125 C {ends[plevane.RAMP_HOT] / 1e6:.2f} MHz, at -40 C {ends[plevane.RAMP_COLD] / 1e6:.2f} MHz")

    # fine DAC, split delay, bias and ring start
    cells, _, fine_noise = fine_cells(env, support, band)
    found["fine"] = fine_ratios(cells, cell_text("dco_fine_dac"))
    found["unit_share"] = found["fine"]["unit_current"] / currents[band]
    found["split_delay"] = split_delay(env, support, band)
    found["ready_time"], _ = bias_startup(env, support, band)
    found["ring_start"] = ring_release(env, support)

    # noise at each ratio's band
    ring_text = cell_text("dco_ring")
    stage, roles = stage_roles(ring_text)
    found["sources"] = []
    for n in RATIOS:
        name = f"noise_n{n}"
        text = run_spice(folder, name, noise_deck(env, support, name, runs[n]["band"], runs[n]["points"]))
        dac_current = echoed(text, "dac_current")
        ac = read_plot(folder / f"{name}_ac.raw")
        supply = supply_sources(ac, read_plot(folder / f"{name}_istarve.raw"), read_plot(folder / f"{name}_vbn.raw"),
                                dac_current, found["exponent"])
        points = [device_noise(read_plot(folder / f"{name}_point{index}.raw")) for index in range(NOISE_POINTS)]
        isf_n = runs[16]["isf"] * runs[16]["frequency"] / runs[n]["frequency"]
        ring = ring_sources(stage, roles, runs[16]["phases"], isf_n, points)
        supply.append(fine_source(fine_noise, ac, dac_current, found["exponent"]))
        for source in supply + ring:
            source.ratio = n
            source.name = f"{source.name}, N = {n}"
        found["sources"] += supply + ring
        if n == 16:
            found["tau"] = starve_pole(ac)
    return found


def fit(found):
    """The model's parameters from the measurements of one corner."""
    currents = np.asarray(found["band_current"])
    fine = found["fine"]
    exponent, scale = found["exponent"], found["scale"]
    base = plevane.Parameters(pwm_lsb=fine["pwm_lsb"], trim_lsb=fine["trim_lsb"], quarter_lsb=fine["quarter_lsb"])

    def fine_lsb(word):
        th, m, j, u = plevane.logic.fine_map(word << plevane.logic.FRACTION_BITS, plevane.N_TABLE)
        return plevane.fine_value(base, th, m, j, u, plevane.N_TABLE)

    unit = found["unit_share"] * currents
    low = scale * (currents + fine_lsb(0) * unit / 8) ** exponent
    high = scale * (currents + fine_lsb(255) * unit / 8) ** exponent
    period = 1 / found["runs"][16]["frequency"]
    parameters = plevane.Parameters(
        corner=found["corner"], temperature=found["temperature"], band_low=list(low), band_high=list(high),
        exponent=exponent, pwm_lsb=fine["pwm_lsb"], trim_lsb=fine["trim_lsb"], quarter_lsb=fine["quarter_lsb"], tau=found["tau"], split=found["split_delay"] / period,
        ready_time=found["ready_time"], ring_start=found["ring_start"], drift_cold=found["drift_cold"],
        sources=list(found["sources"]))
    parameters.check()
    return parameters


# THE MODEL AT THIS CORNER

LOCK_SEEDS = (11, 12, 13)
PROBE_CYCLES = 1 << 17
CASE_CYCLES = 1 << 16
RING_SCALES = (0.6, 1.7)
CARRY_CODE = 144.0                     # t from 17 to 18 units, k from 7 to 0
BOUNDARY_CODE = 137.0                  # k from 0 to 1, where m jumps by 2 at N = 12 and 14
LINEAR_BANDWIDTH = 1e6


def worst(values):
    """Largest of the values; a missing or NaN one fails."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise ValueError(f"cannot take the worst of {values}")
    return max(values)


def attempt(log, label, run, *arguments, **options):
    """A run of the model in lock, or None where the loop does not lock or loses lock, whose figures then
    print as nan and fail their rows."""
    try:
        found = run(*arguments, **options)
    except plevane.LoopError as failure:
        log(f"{label}: {failure}")
        return None
    log(f"{label}: p {found.p}, sigma {found.sigma * 1e12:.2f} ps, tone gains "
        + ", ".join(f"{f / 1e6:.2f} MHz {20 * np.log10(abs(g)):+.2f} dB" for f, g in zip(found.frequencies, found.gains)))
    if found.remark:
        log(f"{label}: {found.remark}")
    return found


def figure(run, name, scale=1.0):
    return float("nan") if run is None else getattr(run, name) * scale


def model_figures(parameters, log=print):
    figures = {name: [] for name in ("lock_time_us", "jitter_ps", "bw_mhz", "peaking_db")}
    series = {}
    for n in RATIOS:
        locks = [plevane.lock_cycle(parameters, n, seed) for seed in LOCK_SEEDS]
        log(f"ratio {n}: lock from reset after {locks} cycles")
        lock_time = float("nan") if None in locks else worst(locks) * plevane.T_REF * 1e6
        run = attempt(log, f"ratio {n}", plevane.tracking_figures, parameters, n, cycles=PROBE_CYCLES)
        series[n] = run
        figures["lock_time_us"].append(lock_time)
        figures["jitter_ps"].append(figure(run, "jitter", 1e12))
        figures["bw_mhz"].append(figure(run, "bandwidth", 1e-6))
        figures["peaking_db"].append(figure(run, "peaking"))

    # linear estimate at the planned bandwidth, printed apart from the rows
    for n in RATIOS:
        linear = plevane.linear_jitter(parameters, n, LINEAR_BANDWIDTH)
        figures.setdefault("jitter_linear_ps", []).append(linear.jitter * 1e12)
        figures.setdefault("p_needed_linear", []).append(plevane.logic.P_MAX * linear.error / linear.sigma)
        log(f"ratio {n}, linear loop at {LINEAR_BANDWIDTH / 1e6:g} MHz: sigma {linear.sigma * 1e12:.2f} ps for the "
            f"detector's gain, {linear.error * 1e12:.2f} ps left by the sources; "
            + ", ".join(f"{group} {value * 1e12:.2f} ps" for group, value in linear.groups.items()))

    # cases of the design review
    for scale in RING_SCALES:
        run = attempt(log, f"ring noise x{scale}", plevane.tracking_figures, parameters.with_ring_noise(scale), 16,
                      cycles=CASE_CYCLES)
        label = f"{scale:g}".replace(".", "")
        figures[f"bw_ring{label}_mhz"] = figure(run, "bandwidth", 1e-6)
        figures[f"peaking_ring{label}_db"] = figure(run, "peaking")
        figures[f"jitter_ring{label}_ps"] = figure(run, "jitter", 1e12)
    carry = attempt(log, "lock code on a carry", plevane.tracking_figures,
                    plevane.place_lock_code(parameters, 16, CARRY_CODE), 16, cycles=CASE_CYCLES)
    figures["jitter_carry_ps"] = figure(carry, "jitter", 1e12)
    figures["bw_carry_mhz"] = figure(carry, "bandwidth", 1e-6)
    figures["sigma_carry_ps"] = figure(carry, "sigma", 1e12)
    for n in (12, 14):
        run = attempt(log, f"rounding boundary at N = {n}", plevane.tracking_figures,
                      plevane.place_lock_code(parameters, n, BOUNDARY_CODE), n, cycles=CASE_CYCLES)
        figures[f"bw_boundary_n{n}_mhz"] = figure(run, "bandwidth", 1e-6)
        figures[f"peaking_boundary_n{n}_db"] = figure(run, "peaking")
    figures["trim_charge_lsb"] = parameters.trim_lsb
    figures["pwm_spur_dbc"] = plevane.pwm_spur(parameters)
    return figures, series


def block_figures(found, parameters):
    dco = plevane.Dco(parameters)
    band, _ = dco.word_for(800e6, 16)
    return dict(
        fine_step_khz=(parameters.band_high[band] - parameters.band_low[band]) / 255 / 1e3,
        ring_exponent=parameters.exponent,
        tau_ns=parameters.tau * 1e9,
        split_share=parameters.split,
        ready_us=parameters.ready_time * 1e6,
        ring_start_ns=parameters.ring_start * 1e9,
        drift_cold=parameters.drift_cold,
        pwm_charge_lsb=parameters.pwm_lsb,
        quarter_charge_lsb=parameters.quarter_lsb,
        trim_mismatch_lsb=found["fine"]["trim_mismatch"],
    )


def print_figures(figures):
    """Every value under its name; a figure that could not be measured prints as nan and fails its row."""
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {float(item):.6g}")


def logic_version():
    """The first digits of the logic model's SHA-256, which the log names because the figures follow it."""
    return hashlib.sha256((ROOT / "model" / "logic.py").read_bytes()).hexdigest()[:12]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-parameters", action="store_true",
                        help="also write this corner's parameters to model/corners/, for the logic bench")
    parser.add_argument("--parameters", type=Path,
                        help="run the model alone on the parameters.toml of an earlier run of this bench")
    args = parser.parse_args()
    print(f"model/logic.py sha256 {logic_version()}", file=sys.stderr)
    if args.parameters:
        parameters = plevane.Parameters.load(args.parameters)
        figures, _ = model_figures(parameters, log=lambda text: print(text, file=sys.stderr))
        print(f"CPU of the model: {time_of_process() / 60:.2f} minutes", file=sys.stderr)
        print_figures(figures)
        return
    env = corner()
    found = measure_blocks(env, log=lambda text: print(text, file=sys.stderr))
    parameters = fit(found)
    parameters.save(env["folder"] / "parameters.toml",
                    f"Generated by benches/model.py from the block runs in this folder ({env['name']})")
    if args.write_parameters or os.environ.get("PLEVANE_WRITE_CORNERS") == "1":
        CORNER_FOLDER.mkdir(exist_ok=True)
        parameters.save(CORNER_FOLDER / f"{env['name']}.toml",
                        f"Generated by benches/model.py --write-parameters at the {env['name']} corner "
                        "from its block runs; the logic bench reads it")
    print(f"CPU of the block runs: {cpu_minutes():.2f} minutes", file=sys.stderr)
    print_figures(block_figures(found, parameters))
    start = time_of_process()
    figures, _ = model_figures(parameters, log=lambda text: print(text, file=sys.stderr))
    print(f"CPU of the model: {(time_of_process() - start) / 60:.2f} minutes", file=sys.stderr)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, plevane.LoopError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
