import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import plevane  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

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
    assert results["closing_edge"] == pytest.approx(131.209e-9)
    assert results["dco_period"] == pytest.approx(1.24811e-9)
    assert results["reference_delay"] == pytest.approx(269.07e-12)
    assert results["tracking_from"] == pytest.approx(0.85e-6)


@pytest.mark.parametrize("dropped", ["closing_edge", "dco_period", "reference_delay"])
def test_control_results_rejects_a_missing_report(tmp_path, dropped):
    text = "\n".join(line for line in REPORTED.splitlines() if not line.startswith(dropped))
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, text), "run")


def test_control_results_requires_the_step_of_the_transistor_run(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, REPORTED), "run", required=("closing_edge", "step_source"))


def test_control_results_rejects_a_vector_for_a_value(tmp_path):
    # a control variable named like a bridge's event node prints that node's states
    text = REPORTED.replace("reference_delay 2.6907E-10", "reference_delay 0 0 1 1")
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, text), "run")


@pytest.mark.parametrize("garbled", ["closing_edge nan", "closing_edge tclose", "closing_edge"])
def test_control_results_rejects_a_garbled_value(tmp_path, garbled):
    text = REPORTED.replace("closing_edge 1.31209E-07", garbled)
    with pytest.raises(loop.SimulationError):
        loop.control_results(write_log(tmp_path, text), "run")


# GAINS

def test_design_gains_scale_kp_with_the_fine_lsb():
    _, _, kp_fine = loop.design_gains(100e3, 16, 0.25)
    _, _, kp_coarse = loop.design_gains(200e3, 16, 0.25)
    assert kp_fine == pytest.approx(1.7, rel=0.04)
    assert kp_coarse == pytest.approx(0.85, rel=0.04)


def test_design_gains_known_registers():
    gain0, gain1, kp = loop.design_gains(193e3, 16, 0.2324)
    # Kp = 14 2^-4 = 0.875 and Ki = Kp / 16; 7 kHz as 9 2^8 in 2^-16 LSB; 75 kHz as 27 quarter counts
    assert (gain0 & 15, gain0 >> 4 & 15, gain0 >> 8 & 15, gain0 >> 12) == (14, 8, 14, 4)
    assert kp == pytest.approx(0.875)
    assert (gain1 & 63, gain1 >> 8 & 15, gain1 >> 12) == (27, 9, 8)


def test_design_gains_hold_p_within_the_model_register():
    gain0, gain1, kp = loop.design_gains(100e3, 16, 0.2324, loop.SETTLE_ACQUIRE_HZ)
    assert gain1 & 63 == loop.P_LIMIT
    assert kp == pytest.approx(500 / 100, rel=0.04)


@pytest.mark.parametrize("per_lsb", [math.nan, 0.0, -1e5])
def test_design_gains_reject_a_bad_lsb(per_lsb):
    with pytest.raises(loop.SimulationError):
        loop.design_gains(per_lsb, 16, 0.25)


def test_mantissa_exponent_rounds_into_eight_to_fifteen():
    assert loop.mantissa_exponent(8) == (8, 0)
    assert loop.mantissa_exponent(15.4) == (15, 0)
    assert loop.mantissa_exponent(15.6) == (8, 1)
    assert loop.mantissa_exponent(1000) == (8, 7)
    with pytest.raises(loop.SimulationError):
        loop.mantissa_exponent(7.9)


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


def test_lock_figures_need_a_microsecond_of_reference():
    ref = np.arange(0, 0.5e-6, loop.T_REF)
    p0 = np.arange(0, 0.5e-6, loop.T_REF / 16)
    with pytest.raises(ValueError):
        loop.lock_figures(ref, p0, 16, 0.5e-6)


def test_unwrap_period_folds_whole_periods_back():
    period = 1.25e-9
    errors = np.array([10e-12, 12e-12, 10e-12 + period, 11e-12 - period, 9e-12])
    folded = loop.unwrap_period(errors, period)
    assert folded == pytest.approx([10e-12, 12e-12, 10e-12, 11e-12, 9e-12], abs=1e-15)


def test_unwrap_period_keeps_a_drift_under_half_a_period():
    period = 1.25e-9
    errors = np.array([-500e-12, 0.0, 500e-12])
    assert loop.unwrap_period(errors, period) == pytest.approx(errors)


