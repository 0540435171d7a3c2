import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import phases  # noqa: E402
import phy_load  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

BAND_DAC = """.subckt dco_band_dac VDD VSS nbias ld b6 b5 b4 b3 b2 b1 b0 iout icopy
xm5 iout nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=35 mult=35
xm6 d6 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=64 mult=64
xm7 d5 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=32 mult=32
xm8 d4 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=16 mult=16
xm9 d3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=8 mult=8
xm10 d2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=4 mult=4
xm11 d1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=2 mult=2
xm12 d0 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4
xm13 icopy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=2 mult=2
.ends dco_band_dac
"""


# CODES

def test_band_units_of_the_cell():
    assert phases.band_units(dco_cells.read_cell("dco_band_dac")) == (35, [1, 2, 4, 8, 16, 32, 64])
    assert phases.band_units(BAND_DAC) == (35, [1, 2, 4, 8, 16, 32, 64])


@pytest.mark.parametrize("change", [("xm9 d3", "xm9 d3x"), ("w=1.28 l=4 m=4 ", "w=1.28 l=2 m=4 "),
                                    ("xm5 iout", "xm5 iouty")])
def test_band_units_need_every_source_of_one_size(change):
    with pytest.raises(ValueError):
        phases.band_units(BAND_DAC.replace(*change))


