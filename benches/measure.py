import math
from pathlib import Path

import numpy as np


# RAW FILES

def _header_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError("raw file ends inside its header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_raw(path):
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0

    # header fields
    while True:
        line, position = _header_line(data, position)
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"unexpected raw header line {line!r}")
        if key == "Variables":
            break
        header[key] = value.strip()

    flags = header.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise ValueError(f"only real data is supported, flags are {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError("raw header lacks a valid variable or point count") from None

    # variable list
    while True:
        line, position = _header_line(data, position)
        if line in ("Binary:", "Values:"):
            break
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"unexpected variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise ValueError(f"header declares {count} variables, the list has {len(names)}")
    if not names or names[0] != "time":
        raise ValueError("not transient data, the first vector is not time")

    # values
    body = data[position:]
    if line == "Binary:":
        expected = 8 * count * points
        if len(body) != expected:
            raise ValueError(f"binary data holds {len(body)} bytes, the header implies {expected}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        if not body.endswith(b"\n"):
            raise ValueError("ASCII data ends inside a line")
        tokens = body.split()
        if len(tokens) != points * (count + 1):
            raise ValueError(f"ASCII data holds {len(tokens)} fields, the header implies {points * (count + 1)}")
        rows = np.array(tokens).reshape(points, count + 1)
        if not np.array_equal(rows[:, 0].astype(int), np.arange(points)):
            raise ValueError("ASCII point indices are out of sequence")
        table = rows[:, 1:].astype(float)

    return {name: table[:, column].copy() for column, name in enumerate(names)}


# EDGES AND FREQUENCY

def edges(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value arrays must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("at least two samples are needed")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("waveform contains NaN")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")

    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_frequency(edge_times, cycles):
    edge_times = np.asarray(edge_times, dtype=float)
    if np.isnan(edge_times).any():
        raise ValueError("edge times contain NaN")
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("cycles must be a positive integer")
    cycles = int(cycles)
    groups = (edge_times.size - 1) // cycles
    if groups < 1:
        raise ValueError(f"{edge_times.size} edges do not span one group of {cycles} cycles")
    periods = groups * cycles
    return periods / (edge_times[periods] - edge_times[0])


def lock_ratio_ppm(dco_edges, ref_edges, n, t_start, t_stop):
    dco_edges = np.asarray(dco_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    dco = dco_edges[(dco_edges >= t_start) & (dco_edges <= t_stop)]
    ref = ref_edges[(ref_edges >= t_start) & (ref_edges <= t_stop)]

    # The DCO is averaged over whole divider cycles because the fine tuning
    # repeats once per reference period.
    ratio = mean_frequency(dco, n) / mean_frequency(ref, 1)
    return abs(ratio - n) / n * 1e6


# PHASE

def phase_error(ref_edges, dco_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if ref_edges.size == 0 or dco_edges.size == 0:
        raise ValueError("both edge lists must be non-empty")
    if np.any(np.diff(dco_edges) < 0):
        raise ValueError("DCO edges are not in time order")

    after = np.searchsorted(dco_edges, ref_edges).clip(0, dco_edges.size - 1)
    before = (after - 1).clip(0)
    late = dco_edges[after] - ref_edges
    early = dco_edges[before] - ref_edges
    return np.where(np.abs(late) < np.abs(early), late, early)


def wander(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or np.isnan(errors).any():
        raise ValueError("wander needs finite phase errors")
    return errors.max() - errors.min()


# POWER

def supply_power(t, v, i, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t.shape == v.shape == i.shape:
        raise ValueError("time, voltage and current must be of equal length")
    if t.size < 2:
        raise ValueError("at least two samples are needed")
    if np.isnan(t).any() or np.isnan(v).any() or np.isnan(i).any():
        raise ValueError("time, voltage or current contains NaN")
    if math.isnan(t_start) or math.isnan(t_stop):
        raise ValueError("the window is NaN")

    # The last ngspice time point can fall an ulp short of tstop, so window ends
    # within a part per billion of the waveform ends are pulled onto them.
    slack = 1e-9 * (t[-1] - t[0])
    if t[0] - slack <= t_start < t[0]:
        t_start = t[0]
    if t[-1] < t_stop <= t[-1] + slack:
        t_stop = t[-1]

    # ngspice reports current into the + terminal, so a delivering supply is negative
    return integral(t, -v * i, t_start, t_stop) / (t_stop - t_start)


def integral(t, y, t_start, t_stop):
    """Trapezoidal integral of y over [t_start, t_stop], with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 2:
        raise ValueError("time and signal must be of equal length, two samples at least")
    if np.isnan(t).any() or np.isnan(y).any() or math.isnan(t_start) or math.isnan(t_stop):
        raise ValueError("time, signal or window contains NaN")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start}..{t_stop} is empty or outside the waveform")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    samples = np.interp(grid, t, y)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


# WORST CASE

def worst(figures, key=abs):
    if not figures:
        raise ValueError("no figures to choose from")
    for label, value in figures.items():
        if math.isnan(value):
            raise ValueError(f"figure {label!r} is NaN")
    label = max(figures, key=lambda name: key(figures[name]))
    return label, figures[label]
