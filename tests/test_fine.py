import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_deck  # noqa: E402
import dco_figures  # noqa: E402
import fine  # noqa: E402
import simulation  # noqa: E402

PERIOD = 1.25e-9


# SMOOTH CLOCK

def clock_wave(line, t):
    """Evaluates a clock line of fine.clock with a numeric level."""
    expression = line.split(" v=", 1)[1]
    expression = expression.replace("tanh", "np.tanh").replace("sin", "np.sin").replace("max", "np.maximum")
    return eval(expression, {"np": np, "time": t})


def crossing(t, v, level, rising=True):
    above = v > level if rising else v < level
    index = np.flatnonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


@pytest.mark.parametrize("edge", [60e-12, 100e-12, 300e-12])
def test_clock_has_its_edge_and_first_rise(edge):
    line = fine.clock("bclock", "clock_s", PERIOD, 0.55e-9, edge, 1.8)
    t = np.linspace(0, 4e-9, 400001)
    v = clock_wave(line, t)
    assert v[0] == pytest.approx(0, abs=1e-6)
    assert crossing(t, v, 0.9) == pytest.approx(0.55e-9, abs=1e-13)
    assert crossing(t, v, 1.62) - crossing(t, v, 0.18) == pytest.approx(edge, rel=1e-3)
    second = crossing(t[t > 1e-9], v[t > 1e-9], 0.9)
    assert second - 0.55e-9 == pytest.approx(PERIOD, rel=1e-6)
    fall = crossing(t, v, 0.9, rising=False)
    assert fall - 0.55e-9 == pytest.approx(PERIOD / 2, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    ("vclock", "n", PERIOD, 0.55e-9, 100e-12),
    ("bclock", "n", PERIOD, 0.2e-9, 100e-12),
    ("bclock", "n", PERIOD, 0.55e-9, 0.5e-9),
    ("bclock", "n", PERIOD, 0.55e-9, 1e-16),
    ("bclock", "n", -PERIOD, 0.55e-9, 100e-12),
    ("bclock", "n", PERIOD, 0.55e-9, math.nan),
])
def test_clock_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        fine.clock(*arguments)


# RING SESSION

def test_ring_drivers_give_each_band_bit_its_own_source():
    lines, nets = fine.ring_drivers(1.8)
    assert {nets[f"b{bit}"] for bit in range(7)} == {f"band_b{bit}" for bit in range(7)}
    assert {nets[f"th{index}"] for index in range(31)} == {"fine_word"}
    assert nets["m0"] == "level_low" and nets["m1"] == "fine_word" and nets["j3"] == "level_high"
    assert nets["nsel1"] == "level_high" and nets["nsel0"] == "level_low"
    assert nets["dco_en"] == nets["bias_en"] == "level_high"
    assert sum(line.startswith("x") for line in lines) == 10


def test_ring_levels_of_a_band_and_word():
    lines = fine.ring_levels(37, 255, 1.8)
    assert "alter vband_b0 dc = 1.8" in lines and "alter vband_b1 dc = 0" in lines
    assert "alter vband_b5 dc = 1.8" in lines and "alter vfine_word dc = 1.8" in lines
    assert "alter vfine_word dc = 0" in fine.ring_levels(37, 0, 1.8)
    with pytest.raises(ValueError):
        fine.ring_levels(37, 128, 1.8)


def test_p0_rises_count_each_rise_after_a_fall():
    lines = fine.p0_rises(3, 0.9)
    assert lines.count("stop when v(p0) > 0.9") == 3
    assert lines.count("stop when v(p0) < 0.9") == 3
    assert lines.count("resume") == 6
    assert lines.index("stop when v(p0) < 0.9") < lines.index("stop when v(p0) > 0.9")
    assert fine.p0_rises(0, 0.9) == []


def test_edges_needed_covers_the_settling_and_the_cycle():
    assert fine.edges_needed(16) == 1 + 3 + 16
    assert fine.edges_needed(2, 2) == 1 + 2 + 2


def late_start(start=6.3e-9, frequency=780e6, stop=40e-9):
    t = np.linspace(0, stop, 400001)
    v = np.where(t < start, 0.0, 0.9 - 0.9 * np.cos(2 * np.pi * frequency * (t - start)))
    return {"time": t, "v(p0)": v}


def test_settling_counts_from_the_first_rise():
    wave = late_start()
    first = 6.3e-9 + 0.25 / 780e6
    assert fine.settled_after(wave, 1.8, 3) == pytest.approx(first + 3 / 780e6, abs=1e-13)
    settled = fine.settled_after(wave, 1.8, 3)
    frequency, window = fine.dco_waves.whole_cycle_frequency(wave, 1.8, settled, 1)
    assert frequency == pytest.approx(780e6, rel=1e-6) and window[0] == pytest.approx(settled)
    with pytest.raises(simulation.SimulationError):
        fine.settled_after(late_start(stop=9e-9), 1.8, 3)


