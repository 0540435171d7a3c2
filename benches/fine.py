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
from simulation import SimulationError  # noqa: E402

N = 16
TARGET = 800e6
STEPS = 50
RING_CYCLES = 4

# CHARGE RUN
# The divider runs at 800 MHz from a 50 ohm source with 100 ps edges, p0 through two kit clock buffers
# and p4 through a kit inverter and buffer, as in the divider bench.
CLOCK_PERIOD = 1.25e-9
EDGE = 100e-12
# 25 points a clock cycle, with the ring decks' tolerances. Over the PWM counts of N = 16 at tt this read
# the DNL 0.004 LSB under the 25 ps step with default tolerances, in 0.6 of its CPU time.
CHARGE_STEP = "50p"
CHARGE_TOLERANCES = dco_deck.TOLERANCES
# Counts of (m, j, u): the PWM windows of N = 16 with the trims and the quarter LSB as at N = 16, then
# the PWM, trim and quarter counts of N = 12 and 14 that N = 16 does not use.
SETS_16 = [(m, 8, 8) for m in range(0, 16, 2)]
SETS_12_14 = [(3, 8, 6), (5, 4, 6), (9, 8, 6), (11, 4, 6), (7, 8, 7), (5, 10, 7), (9, 6, 7)]


# RING

def ring_frequencies(env, cores, band, law, model, shift):
    """f(F = 0) and f(F = 255), each over four whole divider cycles at 50 steps a DCO cycle, in one
    session whose stage supplies start near their running state."""
    vdd = env["vdd"]
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    runs = []
    for fine in (0, 255):
        guess = float(law(model(band, fine)))
        step = f"{1 / (STEPS * guess):.4g}"
        edges = dco_waves.edges_to_stop(code_search.SETTLE_CYCLES / guess, guess, RING_CYCLES * N)
        runs.append(dco_deck.Run(f"ring_b{band}_f{fine}", band, fine, N, step,
                                 dco_waves.count_stops(edges, 3 * edges / guess, vdd=vdd)(step)))
    current = np.sqrt(model(band, 0) * model(band, 255))
    text = dco_deck.ring_session(env, cores, runs, saves=["v(p0)"] + ring_supplies.supply_saves(supplies),
                                 start=ring_supplies.supply_start(supplies, shift(current), vdd))
    waves = simulation.run_sessions(env["folder"], {f"ring_b{band}": (text, [run.name for run in runs])})
    frequencies = []
    for fine, run in zip((0, 255), runs):
        settle = code_search.SETTLE_CYCLES / float(law(model(band, fine)))
        frequency, window = dco_waves.whole_cycle_frequency(waves[run.name], vdd, settle, RING_CYCLES)
        shift.add(model(band, fine), *ring_supplies.running_shift(waves[run.name], supplies, window, vdd))
        frequencies.append(frequency)
    return frequencies


def nearest_band(band, f_low, f_high, model, fine=128):
    """The band whose F = 128 lies nearest the target, by the power law through this band's two ends."""
    i_low, i_high = model(band, 0), model(band, 255)
    exponent = np.log(f_high / f_low) / np.log(i_high / i_low)
    currents = np.array([model(other, fine) for other in range(dco_deck.BANDS)])
    predicted = f_low * (currents / i_low) ** exponent
    return int(np.argmin(np.abs(predicted - TARGET))), predicted[band]


# CHARGE