def test_phase_edges_of_a_steady_phase():
    t = np.linspace(0, 10e-9, 41)
    edges = loop.phase_edges(t, 0.3 + 800e6 * t)
    assert edges == pytest.approx((np.arange(1, 9) - 0.3) / 800e6, abs=1e-16)


@pytest.mark.parametrize("broken", ["nan", "backwards"])
def test_phase_edges_reject_a_broken_phase(broken):
    t = np.linspace(0, 10e-9, 41)
    cycles = 800e6 * t
    if broken == "nan":
        cycles[5] = np.nan
    else:
        cycles[20:] = cycles[20:][::-1]
    with pytest.raises(ValueError):
        loop.phase_edges(t, cycles)


def test_settle_figures_take_p0_from_the_dco_phase():
    # 5 ps of excess phase a reference cycle is 10 ppm at N = 16
    t = np.arange(0, 2.2e-6, 25e-12)
    frequency = 800e6
    wave = {"time": t, "v(xdco.phase)": 10e-6 * frequency * t,
            "v(ref)": square(t, np.arange(3e-9, 2.19e-6, loop.T_REF), loop.T_REF / 2)}
    figures = loop.settle_figures(wave, dict(frequency=frequency), 16, VDD, 2.2e-6)
    assert figures["lock_ratio_ppm"] == pytest.approx(10, rel=0.02)
    assert figures["lock_wander_ps"] == pytest.approx(10 * 1e-6 * 1e-6 * 1e12, rel=0.08)


def test_dco_phase_known_fractions():
    period = 1.25e-9
    p0 = np.arange(0, 40) * period
    fraction, found = loop.dco_phase([10.25 * period, 20.75 * period], p0)
    assert fraction == pytest.approx([0.25, 0.75])
    assert found == pytest.approx([period, period])


@pytest.mark.parametrize("sample", [-1e-9, 100e-9, math.nan])
def test_dco_phase_rejects_a_sample_outside_the_edges(sample):
    with pytest.raises(ValueError):
        loop.dco_phase([sample], np.arange(0, 40) * 1.25e-9)


def test_lateness_at_and_around_the_lock_point():
    period = 1.25e-9
    lock = plevane.LOCK_POINT
    assert loop.lateness([lock], [period]) == pytest.approx([0.0])
    # the DCO a quarter cycle ahead at the sample is early, a quarter behind late
    assert loop.lateness([lock + 0.25, lock - 0.25], [period, period]) == pytest.approx([-period / 4, period / 4])
    # folded into half a cycle either side
    assert loop.lateness([lock + 0.75], [period]) == pytest.approx([period / 4])


def test_cycle_counts_and_count_errors():
    period = 1.25e-9
    p0 = np.arange(0, 400) * period
    samples = np.array([0.4, 16.4, 32.4, 47.4, 64.4, 80.4]) * period
    counts = loop.cycle_counts(samples, p0)
    assert list(counts) == [16, 16, 15, 17, 16]
    assert loop.count_errors(counts, 16) == 2
    assert loop.count_errors([17, 15], 16) == 2
    assert loop.count_errors([15, 16], 16) == loop.count_errors([16, 15], 16) == 1


def test_count_errors_and_cycle_counts_reject_empty_input():
    with pytest.raises(ValueError):
        loop.count_errors([], 16)
    with pytest.raises(ValueError):
        loop.cycle_counts([1e-9], np.arange(10) * 1e-9)
    with pytest.raises(ValueError):
        loop.cycle_counts([1e-9, math.nan], np.arange(10) * 1e-9)


def test_correction_share_and_sign():
    step = -312e-12
    taken_back = [0.0, 0.0, -312e-12, -300e-12, -200e-12, -104e-12]
    made_worse = [0.0, 0.0, -312e-12, -350e-12, -400e-12, -450e-12]
    assert loop.correction(taken_back, 2, step) == pytest.approx(2 / 3)
    assert loop.correction(made_worse, 2, step) < 0
    assert loop.correction([-x for x in taken_back], 2, -step) == pytest.approx(2 / 3)


@pytest.mark.parametrize("index", [0, 5])
def test_correction_rejects_a_step_at_the_ends(index):
    with pytest.raises(ValueError):
        loop.correction([0.0, 0.0, 1.0, 1.0, 1.0, 1.0], index, 1.0)


