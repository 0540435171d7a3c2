import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

RC_DECK = """\
rc step
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.control
tran 10n 5u 0 10n
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
ac dec 2 1k 1meg
write rc_ac.raw
op
write rc_op.raw
.endc
.end
"""
TAU = 1e-6
REF_PERIOD = 20e-9


# RAW FILES FROM NGSPICE

@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_read_raw_binary_and_ascii_agree(raw_files):
    binary = measure.read_raw(raw_files / "rc_binary.raw")
    ascii = measure.read_raw(raw_files / "rc_ascii.raw")
    assert set(binary) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert binary["time"].size > 100
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-12, atol=1e-18)


def test_read_raw_rc_charge(raw_files):
    data = measure.read_raw(raw_files / "rc_binary.raw")
    t, out = data["time"], data["v(out)"]
    expected = 1 - np.exp(-(t - 0.5e-9) / TAU)
    late = t > 0.1e-6
    np.testing.assert_allclose(out[late], expected[late], rtol=1e-3)


def test_supply_power_from_ngspice(raw_files):
    data = measure.read_raw(raw_files / "rc_binary.raw")
    power = measure.supply_power(data["time"], data["v(in)"], data["i(v1)"], 1e-6, 3e-6)
    expected = 1e-3 * TAU / 2e-6 * (np.exp(-1) - np.exp(-3))
    assert power == pytest.approx(expected, rel=2e-3)

    whole = measure.supply_power(data["time"], data["v(in)"], data["i(v1)"], 0.0, 5e-6)
    assert whole == pytest.approx(1e-3 * TAU / 5e-6 * (1 - np.exp(-5)), rel=2e-3)


def garble(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Flags: real", b"Flags: complex"),
    (b"Plotname:", b"Plotname"),
])
def test_read_raw_rejects_garbled_header(raw_files, tmp_path, name, old, new):
    path = garble(raw_files / name, tmp_path / name, old, new)
    with pytest.raises(ValueError):
        measure.read_raw(path)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_read_raw_rejects_truncation(raw_files, tmp_path, name):
    data = (raw_files / name).read_bytes()
    for cut in (len(data) - 9, len(data) // 2, 40):
        path = tmp_path / name
        path.write_bytes(data[:cut])
        with pytest.raises(ValueError):
            measure.read_raw(path)


def test_read_raw_rejects_trailing_bytes(raw_files, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((raw_files / "rc_binary.raw").read_bytes() + bytes(8))
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_read_raw_rejects_count_against_list(raw_files, tmp_path):
    # Two vectors of twice the points fill the same bytes as the four listed.
    data = (raw_files / "rc_binary.raw").read_bytes()
    points = int(data.split(b"No. Points: ")[1].split(b"\n")[0])
    data = data.replace(b"No. Variables: 4", b"No. Variables: 2", 1)
    data = data.replace(b"No. Points: %d" % points, b"No. Points: %d" % (2 * points), 1)
    path = tmp_path / "recount.raw"
    path.write_bytes(data)
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_read_raw_rejects_unknown_format(raw_files, tmp_path):
    path = garble(raw_files / "rc_binary.raw", tmp_path / "packed.raw", b"Binary:", b"Packed:")
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_read_raw_rejects_complex_data(raw_files):
    with pytest.raises(ValueError):
        measure.read_raw(raw_files / "rc_ac.raw")


def test_read_raw_rejects_operating_point(raw_files):
    with pytest.raises(ValueError):
        measure.read_raw(raw_files / "rc_op.raw")


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_raw(tmp_path / "absent.raw")


# EDGES

def test_edges_ramp():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    np.testing.assert_allclose(measure.edges(t, v, 1.0), [0.5, 2.5])
    np.testing.assert_allclose(measure.edges(t, v, 1.0, rising=False), [1.5, 3.5])


def test_edges_sine_rising_against_falling():
    frequency = 700e6
    t = np.linspace(0, 10 / frequency, 2001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + 0.3)
    shift = 0.3 / (2 * np.pi * frequency)
    rising = measure.edges(t, v, 0.9)
    falling = measure.edges(t, v, 0.9, rising=False)
    np.testing.assert_allclose(rising, np.arange(1, 11) / frequency - shift, atol=1e-14)
    np.testing.assert_allclose(falling, (np.arange(10) + 0.5) / frequency - shift, atol=1e-14)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0], [0.0]),
])
def test_edges_rejects_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v, 0.5)


# FREQUENCY