def code_sources(sets, vdd):
    """PWL sources and kit buffers for the window counts, at the first set's levels until altered."""
    lines = []
    for node, level in set_levels(sets[0]).items():
        value = vdd if level else 0
        lines += [f"vcode_{node} {node}_s 0 pwl(0 {value} 1 {value})",
                  f"xcode_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]
    return lines


def set_levels(counts):
    m, j, u = counts
    levels = {f"m{bit}": m >> bit & 1 for bit in range(4)}
    levels.update({f"j{bit}": j >> bit & 1 for bit in range(5)})
    levels.update({f"u{bit}": u >> bit & 1 for bit in range(5)})
    return levels


def schedule_control(sets, vdd, stop_limit, tmax):
    """Runs to the first load, then changes the counts in the middle of every following divider cycle,
    so that set s is loaded at the s-th load after the first and acts in the cycle after it."""
    half = vdd / 2
    cycle = N * CLOCK_PERIOD
    before, after = dco_waves.first_load(vdd)
    lines = before + [f"tran {tmax} {stop_limit:.4e} 0 {tmax}"] + after
    for index in range(1, len(sets)):
        lines += [f"let change{index} = tfb + {(index - 1) * cycle + N / 2 * CLOCK_PERIOD:.6e}",
                  f"let settled{index} = change{index} + {EDGE:.3e}"]
    for node in set_levels(sets[0]):
        points = [f"0 {vdd if set_levels(sets[0])[node] else 0}"]
        for index in range(1, len(sets)):
            before = vdd if set_levels(sets[index - 1])[node] else 0
            after = vdd if set_levels(sets[index])[node] else 0
            points.append(f"$&change{index} {before} $&settled{index} {after}")
        lines.append(f"alter @vcode_{node}[pwl] = [ {' '.join(points)} ]")
    lines += [f"let tend = tfb + {len(sets) * cycle + CLOCK_PERIOD:.6e}", "delete all",
              "stop when time = $&tend", "resume"]
    return lines


def charge_deck(env, cores, band, sets, cells, gates, tmax):
    vdd = env["vdd"]
    levels = dco_deck.code_levels(band, 255, N)
    fixed = {node: level for node, level in levels.items() if node[0] in "bt" or node.startswith("nsel")}
    fixed.update(dco_en=1, bias_en=1)
    drivers, nets = dco_deck.static_drivers(fixed, vdd)
    cycle_count = len(sets) + 2
    probes = ["i(vsense)", "v(fb)", "v(clk4)"] + [f"i(vcell_{cell})" for cell in cells]
    probes += [f"v({net})" for on, off in gates for net in (on, off)]
    lines = dco_deck.header_lines(env, f"plevane fine DAC charge per divider cycle, band {band}", cores["charge"])
    lines += [
        f".options method=trap klu {CHARGE_TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        *drivers,
        *code_sources(sets, vdd),
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "charge"),
        *[f"vcell_{cell} dacout cell_{cell} 0" for cell in cells],
        "* DIVIDER CLOCK",
        f"vclock clock_s 0 pulse(0 {vdd} 0.5n {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
        "rclock clock_s clock 50",
        "xclk0a clock 0 0 vdd vdd clk0a sky130_fd_sc_hd__clkbuf_2",
        "xclk0b clk0a 0 0 vdd vdd clk0 sky130_fd_sc_hd__clkbuf_16",
        "xclk4a clock 0 0 vdd vdd clk4a sky130_fd_sc_hd__clkinv_2",
        "ctrim clk4a 0 12f",
        "xclk4b clk4a 0 0 vdd vdd clk4 sky130_fd_sc_hd__clkbuf_16",
        "cclk0 clk0 0 60f",
        "cclk4 clk4 0 60f",
        "xdiv2 vdd 0 clk0 d2 d2b div_tspc2",
        f"xdiv vdd 0 d2 clk4 {nets['nsel1']} {nets['nsel0']} s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68",
        f".ic v(fb)={vdd}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        *schedule_control(sets, vdd, 0.5e-9 + cycle_count * N * CLOCK_PERIOD + 25e-9, tmax),
        "rusage all",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cycle_charges(wave, vdd, signals, count):
    """Charge of each signal in the count divider cycles after the first load.

    A cycle runs from the middle of one load state to the middle of the next, where neither the windows
    nor the thermometer move.
    """
    loads = dco_waves.load_edges(wave, vdd, CLOCK_PERIOD)
    if loads.size < count + 1:
        raise SimulationError(f"{loads.size} loads of the divider, expected {count + 1}")
    bounds = loads[:count + 1] + CLOCK_PERIOD / 2
    if bounds[-1] > wave["time"][-1]:
        raise SimulationError("the run ends inside the last divider cycle")
    charges = {}
    for signal in signals:
        charges[signal] = np.array([dco_waves.window_mean(wave, signal, (a, b)) * (b - a)
                                    for a, b in zip(bounds[:-1], bounds[1:])])
    return charges, bounds


def window_lengths(wave, on, off, bounds):
    """Time in each cycle for which the cell's on gate stands above its off gate."""
    t = wave["time"]
    difference = wave[f"v({on})"] - wave[f"v({off})"]
    crossings = np.sort(np.concatenate([measure.edges(t, difference, 0.0),
                                        measure.edges(t, difference, 0.0, rising=False)]))
    lengths = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        inside = crossings[(crossings > a) & (crossings < b)]
        marks = np.concatenate(([a], inside, [b]))
        state = np.interp(a, t, difference) > 0
        length = 0.0
        for start, stop in zip(marks[:-1], marks[1:]):
            if state:
                length += stop - start
            state = not state
        lengths.append(length)
    return np.array(lengths)


def window_counts(counts, n=N):
    m, j, u = counts
    return dict(pwm=m, trima=(j + 1) // 2, trimb=j // 2, quarter=n if u >= 16 else u)


def charge_figures(env, cores, band, sets):
    vdd = env["vdd"]
    fine_text = dco_cells.read_cell("dco_fine_dac")
    _, cells = dco_cells.fine_cells(fine_text)
    order, windows = dco_cells.cell_roles(fine_text)
    # The first cycle repeats the first set and is dropped, because a window that the operating point
    # left on only turns off in it.
    gates = dco_cells.window_nets(fine_text, windows)
    deck = charge_deck(env, cores, band, sets[:1] + sets, cells, gates, CHARGE_STEP)
    wave = simulation.run_all(env["folder"], {"charge": deck})["charge"]
    signals = [f"i(vcell_{cell})" for cell in cells]
    charges, bounds = cycle_charges(wave, vdd, signals, len(sets) + 1)
    charges = {signal: values[1:] for signal, values in charges.items()}
    bounds = bounds[1:]

    # thermometer units in the order they turn on, each averaged over every cycle
    units = np.array([np.mean(charges[f"i(vcell_{cell})"]) for cell in order])
    spread = max(np.ptp(charges[f"i(vcell_{cell})"]) for cell in order) / np.mean(units)
    print(f"unit charge {np.mean(units) * 1e15:.3f} fC a cycle, sigma {np.std(units) / np.mean(units) * 100:.2f} %, "
          f"largest change over the cycles {spread * 100:.3f} % of a unit", file=sys.stderr)

    # windows: charge of each count, and its length at the switch gates
    pwm = charges[f"i(vcell_{windows['pwm']})"]
    window_charge = {}
    for counts, charge in zip(sets, pwm):
        if counts[1:] == (8, 8):
            window_charge[counts[0]] = charge
    worst = 0.0
    for role, (on, off) in zip(("pwm", "trima", "trimb", "quarter"), gates):
        lengths = window_lengths(wave, on, off, bounds)
        for counts, length in zip(sets, lengths):
            expected = window_counts(counts)[role] * CLOCK_PERIOD
            if expected == 0 and length == 0:
                continue
            worst = max(worst, abs(length - expected))
            print(f"window {role} of {window_counts(counts)[role]} cycles: {length * 1e12:.1f} ps, "
                  f"{(length - expected) * 1e12:+.1f} ps", file=sys.stderr)
    q = figures.fine_charges(units, window_charge, N)
    min_step, dnl, where = figures.fine_linearity(q)
    lsb = (q[-1] - q[0]) / 255
    print("PWM window charges in LSB: " + ", ".join(f"m {m}: {window_charge[m] / lsb:.3f}"
                                                  for m in sorted(window_charge)), file=sys.stderr)
    print(f"largest |DNL| at F = {where} to {where + 1}", file=sys.stderr)

    # the other ratios, from the windows that the extra sets measured
    trims = {}
    for counts, a, b, quarter in zip(sets, charges[f"i(vcell_{windows['trima']})"],
                                     charges[f"i(vcell_{windows['trimb']})"],
                                     charges[f"i(vcell_{windows['quarter']})"]):
        trims.setdefault(("trim", counts[1]), []).append(a + b)
        trims.setdefault(("quarter", counts[2]), []).append(quarter)
    for (kind, count), values in sorted(trims.items()):
        print(f"{kind} count {count}: {np.mean(values) / lsb:.4f} LSB at N = 16", file=sys.stderr)
    pwm_all = {counts[0]: charge for counts, charge in zip(sets, pwm)}
    for n in (12, 14):
        needed = {dco_deck.fine_codes(fine, n)[1:] for fine in range(256)}
        if all(m in pwm_all and ("trim", j) in trims and ("quarter", u) in trims for m, j, u in needed):
            totals = np.array([n / N * np.sum(units[:fine >> 3]) + pwm_all[m] + np.mean(trims[("trim", j)])
                               + np.mean(trims[("quarter", u)])
                               for fine in range(256) for m, j, u in [dco_deck.fine_codes(fine, n)[1:]]])
            step, worst_dnl, at = figures.fine_linearity(totals)
            print(f"ratio {n}: smallest step {step:.3f} LSB, largest |DNL| {worst_dnl:.3f} LSB at F = {at}",
                  file=sys.stderr)
    return min_step, dnl, worst, (q - q[0]) / lsb


# MAIN

def main():
    env = simulation.corner()
    cores = dco_cells.write_support(env["folder"])

    currents = code_search.dac_currents(env, cores, "dc", code_search.DC_CODES, (0, 31))
    model = code_search.CurrentModel(currents, code_search.DC_CODES, N)
    shift = ring_supplies.SupplyShift()
    band, law = code_search.find_band(env, cores, model, TARGET, shift, N)

    # ring at both ends of the fine word; another band if its F = 128 lies nearer 800 MHz
    f_low, f_high = ring_frequencies(env, cores, band, law, model, shift)
    nearest, f_mid = nearest_band(band, f_low, f_high, model)
    if nearest != band:
        print(f"band {nearest} lies nearer 800 MHz than band {band} ({f_mid / 1e6:.2f} MHz at F = 128)",
              file=sys.stderr)
        band = nearest
        f_low, f_high = ring_frequencies(env, cores, band, law, model, shift)
        nearest, f_mid = nearest_band(band, f_low, f_high, model)
        if nearest != band:
            raise SimulationError(f"bands {band} and {nearest} both lie nearest 800 MHz")
    print(f"band {band}: {f_low / 1e6:.3f} MHz at F = 0, {f_high / 1e6:.3f} MHz at F = 255, "
          f"{f_mid / 1e6:.2f} MHz at F = 128 by the law", file=sys.stderr)

    # windows of N = 12 and 14 are timed once a corner, in its first mismatch sample
    sets = SETS_16 + (SETS_12_14 if env["seed"] <= 1 else [])
    min_step, dnl, window_err, codes = charge_figures(env, cores, band, sets)
    # the charge of every code in LSB, which the sweep of all codes on the ring compares with
    np.savetxt(env["folder"] / "fine_charges.txt", np.column_stack([np.arange(256), codes]), fmt="%d %.6f",
               header=f"band {band} f0 {f_low:.6e} f255 {f_high:.6e}")
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    simulation.print_figures(dict(
        step_khz=(f_high - f_low) / 255 / 1e3,
        min_step_lsb=min_step,
        dnl_abs_lsb=dnl,
        window_err_ps=window_err * 1e12,
    ))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"fine bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
