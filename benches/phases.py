import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_search  # noqa: E402
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_figures as figures  # noqa: E402
import dco_waves  # noqa: E402
import measure  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402
from netlist import instance_model, subckt_body  # noqa: E402
from simulation import SimulationError  # noqa: E402

N = 16
TARGET = 800e6
K = 4
STEPS = 100
COMPARE_STEPS = 200

# The window starts after two DCO cycles. The supplies start near their running state, and what is
# left of the starve node's settling moves every slot of a cycle alike: a window from the third cycle
# moved the spacing by 0.010 to 0.016 ps and no duty cycle by more than 0.003 points (doc/dco_benches.rst).
SETTLE_CYCLES = 2

# The first anchor runs F = 128 of the band that lay nearest 800 MHz at this process corner in the runs
# without mismatch (doc/dco_benches.rst), and averages four DCO cycles from the third. At F = 128 only
# the trims and the quarter LSB are windowed, so the average needs no whole divider cycle.
ANCHOR_FINE = 128
ANCHOR_PERIODS = 4

# f against the starve current near 800 MHz goes as I to the power of the exponent, which two-anchor runs
# read at each process corner (0.712 at tt in the earlier bench, 0.555 at ss, 0.757 at ff). A code within
# ANCHOR_REACH bands of the anchor takes it. One further away gets a second anchor at its own band, and the
# law then runs through both. Another corner takes tt's prior, which may cost the second anchor.
PRIORS = dict(tt=(36, 0.72), ss=(46, 0.56), ff=(22, 0.76))
ANCHOR_REACH = 3

# Codes are compared by their nominal DAC currents. The band DAC's sources are whole unit devices (the
# offset and each bit's, read from dco_band_dac), and a fine unit is 0.254 % of the band current at
# every process, bias and band (dco_fine_dac). Mismatch moves a band by a small share of a unit, and
# the anchors measure the rest.
FINE_UNIT_SHARE = 0.00254


# CODES

def free_bits(n=N):
    """Code bits that differ between the anchors and the run: the band, the thermometer and the window
    counts in which F = 128 and F = 8t + K differ."""
    anchor = dco_deck.code_levels(0, ANCHOR_FINE, n)
    run = dco_deck.code_levels(0, K, n)
    windows = [node for node in anchor if node[0] in "mju" and anchor[node] != run[node]]
    return [f"b{bit}" for bit in range(7)] + [f"th{index}" for index in range(dco_deck.UNITS)] + windows


def band_units(text):
    """The band DAC's offset and bit sources in unit devices: the multipliers of its sources on nbias
    that drive iout and d0 to d6, all of one size."""
    _, body = subckt_body(text, "dco_band_dac")
    found, sizes = {}, set()
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or "fet" not in instance_model(tokens) or tokens[2] != "nbias":
            continue
        drain = tokens[1]
        if drain != "iout" and drain not in {f"d{bit}" for bit in range(7)}:
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        sizes.add((values.get("w"), values.get("l")))
        found[drain] = found.get(drain, 0) + int(values.get("m", "1"))
    if "iout" not in found or len(found) != 8 or len(sizes) != 1:
        raise ValueError(f"band DAC sources not recognised: {found}, sizes {sizes}")
    return found["iout"], [found[f"d{bit}"] for bit in range(7)]


def nominal_current(units, band, fine, n=N):
    """Mean DAC current of a code in band units, from band_units and the fine unit's share."""
    offset, bits = units
    if not 0 <= band < dco_deck.BANDS:
        raise ValueError(f"band {band} is outside 0..{dco_deck.BANDS - 1}")
    count = dco_deck.fine_codes(fine, n)[0]
    band_current = offset + sum(weight for bit, weight in enumerate(bits) if band >> bit & 1)
    return band_current * (1 + FINE_UNIT_SHARE * (count + dco_deck.window_share(fine, n)))


def power_law(anchors, exponent):
    """f(I) through anchors [(current, frequency)]: one anchor with the given exponent, or two with
    their own. Returns the law and its exponent."""
    if len(anchors) not in (1, 2) or any(not (current > 0 and frequency > 0) for current, frequency in anchors):
        raise SimulationError(f"no law through the anchors {anchors}")
    (i0, f0) = anchors[0]
    if len(anchors) == 2:
        (i1, f1) = anchors[1]
        if abs(np.log(i1 / i0)) < 0.01:
            raise SimulationError(f"the anchors' currents {i0:.4g} and {i1:.4g} are too close for a law")
        exponent = np.log(f1 / f0) / np.log(i1 / i0)
        if not 0.2 < exponent < 2:
            raise SimulationError(f"the anchors give an exponent of {exponent:.3f}")

    def law(current):
        return f0 * (np.asarray(current, dtype=float) / i0) ** exponent
    return law, float(exponent)