def test_power_law_through_two_points_in_either_order():
    points = [(1e-3, 1e9), (0.5e-3, 1e9 * 0.5 ** 0.7)]
    for order in (points, points[::-1]):
        law = fine.power_law(order, exponent=2)
        assert float(law(0.25e-3)) == pytest.approx(1e9 * 0.25 ** 0.7)


def test_power_law_through_one_point_takes_the_exponent():
    law = fine.power_law([(1e-3, 1e9)], exponent=0.5)
    assert float(law(4e-3)) == pytest.approx(2e9)
    with pytest.raises(simulation.SimulationError):
        fine.power_law([(1e-3, 1e9)])
    with pytest.raises(simulation.SimulationError):
        fine.power_law([(1e-3, 1e9), (2e-3, 1e9)])


class LinearModel:
    """I(band, F) = (300 + 4 band) uA times (1 + 0.06 F / 255)."""

    def __call__(self, band, fine):
        return (300e-6 + 4e-6 * band) * (1 + 0.06 * fine / 255)


def test_nearest_band_by_the_law():
    model = LinearModel()
    law = fine.power_law([(model(40, 128), 800e6)], exponent=0.7)
    assert fine.nearest(law, model) == (40, pytest.approx(800e6))
    law = fine.power_law([(model(40, 128), 790e6)], exponent=0.7)
    band, frequency = fine.nearest(law, model)
    assert band == 42 and frequency == pytest.approx(790e6 * (model(42, 128) / model(40, 128)) ** 0.7)


# CHARGE RUN

def test_set_levels_of_counts():
    levels = fine.set_levels((14, 8, 6))
    assert [levels[f"m{bit}"] for bit in range(4)] == [0, 1, 1, 1]
    assert [levels[f"j{bit}"] for bit in range(5)] == [0, 0, 0, 1, 0]
    assert [levels[f"u{bit}"] for bit in range(5)] == [0, 1, 1, 0, 0]


def test_sets_hold_every_count_of_each_ratio():
    for n, sets in ((16, fine.SETS_16), (12, fine.SETS_16 + fine.SETS_12_14), (14, fine.SETS_16 + fine.SETS_12_14)):
        needed = {dco_deck.fine_codes(word, n)[1:] for word in range(256)}
        assert {m for m, _, _ in needed} <= {m for m, _, _ in sets}
        assert {j for _, j, _ in needed} <= {j for _, j, _ in sets}
        assert {u for _, _, u in needed} <= {u for _, _, u in sets}


def loads_wave(count, per_cycle=400, first=5e-9):
    """fb high for one clock period at every load, a cell current of 2 uA with 1 uA more in the first
    half of every second cycle, and a window gate high for the first m clock periods of each cycle."""
    cycle = 16 * PERIOD
    t = np.linspace(0, first + (count + 1.5) * cycle, int((count + 2) * per_cycle) + 1)
    phase = (t - first) % cycle
    index = np.floor((t - first) / cycle)
    fb = np.where((t >= first) & (phase < PERIOD), 1.8, 0.0)
    current = 2e-6 + 1e-6 * ((index % 2 == 1) & (phase > PERIOD / 2) & (phase < PERIOD / 2 + cycle / 2))
    gate = np.where((t >= first) & (phase > PERIOD) & (phase < PERIOD + (index % 3 + 1) * PERIOD), 1.8, 0.0)
    return {"time": t, "v(fb)": fb, "i(x)": current, "v(on)": gate, "v(off)": 1.8 - gate}


def test_cycle_charges_of_known_currents():
    wave = loads_wave(4, per_cycle=4000)
    charges, bounds = fine.cycle_charges(wave, 1.8, ["i(x)"], 4)
    cycle = 16 * PERIOD
    assert np.diff(bounds) == pytest.approx([cycle] * 4, rel=1e-3)
    expected = [2e-6 * cycle, 3e-6 * cycle / 2 + 2e-6 * cycle / 2] * 2
    assert charges["i(x)"] == pytest.approx(expected, rel=2e-3)
    with pytest.raises(simulation.SimulationError):
        fine.cycle_charges(wave, 1.8, ["i(x)"], 6)


def test_window_lengths_of_known_gates():
    wave = loads_wave(4, per_cycle=4000)
    _, bounds = fine.cycle_charges(wave, 1.8, ["i(x)"], 4)
    lengths = fine.window_lengths(wave, "on", "off", bounds)
    assert lengths == pytest.approx([PERIOD, 2 * PERIOD, 3 * PERIOD, PERIOD], abs=6e-12)


