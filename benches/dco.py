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
import ring_start  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402
from pipe_session import PipeSession  # noqa: E402
from simulation import SimulationError  # noqa: E402

N = 16
LOWER, UPPER = 600e6, 800e6
STEPS = 50
AGREEMENT_PCT = 0.5
FINES = (0, 255)
BAND_BITS = [f"b{bit}" for bit in range(7)]

# Runs are measured over one divider cycle from the rise of p0 that ends SETTLE_CYCLES DCO cycles
# (doc/notes/bench_dco_run_start.rst).
SETTLE_CYCLES = 2

# The time step is a fiftieth of the period at margin times the guessed frequency. The first runs guess
# from the prior law of code_search, 15 % fast at tt, and the spread of the corners is some 10 %. Later
# runs take the law of the runs before them.
FIRST_MARGIN = 1.0
ANCHOR_MARGIN = 1.1
MARGIN = 1.03

MAX_ROUNDS = 6


# DECK

def fine_group():
    """Code bits that differ between F = 0 and F = 255 at N = 16, and the levels of all others."""
    levels = {fine: dco_deck.code_levels(0, fine, N) for fine in FINES}
    changing = sorted(node for node in levels[0] if levels[0][node] != levels[255][node])
    if any(levels[0][node] or not levels[255][node] for node in changing):
        raise ValueError("a code bit falls from F = 0 to F = 255")
    held = {node: level for node, level in levels[0].items() if node not in changing and node not in BAND_BITS}
    return changing, held