def test_mean_frequency_whole_groups():
    pattern = np.array([1.3, 1.3, 1.3, 1.3, 0.7, 0.7, 0.7, 0.7]) * (1 / 800e6)
    periods = np.concatenate([np.tile(pattern, 3), [2 / 800e6] * 5])
    edge_times = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.mean_frequency(edge_times, 8) == pytest.approx(800e6, rel=1e-12)


def test_mean_frequency_needs_one_group():
    with pytest.raises(ValueError):
        measure.mean_frequency(np.arange(16) * 1e-9, 16)


@pytest.mark.parametrize("error_ppm", [150.0, -150.0])
def test_lock_ratio_ppm(error_ppm):
    # The DCO alternates long and short halves within each reference period, and
    # the window ends a quarter period past a reference edge.
    n = 14
    ref = np.arange(60) * REF_PERIOD
    shape = np.where(np.arange(n) < n // 2, 1.05, 0.95)
    periods = np.tile(shape, 60) * REF_PERIOD / n / (1 + error_ppm * 1e-6)
    dco = 3e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    ppm = measure.lock_ratio_ppm(dco, ref, n, 0.1e-6, 1.105e-6)
    assert ppm == pytest.approx(abs(error_ppm), abs=0.01)


# PHASE

@pytest.mark.parametrize("offset", [120e-12, -120e-12])
def test_phase_error_lead_and_lag(offset):
    ref = np.arange(1, 21) * REF_PERIOD
    dco = offset + np.arange(20 * 16 + 32) * REF_PERIOD / 16
    errors = measure.phase_error(ref, dco)
    np.testing.assert_allclose(errors, offset, atol=1e-18)


def test_phase_error_picks_nearest_on_either_side():
    ref = np.array([10.0, 20.0])
    assert list(measure.phase_error(ref, [9.0, 12.0, 19.0, 23.0])) == [-1.0, -1.0]
    assert list(measure.phase_error(ref, [8.0, 11.0, 17.0, 21.0])) == [1.0, 1.0]


def test_wander_both_orders():
    assert measure.wander([1.0, 3.0, -2.0]) == 5.0
    assert measure.wander([-2.0, 3.0, 1.0]) == 5.0


# POWER

def test_supply_power_sign_and_window():
    t = np.linspace(0, 1e-6, 11)
    v = np.full_like(t, 1.8)
    current = -2e-3 * t / 1e-6
    assert measure.supply_power(t, v, current, 0.5e-6, 1e-6) == pytest.approx(1.8 * 1.5e-3)
    assert measure.supply_power(t, v, -current, 0.25e-6, 0.75e-6) == pytest.approx(-1.8e-3)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6), (0.5e-6, 2e-6)])
def test_supply_power_rejects_empty_window(start, stop):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.supply_power(t, np.ones_like(t), -np.ones_like(t), start, stop)


# WORST CASE

def test_worst_both_orders():
    assert measure.worst({"tt": 3.0, "ss": -5.0}) == ("ss", -5.0)
    assert measure.worst({"ss": -5.0, "tt": 3.0}) == ("ss", -5.0)
    assert measure.worst({"ff": 40.0, "ss": 90.0}, key=lambda value: value) == ("ss", 90.0)
    assert measure.worst({"ss": 90.0, "ff": 40.0}, key=lambda value: value) == ("ss", 90.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst({})
    with pytest.raises(ValueError):
        measure.worst({"tt": float("nan"), "ss": 1.0})


# NAN INPUTS

def test_mean_frequency_rejects_nan():
    edge_times = np.arange(33) * 1.25e-9
    edge_times[5] = np.nan
    with pytest.raises(ValueError):
        measure.mean_frequency(edge_times, 16)


@pytest.mark.parametrize("where", ["t", "v", "i", "window"])
def test_supply_power_rejects_nan(where):
    t = np.linspace(0, 10e-9, 101)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -1e-3)
    start, stop = 2e-9, 8e-9
    if where == "t":
        t[50] = np.nan
    elif where == "v":
        v[50] = np.nan
    elif where == "i":
        i[50] = np.nan
    else:
        stop = np.nan
    with pytest.raises(ValueError):
        measure.supply_power(t, v, i, start, stop)


def test_integral_of_a_ramp_with_interpolated_ends():
    t = np.linspace(0, 1, 11)
    assert measure.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (float("nan"), 0.5)])
def test_integral_rejects_bad_windows(start, stop):
    with pytest.raises(ValueError):
        measure.integral(np.linspace(0, 1, 11), np.ones(11), start, stop)


def test_integral_rejects_nan_samples():
    y = np.ones(11)
    y[3] = np.nan
    with pytest.raises(ValueError):
        measure.integral(np.linspace(0, 1, 11), y, 0, 1)