def test_ratio_totals_of_an_ideal_dac():
    units = np.full(31, 16.0)
    pwm = {m: float(m) for m in range(16)}
    trims = {j: j / 8 for j in (4, 6, 8, 10)}
    quarters = {u: u / 32 for u in (6, 7, 8)}
    for n in (12, 14, 16):
        totals = fine.ratio_totals(units, pwm, trims, quarters, n)
        step, dnl, _ = dco_figures.fine_linearity(totals)
        assert step == pytest.approx(1, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)


def test_ratio_totals_see_a_wrong_window_and_a_missing_one():
    units = np.full(31, 16.0)
    pwm = {m: float(m) for m in range(16)}
    pwm[5] = 7.0
    trims = {j: j / 8 for j in (4, 6, 8, 10)}
    quarters = {u: u / 32 for u in (6, 7, 8)}
    step, dnl, where = dco_figures.fine_linearity(fine.ratio_totals(units, pwm, trims, quarters, 12))
    assert where % 8 in (2, 3) and dnl == pytest.approx(2 / 1.5 * 1.0, rel=0.05)
    del trims[10]
    with pytest.raises(ValueError):
        fine.ratio_totals(units, pwm, trims, quarters, 14)
    fine.ratio_totals(units, pwm, trims, quarters, 12)


# PIPE SESSION