def choose_code(current, law, target=TARGET):
    """The band whose F = 128 lies nearest target by the law, and in it F = 8t + K nearest target.
    current(band, fine) gives the currents that the law takes. Returns band, F and the law's frequency
    of that code."""
    at_anchor = law([current(band, ANCHOR_FINE) for band in range(dco_deck.BANDS)])
    band = int(np.argmin(np.abs(at_anchor - target)))
    codes = [8 * units + K for units in range(32)]
    predicted = law([current(band, fine) for fine in codes])
    index = int(np.argmin(np.abs(predicted - target)))
    return band, codes[index], float(predicted[index])


# DECK

def session_deck(env, cores, phy, start, n=N):
    """The DCO deck of the phases runs for one ngspice session in pipe mode, with the PHY load phy.

    The bits that free_bits names get a source and a kit inverter each, so that the session can alter
    them between runs, and the rest share two buffers. Mismatch is drawn in the deck's order, so the PHY
    loads and the code drivers come last, and both PHY loads see the same sample of every other device.
    The operating point holds fb high, so that the latches take the codes, the fine DAC's window flops
    off, and the stage supplies at start. It holds every ring node as well, with an edge entering stage 3
    (r0 to r3 low, r4 to r7 high), and the output of div_tspc2, which floats while p0 is low. Held at one
    node pair, the ring stands near its metastable point, and at ff and -40 C the operating point then
    took some 60 s of true gmin stepping.
    """
    vdd = env["vdd"]
    levels = dco_deck.code_levels(0, ANCHOR_FINE, n)
    levels.update(dco_en=1, bias_en=1)
    free = free_bits(n)
    drivers, nets = dco_deck.static_drivers({node: level for node, level in levels.items() if node not in free}, vdd)
    for node in free:
        drivers += [f"vbit_{node} {node}_s 0 {0 if levels[node] else vdd}",
                    f"xbit_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1"]
        nets[node] = node
    gates = code_search.window_gates(dco_cells.read_cell("dco_fine_dac"))
    initial = {"v(fb)": vdd, "v(xdiv2.q)": 0}
    initial.update({f"v(r{i})": 0 if i < 4 else vdd for i in range(8)})
    initial.update(start)
    initial.update({f"v({node})": vdd if level else 0 for _, _, nodes in gates for node, level in nodes.items()})
    lines = dco_deck.header_lines(env, f"plevane DCO phases with the PHY load as {phy}", cores["plain"])
    if phy == "equivalent":
        lines.append(f".include {dco_deck.PHY_EQUIVALENT}")
    lines += [
        f".include {env['folder'] / 'phase_dummies.sp'}",
        # Series stacks of off devices leave nodes that only leakage holds. At -40 C Newton's method
        # alone fails on them, so every operating point starts with gmin stepping, which took 2 s more
        # at tt and 7 s less at ff.
        f".options method=trap klu noopiter {dco_deck.TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "plain"),
        *dco_deck.phase_lines(phy=False),
        *dco_deck.divider_lines(nets),
        *dco_deck.phy_lines(phy),
        *drivers,
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in initial.items()),
        ".end",
        "",
    ]
    return "\n".join(lines)


class Bits:
    """The free bits as the session holds them. Their inverters take the complement, and alter lines go
    out for changes only."""

    def __init__(self, vdd, n=N):
        self.vdd = vdd
        self.n = n
        self.free = free_bits(n)
        self.held = None

    def set(self, band, fine):
        levels = dco_deck.code_levels(band, fine, self.n)
        wanted = {node: levels[node] for node in self.free}
        lines = [f"alter vbit_{node} dc = {0 if level else self.vdd}" for node, level in wanted.items()
                 if self.held is None or self.held[node] != level]
        self.held = wanted
        return lines


# CONTROL

