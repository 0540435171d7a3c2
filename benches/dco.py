import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_search  # noqa: E402
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_figures as figures  # noqa: E402
import dco_waves  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

N = 16
LOWER, UPPER = 600e6, 800e6
STEPS = 50
AGREEMENT_PCT = 0.5
TARGET_PCT = 1.5


# BAND TABLE

def law_through(direct, current_of):
    codes = list(direct)
    return figures.frequency_law([current_of[code] for code in codes], [direct[code][0] for code in codes])


# TRANSIENTS

# A run whose supplies start from the shift of runs at other currents waits SETTLE_CYCLES. The first
# round starts from the shift measured at tt, which may be off by a third at another corner, and waits
# twice as long.
FIRST_SETTLE_CYCLES = 6
# Codes within this ratio of current share a session, and with it the supplies' start.
SESSION_SPAN = 1.15


def sessions_by_current(codes, current_of):
    """Codes in groups, in order of current, whose currents lie within SESSION_SPAN of the group's first."""
    groups = []
    for code in sorted(codes, key=lambda code: current_of[code]):
        if groups and current_of[code] / current_of[groups[-1][0]] <= SESSION_SPAN:
            groups[-1].append(code)
        else:
            groups.append([code])
    return groups


def run_codes(env, cores, codes, guesses, current_of, shift, settle_cycles, margin=1.05):
    """Frequency over one whole divider cycle and mean DAC current for each (band, fine).

    margin bounds how far the guessed frequency may lie above the real one."""
    vdd = env["vdd"]
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    sessions = {}
    for group in sessions_by_current(codes, current_of):
        runs = []
        for band, fine in group:
            guess = guesses[(band, fine)]
            step = f"{1 / (STEPS * guess):.4g}"
            edges = dco_waves.edges_to_stop(settle_cycles / guess, guess, N, margin)
            runs.append(dco_deck.Run(f"dco_b{band}_f{fine}", band, fine, N, step,
                                     dco_waves.count_stops(edges, 3 * edges / guess, vdd=vdd)(step)))
        current = np.exp(np.mean([np.log(current_of[code]) for code in group]))
        text = dco_deck.ring_session(env, cores, runs, variant="sensed",
                                     saves=["v(p0)", "i(vsense)"] + ring_supplies.supply_saves(supplies),
                                     start=ring_supplies.supply_start(supplies, shift(current), vdd))
        sessions[f"dco_b{group[0][0]}_f{group[0][1]}_session"] = (text, [run.name for run in runs])
    waves = simulation.run_sessions(env["folder"], sessions, parallel=1)
    results = {}
    for band, fine in codes:
        wave = waves[f"dco_b{band}_f{fine}"]
        settle = settle_cycles / (guesses[(band, fine)] / margin)
        frequency, window = dco_waves.whole_cycle_frequency(wave, vdd, settle, 1)
        current = dco_waves.window_mean(wave, "i(vsense)", window)
        shift.add(current, *ring_supplies.running_shift(wave, supplies, window, vdd))
        results[(band, fine)] = (frequency, current)
    return results


# DECIDING CODES

def deciding_codes(f_low, f_high, simulated):
    """The (band, fine) codes that decide the figures and are not yet run, and all deciding groups.

    The groups are the pair of bands with the least overlap, the codes of f_bottom and f_top, and the
    codes nearest 600 and 800 MHz. A run of either end of a band whose range holds the target, or a run
    within TARGET_PCT of it, stands for the code nearest the target.
    """
    f_bottom, f_top, _, worst = figures.band_coverage(f_low, f_high, LOWER, UPPER)
    entries = {(band, 0): f_low[band] for band in range(dco_deck.BANDS)}
    entries.update({(band, 255): f_high[band] for band in range(dco_deck.BANDS)})
    groups = []
    if worst >= 0:
        groups.append(((worst, 255), (worst + 1, 0)))
    for value in (f_bottom, f_top):
        if np.isfinite(value):
            groups.append((min(entries, key=lambda code: abs(entries[code] - value)),))
    for target in (LOWER, UPPER):
        near = [code for code in simulated if abs(entries[code] / target - 1) * 100 <= TARGET_PCT
                or f_low[code[0]] <= target <= f_high[code[0]]]
        candidates = near or list(entries)
        groups.append((min(candidates, key=lambda code: abs(entries[code] - target)),))
    return sorted({code for group in groups for code in group} - set(simulated)), groups


