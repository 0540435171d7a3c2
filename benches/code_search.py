import sys

import numpy as np

from dco_cells import read_cell, window_flops
from dco_deck import (BANDS, N_TABLE, UNITS, Run, core_instance, header_lines, ring_session, static_drivers,
                      window_share)
from dco_waves import count_stops, edges_to_stop, mean_frequency
from netlist import instance_model, subckt_body
from ring_supplies import running_shift, stage_supplies, supply_saves, supply_start
from simulation import SimulationError, finish, run_sessions, start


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


# CURRENT MODEL

# Codes whose DC currents fit the binary band DAC: zero, every bit alone, and a few more across the range.
DC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 31, 63, 95, 127]
DC_FIT_LIMIT = 5e-4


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


# BAND SEARCH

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
