import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

REPORTED = """\
tck                 =  9.147807e-08
closing_edge 1.31209E-07
dco_period 1.24811E-09
reference_delay 2.6907E-10
tracking_from 8.5E-07
"""


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_control_results_reads_each_report(tmp_path):
    results = loop.control_results(write_log(tmp_path, REPORTED), "run")
    assert results["closing_edge"] == [pytest.approx(131.209e-9)]
    assert results["dco_period"] == [pytest.approx(1.24811e-9)]
    assert results["reference_delay"] == [pytest.approx(269.07e-12)]
    assert results["tracking_from"] == [pytest.approx(0.85e-6)]


@pytest.mark.parametrize("dropped", ["closing_edge", "dco_period", "reference_delay"])
def test_control_results_rejects_a_missing_report(tmp_path, dropped):
    text = "\n".join(line for line in REPORTED.splitlines() if not line.startswith(dropped))
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, text), "run")


def test_control_results_rejects_a_vector_for_a_value(tmp_path):
    # a control variable named like a bridge's event node prints that node's states
    text = REPORTED.replace("reference_delay 2.6907E-10", "reference_delay 0 0 1 1")
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, text), "run")


# MEASUREMENTS

VDD = 1.8


def square(t, rising, high_time, ramp=20e-12):
    points_t, points_v = [t[0]], [0.0]
    for edge in rising:
        points_t += [edge - ramp / 2, edge + ramp / 2, edge + high_time - ramp / 2, edge + high_time + ramp / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(t[-1])
    points_v.append(0.0)
    return np.interp(t, points_t, points_v)


def locked_wave(error_ppm, n=16, stop=1.3e-6, lead=100e-12):
    t = np.arange(0.0, stop, 2e-12)
    ref_edges = np.arange(5e-9, stop - 10e-9, loop.T_REF)
    period = loop.T_REF / n / (1 + error_ppm * 1e-6)
    dco_edges = np.arange(5e-9 - lead, stop - 2e-9, period)
    return {
        "time": t,
        "v(ref)": square(t, ref_edges, loop.T_REF / 2),
        "v(p0)": square(t, dco_edges, period / 2),
        "i(vdda)": np.full_like(t, -5e-3),
    }


@pytest.mark.parametrize("error_ppm", [40.0, -40.0])
def test_loop_figures_known_drift(error_ppm):
    wave = locked_wave(error_ppm)
    figures = loop.loop_figures(wave, 16, VDD, wave["time"][-1], supply="i(vdda)")
    assert figures["lock_ratio_ppm"] == pytest.approx(abs(error_ppm), rel=0.02)
    # 40 ppm of 800 MHz drifts by 40 ps over the one-microsecond window
    assert figures["lock_wander_ps"] == pytest.approx(40, rel=0.08)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-6)


def test_loop_figures_reads_a_lead_and_a_lag_alike():
    early_wave = locked_wave(0.0, lead=300e-12)
    late_wave = locked_wave(0.0, lead=-300e-12)
    early = loop.loop_figures(early_wave, 16, VDD, early_wave["time"][-1])
    late = loop.loop_figures(late_wave, 16, VDD, late_wave["time"][-1])
    assert early["lock_wander_ps"] == pytest.approx(0, abs=0.5)
    assert late["lock_wander_ps"] == pytest.approx(0, abs=0.5)


def test_loop_figures_rejects_nan_supply():
    wave = locked_wave(10.0)
    wave["i(vdda)"][400000] = np.nan
    with pytest.raises(ValueError):
        loop.loop_figures(wave, 16, VDD, wave["time"][-1], supply="i(vdda)")


def test_unwrap_period_folds_whole_periods_back():
    period = 1.25e-9
    errors = np.array([10e-12, 12e-12, 10e-12 + period, 11e-12 - period, 9e-12])
    folded = loop.unwrap_period(errors, period)
    assert folded == pytest.approx([10e-12, 12e-12, 10e-12, 11e-12, 9e-12], abs=1e-15)


def test_unwrap_period_keeps_a_drift_under_half_a_period():
    period = 1.25e-9
    errors = np.array([-500e-12, 0.0, 500e-12])
    assert loop.unwrap_period(errors, period) == pytest.approx(errors)


# PRESETS AND THE FIRST REFERENCE EDGE

def linear_dco(base, per_band, per_lsb):
    def frequencies(env, folder, trials, n):
        return [base + band * per_band + fine * per_lsb for band, fine in trials]
    return frequencies


def test_find_presets_lands_on_the_target(monkeypatch):
    monkeypatch.setattr(loop, "dco_frequencies", linear_dco(450e6, 7e6, 0.18e6))
    presets = loop.find_presets(None, None, 16, 800e6)
    assert 16 <= presets["fine"] <= 239
    found = 450e6 + presets["band"] * 7e6 + presets["fine"] * 0.18e6
    assert abs(found - 800e6) <= 0.18e6 / 2


def test_find_presets_moves_a_band_when_the_fine_word_leaves_its_range(monkeypatch):
    # A bow of four bands between the two search bands puts the interpolated band four bands low.
    def bowed(env, folder, trials, n):
        return [450e6 + 7e6 * band + 4 * 7e6 / 1024 * (band - 32) * (96 - band) + 0.18e6 * fine
                for band, fine in trials]

    calls = []
    monkeypatch.setattr(loop, "dco_frequencies", lambda *args: calls.append(args[2]) or bowed(*args))
    presets = loop.find_presets(None, None, 16, 450e6 + 7e6 * 64 + 4 * 7e6 + 0.18e6 * 128)
    assert 16 <= presets["fine"] <= 239
    assert len(calls) > 2
    found = bowed(None, None, [(presets["band"], presets["fine"])], 16)[0]
    assert abs(found - (450e6 + 7e6 * 64 + 4 * 7e6 + 0.18e6 * 128)) <= 0.18e6 / 2


@pytest.mark.parametrize("slope", [0.0, -1e6])
def test_find_presets_fails_on_a_dco_that_does_not_speed_up(monkeypatch, slope):
    monkeypatch.setattr(loop, "dco_frequencies", linear_dco(800e6, slope, 0.18e6))
    with pytest.raises(loop.SimulationError):
        loop.find_presets(None, None, 16, 800e6)


def divider_wave(n, period, cycles, vdd=1.8, step=5e-12):
    """p4 as a square wave and s4 stepping once a cycle, 0 to n - 1, on p4's rising edge."""
    t = np.arange(0, cycles * period, step)
    p4 = np.where((t % period) < period / 2, vdd, 0.0)
    state = (np.floor(t / period).astype(int) - 1) % n
    wave = {"time": t, "v(p4)": p4}
    for bit in range(4):
        wave[f"v(s4{bit})"] = np.where(state >> bit & 1, vdd, 0.0)
    return wave


def test_place_reference_lands_half_a_cycle_after_the_lock_point():
    period = 1.25e-9
    wave = divider_wave(16, period, 64)
    edge, found = loop.place_reference(wave, 16, 1.8, 40e-9)
    assert found == pytest.approx(period, rel=1e-3)
    rising = np.arange(64) * period
    states = (np.arange(64) - 1) % 16
    lock_points = rising[states == 8] - period / 16
    assert np.min(np.abs(lock_points + period / 2 - edge)) < 10e-12


def test_place_reference_fails_without_the_state():
    wave = divider_wave(16, 1.25e-9, 64)
    for bit in range(4):
        wave[f"v(s4{bit})"] = np.zeros_like(wave["time"])
    with pytest.raises(loop.SimulationError):
        loop.place_reference(wave, 16, 1.8, 40e-9)
