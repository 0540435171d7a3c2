import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import plevane  # noqa: E402

T = plevane.T_REF


# NOISE SOURCES

def test_source_interpolates_in_logs_and_scales_its_rms():
    source = plevane.Source("s", "g", [1e3, 1e5], [1e-12, 1e-16])
    assert source([1e4])[0] == pytest.approx(1e-14, rel=1e-9)
    assert source([1e6])[0] == pytest.approx(1e-18, rel=1e-9)        # end slope carried on
    assert source.scaled(2.0)([1e4])[0] == pytest.approx(4e-14, rel=1e-9)
    assert plevane.white_source("w", "g", 3e-16)([1.0, 1e9]).tolist() == [3e-16, 3e-16]


def test_white_noise_has_h0_over_2t_of_variance():
    generator = np.random.default_rng(1)
    values = plevane.white_noise([plevane.white_source("w", "g", 1e-15)], 200000, generator)
    assert np.var(values) == pytest.approx(1e-15 / (2 * T), rel=0.02)


def test_colored_noise_integrates_its_psd_with_the_cycle_average():
    flat = plevane.Source("flat", "g", [1.0, 1e10], [2e-16, 2e-16])
    values = plevane.colored_noise([flat], 1 << 18, np.random.default_rng(2))
    # the cycle average weights a flat PSD by sinc^2, whose integral to fref/2 is 0.7737 of fref/2
    assert np.var(values) == pytest.approx(2e-16 * plevane.F_REF / 2 * 0.7737, rel=0.03)


# DCO AND TDC

def test_dco_ends_of_a_band_and_its_gain():
    parameters = plevane.Parameters()
    dco = plevane.Dco(parameters)
    band = 40
    assert dco.frequency(band, dco.value_of_word(0, 16)) == pytest.approx(parameters.band_low[band], rel=1e-12)
    assert dco.frequency(band, dco.value_of_word(255, 16)) == pytest.approx(parameters.band_high[band], rel=1e-12)
    step = (parameters.band_high[band] - parameters.band_low[band]) / 255
    assert dco.lsb_hz(band, dco.value_of_word(128, 16)) == pytest.approx(step, rel=0.02)


def test_dco_word_for_the_target():
    parameters = plevane.Parameters()
    dco = plevane.Dco(parameters)
    band, word = dco.word_for(700e6, 14)
    assert 0 <= word <= 255
    value = dco.value_of_word(int(word), 14)
    value += (word - int(word)) * (dco.value_of_word(int(word) + 1, 14) - value)
    assert dco.frequency(band, value) == pytest.approx(700e6, rel=2e-5)
    assert dco.frequency(band, dco.value_of_word(128, 14)) <= 700e6 < dco.frequency(band + 1, dco.value_of_word(128, 14))


def test_fine_value_counts_each_window():
    parameters = plevane.Parameters(pwm_lsb=8, trim_lsb=0.9, quarter_lsb=0.25, trim_loss_lsb=0.1)
    base = plevane.fine_value(parameters, 0, 0, 0, 0, 16)
    assert base == 0
    assert plevane.fine_value(parameters, 0b111, 0, 0, 0, 16) == 24
    assert plevane.fine_value(parameters, 0, 4, 0, 0, 16) == pytest.approx(2.0)
    assert plevane.fine_value(parameters, 0, 0, 16, 0, 16) == pytest.approx((16 * 0.9 - 0.2) / 16)
    assert plevane.fine_value(parameters, 0, 0, 1, 0, 16) == pytest.approx((0.9 - 0.1) / 16)
    assert plevane.fine_value(parameters, 0, 0, 0, 8, 16) == pytest.approx(0.125)


def test_tdc_reads_the_bins_beside_the_lock_point():
    tdc = plevane.Tdc(plevane.Parameters())
    for n in (12, 14, 16):
        lock = n // 2 + plevane.LOCK_POINT
        assert logic.decode_theta(tdc.word(lock - 0.01, n), n) == -1
        assert logic.decode_theta(tdc.word(lock + 0.01, n), n) == 1
        assert logic.decode_theta(tdc.word(lock + 0.1, n), n) == 4       # next slot, past p4's rise
        assert logic.decode_theta(tdc.word(lock - 0.2, n), n) == -8      # slot 1, centre 6
        assert logic.decode_theta(tdc.word(lock + 1, n), n) == 33
    assert tdc.word(3.3, 16, running=False) == 0