DECK = """pipe session test
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_pauses_and_resumes_a_run(tmp_path):
    with fine.Session(tmp_path, "rc", DECK) as session:
        session.run(["stop when time > 1e-12", "tran 10n 5u 0 10n", "delete all", "stop when time > 1u",
                     "resume", "write part.raw"])
        part = session.read("part")
        session.run(["delete all", "stop when time > 2u", "resume", "write whole.raw"])
        whole = session.read("whole")
    assert part["time"][-1] == pytest.approx(1e-6, rel=0.02)
    assert whole["time"][-1] == pytest.approx(2e-6, rel=0.02)
    at_one = np.interp(1e-6, whole["time"], whole["v(b)"])
    assert at_one == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert session.job.returncode == 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("commands", [["tran 10n 1u", "no_such_command 1"], ["quit"],
                                      ["tran 1n 1u", "write none.raw", "echo error: made up"]])
def test_session_fails_on_errors_and_an_early_end(tmp_path, commands):
    session = fine.Session(tmp_path, "rc", DECK)
    with pytest.raises(simulation.SimulationError):
        session.run(commands)
    assert session.job.poll() is not None


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_read_needs_the_waveform(tmp_path):
    with fine.Session(tmp_path, "rc", DECK) as session:
        with pytest.raises(simulation.SimulationError):
            session.read("never_written")


# BAND CHOICE

class FakeRing:
    """Stands in for the ring session: f = f0 (I / 400 uA)^0.7 with the ring's own currents, which may
    differ from the model that the bench is given."""

    def __init__(self, currents, f0=780e6, settled=1.0):
        self.currents, self.f0, self.settled = currents, f0, settled
        self.runs, self.probed, self.shifts = [], None, {}

    def __call__(self, env, cores, model, shift, current):
        return self

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        pass

    def f(self, band, fine):
        return self.f0 * (self.currents(band, fine) / 400e-6) ** 0.7

    def probe(self, band, guess):
        self.runs.append(("probe", band))
        self.probed = band
        return self.f(band, 0) / self.settled

    def extend_end(self, band, guess):
        assert self.probed == band
        self.runs.append(("extend", band))
        self.shifts[(band, 0)] = (0.15, 0.16)
        return self.f(band, 0)

    def run(self, band, fine, guess):
        self.runs.append(("run", band, fine))
        self.probed = None
        self.shifts[(band, fine)] = (0.15, 0.16)
        return self.f(band, fine)


def true_nearest(ring):
    return min(range(128), key=lambda band: abs(ring.f(band, 128) - 800e6))


@pytest.mark.parametrize("f0", [760e6, 771e6, 777e6, 781e6, 786e6])
@pytest.mark.parametrize("scale", [1.0, 1.15, 0.85])
@pytest.mark.parametrize("settled", [1.0, 1.006, 0.994])
def test_ring_ends_take_the_band_nearest_the_target(monkeypatch, f0, scale, settled):
    model = LinearModel()

    def currents(band, fine):
        return (300e-6 + 4e-6 * scale * band) * (1 + 0.06 * fine / 255)

    ring = FakeRing(currents, f0, settled)
    monkeypatch.setattr(fine, "RingSession", ring)
    band, f_low, f_high, f_mid, shift = fine.ring_ends({"name": "tt"}, None, model, None)
    assert band == true_nearest(ring)
    assert (f_low, f_high) == (ring.f(band, 0), ring.f(band, 255))
    assert ("run", band, 255) in ring.runs
    assert list(shift) == pytest.approx([0.15, 0.16])


def test_ring_ends_reuse_the_probe_as_the_end(monkeypatch):
    model = LinearModel()
    ring = FakeRing(model, 800e6 / (model(40, 128) / 400e-6) ** 0.7)
    monkeypatch.setattr(fine, "PRIOR", {"tt": (800e6, model(40, 128), 0.7)})
    monkeypatch.setattr(fine, "RingSession", ring)
    band = fine.ring_ends({"name": "tt"}, None, model, None)[0]
    assert band == 40
    assert ring.runs == [("probe", 40), ("extend", 40), ("run", 40, 255)]


def test_dac_current_of_the_design_ratios():
    base = fine.STEP * fine.OFFSET
    assert fine.dac_current(0, 0) == pytest.approx(base * (1 + fine.UNIT * dco_deck.window_share(0, 16)))
    assert fine.dac_current(10, 0) / fine.dac_current(0, 0) == pytest.approx((fine.OFFSET + 10) / fine.OFFSET)
    ratio = fine.dac_current(40, 255) / fine.dac_current(40, 0)
    assert ratio == pytest.approx((1 + fine.UNIT * (31 + 14 / 16 + 1 / 16 + 8 / 32 / 16))
                                  / (1 + fine.UNIT * (1 / 16 + 8 / 32 / 16)))
    words = [fine.dac_current(40, word) for word in range(256)]
    assert np.all(np.diff(words) > 0)
    with pytest.raises(ValueError):
        fine.dac_current(128, 0)


def test_ring_deck_starts_the_ring_and_its_supplies(tmp_path):
    env = {"vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
           "folder": tmp_path}
    cores = {"plain": Path(__file__).resolve().parents[1] / "cells" / "dco_core.sp"}
    text = fine.ring_deck(env, cores, {"v(xdco.xring.x1.vp)": 1.7, "v(xdco.xring.x1.vn)": 0.1})
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(ic) == 1
    for value in ("v(fb)=1.8", "v(r0)=0", "v(r4)=1.8", "v(xdco.xring.x1.vp)=1.7", "v(xdco.xring.x1.vn)=0.1"):
        assert value in ic[0].split()


# FIRST LOAD

def ring_wave(load, stop, frequency=780e6, start=0.2e-9):
    """p0 from start at frequency, and fb released at once, then high for one DCO cycle at every load:
    the first at load and then every 16 DCO cycles."""
    t = np.linspace(0, stop, int(stop * 2e12) + 1)
    p0 = np.where(t < start, 0.0, 0.9 - 0.9 * np.cos(2 * np.pi * frequency * (t - start)))
    fb = np.where(t < 0.05e-9, 1.8, 0.0)
    period = 1 / frequency
    at = load
    while at < stop:
        fb = np.where((t >= at) & (t < at + period), 1.8, fb)
        at += 16 * period
    return {"time": t, "v(p0)": p0, "v(fb)": fb}


@pytest.mark.parametrize("load", [14e-9, 19e-9, 3.6e-9])
def test_cycle_start_follows_the_first_load(load):
    period = 1 / 780e6
    wave = ring_wave(load, 60e-9)
    start = fine.cycle_start(wave, 1.8, 3, period)
    edges = fine.measure.edges(wave["time"], wave["v(p0)"], 0.9)
    state0 = load + period
    assert start >= state0 and start >= edges[3]
    assert start == pytest.approx(edges[edges >= max(state0, edges[3])][0])
    assert start - max(state0, edges[3]) < period


def test_cycle_start_waits_for_the_load():
    period = 1 / 780e6
    assert fine.cycle_start(ring_wave(19e-9, 18e-9), 1.8, 3, period) is None
    assert fine.cycle_start(ring_wave(19e-9, 19.8e-9), 1.8, 3, period) is None


class PausedRun:
    """Stands in for a paused ring run that grows by whole rises of p0."""

    def __init__(self, load):
        self.load, self.vdd, self.rises, self.calls = load, 1.8, 20, []

    def wave(self):
        return ring_wave(self.load, 0.2e-9 + (self.rises + 0.3) / 780e6)

    def extend(self, name, edges):
        self.calls.append(edges)
        self.rises = max(edges, self.rises)
        return self.wave()


@pytest.mark.parametrize("load", [3.6e-9, 14e-9, 19e-9])
def test_finish_runs_on_to_a_whole_cycle_after_the_load(load):
    run = PausedRun(load)
    start, wave = fine.RingSession.finish(run, "r", run.wave(), 780e6)
    frequency, window = fine.dco_waves.whole_cycle_frequency(wave, 1.8, start, 1)
    assert frequency == pytest.approx(780e6, rel=1e-5)
    assert window[0] >= load + 1 / 780e6
    assert run.rises <= 2 + 3 + 16 + 16 * (load * 780e6 / 16 + 1)


def test_finish_fails_without_a_load():
    run = PausedRun(1.0)
    with pytest.raises(simulation.SimulationError):
        fine.RingSession.finish(run, "r", run.wave(), 780e6)