# MAIN

def main():
    env = simulation.corner()
    folder = env["folder"]
    cores = dco_cells.write_support(folder)

    currents = code_search.dac_currents(env, cores, "dc", code_search.DC_CODES, (0, 31))
    model = code_search.CurrentModel(currents, code_search.DC_CODES, N)
    print(f"DC fit of the band DAC: largest residual {model.residual * 100:.4f} %", file=sys.stderr)
    low_current = np.array([model(band, 0) for band in range(dco_deck.BANDS)])
    high_current = np.array([model(band, 255) for band in range(dco_deck.BANDS)])
    current_of = {(band, 0): low_current[band] for band in range(dco_deck.BANDS)}
    current_of.update({(band, 255): high_current[band] for band in range(dco_deck.BANDS)})

    # The ends of the range and the code nearest 800 MHz by the ring bench's law anchor the law of the
    # ring, and the codes that decide the figures by that law follow. Several pairs of bands overlap
    # within a few hundredths of a percent, so the least pair may still move once it is in the law; the
    # check of the deciding runs against the others bounds the table's error there instead.
    ends = [(0, 0), (dco_deck.BANDS - 1, 255)]
    middle = min(current_of, key=lambda code: abs(code_search.guess_frequency(current_of[code]) / 1.15 - UPPER))
    anchors = ends + [middle]
    shift = ring_supplies.SupplyShift()
    direct = run_codes(env, cores, anchors, {code: code_search.guess_frequency(current_of[code]) for code in anchors},
                       current_of, shift, FIRST_SETTLE_CYCLES, 1.3)
    for attempt in range(2):
        law = law_through(direct, current_of)
        missing, groups = deciding_codes(law(low_current), law(high_current), direct)
        if not missing:
            break
        direct.update(run_codes(env, cores, missing, {code: float(law(current_of[code])) for code in missing},
                                current_of, shift, code_search.SETTLE_CYCLES))
    law = law_through(direct, current_of)
    f_low, f_high = law(low_current), law(high_current)
    missing, groups = deciding_codes(f_low, f_high, direct)
    if missing:
        print(f"deciding codes not run, judged by the table: {missing}", file=sys.stderr)

    # each deciding run, other than the ends, against the law of all other runs
    worst = 0.0
    for group in groups:
        if any(code not in direct or code in ends for code in group):
            continue
        partial = law_through({code: value for code, value in direct.items() if code not in group}, current_of)
        for code in group:
            predicted = float(partial(current_of[code]))
            error = abs(predicted / direct[code][0] - 1) * 100
            print(f"band {code[0]}, F = {code[1]}: direct {direct[code][0] / 1e6:.2f} MHz, "
                  f"from the other runs {predicted / 1e6:.2f} MHz ({error:.3f} %)", file=sys.stderr)
            worst = max(worst, error)
    for code, (frequency, current) in sorted(direct.items()):
        print(f"band {code[0]}, F = {code[1]}: {frequency / 1e6:.2f} MHz, {current * 1e6:.2f} uA in the run, "
              f"{current_of[code] * 1e6:.2f} uA from DC", file=sys.stderr)

    f_bottom, f_top, overlap, pair = figures.band_coverage(f_low, f_high, LOWER, UPPER)
    print(f"least overlap between bands {pair} and {pair + 1}", file=sys.stderr)
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    np.savetxt(folder / "band_table.txt", np.column_stack([np.arange(dco_deck.BANDS), f_low, f_high]),
               fmt="%d %.6e %.6e", header="band f(F=0) f(F=255)")
    simulation.print_figures(dict(
        f_bottom_mhz=f_bottom / 1e6,
        f_top_mhz=f_top / 1e6,
        overlap_min_pct=overlap,
        f_max_mhz=direct[(dco_deck.BANDS - 1, 255)][0] / 1e6,
        table_err_pct=worst,
    ))
    if worst > AGREEMENT_PCT:
        raise SimulationError(f"the band table misses a direct run by {worst:.3f} %, more than {AGREEMENT_PCT} %")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
