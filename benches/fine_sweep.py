import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_figures as figures  # noqa: E402
import dco_waves  # noqa: E402
import fine as fine_bench  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

N = 16
STEPS = 50
# Codes a session, which reads and expands the deck once for all of them.
GROUP = 32


def sweep_session(env, cores, band, codes, guess, shift):
    """Runs of the DCO at each code, each from its own operating point with the stage supplies started
    near their running state, stopped once p0 has run one whole divider cycle after the settling."""
    vdd = env["vdd"]
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    runs = []
    edges = fine_bench.edges_needed(N)
    for fine in codes:
        step = f"{1 / (STEPS * guess(fine)):.4g}"
        runs.append(dco_deck.Run(f"sweep_f{fine:03d}", band, fine, N, step,
                                 dco_waves.count_stops(edges, 3 * edges / guess(fine), vdd=vdd)(step)))
    start = ring_supplies.supply_start(supplies, shift, vdd)
    text = dco_deck.ring_session(env, cores, runs, start=start,
                                 title=f"plevane fine sweep, band {band}, F = {codes[0]} to {codes[-1]}")
    return text, [run.name for run in runs]


def code_frequencies(waves, names, vdd):
    """Frequency of each run over one whole divider cycle after the settling, as in the fine bench."""
    frequencies = []
    for name in names:
        settled = fine_bench.settled_after(waves[name], vdd, fine_bench.SETTLE_CYCLES)
        frequencies.append(dco_waves.whole_cycle_frequency(waves[name], vdd, settled, 1)[0])
    return np.array(frequencies)


def read_charges(path):
    """The fine bench's band, end frequencies, running shift of the stage supplies (dp, dn) and the charge
    of every code in LSB, from its fine_charges.txt."""
    lines = path.read_text().splitlines()
    header = lines[0].lstrip("# ").split() if lines else []
    fields = dict(zip(header[::2], header[1::2]))
    try:
        band, f_low, f_high = int(fields["band"]), float(fields["f0"]), float(fields["f255"])
        shift = (float(fields["dp"]), float(fields["dn"]))
    except (KeyError, ValueError):
        raise SimulationError(f"{path} does not begin with the band, f0, f255, dp and dn") from None
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (256, 2) or not np.array_equal(table[:, 0], np.arange(256)) \
            or not np.isfinite(table[:, 1]).all():
        raise SimulationError(f"{path} does not hold the charge of each of the 256 codes")
    if not (f_high > f_low > 0 and min(shift) > 0):
        raise SimulationError(f"{path} holds no band: f0 {f_low}, f255 {f_high}, shift {shift}")
    return band, f_low, f_high, shift, table[:, 1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of the fine bench's run at tt")
    parser.add_argument("--codes", type=int, default=256, help="sweep the first CODES codes")
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args()

    folder = args.run.resolve()
    band, f_low, f_high, shift, charges = read_charges(folder / "fine_charges.txt")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.parents[2] / "spice")
    env = dict(name="tt", vdd=float(os.environ.get("SIGNOFF_VDD", "1.8")), header=folder / "header.spice",
               netlist=folder / "cells.spice", folder=folder / "sweep")
    cores = dco_cells.write_support(env["folder"])

    def guess(fine):
        return f_low + (f_high - f_low) * fine / 255

    # the supplies start from the running shift that the fine bench measured at the band's ends
    sessions = {}
    groups = [list(range(start, min(start + GROUP, args.codes))) for start in range(0, args.codes, GROUP)]
    for codes in groups:
        sessions[f"sweep_{codes[0]:03d}"] = sweep_session(env, cores, band, codes, guess, shift)
    waves = simulation.run_sessions(env["folder"], sessions, args.parallel)
    frequencies = np.concatenate([code_frequencies(waves, sessions[name][1], env["vdd"]) for name in sessions])

    # code by code against the charge method, both in LSB of their own end points
    swept = (frequencies - frequencies[0]) / ((frequencies[-1] - frequencies[0]) / (args.codes - 1))
    expected = (charges[:args.codes] - charges[0]) / ((charges[args.codes - 1] - charges[0]) / (args.codes - 1))
    min_step, dnl, where = figures.fine_linearity(frequencies)
    np.savetxt(env["folder"] / "fine_sweep.txt", np.column_stack([np.arange(args.codes), frequencies, swept,
                                                                  expected]),
               fmt="%d %.6e %.4f %.4f", header="F f_hz ring_lsb charge_lsb")
    print(f"band {band}: {frequencies[0] / 1e6:.3f} to {frequencies[-1] / 1e6:.3f} MHz, "
          f"step {(frequencies[-1] - frequencies[0]) / (args.codes - 1) / 1e3:.1f} kHz")
    print(f"ring: smallest step {min_step:.3f} LSB, largest |DNL| {dnl:.3f} LSB at F = {where}")
    steps = np.diff(swept) - np.diff(expected)
    print(f"ring less charge: largest step difference {np.max(np.abs(steps)):.3f} LSB at F = "
          f"{int(np.argmax(np.abs(steps)))}, largest code difference {np.max(np.abs(swept - expected)):.3f} LSB")
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"fine sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