def test_correction_rejects_nan():
    with pytest.raises(ValueError):
        loop.correction([0.0, 0.0, 1.0, math.nan, 1.0], 2, 1.0)


def test_model_error_pct_takes_the_worst_gap_after_the_step():
    step = 300e-12
    tran = np.array([50e-12, 0.0, -300e-12, -250e-12, -150e-12])
    model = np.array([0.0, 0.0, -300e-12, -220e-12, -90e-12])
    # the 50 ps gap before the step does not count; 60 ps after it is 20 %
    assert loop.model_error_pct(tran, model, 2, step) == pytest.approx(20.0)
    swapped = np.array([0.0, 0.0, -300e-12, -190e-12, -150e-12])
    assert loop.model_error_pct(tran, swapped, 2, step) == pytest.approx(20.0)
    assert loop.model_error_pct(model, tran, 2, -step) == pytest.approx(20.0)


@pytest.mark.parametrize("case", ["nan", "shape", "step"])
def test_model_error_pct_rejects_garbled_input(case):
    tran = np.array([0.0, -300e-12, -200e-12])
    model = np.array([0.0, -300e-12, -210e-12])
    step = 300e-12
    if case == "nan":
        model[2] = math.nan
    elif case == "shape":
        model = model[:2]
    else:
        step = 0.0
    with pytest.raises(ValueError):
        loop.model_error_pct(tran, model, 1, step)


def test_last_cycle_frequency_takes_the_cycle_before_the_stop():
    # 790 MHz for the first 40 edges, then 801 MHz
    early = 3e-9 + np.arange(40) / 790e6
    p0 = np.concatenate([early, early[-1] + np.arange(1, 60) / 801e6])
    assert loop.last_cycle_frequency(p0, 16, p0[-1] + 0.1e-9) == pytest.approx(801e6, rel=1e-9)
    assert loop.last_cycle_frequency(p0, 16, p0[39] + 0.1e-9) == pytest.approx(790e6, rel=1e-9)
    with pytest.raises(ValueError):
        loop.last_cycle_frequency(p0, 16, p0[10])
    p0[-3] = math.nan
    with pytest.raises(ValueError):
        loop.last_cycle_frequency(p0, 16, p0[-1])


# PRESETS

def parameters():
    return plevane.Parameters.load(ROOT / "model" / "corners" / "tt.toml")


def linear_runs(base, per_value, model, current=0.5e-3):
    calls = []

    def runs(env, band, fines, n, step, shift):
        calls.append((band, tuple(fines)))
        return [(base + band * 5.6e6 + per_value * loop.fine_value(model, fine, n), current) for fine in fines]
    return runs, calls


def test_find_presets_lands_on_the_target():
    model = parameters()
    band, _ = plevane.Dco(model).word_for(800e6, 16)
    base = 800e6 - band * 5.6e6 - 130 * 190e3
    runs, calls = linear_runs(base, 190e3, model)
    presets = loop.find_presets(None, model, 16, 800e6, "25p", runs=runs)
    assert loop.FINE_LOW <= presets["fine"] <= loop.FINE_HIGH
    assert abs(base + presets["band"] * 5.6e6 + 190e3 * presets["value"] - 800e6) <= 190e3 / 2
    assert presets["frequency"] == pytest.approx(base + presets["band"] * 5.6e6 + 190e3 * presets["value"])
    assert presets["per_lsb"] == pytest.approx(190e3)
    assert len(calls) == 1


def test_find_presets_moves_the_band_when_the_word_leaves_its_range():
    model = parameters()
    band, _ = plevane.Dco(model).word_for(800e6, 16)
    # the corner's table puts the band 10 bands too low
    base = 800e6 - (band + 10) * 5.6e6 - 128 * 190e3
    runs, calls = linear_runs(base, 190e3, model)
    presets = loop.find_presets(None, model, 16, 800e6, "25p", runs=runs)
    assert presets["band"] != band and len(calls) > 1
    assert abs(base + presets["band"] * 5.6e6 + 190e3 * presets["value"] - 800e6) <= 190e3


@pytest.mark.parametrize("slope", [0.0, -190e3, math.nan])
def test_find_presets_fails_on_a_dco_that_does_not_speed_up(slope):
    model = parameters()
    runs, _ = linear_runs(600e6, slope, model)
    with pytest.raises(loop.SimulationError):
        loop.find_presets(None, model, 16, 800e6, "25p", runs=runs)


