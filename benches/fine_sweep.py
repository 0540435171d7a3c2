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
import measure  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

N = 16
STEPS = 50
# Every code is held for two divider cycles and measured over the second, which starts about 2.5 time
# constants of the starve node after the code's load at tt. The first code of a run also settles from
# its operating point for two cycles more.
HOLD = 2
LEAD = 2
GROUP = 32
EDGE = 100e-12


def sweep_deck(env, cores, band, codes, guess, vdd):
    """The DCO with its fine word stepped through codes, one change in the middle of every HOLD cycles."""
    period = 1 / guess
    cycle = N * period
    first = dco_deck.code_levels(band, codes[0], N)
    static = {node: level for node, level in first.items() if node[0] in "bju" or node.startswith("nsel")}
    static.update(dco_en=1, bias_en=1)
    drivers, nets = dco_deck.static_drivers(static, vdd)
    changing = [node for node in first if node not in static]
    lines = dco_deck.header_lines(env, f"plevane fine sweep, band {band}, F = {codes[0]} to {codes[-1]}",
                                  cores["plain"])
    lines += [
        f".include {env['folder'] / 'phase_dummies.sp'}",
        f".options method=trap klu {dco_deck.TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        *drivers,
    ]
    for node in changing:
        value = vdd if first[node] else 0
        lines += [f"vcode_{node} {node}_s 0 pwl(0 {value} 1 {value})",
                  f"xcode_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]
    stop = (LEAD + HOLD * len(codes) + 3) * cycle * 1.1
    before, after = dco_waves.first_load(vdd)
    control = before + [f"tran {period / STEPS:.4g} {stop:.4e} 0 {period / STEPS:.4g}"] + after
    for index in range(1, len(codes)):
        at = (LEAD + HOLD * index - 1) * cycle + cycle / 2
        control += [f"let change{index} = tfb + {at:.6e}", f"let settled{index} = change{index} + {EDGE:.3e}"]
    levels = [dco_deck.code_levels(band, fine, N) for fine in codes]
    for node in changing:
        points = [f"0 {vdd if levels[0][node] else 0}"]
        for index in range(1, len(codes)):
            if levels[index][node] != levels[index - 1][node]:
                points.append(f"$&change{index} {vdd if levels[index - 1][node] else 0} "
                              f"$&settled{index} {vdd if levels[index][node] else 0}")
        control.append(f"alter @vcode_{node}[pwl] = [ {' '.join(points)} ]")
    control += [f"let tend = tfb + {(LEAD + HOLD * len(codes) + 0.5) * cycle:.6e}", "delete all",
                "stop when time = $&tend", "resume"]
    lines += [
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "plain"),
        *dco_deck.phase_lines(),
        *dco_deck.divider_lines(nets),
        f".ic v(fb)={vdd} v(r0)=0 v(r4)={vdd}",
        ".control",
        "set num_threads=1",
        "save v(p0) v(fb)",
        *control,
        "rusage all",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def code_frequencies(wave, vdd, count):
    """Frequency of each code over the last divider cycle of its hold, from load to load.

    The loads count from the first whole one after the release of fb, which the control script waits for.
    """
    t = wave["time"]
    loads = dco_waves.load_edges(wave, vdd, 1 / 1.2e9)
    p0 = measure.edges(t, wave["v(p0)"], vdd / 2)
    frequencies = []
    for index in range(count):
        last = LEAD + HOLD * index + HOLD - 1
        if last + 1 >= loads.size:
            raise SimulationError(f"the run holds {loads.size} loads, code {index} needs {last + 2}")
        start = p0[np.searchsorted(p0, loads[last])]
        stop = p0[np.searchsorted(p0, loads[last + 1])]
        periods = int(np.searchsorted(p0, loads[last + 1]) - np.searchsorted(p0, loads[last]))
        if periods != N:
            raise SimulationError(f"{periods} DCO cycles between two loads, expected {N}")
        frequencies.append(N / (stop - start))
    return np.array(frequencies)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of the fine bench's run at tt")
    parser.add_argument("--codes", type=int, default=256, help="sweep the first CODES codes")
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args()

    folder = args.run.resolve()
    result = folder / "fine_charges.txt"
    header = result.read_text().splitlines()[0].lstrip("# ").split()
    fields = dict(zip(header[::2], header[1::2]))
    band, f_low, f_high = int(fields["band"]), float(fields["f0"]), float(fields["f255"])
    charges = np.loadtxt(result)[:, 1]
    os.environ["SPICE_USERINIT_DIR"] = str(folder.parents[2] / "spice")
    env = dict(name="tt", vdd=float(os.environ.get("SIGNOFF_VDD", "1.8")), header=folder / "header.spice",
               netlist=folder / "cells.spice", folder=folder / "sweep")
    cores = dco_cells.write_support(env["folder"])

    decks = {}
    groups = [list(range(start, min(start + GROUP, args.codes))) for start in range(0, args.codes, GROUP)]
    for codes in groups:
        guess = f_low + (f_high - f_low) * np.mean(codes) / 255
        decks[f"sweep_{codes[0]:03d}"] = sweep_deck(env, cores, band, codes, guess, env["vdd"])
    waves = simulation.run_all(env["folder"], decks, args.parallel)
    frequencies = np.concatenate([code_frequencies(waves[name], env["vdd"], len(codes))
                                  for name, codes in zip(decks, groups)])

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
