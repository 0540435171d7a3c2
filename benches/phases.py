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
K = 4
STEPS = 200
# The window starts after three DCO cycles. The supplies start near their running state, and what is
# left of the starve node's settling moves every slot of a cycle alike.
SETTLE_CYCLES = 3


def main():
    env = simulation.corner()
    folder = env["folder"]
    vdd = env["vdd"]
    cores = dco_cells.write_support(folder)

    # code: the band whose F = 128 lies nearest 800 MHz, then F = 8t + 4 nearest 800 MHz in it
    currents = code_search.dac_currents(env, cores, "dc", code_search.DC_CODES, (0, 31))
    model = code_search.CurrentModel(currents, code_search.DC_CODES, N)
    shift = ring_supplies.SupplyShift()
    band, law = code_search.find_band(env, cores, model, TARGET, shift, N)
    codes = [8 * units + K for units in range(32)]
    predicted = law(np.array([model(band, fine) for fine in codes]))
    fine = codes[int(np.argmin(np.abs(predicted - TARGET)))]
    guess = float(law(model(band, fine)))
    print(f"band {band}, F = {fine}: {guess / 1e6:.2f} MHz by the law", file=sys.stderr)

    # one whole divider cycle at 200 steps a DCO cycle, taken 1 % short for a run a little fast
    settle = SETTLE_CYCLES / guess
    step = f"{1 / (STEPS * 1.01 * guess):.4g}"
    edges = dco_waves.edges_to_stop(settle, guess, N, 1.05) + 1
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    run = dco_deck.Run("phases", band, fine, N, step, dco_waves.count_stops(edges, 3 * edges / guess, vdd=vdd)(step))
    text = dco_deck.ring_session(env, cores, [run], saves=[f"v(p{i})" for i in range(8)],
                                 start=ring_supplies.supply_start(supplies, shift(model(band, fine)), vdd))
    wave = simulation.run_sessions(folder, {"phases_run": (text, ["phases"])})["phases"]
    t = wave["time"]
    rises = [measure.edges(t, wave[f"v(p{i})"], vdd / 2) for i in range(8)]
    falls = [measure.edges(t, wave[f"v(p{i})"], vdd / 2, rising=False) for i in range(8)]
    spacing, duty, period = figures.phase_figures(rises, falls, settle, N)
    print(f"measured {1 / period / 1e6:.2f} MHz over the divider cycle; duty cycles "
          + " ".join(f"{100 * value:.2f}" for value in duty), file=sys.stderr)
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    simulation.print_figures(dict(
        spacing_err_ps=spacing * 1e12,
        duty_min_pct=100 * min(duty),
        duty_max_pct=100 * max(duty),
        f_mhz=1 / period / 1e6,
    ))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