def rise_stops(step, settle, rises, limit, vdd, fall=None):
    """Control lines of a run that stops at the rises-th rise of p0 after settle, or, with fall, at the
    next fall of that node after it. The first stop is on time alone, because a stop on a node before
    the run starts makes ngspice keep every vector."""
    if rises < 1 or settle <= 0 or limit <= settle:
        raise ValueError(f"no run of {rises} rises after {settle} s within {limit} s")
    half = vdd / 2
    lines = ["stop when time > 1e-12", f"tran {step} {limit:.4e} 0 {step}",
             "delete all", f"stop when time > {settle:.4e}", "resume"]
    for _ in range(rises):
        lines += ["delete all", f"stop when v(p0) < {half}", "resume",
                  "delete all", f"stop when v(p0) > {half}", "resume"]
    if fall:
        lines += ["delete all", f"stop when v({fall}) < {half}", "resume"]
    return lines


def run_lines(name, saves, control):
    return ["delete all", "save " + " ".join(saves), *control, f"write {name}.raw", "destroy all"]


def anchor(session, bits, folder, vdd, band, guess):
    """Mean frequency of F = 128 in band over ANCHOR_PERIODS DCO cycles from the third, at 50 steps a
    cycle of guess, a frequency taken 15 % fast."""
    settle = code_search.SETTLE_CYCLES / (guess / 1.15)
    step = f"{1 / (50 * guess):.4g}"
    name = f"anchor_b{band}"
    (folder / f"{name}.raw").unlink(missing_ok=True)
    control = rise_stops(step, settle, ANCHOR_PERIODS + 1, settle + 3 * (ANCHOR_PERIODS + 2) / guess, vdd)
    session.run(bits.set(band, ANCHOR_FINE) + run_lines(name, ["v(p0)"], control))
    frequency, _ = dco_waves.mean_frequency(read_run(folder, name), vdd, settle, ANCHOR_PERIODS)
    return frequency


def phase_run(bits, name, band, fine, frequency, steps, vdd):
    """Control lines of one whole divider cycle after SETTLE_CYCLES DCO cycles at steps a DCO cycle of
    frequency, taken 1 % short for a run a little fast, and the window's start."""
    settle = SETTLE_CYCLES / frequency
    step = f"{1 / (steps * 1.01 * frequency):.4g}"
    control = rise_stops(step, settle, N + 1, settle + 2 * (N + 2) / frequency, vdd, fall="p7")
    return bits.set(band, fine) + run_lines(name, [f"v(p{i})" for i in range(8)], control), settle


def read_run(folder, name):
    path = folder / f"{name}.raw"
    if not path.exists():
        raise SimulationError(f"ngspice wrote no waveform for run {name}")
    return measure.read_raw(path)


# FIGURES

def phase_result(wave, settle, vdd):
    missing = [name for name in ["time"] + [f"v(p{i})" for i in range(8)] if name not in wave]
    if missing:
        raise SimulationError(f"the run's waveform lacks {missing}")
    t = wave["time"]
    rises = [measure.edges(t, wave[f"v(p{i})"], vdd / 2) for i in range(8)]
    falls = [measure.edges(t, wave[f"v(p{i})"], vdd / 2, rising=False) for i in range(8)]
    spacing, duty, period = figures.phase_figures(rises, falls, settle, N)
    return dict(spacing=spacing, duty=duty, period=period)


def result_figures(result, suffix=""):
    return {
        f"spacing_err{suffix}_ps": result["spacing"] * 1e12,
        f"duty_min{suffix}_pct": 100 * min(result["duty"]),
        f"duty_max{suffix}_pct": 100 * max(result["duty"]),
        f"f{suffix}_mhz": 1 / result["period"] / 1e6,
    }


def differences(result, reference):
    """How far result lies from reference: the spacing figures' gap in s and the largest gap of one
    phase's duty cycle, as a share of the period."""
    if len(result["duty"]) != 8 or len(reference["duty"]) != 8:
        raise ValueError("eight duty cycles are needed on both sides")
    spacing = abs(result["spacing"] - reference["spacing"])
    duty = max(abs(a - b) for a, b in zip(result["duty"], reference["duty"]))
    return spacing, duty


def describe(result):
    return (f"{1 / result['period'] / 1e6:.2f} MHz, spacing {result['spacing'] * 1e12:.3f} ps, duty cycles "
            + " ".join(f"{100 * value:.3f}" for value in result["duty"]))


# BENCH