def test_preset_pair_spans_64_words_within_the_range():
    assert loop.preset_pair(130) == (96, 160)
    assert loop.preset_pair(5) == (0, 64)
    assert loop.preset_pair(250) == (191, 255) or loop.preset_pair(250)[1] <= 255


def test_code_initial_reaches_every_code_input_of_the_core():
    initial = loop.code_initial(dict(band=37, fine=106), 16, VDD)
    core = (ROOT / "cells" / "plevane_core.sp").read_text()
    for node, level in initial.items():
        inner = node[len("v(xcore."):-1]
        assert inner in core, inner
    assert initial["v(xcore.b_i0)"] == VDD and initial["v(xcore.b_i1)"] == 0
    assert initial["v(xcore.th_i12)"] == VDD and initial["v(xcore.th_i13)"] == 0
    assert initial["v(xcore.fb)"] == VDD


def test_settle_parameters_known_weights():
    model = parameters()
    presets = dict(band=37, fine=106, value=loop.fine_value(model, 106, 16), per_lsb=193e3, per_band=5.57e6)
    found = loop.settle_parameters(presets, model, 16, 0x4E8E, 0x790A)
    assert found["LSB_WORDS"] == round(4096 * 193e3 / loop.WORD_RESOLUTION)
    assert found["PWM"] == round(4096 * model.pwm_lsb)
    assert found["PRESET"] == round(4096 * presets["value"])
    from dataclasses import replace
    with pytest.raises(loop.SimulationError):
        loop.settle_parameters(presets, replace(model, trim_loss_lsb=0.1), 16, 0, 0)


# MODEL RUN

def test_fit_band_puts_the_preset_at_the_measured_frequency_and_gain():
    model = parameters()
    value = loop.fine_value(model, 106, 16)
    fitted = loop.fit_band(model, 37, value, 800.4e6, 193e3)
    dco = plevane.Dco(fitted)
    assert dco.frequency(37, value) == pytest.approx(800.4e6, rel=1e-9)
    assert dco.lsb_hz(37, value) == pytest.approx(193e3, rel=1e-6)


def test_model_run_steps_by_a_quarter_cycle_and_takes_it_back():
    model = parameters()
    value = loop.fine_value(model, 106, 16)
    presets = dict(band=37, fine=106, value=value, per_lsb=193e3)
    gain0, gain1, _ = loop.design_gains(193e3, 16, model.quarter_lsb)
    errors, _ = loop.model_run(model, 16, presets, 800e6, gain0, gain1, plevane.LOCK_POINT, 10, 2, 0.25)
    period = 1 / 800e6
    assert errors[0] == pytest.approx(0, abs=1e-14)
    assert errors[2] - errors[1] == pytest.approx(-period / 4, rel=0.02)
    assert 0.4 < loop.correction(errors, 2, -period / 4) < 0.95


def test_model_run_without_gain_does_not_correct():
    model = parameters()
    value = loop.fine_value(model, 106, 16)
    presets = dict(band=37, fine=106, value=value, per_lsb=193e3)
    errors, _ = loop.model_run(model, 16, presets, 800e6, 0, 0, plevane.LOCK_POINT, 10, 2, 0.25)
    assert abs(loop.correction(errors, 2, -0.25 / 800e6)) < 0.02


# PRESETS AND THE FIRST REFERENCE EDGE OF THE SCAFFOLD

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


def test_logic_theta_reads_a_signed_bus():
    t = np.array([0.0, 1e-9, 2e-9])
    wave = {"time": t}
    values = [5, -3, -512]
    for bit in range(10):
        wave[f"v(theta{bit})"] = np.array([VDD if (value & 1023) >> bit & 1 else 0.0 for value in values])
    assert list(loop.logic_theta(wave, VDD, t)) == values


def test_logic_flag_rise_first_high_or_nan():
    t = np.arange(5) * 1e-9
    assert loop.logic_flag_rise({"time": t, "v(lock)": np.array([0, 0, VDD, 0, VDD])}, VDD, "lock") == 2e-9
    assert math.isnan(loop.logic_flag_rise({"time": t, "v(lock)": np.zeros(5)}, VDD, "lock"))