def window_counts(fine):
    """Counts of the PWM, trim and quarter windows of a fine word at N = 16."""
    _, m, j, u = dco_deck.fine_codes(fine, N)
    return dict(pwm=m, trima=(j + 1) // 2, trimb=j // 2, quarter=u)


def session_deck(env, cores, supplies):
    """The DCO deck of dco_deck.ring_session with sources that a session alters run by run.

    The band code comes from vcode and the fine word from vunits through kit buffers. B-sources hold the
    start of each run while the operating point is solved: the stage supplies, and the window flops as a
    load leaves them. fb, one ring node pair and the divider's counter start under .ic.
    """
    vdd = env["vdd"]
    fine_text = dco_cells.read_cell("dco_fine_dac")
    changing, held = fine_group()
    held.update(dco_en=1, bias_en=1)
    drivers, nets = dco_deck.static_drivers(held, vdd)
    nets.update({node: node for node in BAND_BITS})
    nets.update({node: "fine_level" for node in changing})

    codes = ["vcode code 0 0", "vunits units 0 0"]
    for bit in range(7):
        codes.append(f"bdrv_b{bit} b{bit}_s 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
        codes.append(f"xdrv_b{bit} b{bit}_s 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1")
    codes.append(f"bdrv_fine fine_level_s 0 v = {vdd} * u(v(units) - {dco_deck.UNITS / 2})")
    codes.append("xdrv_fine fine_level_s 0 0 vdd vdd fine_level sky130_fd_sc_hd__buf_1")

    holds = ["vstart_hold start_hold 0 1", "vstart_p start_p 0 0", "vstart_n start_n 0 0"]
    for index, (vp, vn) in enumerate(supplies):
        holds.append(ring_start.hold_line(f"start_p{index}", vp, "v(start_p)", "start_hold"))
        holds.append(ring_start.hold_line(f"start_n{index}", vn, "v(start_n)", "start_hold"))
    for role, (a, ab, b, bb) in ring_start.window_flop_nodes(fine_text).items():
        holds += [f"vwin_{role} win_{role} 0 0", f"bcomplement_{role} win_{role}_b 0 v = {vdd} - v(win_{role})"]
        for name, node, target in (("a", a, f"win_{role}"), ("ab", ab, f"win_{role}_b"),
                                   ("b", b, f"win_{role}_b"), ("bb", bb, f"win_{role}")):
            holds.append(ring_start.hold_line(f"win_{role}_{name}", node, f"v({target})", "start_hold"))

    initial = {"v(fb)": vdd, "v(r0)": 0, "v(r4)": vdd}
    initial.update({f"v({node})": vdd * level
                    for node, level in ring_start.counter_start(dco_cells.read_cell("div_mod68"), N).items()})
    lines = dco_deck.header_lines(env, "plevane DCO session of the dco bench", cores["sensed"])
    lines += [
        f".include {env['folder'] / 'phase_dummies.sp'}",
        f".options method=trap klu {dco_deck.TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "sensed"),
        *dco_deck.phase_lines(),
        *dco_deck.divider_lines(nets),
        *holds,
        # The code sources come last, as in dco_deck.ring_session (doc/notes/bench_mismatch_order.rst).
        *codes,
        *drivers,
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in initial.items()),
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RING RUNS

def run_lines(env, name, band, fine, guess, margin, start, saves, cycles=N):
    """Control lines of one ring run: the codes, the start holds, the transient to its last edge and
    the waveform's write."""
    vdd = env["vdd"]
    step = f"{1 / (STEPS * guess * margin):.4g}"
    edges = SETTLE_CYCLES + cycles + 1
    control = dco_waves.count_stops(edges, 3 * edges / guess, vdd=vdd)(step)
    # the holds let go after the first step
    control.insert(2, "alter vstart_hold dc = 0")
    lines = [f"alter vcode dc = {band}", f"alter vunits dc = {dco_deck.UNITS if fine else 0}"]
    lines += [f"alter vwin_{role} dc = {vdd if count else 0}" for role, count in window_counts(fine).items()]
    lines += [f"alter {source} dc = {value:.6g}" for source, value in start.items()]
    lines += ["alter vstart_hold dc = 1", "delete all", f"save {' '.join(saves)}", *control,
              f"write {name}.raw", "destroy all"]
    return lines


def settle_time(wave, vdd):
    """Time of the rise of p0 that ends the first SETTLE_CYCLES DCO cycles."""
    rises = measure.edges(wave["time"], wave["v(p0)"], vdd / 2)
    if rises.size <= SETTLE_CYCLES:
        raise SimulationError(f"p0 rose {rises.size} times, fewer than the {SETTLE_CYCLES + 1} of the settling")
    return rises[SETTLE_CYCLES]


def run_codes(env, session, codes, guesses, margin, supplies, shift, current_of):
    """Frequency over one divider cycle and mean DAC current of each (band, fine), run one by one."""
    vdd = env["vdd"]
    results = {}
    for band, fine in codes:
        if fine not in FINES:
            raise ValueError(f"fine word {fine} is not one of {FINES}")
        guess = guesses[(band, fine)]
        name = f"dco_b{band}_f{fine}"
        (env["folder"] / f"{name}.raw").unlink(missing_ok=True)
        dp, dn = shift(current_of[(band, fine)])
        start = {"vstart_p": vdd - ring_supplies.START_SHARE * dp, "vstart_n": ring_supplies.START_SHARE * dn}
        saves = ["v(d2)", "v(p0)", "i(vsense)"] + ring_supplies.supply_saves(supplies)
        session.run(run_lines(env, name, band, fine, guess, margin, start, saves))
        report_cpu(session, f"band {band}, F = {fine}")
        path = env["folder"] / f"{name}.raw"
        if not path.exists():
            raise SimulationError(f"ngspice wrote no waveform for run {name}")
        wave = measure.read_raw(path)
        frequency, window = dco_waves.whole_cycle_frequency(wave, vdd, settle_time(wave, vdd), 1)
        current = dco_waves.window_mean(wave, "i(vsense)", window)
        shift.add(current, *ring_supplies.running_shift(wave, supplies, window, vdd))
        results[(band, fine)] = (frequency, current)
        print(f"band {band}, F = {fine}: {frequency / 1e6:.3f} MHz, {current * 1e6:.3f} uA in the run, "
              f"{current_of[(band, fine)] * 1e6:.3f} uA from DC", file=sys.stderr)
    return results


# ANCHOR

# Law anchors near 600 and 800 MHz average ANCHOR_CYCLES DCO cycles at F = 0, where only the trims and the
# quarter LSB are windowed, so they place the law to some 0.02 % in under half a run and are no figure.
ANCHOR_CYCLES = 6


def anchor_codes(law, current_of):
    """The bands at F = 0 that the law through the ends puts nearest LOWER and UPPER."""
    codes = [(band, 0) for band in range(dco_deck.BANDS)]
    found = []
    for target in (LOWER, UPPER):
        code = min(codes, key=lambda code: abs(np.log(float(law(current_of[code])) / target)))
        if code not in found:
            found.append(code)
    return found


def run_anchor(env, session, code, guess, supplies, shift, current_of):
    vdd = env["vdd"]
    band, fine = code
    name = f"dco_anchor_b{band}"
    (env["folder"] / f"{name}.raw").unlink(missing_ok=True)
    dp, dn = shift(current_of[code])
    start = {"vstart_p": vdd - ring_supplies.START_SHARE * dp, "vstart_n": ring_supplies.START_SHARE * dn}
    session.run(run_lines(env, name, band, fine, guess, ANCHOR_MARGIN, start, ["v(d2)", "v(p0)"], ANCHOR_CYCLES))
    path = env["folder"] / f"{name}.raw"
    if not path.exists():
        raise SimulationError(f"ngspice wrote no waveform for run {name}")
    wave = measure.read_raw(path)
    frequency, _ = dco_waves.mean_frequency(wave, vdd, settle_time(wave, vdd), ANCHOR_CYCLES)
    print(f"anchor band {band}, F = {fine}: {frequency / 1e6:.3f} MHz over {ANCHOR_CYCLES} DCO cycles", file=sys.stderr)
    return frequency


# DECISIONS

def table(points, current_of):
    """Band bottoms and tops from the law through the transient points."""
    law = figures.frequency_law([current_of[code] for code in points], [points[code] for code in points])
    f_low = np.array([float(law(current_of[(band, 0)])) for band in range(dco_deck.BANDS)])
    f_high = np.array([float(law(current_of[(band, 255)])) for band in range(dco_deck.BANDS)])
    return f_low, f_high


def table_error(direct, current_of, keys, exponents, residual):
    """The table's error in points of overlap: the largest gap between a run pair's overlap and its
    ranked overlap, and no less than the gap, taken to the pair's exponent, between the ratio of the mean
    DAC currents in the pair's two runs and its DC ratio, with twice the DC fit's largest residual."""
    worst = 0.0
    for band, (_, exponent) in exponents.items():
        high, low = (band, 255), (band + 1, 0)
        run_ratio = direct[high][1] / direct[low][1]
        dc_ratio = current_of[high] / current_of[low]
        currents = abs(run_ratio ** exponent - dc_ratio ** exponent) * 100 + 2 * residual * exponent * 100
        overlap = 100 * (direct[high][0] / direct[low][0] - 1)
        worst = max(worst, currents, abs(overlap - keys[band]))
    return worst


def decide(points, direct, current_of, gaps, overlap_error):
    """Deciding codes by the present table: the codes of f_bottom and f_top, the codes of every pair that
    may hold the least overlap, and those of any pair whose overlap may be a gap. gaps are the checked
    runs' gaps from the law of the others, which set the table's frequency error near each of them."""
    f_low, f_high = table(points, current_of)
    codes = set(code for code in figures.coverage_codes(f_low, f_high, LOWER, UPPER) if code is not None)
    ratios = np.array([current_of[(b, 255)] / current_of[(b + 1, 0)] for b in range(dco_deck.BANDS - 1)])
    mean = np.array([np.sqrt(current_of[(b, 255)] * current_of[(b + 1, 0)]) for b in range(dco_deck.BANDS - 1)])
    frequencies = {code: value[0] for code, value in direct.items()}
    exponents = figures.pair_exponents(frequencies, current_of)
    if exponents:
        keys = figures.ranked_overlaps(ratios, mean, exponents)
    else:
        keys = 100 * (f_high[:-1] / f_low[1:] - 1)
    errors = figures.local_errors(list(current_of), current_of, gaps, set(direct))
    bands = range(dco_deck.BANDS)
    maybe, sure = figures.member_bands(f_low, f_high, np.array([errors[(b, 0)] for b in bands]),
                                       np.array([errors[(b, 255)] for b in bands]), LOWER, UPPER)
    pairs = figures.deciding_pairs(keys, maybe, sure, overlap_error)
    gaps = [b for b in range(dco_deck.BANDS - 1) if keys[b] <= overlap_error]
    for band in sorted(set(pairs) | set(gaps)):
        codes.update({(band, 255), (band + 1, 0)})
    return codes, pairs, keys, exponents


# MAIN

def report_cpu(session, step):
    seconds = session.cpu_seconds()
    if seconds is not None:
        print(f"session CPU after {step}: {seconds / 60:.2f} minutes", file=sys.stderr)


def open_session(env, cores):
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    return PipeSession(env["folder"], "dco_session", session_deck(env, cores, supplies)), supplies


def main():
    env = simulation.corner()
    cores = dco_cells.write_support(env["folder"])
    currents = code_search.dac_currents(env, cores, "dc", code_search.DC_CODES, (0, dco_deck.UNITS))
    model = code_search.CurrentModel(currents, code_search.DC_CODES, N)
    print(f"DC fit of the band DAC: largest residual {model.residual * 100:.4f} %", file=sys.stderr)
    current_of = {(band, fine): model(band, fine) for band in range(dco_deck.BANDS) for fine in FINES}
    ends = [(0, 0), (dco_deck.BANDS - 1, 255)]
    print(f"CPU of the DC deck: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)

    session, supplies = open_session(env, cores)
    with session:
        session.run(["echo loaded"])
        report_cpu(session, "reading and expanding the deck")
        shift = ring_supplies.SupplyShift()
        # The first end takes the prior law's guess, which was fast at tt, ss and ff. The second takes it
        # scaled by the first end's run and a tenth more, for the prior's exponent may be some 10 % off.
        first = code_search.guess_frequency(current_of[ends[0]])
        direct = run_codes(env, session, ends[:1], {ends[0]: first}, FIRST_MARGIN, supplies, shift, current_of)
        scale = direct[ends[0]][0] / first
        guess = code_search.guess_frequency(current_of[ends[1]]) * scale * 1.1
        direct.update(run_codes(env, session, ends[1:], {ends[1]: guess}, FIRST_MARGIN, supplies, shift, current_of))
        points = {code: value[0] for code, value in direct.items()}
        report_cpu(session, "the ends")
        law = figures.frequency_law([current_of[code] for code in points], list(points.values()))
        for anchor in anchor_codes(law, current_of):
            if anchor not in points:
                points[anchor] = run_anchor(env, session, anchor, float(law(current_of[anchor])), supplies, shift,
                                            current_of)

        # The first choice takes the table as exact, and each later one the errors measured so far.
        gaps, overlap_error = {}, 0.0
        for round_index in range(MAX_ROUNDS):
            codes, pairs, keys, exponents = decide(points, direct, current_of, gaps, overlap_error)
            missing = sorted(codes - set(direct))
            if not missing:
                break
            law = figures.frequency_law([current_of[code] for code in points], list(points.values()))
            guesses = {code: float(law(current_of[code])) for code in missing}
            direct.update(run_codes(env, session, missing, guesses, MARGIN, supplies, shift, current_of))
            report_cpu(session, f"round {round_index + 2}")
            points.update({code: value[0] for code, value in direct.items()})
            _, gaps = figures.agreement(points, current_of, [code for code in direct if code not in ends])
            _, _, keys, exponents = decide(points, direct, current_of, gaps, overlap_error)
            overlap_error = table_error(direct, current_of, keys, exponents, model.residual)
    finish(env, direct, points, current_of, ends, overlap_error)


def finish(env, direct, points, current_of, ends, overlap_error):
    """Checks that every deciding code was run and that the runs agree with the law, and prints the
    figures, all of which come from direct runs."""
    frequencies = {code: value[0] for code, value in direct.items()}
    for code, (frequency, current) in sorted(direct.items()):
        print(f"band {code[0]}, F = {code[1]}: {frequency / 1e6:.3f} MHz, {current * 1e6:.3f} uA in the run, "
              f"{current_of[code] * 1e6:.3f} uA from DC", file=sys.stderr)
    worst, gaps = figures.agreement(points, current_of, [code for code in direct if code not in ends])
    for code, gap in sorted(gaps.items()):
        print(f"band {code[0]}, F = {code[1]}: {gap:.3f} % from the law of the other runs", file=sys.stderr)
    codes, pairs, keys, _ = decide(points, direct, current_of, gaps, overlap_error)
    print(f"table's error: {worst if worst is not None else float('nan'):.3f} % of frequency at worst, "
          f"{overlap_error:.4f} points of overlap", file=sys.stderr)
    print("deciding pairs: " + ", ".join(f"{b}-{b + 1} ({keys[b]:.3f} %)" for b in pairs), file=sys.stderr)
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    f_low, f_high = table(points, current_of)
    np.savetxt(env["folder"] / "band_table.txt", np.column_stack([np.arange(dco_deck.BANDS), f_low, f_high]),
               fmt="%d %.6e %.6e", header="band f(F=0) f(F=255)")

    missing = sorted(codes - set(direct))
    if missing:
        raise SimulationError(f"deciding codes not run: {missing}")
    if worst is None:
        raise SimulationError("no deciding run could be compared with the law of the other runs")
    if worst > AGREEMENT_PCT:
        raise SimulationError(f"a deciding run lies {worst:.3f} % from the law of the others, over {AGREEMENT_PCT} %")
    bottom, top = figures.coverage_codes(f_low, f_high, LOWER, UPPER)
    if any(code is not None and code not in direct for code in (bottom, top)):
        raise SimulationError(f"a code of f_bottom or f_top was not run: {bottom}, {top}")

    # the least overlap of the run pairs whose bands meet the range
    meets = (f_high >= LOWER) & (f_low <= UPPER)
    run_pairs = [band for band in range(dco_deck.BANDS - 1)
                 if (band, 255) in direct and (band + 1, 0) in direct and meets[band] and meets[band + 1]]
    overlaps = {band: 100 * (frequencies[(band, 255)] / frequencies[(band + 1, 0)] - 1) for band in run_pairs}
    pair = min(overlaps, key=overlaps.get) if overlaps else -1
    if pair < 0 and any(meets[band] and meets[band + 1] for band in range(dco_deck.BANDS - 1)):
        raise SimulationError("no run pair meets the range")
    print(f"least overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    simulation.print_figures(dict(
        f_bottom_mhz=frequencies[bottom] / 1e6 if bottom else np.nan,
        f_top_mhz=frequencies[top] / 1e6 if top else np.nan,
        overlap_min_pct=overlaps[pair] if pair >= 0 else np.nan,
        f_max_mhz=frequencies[(dco_deck.BANDS - 1, 255)] / 1e6,
        table_err_pct=worst,
    ))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