def prior_start(supplies, vdd):
    """Stage supply start for the current that the prior law puts at 800 MHz. The deck's operating point
    cannot change within the session, so every run starts from it."""
    f0, i0, exponent = code_search.GUESS
    current = i0 * (1.15 * TARGET / f0) ** (1 / exponent)
    return ring_supplies.supply_start(supplies, ring_supplies.SupplyShift()(current), vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare", action="store_true",
                        help="also run the chosen code at 200 steps a DCO cycle and with the real PHY drivers")
    options = parser.parse_args()

    env = simulation.corner()
    folder = env["folder"]
    vdd = env["vdd"]
    cores = dco_cells.write_support(folder)
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    start = prior_start(supplies, vdd)

    sessions = [simulation.Session(folder, "phases", session_deck(env, cores, "equivalent", start))]
    if options.compare:
        sessions.append(simulation.Session(folder, "phases_driver", session_deck(env, cores, "driver", start)))
    try:
        session = sessions[0]
        bits = Bits(vdd)
        session.run(["set num_threads=1"])
        spent = [("reading", session.cpu_seconds())]

        # anchor, then the code
        units = band_units(dco_cells.read_cell("dco_band_dac"))

        def current(band, fine):
            return nominal_current(units, band, fine)
        first, prior_exponent = PRIORS.get(os.environ.get("SIGNOFF_PROCESS", ""), PRIORS["tt"])
        anchors = [(current(first, ANCHOR_FINE), anchor(session, bits, folder, vdd, first, 1.15 * TARGET))]
        law, exponent = power_law(anchors, prior_exponent)
        band, fine, predicted = choose_code(current, law)
        anchored = [first]
        if abs(band - first) > ANCHOR_REACH:
            guess = 1.15 * float(law(current(band, ANCHOR_FINE)))
            anchors.append((current(band, ANCHOR_FINE), anchor(session, bits, folder, vdd, band, guess)))
            anchored.append(band)
            law, exponent = power_law(anchors, prior_exponent)
            band, fine, predicted = choose_code(current, law)
        print("anchors: " + ", ".join(f"band {b} {f / 1e6:.2f} MHz" for b, (_, f) in zip(anchored, anchors))
              + f", exponent {exponent:.3f}; band {band}, F = {fine}: {predicted / 1e6:.2f} MHz by the law",
              file=sys.stderr)
        spent.append(("anchors", session.cpu_seconds()))

        # one whole divider cycle
        control, settle = phase_run(bits, "phases_run", band, fine, predicted, STEPS, vdd)
        session.run(control)
        result = phase_result(read_run(folder, "phases_run"), settle, vdd)
        print(f"{STEPS} steps: {describe(result)}", file=sys.stderr)
        shown = result_figures(result)
        spent.append(("run", session.cpu_seconds()))
        print("CPU of the session: " + ", ".join(f"{stage} {(now - before) / 60:.2f}" for (stage, now), before
                                                  in zip(spent, [0] + [now for _, now in spent])) + " minutes",
              file=sys.stderr)

        # the same code at 200 steps and with the real drivers
        if options.compare:
            reference_control, reference_settle = phase_run(bits, "phases_200", band, fine, predicted,
                                                            COMPARE_STEPS, vdd)
            driver_control, _ = phase_run(Bits(vdd), "phases_driver_run", band, fine, predicted, STEPS, vdd)
            sessions[1].run(["set num_threads=1"])
            driver_read = sessions[1].cpu_seconds()
            reference_start = session.cpu_seconds()
            sessions[1].send(driver_control)
            session.send(reference_control)
            session.receive()
            sessions[1].receive()
            reference_cpu = (session.cpu_seconds() - reference_start) / 60
            driver_cpu = (sessions[1].cpu_seconds() - driver_read) / 60
            print(f"CPU of the runs: {COMPARE_STEPS} steps {reference_cpu:.2f}, real PHY drivers {driver_cpu:.2f} "
                  f"after {driver_read / 60:.2f} of reading, minutes", file=sys.stderr)
            reference = phase_result(read_run(folder, "phases_200"), reference_settle, vdd)
            driver_result = phase_result(read_run(folder, "phases_driver_run"), settle, vdd)
            print(f"{COMPARE_STEPS} steps: {describe(reference)}", file=sys.stderr)
            print(f"real PHY drivers, {STEPS} steps: {describe(driver_result)}", file=sys.stderr)
            shown.update(result_figures(reference, f"_{COMPARE_STEPS}"))
            shown.update(result_figures(driver_result, "_driver"))
            step_spacing, step_duty = differences(result, reference)
            phy_spacing, phy_duty = differences(result, driver_result)
            shown.update(step_spacing_ps=step_spacing * 1e12, step_duty_pct=100 * step_duty,
                         phy_spacing_ps=phy_spacing * 1e12, phy_duty_pct=100 * phy_duty)
        for each in sessions:
            each.close()
    except BaseException:
        for each in sessions:
            each.kill()
        raise
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    simulation.print_figures(shown)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