def test_nominal_current_of_known_codes():
    units = (35, [1, 2, 4, 8, 16, 32, 64])
    # F = 0 and F = 128 both hold the trims for j = 8 and the quarter LSB for u = 8, and no PWM count
    windows = ((9 // 2 + 8 // 2) / 8 + 8 / 32) / 16
    assert phases.nominal_current(units, 0, 0) == pytest.approx(35 * (1 + 0.00254 * windows))
    share = 16 + windows
    assert phases.nominal_current(units, 36, 128) == pytest.approx(71 * (1 + 0.00254 * share))
    assert phases.nominal_current(units, 37, 128) / phases.nominal_current(units, 36, 128) == pytest.approx(72 / 71)
    assert phases.nominal_current(units, 36, 255) > phases.nominal_current(units, 37, 128)
    with pytest.raises(ValueError):
        phases.nominal_current(units, 128, 0)


def test_power_law_of_one_and_of_two_anchors():
    law, exponent = phases.power_law([(2.0, 800e6)], 0.7)
    assert exponent == 0.7
    assert float(law(4.0)) == pytest.approx(800e6 * 2 ** 0.7)
    for anchors in ([(1.0, 700e6), (1.2, 700e6 * 1.2 ** 0.75)], [(1.2, 700e6 * 1.2 ** 0.75), (1.0, 700e6)]):
        law, exponent = phases.power_law(anchors, 0.7)
        assert exponent == pytest.approx(0.75)
        assert float(law(1.1)) == pytest.approx(700e6 * 1.1 ** 0.75)


@pytest.mark.parametrize("anchors", [[], [(0.0, 800e6)], [(1.0, -1.0)], [(1.0, 800e6), (1.001, 810e6)],
                                     [(1.0, 800e6), (1.5, 790e6)], [(1.0, 1e6), (1.1, 2e6), (1.2, 3e6)]])
def test_power_law_rejects_garbled_anchors(anchors):
    with pytest.raises(SimulationError):
        phases.power_law(anchors, 0.7)


def test_choose_code_takes_the_nearest_band_then_the_nearest_word():
    def current(band, fine):
        return (35 + band) * (1 + 0.0025 * fine / 8)
    law, _ = phases.power_law([(current(36, 128), 800e6 * 0.999)], 0.72)
    band, fine, predicted = phases.choose_code(current, law)
    assert band == 36 and fine % 8 == phases.K
    predicted_all = [float(law(current(36, 8 * t + phases.K))) for t in range(32)]
    assert predicted == min(predicted_all, key=lambda value: abs(value - 800e6))
    assert abs(predicted - 800e6) < 0.0025 / 2 * 800e6


@pytest.mark.parametrize("low, high, expected", [(0.9990, 1.0020, 36), (0.9980, 1.0010, 37)])
def test_choose_code_picks_the_nearer_band_in_both_orders(low, high, expected):
    frequencies = {36: low * 800e6, 37: high * 800e6}

    def current(band, fine):
        return float(band) + fine / 1e6

    def law(values):
        values = np.asarray(values, dtype=float)
        bands = np.floor(values + 1e-9)
        base = np.array([frequencies.get(int(band), 1e9 + band * 1e6) for band in bands])
        return base * (1 + (values - bands) * 1e-3)
    band, _, _ = phases.choose_code(current, law)
    assert band == expected


def test_free_bits_are_the_band_the_thermometer_and_the_pwm_count():
    free = phases.free_bits()
    assert free[:7] == [f"b{bit}" for bit in range(7)]
    assert [node for node in free if node.startswith("th")] == [f"th{index}" for index in range(31)]
    assert [node for node in free if node[0] in "mju"] == ["m3"]


def test_bits_alter_the_changes_only_and_invert_for_the_inverters():
    bits = phases.Bits(1.8)
    first = bits.set(36, 128)
    assert len(first) == len(phases.free_bits())
    assert "alter vbit_b2 dc = 0" in first and "alter vbit_b0 dc = 1.8" in first
    second = bits.set(37, 116)
    assert sorted(second) == sorted(["alter vbit_b0 dc = 0", "alter vbit_th14 dc = 1.8",
                                     "alter vbit_th15 dc = 1.8", "alter vbit_m3 dc = 0"])
    assert bits.set(37, 116) == []


# CONTROL

def test_rise_stops_count_the_rises_and_the_last_fall():
    lines = phases.rise_stops("10p", 3e-9, 17, 30e-9, 1.8, fall="p7")
    assert lines[:2] == ["stop when time > 1e-12", "tran 10p 3.0000e-08 0 10p"]
    assert lines[3] == "stop when time > 3.0000e-09"
    assert lines.count("stop when v(p0) > 0.9") == 17 and lines.count("stop when v(p0) < 0.9") == 17
    assert lines[-2:] == ["stop when v(p7) < 0.9", "resume"]
    assert phases.rise_stops("10p", 3e-9, 5, 30e-9, 1.8)[-2:] == ["stop when v(p0) > 0.9", "resume"]


@pytest.mark.parametrize("arguments", [(0, 3e-9, 30e-9), (5, 0.0, 30e-9), (5, 3e-9, 2e-9)])
def test_rise_stops_reject_empty_runs(arguments):
    rises, settle, limit = arguments
    with pytest.raises(ValueError):
        phases.rise_stops("10p", settle, rises, limit, 1.8)


# FIGURES

def ramps(t, period, shift, high, edge, vdd):
    """A clock with linear edges of length edge, high for the share high of each period from shift."""
    x = ((t - shift) / period) % 1
    inside = np.where(x < high, np.minimum(x, high - x), -np.minimum(x - high, 1 - x))
    return vdd * np.clip(0.5 + inside * period / edge, 0, 1)


def test_phase_result_of_known_edges():
    period, vdd = 1.25e-9, 1.8
    t = np.linspace(0, 24 * period, 24 * 100 + 1)
    wave = {"time": t}
    for i in range(8):
        shift = i * period / 8 + (2e-12 if i == 3 else 0)
        wave[f"v(p{i})"] = ramps(t, period, shift, 0.51 if i == 5 else 0.5, 60e-12, vdd)
    result = phases.phase_result(wave, 3 * period, vdd)
    assert result["period"] == pytest.approx(period, rel=1e-6)
    assert result["spacing"] == pytest.approx(2e-12, rel=1e-3)
    assert result["duty"][5] == pytest.approx(0.51, rel=1e-4)
    assert result["duty"][3] == pytest.approx(0.5, rel=1e-4)
    figures = phases.result_figures(result, "_200")
    assert figures["duty_max_200_pct"] == pytest.approx(51, rel=1e-4)
    assert figures["duty_min_200_pct"] == pytest.approx(50, rel=1e-4)
    assert figures["spacing_err_200_ps"] == pytest.approx(2, rel=1e-3)
    assert figures["f_200_mhz"] == pytest.approx(800, rel=1e-6)


def test_phase_result_needs_every_phase_and_whole_cycles():
    period, vdd = 1.25e-9, 1.8
    t = np.linspace(0, 24 * period, 24 * 100 + 1)
    wave = {"time": t}
    for i in range(8):
        wave[f"v(p{i})"] = ramps(t, period, i * period / 8, 0.5, 60e-12, vdd)
    short = {name: values[:1500] for name, values in wave.items()}
    with pytest.raises(ValueError):
        phases.phase_result(short, 3 * period, vdd)
    del wave["v(p6)"]
    with pytest.raises(SimulationError):
        phases.phase_result(wave, 3 * period, vdd)


def test_differences_in_both_orders():
    one = dict(spacing=2e-12, duty=[0.5] * 8)
    other = dict(spacing=3.5e-12, duty=[0.5] * 7 + [0.503])
    for a, b in ((one, other), (other, one)):
        spacing, duty = phases.differences(a, b)
        assert spacing == pytest.approx(1.5e-12)
        assert duty == pytest.approx(0.003)


def test_differences_need_eight_phases():
    with pytest.raises(ValueError):
        phases.differences(dict(spacing=0.0, duty=[0.5] * 7), dict(spacing=0.0, duty=[0.5] * 8))


# DECKS

def deck_env(tmp_path):
    return dict(vdd=1.8, header="header.spice", netlist="cells.spice", folder=tmp_path)


def test_session_deck_puts_the_phy_loads_and_the_code_drivers_last(tmp_path):
    cores = dict(plain=dco_cells.ROOT / "cells" / "dco_core.sp")
    for phy in dco_deck.PHY_KINDS:
        lines = phases.session_deck(deck_env(tmp_path), cores, phy, {"v(x.vp)": 1.6}).splitlines()
        names = [line.split()[0] for line in lines if line[:1] in "xv"]
        assert names.index("xdiv") < names.index("xphy0") < names.index("xphy7") < names.index("vlevel_high")
        assert names.index("xphy7") < min(index for index, name in enumerate(names) if name.startswith("xbit_"))
        assert sum(name.startswith("xbit_") for name in names) == len(phases.free_bits())
        assert (f".include {dco_deck.PHY_EQUIVALENT}" in lines) == (phy == "equivalent")
        ic = next(line for line in lines if line.startswith(".ic "))
        assert "v(fb)=1.8" in ic and "v(x.vp)=1.6" in ic and "xdco.xfine." in ic
        assert not any(line.startswith(".control") for line in lines)


def test_phase_lines_leave_the_phy_drivers_to_phy_lines():
    inline = dco_deck.phase_lines()
    assert sum("clkbuf_16" in line for line in inline) == 8
    assert not any(line.startswith("xphy") for line in dco_deck.phase_lines(phy=False))
    assert [line for line in inline if line.startswith("xphy")] == dco_deck.phy_lines("driver")
    assert dco_deck.phy_lines("equivalent")[3] == "xphy3 vdd 0 p3 phy_load"
    with pytest.raises(ValueError):
        dco_deck.phy_lines("ideal")


CORE = """.subckt dco_core VDD VSS en nbias ld ck b6 b5 b4 b3 b2 b1 b0 th30 th29 th28 th27 th26 th25 th24 th23 th22
+ th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s3 s2 s1 s0 istarve vbn r0 r1 r2 r3 r4 r5 r6 r7
.ends dco_core
"""


def test_ring_session_places_the_phy_load_after_the_divider(tmp_path):
    core = tmp_path / "dco_core.sp"
    core.write_text(CORE)
    runs = [dco_deck.Run("low", 3, 0, 16, "25p", ["tran 25p 20n"])]
    default = dco_deck.ring_session(deck_env(tmp_path), dict(plain=core), runs).splitlines()
    names = [line.split()[0] for line in default if line[:1] == "x"]
    assert names.index("xphy0") < names.index("xflopa0") and str(dco_deck.PHY_EQUIVALENT) not in "".join(default)
    for phy in dco_deck.PHY_KINDS:
        lines = dco_deck.ring_session(deck_env(tmp_path), dict(plain=core), runs, phy=phy).splitlines()
        names = [line.split()[0] for line in lines if line[:1] == "x"]
        assert names.index("xdiv") < names.index("xphy0") < names.index("xlevel_high")
        assert (f".include {dco_deck.PHY_EQUIVALENT}" in lines) == (phy == "equivalent")


# PHY LOAD CHARGE

def test_phy_charge_of_known_pulses():
    t = np.linspace(0, 5e-9, 5001)
    wave = {"time": t}
    for name in phy_load.PINS:
        current = np.zeros_like(t)
        current[(t > 1.0e-9) & (t < 1.1e-9)] = -1.2e-4
        current[(t > 3.0e-9) & (t < 3.1e-9)] = 0.6e-4
        wave[f"i(v_{name})"] = current
    found = phy_load.charges(wave)
    assert found["driver"][0] == pytest.approx(12e-15, rel=0.02)
    assert found["driver"][1] == pytest.approx(6e-15, rel=0.02)


def test_phy_charge_mismatch_takes_the_worse_edge_in_both_orders():
    assert phy_load.mismatch_pct([1.02, 1.0], [1.0, 1.0]) == pytest.approx(2)
    assert phy_load.mismatch_pct([1.0, 0.95], [1.0, 1.0]) == pytest.approx(5)


@pytest.mark.parametrize("equivalent, driver", [([1.0, 1.0], [0.0, 1.0]), ([1.0], [1.0]), ([1.0, -1.0], [1.0, 1.0])])
def test_phy_charge_mismatch_needs_two_charged_edges(equivalent, driver):
    with pytest.raises(SimulationError):
        phy_load.mismatch_pct(equivalent, driver)


def test_phy_load_deck_holds_both_pins(tmp_path):
    text = phy_load.deck(deck_env(tmp_path))
    assert "xdriver n_driver 0 0 vdd vdd pad sky130_fd_sc_hd__clkbuf_16" in text
    assert "xequivalent vdd 0 n_equivalent phy_load" in text
    assert f".include {phy_load.EQUIVALENT}" in text


# SESSION

RC = """rc session
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.end
"""


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_session_takes_batches_in_turn(tmp_path, ngspice):
    session = simulation.Session(tmp_path, "rc", RC)
    try:
        first = session.run(["tran 10p 5n", "meas tran vb find v(b) at=5n"])
        session.send(["alter v1 dc = 2", "tran 10p 5n", "meas tran vb find v(b) at=5n"])
        second = session.receive()
    finally:
        session.close()
    assert any(line.split()[:2] == ["vb", "="] and float(line.split()[2]) == pytest.approx(1, rel=1e-3)
               for line in first)
    assert any(line.split()[:2] == ["vb", "="] and float(line.split()[2]) == pytest.approx(2, rel=1e-3)
               for line in second)
    assert (tmp_path / "rc.log").read_text().count("plevane_batch_done") >= 3


def test_session_fails_when_ngspice_leaves_or_errs(tmp_path, ngspice):
    session = simulation.Session(tmp_path, "rc", RC)
    try:
        with pytest.raises(SimulationError):
            session.run(["tran 10p 5n", "alter vnothere dc = 1"])
        with pytest.raises(SimulationError):
            session.run(["quit"])
    finally:
        session.kill()