def test_tdc_split_follows_tau_s():
    tdc = plevane.Tdc(replace(plevane.Parameters(), split=0.1))
    lock = 8 + 0.5 - 0.1
    assert logic.decode_theta(tdc.word(lock - 0.005, 16), 16) == -1
    assert logic.decode_theta(tdc.word(lock + 0.005, 16), 16) == 1


# PLANT

def quiet(**changes):
    return replace(plevane.Parameters(), tau=1e-13, ring_start=0.0, ready_time=0.0, **changes)


class Codes:
    def __init__(self, fine, n=16, band=60):
        self.band = band
        self.th, self.m, self.j, self.u = logic.fine_map(fine << logic.FRACTION_BITS, n)
        self.nsel = plevane.NSEL[n]
        self.dco_en = self.bias_en = 1


def test_plant_advances_by_the_frequency_of_its_codes():
    parameters = quiet()
    plant = plevane.Plant(parameters, noise=False, start_phase=0.0)
    codes = Codes(128)
    for _ in range(4):
        plant.step(codes)
    start = plant.psi
    plant.step(codes)
    frequency = plevane.Dco(parameters).frequency(60, plevane.fine_value(parameters, codes.th, codes.m, codes.j,
                                                                           codes.u, 16))
    assert (plant.psi - start) % 16 == pytest.approx((frequency * T) % 16, abs=1e-6)


def test_plant_loads_codes_at_the_divider_load():
    """A step of the codes at an edge acts from the next load, N - 1/2 cycles into the divider."""
    parameters = quiet()
    dco = plevane.Dco(parameters)
    plant = plevane.Plant(parameters, noise=False, start_phase=0.0)
    low, high = Codes(100), Codes(200)
    for _ in range(3):
        plant.step(low)
    plant.psi = 8.0
    before = plant.psi
    plant.step(high)
    f_low = dco.frequency(60, dco.value_of_word(100, 16))
    f_high = dco.frequency(60, dco.value_of_word(200, 16))
    early = (16 - 0.5 - 8.0) / f_low
    expected = 7.5 + (T - early) * f_high
    # the pole of 0.1 ps lags the step by tau (f_high - f_low), about 2e-6 of a cycle
    assert (plant.psi - before) % 16 == pytest.approx(expected % 16, abs=1e-5)


def test_plant_waits_for_ready_and_the_ring_start():
    parameters = replace(plevane.Parameters(), ready_time=100 * T, ring_start=10 * T)
    plant = plevane.Plant(parameters, noise=False)
    codes = Codes(128)
    codes.dco_en = 0
    readies = [plant.step(codes)[1] for _ in range(102)]
    assert readies.index(1) == 99
    codes.dco_en = 1
    psi = plant.psi
    for _ in range(9):
        plant.step(codes)
    assert plant.psi == psi and not plant.running
    for _ in range(2):
        plant.step(codes)
    assert plant.running and plant.psi != psi


def test_loop_locks_from_reset_at_each_ratio():
    parameters = plevane.Parameters()
    for n in (12, 14, 16):
        cycle = plevane.lock_cycle(parameters, n, seed=3)
        assert cycle is not None and cycle < 500, (n, cycle)


# TONES, SPECTRA AND FIGURES

def test_probe_tones_complete_whole_periods():
    tones = plevane.probe_tones([1e5, 1e6], 1e-12, 50000)
    for frequency, amplitude, _ in tones:
        assert (frequency * 50000 * T) == pytest.approx(round(frequency * 50000 * T), abs=1e-9)
        assert amplitude == 1e-12
    with pytest.raises(ValueError):
        plevane.probe_tones([1e5, 1.0001e5], 1e-12, 1000)


def test_tone_gains_know_half_and_a_delay():
    tones = plevane.probe_tones([3e5, 1e6], 1e-12, 40000)
    edges = np.arange(10, 40010)
    delay = 2
    error = sum(0.5 * a * np.sin(2 * math.pi * f * (edges - delay) * T + p) for f, a, p in tones)
    gains = plevane.tone_gains(error, edges, tones)
    assert np.abs(gains) == pytest.approx([0.5, 0.5], rel=1e-6)
    assert np.angle(gains[1]) == pytest.approx(-2 * math.pi * tones[1][0] * delay * T, abs=1e-6)


def test_demodulate_fails_on_nan():
    with pytest.raises(ValueError):
        plevane.demodulate([1.0, float("nan")], [0, 1], 1e6)


