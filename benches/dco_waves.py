import numpy as np

import measure
from dco_deck import N_TABLE
from simulation import SimulationError


# STOPS

def edges_to_stop(settle, guess, periods, margin=1.3):
    """Rises of p0 to run for: those within settle at margin times the guessed frequency, then periods."""
    return int(np.ceil(settle * guess * margin)) + periods + 2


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


RELEASE = 0.3e-9


# Control lines that wait for the first whole load after the release of fb, whose time is then tfb.
def first_load(vdd):
    return [f"stop when time > {RELEASE:.3e}"], ["delete all", f"stop when v(fb) < {vdd / 2}", "resume",
                                        "delete all", f"stop when v(fb) > {vdd / 2}", "resume",
                                        "let tfb = time[length(time) - 1]"]


# WINDOWS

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


def mean_frequency(wave, vdd, settle, periods, node="v(p0)"):
    """Mean frequency over periods cycles of node from its first rising edge after settle, and that
    window."""
    edges = measure.edges(wave["time"], wave[node], vdd / 2)
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        raise SimulationError(f"{edges.size} edges of {node} after {settle * 1e9:.1f} ns do not span {periods} periods")
    return periods / (edges[periods] - edges[0]), (edges[0], edges[periods])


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


def window_mean(wave, signal, window):
    """Time average of a signal over a window, by the trapezoid rule on the simulator's own points."""
    t = wave["time"]
    inside = (t > window[0]) & (t < window[1])
    grid = np.concatenate(([window[0]], t[inside], [window[1]]))
    samples = np.interp(grid, t, wave[signal])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (window[1] - window[0]))