def test_bandwidth_of_a_first_order_response_in_any_order():
    frequencies = np.array([1e5, 3e5, 7e5, 1e6, 1.5e6, 3e6])
    decibels = -10 * np.log10(1 + (frequencies / 1e6) ** 2)
    assert plevane.bandwidth(frequencies, decibels) == pytest.approx(1e6, rel=0.02)
    order = np.array([5, 2, 0, 4, 1, 3])
    assert plevane.bandwidth(frequencies[order], decibels[order]) == pytest.approx(1e6, rel=0.02)
    assert plevane.bandwidth(frequencies * 2, decibels) == pytest.approx(2e6, rel=0.02)


def test_bandwidth_fails_without_a_crossing_or_on_nan():
    with pytest.raises(ValueError):
        plevane.bandwidth([1e5, 1e6], [0.0, -1.0])
    with pytest.raises(ValueError):
        plevane.bandwidth([1e5, 1e6], [0.0, float("nan")])
    with pytest.raises(ValueError):
        plevane.bandwidth([1e5, 1e6], [-4.0, -6.0])


def test_peaking_in_both_orders_and_never_below_zero():
    assert plevane.peaking([0.2, 1.3, -5]) == 1.3
    assert plevane.peaking([-5, 1.3, 0.2]) == 1.3
    assert plevane.peaking([-0.1, -3]) == 0.0
    with pytest.raises(ValueError):
        plevane.peaking([0.2, float("nan")])


def test_integrated_jitter_of_a_tone_and_of_white_phase():
    edges = np.arange(1 << 17)
    tone = 2e-12 * np.sin(2 * math.pi * 1e6 * edges * T)
    assert plevane.integrated_jitter(tone) == pytest.approx(2e-12 / math.sqrt(2), rel=0.03)
    slow = 2e-12 * np.sin(2 * math.pi * 2e3 * edges * T)
    assert plevane.integrated_jitter(slow) < 0.1e-12
    white = np.random.default_rng(4).normal(0, 1e-12, 1 << 17)
    share = (plevane.JITTER_HIGH - plevane.JITTER_LOW) / (plevane.F_REF / 2)
    assert plevane.integrated_jitter(white) == pytest.approx(1e-12 * math.sqrt(share), rel=0.03)


def test_integrated_jitter_fails_on_short_or_nan_records():
    with pytest.raises(ValueError):
        plevane.integrated_jitter(np.zeros(1000))
    record = np.zeros(1 << 16)
    record[5] = float("nan")
    with pytest.raises(ValueError):
        plevane.integrated_jitter(record)


def test_remove_tones_leaves_the_rest():
    edges = np.arange(1 << 15)
    tones = plevane.probe_tones([4e5], 1e-12, edges.size)
    rest = np.random.default_rng(5).normal(0, 1e-12, edges.size)
    mixed = rest + 3e-12 * np.sin(2 * math.pi * tones[0][0] * edges * T + 0.3)
    assert np.std(plevane.remove_tones(mixed, edges, tones)) == pytest.approx(np.std(rest), rel=0.01)


# LINEAR LOOP

def test_code_increments_add_up_to_one_cycle():
    steps = plevane.code_increments(10e-9, 0.44)
    assert steps.sum() == pytest.approx(T, rel=1e-6)
    assert steps[0] == pytest.approx((1 - 0.44) * T - 10e-9 * (1 - math.exp(-0.56 * T / 10e-9)), rel=1e-6)


def test_linear_bandwidth_follows_the_proportional_gain():
    parameters = plevane.Parameters()
    frequencies = np.geomspace(1e4, 2.5e7, 3000)
    narrow = plevane.response_figures(frequencies, plevane.linear_tracking(parameters, 16, 6, 0, 9e-12, frequencies))
    wide = plevane.response_figures(frequencies, plevane.linear_tracking(parameters, 16, 12, 0, 9e-12, frequencies))
    assert 1.7 < wide[0] / narrow[0] < 2.3
    # proportional gain a cycle g gives about g fref / (2 pi)
    dco = plevane.Dco(parameters)
    band, word = dco.word_for(800e6, 16)
    g = math.sqrt(2 / math.pi) / 9e-12 * 6 * 0.25 / 16 * dco.lsb_hz(band, dco.value_of_word(int(word), 16)) \
        / 800e6 * T
    assert narrow[0] == pytest.approx(g * plevane.F_REF / (2 * math.pi), rel=0.35)


def test_linear_jitter_of_white_phase_noise_at_its_bandwidth():
    """S_y = c f^2 is white phase noise of c / (2 pi)^2 s^2/Hz, which the loop at 1 MHz leaves nearly whole
    from 10 kHz to 25 MHz."""
    c = 1e-30
    phase = plevane.Source("phase", "ring", [1e3, 1e8], [c * 1e6, c * 1e16])
    other = plevane.white_source("other", "bias", 1e-17)
    parameters = replace(plevane.Parameters(), sources=[phase, other])
    found = plevane.linear_jitter(parameters, 16, 1e6)
    frequencies = np.geomspace(1e4, 2.5e7, 2000)
    integral = plevane.tracking_integral(logic.P_MAX, 16)
    response = plevane.linear_tracking(parameters, 16, logic.P_MAX, integral, found.sigma, frequencies)
    assert plevane.response_figures(frequencies, response)[0] == pytest.approx(1e6, rel=0.03)
    assert found.groups["ring"] == pytest.approx(math.sqrt(c / (2 * math.pi) ** 2 * 25e6), rel=0.1)
    assert found.jitter == pytest.approx(math.hypot(found.groups["ring"], found.groups["bias"]))
    louder = plevane.linear_jitter(replace(parameters, sources=[phase.scaled(2.0), other]), 16, 1e6)
    assert louder.groups["ring"] == pytest.approx(2 * found.groups["ring"], rel=1e-6)
    assert louder.groups["bias"] == pytest.approx(found.groups["bias"], rel=1e-6)


def test_linear_jitter_fails_without_sources_or_a_reachable_bandwidth():
    with pytest.raises(ValueError):
        plevane.linear_jitter(plevane.Parameters(), 16, 1e6)
    parameters = replace(plevane.Parameters(), sources=[plevane.white_source("w", "ring", 1e-17)])
    with pytest.raises(ValueError):
        plevane.linear_jitter(parameters, 16, 10.0)
    with pytest.raises(ValueError):
        plevane.linear_jitter(parameters, 16, 3e7)


def test_pwm_spur_falls_with_the_pole():
    fast = plevane.pwm_spur(replace(plevane.Parameters(), tau=2e-9))
    slow = plevane.pwm_spur(replace(plevane.Parameters(), tau=20e-9))
    assert fast - slow == pytest.approx(20 * math.log10(abs(1 + 2j * math.pi * 50e6 * 20e-9)
                                                        / abs(1 + 2j * math.pi * 50e6 * 2e-9)), abs=0.01)


def test_pwm_spur_of_one_window_alone():
    parameters = replace(plevane.Parameters(), trim_lsb=0.0, quarter_lsb=0.0, tau=1e-12)
    dco = plevane.Dco(parameters)
    band, word = dco.word_for(800e6, 16)
    gain = dco.lsb_hz(band, dco.value_of_word(int(word), 16))
    deviation = 2 * 8 * math.sin(math.pi * 8 / 16) / math.pi * gain
    assert plevane.pwm_spur(parameters) == pytest.approx(20 * math.log10(deviation / 50e6 / 2), abs=0.01)


# PARAMETERS

def test_parameters_round_trip(tmp_path):
    parameters = replace(plevane.Parameters(corner="ss", tau=7e-9),
                         sources=[plevane.white_source("w", "ring", 1e-15, ratio=12),
                                  plevane.flicker_source("f", "ring", 1e-10)])
    path = tmp_path / "ss.toml"
    parameters.save(path, "test parameters")
    assert path.read_text().startswith("# test parameters\n")
    loaded = plevane.Parameters.load(path)
    assert loaded.tau == 7e-9 and loaded.band_low == parameters.band_low
    assert [s.ratio for s in loaded.sources] == [12, 0]
    assert len(loaded.for_ratio(14).sources) == 1 and len(loaded.for_ratio(12).sources) == 2


def test_parameters_refuse_garbled_values(tmp_path):
    with pytest.raises(ValueError):
        replace(plevane.Parameters(), tau=float("nan")).check()
    low = plevane.Parameters().band_low
    with pytest.raises(ValueError):
        replace(plevane.Parameters(), band_high=list(low)).check()
    path = tmp_path / "bad.toml"
    path.write_text("# bad\ncorner = \"tt\"\nband_low = [1.0]\n")
    with pytest.raises(ValueError):
        plevane.Parameters.load(path)


def test_place_lock_code_puts_the_search_there():
    parameters = plevane.place_lock_code(plevane.Parameters(), 12, 137.0)
    band, word = plevane.Dco(parameters).word_for(600e6, 12)
    assert word == pytest.approx(137.0, abs=0.01)
