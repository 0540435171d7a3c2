import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


# NETLIST CUTS

def test_cuts_of_the_ring_hold_their_paths():
    ring = model.cell_text("dco_ring")
    release = model.release_network(ring)
    assert " late " in release and "hold" in release and "xstage" not in release
    starve = model.starve_network(ring)
    assert "istarve istarve" in starve and "dco_ring_stage" not in starve
    stage, roles = model.stage_roles(ring)
    assert stage.startswith("xstage")
    assert {role for role, _, _ in roles.values()} == {"near", "far", "starve"}
    for name, (role, sign, partner) in roles.items():
        assert roles[partner][2] == name and roles[partner][1] == sign
        assert (role == "starve") == (partner == name)


def test_cuts_of_the_fine_dac_and_tdc():
    fine = model.cell_text("dco_fine_dac")
    assert sorted(model.window_roles(fine)) == ["pwm", "quarter", "trim_a", "trim_b"]
    text, cells = model.split_fine_dac(fine)
    assert len(cells) >= 35 and all(f"cell_{cell}" in text for cell in cells)
    inputs = model.phase_inputs(model.cell_text("tdc"))
    assert ".subckt plevane_flop_input VDD VSS p" in inputs and "p0" not in inputs


def test_release_network_fails_without_its_path():
    with pytest.raises(ValueError):
        model.release_network(".subckt dco_ring VDD VSS en\nx1 a en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


# BAND DAC

def test_binary_table_sums_the_bits():
    measured = {0: 240e-6, 127: 240e-6 + 127 * 6e-6}
    measured.update({1 << bit: 240e-6 + (1 << bit) * 6e-6 for bit in range(7)})
    table = model.binary_table(measured)
    assert table[37] == pytest.approx(240e-6 + 37 * 6e-6)
    measured[127] *= 1.01
    with pytest.raises(model.SimulationError):
        model.binary_table(measured)
    measured[127] /= 1.01
    measured[4] = measured[0]
    with pytest.raises(model.SimulationError):
        model.binary_table(measured)


def test_power_law_in_both_orders():
    currents = [0.3e-3, 0.5e-3]
    frequencies = [2e12 * i ** 0.75 for i in currents]
    assert model.power_law(currents, frequencies) == pytest.approx((0.75, 2e12), rel=1e-9)
    assert model.power_law(currents[::-1], frequencies[::-1]) == pytest.approx((0.75, 2e12), rel=1e-9)
    with pytest.raises(ValueError):
        model.power_law([0.3e-3, float("nan")], frequencies)
    with pytest.raises(ValueError):
        model.power_law([0.3e-3, 0.3e-3], frequencies)


def test_worst_in_both_orders():
    assert model.worst([1.0, 3.0, 2.0]) == 3.0
    assert model.worst([3.0, 1.0]) == 3.0
    with pytest.raises(ValueError):
        model.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        model.worst([1.0, None])


# RING RUNS

def synthetic_edges(isf, period=1.25e-9, drift=0.0, kicks=None):
    """p0 edges of a ring whose period drifts linearly, each kick delaying what follows by isf(phase) q."""
    edges, kicked = [0.0], list(kicks or [])
    shift = 0.0
    for index in range(1, 90):
        local = period * (1 + drift * index)
        t = edges[-1] + local
        while kicked and kicked[0] < t:
            kick = kicked.pop(0)
            shift = isf((kick - edges[-1]) / local) * model.KICK_CHARGE
            t += shift
        edges.append(t)
    return np.array(edges)


def test_isf_from_edges_recovers_a_known_sensitivity_under_drift():
    def isf(phase):
        return 2e3 * math.sin(2 * math.pi * phase) - 0.5e3
    period = 1.25e-9
    kicks = model.kick_times(8.41 * period, period)
    edges = synthetic_edges(isf, period, drift=-2e-4, kicks=kicks)
    phases, sensitivity, clean = model.isf_from_edges(edges, kicks)
    assert np.all(np.diff(phases) > 0) and len(phases) == model.KICKS
    expected = np.array([isf(phase) for phase in phases])
    assert np.abs(sensitivity - expected).max() < 0.03 * 2e3
    assert clean == pytest.approx(period, rel=0.02)


def test_isf_from_edges_fails_on_garbled_edges():
    period = 1.25e-9
    kicks = model.kick_times(8.3 * period, period)
    edges = synthetic_edges(lambda phase: 0.0, period, kicks=kicks)
    with pytest.raises(ValueError):
        model.isf_from_edges(edges[:30], kicks)
    edges[40] = float("nan")
    with pytest.raises(ValueError):
        model.isf_from_edges(edges, kicks)


def test_periodic_interp_wraps():
    phases, values = [0.1, 0.6], [1.0, 3.0]
    assert model.periodic_interp(0.35, phases, values) == pytest.approx(2.0)
    assert model.periodic_interp(0.85, phases, values) == pytest.approx(2.0)
    assert model.periodic_interp(1.1, phases, values) == pytest.approx(1.0)


# NOISE

def noise_vectors(devices, frequency):
    vectors = {"frequency": np.asarray(frequency, dtype=float)}
    for path, (total, flicker) in devices.items():
        vectors[f"onoise.m.{path}.msky130_fd_pr__nfet_01v8"] = np.full(len(frequency), total)
        vectors[f"onoise.m.{path}.msky130_fd_pr__nfet_01v8.1overf"] = np.full(len(frequency), flicker)
    return vectors


def test_device_noise_pairs_totals_and_flicker():
    found = model.device_noise(noise_vectors({"xring.xstage3.xps": (3.0, 2.0)}, [1e6]))
    assert found["xring.xstage3.xps"][0][0] == 3.0 and found["xring.xstage3.xps"][1][0] == 2.0
    vectors = noise_vectors({"xband.xm5": (1.0, 0.5)}, [1e6])
    del vectors["onoise.m.xband.xm5.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(model.SimulationError):
        model.device_noise(vectors)


def test_device_noise_sums_the_parts_of_a_kit_resistor():
    vectors = noise_vectors({"xbias.xm7": (1.0, 0.5)}, [1e6])
    for element, (total, flicker) in (("rbody", (3.0, 1.0)), ("rhead", (4.0, 2.0))):
        vectors[f"onoise_r.xbias.xr4.x0.{element}"] = np.array([total])
        vectors[f"onoise_r.xbias.xr4.x0.{element}_1overf"] = np.array([flicker])
        vectors[f"onoise_r.xbias.xr4.x0.{element}_thermal"] = np.array([math.sqrt(total ** 2 - flicker ** 2)])
    found = model.device_noise(vectors)
    assert found["xbias.xr4.x0"][0][0] == pytest.approx(5.0)
    assert found["xbias.xr4.x0"][1][0] == pytest.approx(math.sqrt(5.0))
    assert found["xbias.xm7"][0][0] == 1.0
    del vectors["onoise_r.xbias.xr4.x0.rhead_1overf"]
    with pytest.raises(model.SimulationError):
        model.device_noise(vectors)


def test_ring_sources_of_one_starve_device():
    """A starve device with flat densities and a flat ISF h at both outputs: its white share is
    4 (2 h n)^2 and its flicker coefficient 4 (2 h n sqrt(f))^2, the 4 being the stages."""
    roles = {"xps": ("starve", 1, "xps")}
    h = 1e3
    points = [{"xring.xstage3.xps": (np.array([5e-12]), np.array([3e-12]))} for _ in range(8)]
    white, flicker = model.ring_sources("xstage3", roles, [0.0, 0.5], [h, h], points)
    assert white.psd[0] == pytest.approx(4 * (2 * h * 4e-12) ** 2)
    assert flicker(np.array([1e6]))[0] * 1e6 == pytest.approx(4 * (2 * h * 3e-12 * 1e3) ** 2, rel=1e-6)


def test_ring_sources_cancel_an_isf_without_a_mean():
    """A near device whose flicker sees an ISF of equal positive and negative halves upconverts nothing."""
    roles = {"xpa": ("near", 1, "xpb"), "xpb": ("far", 1, "xpa")}
    points = [{"xring.xstage3.xpa": (np.array([2e-12]), np.array([1e-12])),
               "xring.xstage3.xpb": (np.array([0.0]), np.array([0.0]))} for _ in range(8)]
    phases = np.arange(8) / 8
    isf = np.where(phases < 0.5, 1e3, -1e3)
    white, flicker = model.ring_sources("xstage3", roles, phases, isf, points)
    assert flicker.psd[0] == pytest.approx(0.0, abs=1e-30)
    assert white.psd[0] > 0


def test_starve_pole_of_a_single_pole():
    frequency = np.geomspace(1e3, 1e9, 61)
    impedance = 300 / (1 + 2j * math.pi * frequency * 10e-9)
    ac = {"frequency": frequency, "v(istarve)": impedance}
    assert model.starve_pole(ac) == pytest.approx(10e-9, rel=0.01)
    ac["v(istarve)"] = np.full(61, 300.0 + 0j)
    with pytest.raises(model.SimulationError):
        model.starve_pole(ac)


def test_current_shaping_at_dc_is_exponent_over_current():
    frequency = np.array([1e3, 1e9])
    ac = {"frequency": frequency, "v(istarve)": np.array([-300.0 + 0j, -3.0]), "v(vbn)": np.array([200.0 + 0j, 2.0])}
    shaping = model.current_shaping(ac, frequency, 0.5e-3, 0.75)
    assert shaping[0] == pytest.approx(0.75 / 0.5e-3)
    assert shaping[1] == pytest.approx(0.75 / 0.5e-3 * 0.01)


def test_fine_ratios_of_known_currents():
    fine = model.cell_text("dco_fine_dac")
    _, cells = model.split_fine_dac(fine)
    _, body = model.subckt_body(fine, "dco_fine_dac")
    model_of = {line.split()[0]: [t for t in line.split()[1:] if "=" not in t][-1] for line in body}
    lsb = 0.15e-6
    currents = {}
    units = 0
    for cell in cells:
        kind = model_of[cell]
        if cell.startswith("xth"):
            currents[cell] = 8 * lsb if units < 16 else 1e-12
            units += 1
        elif kind == "dco_fine_dac_unit":
            currents[cell] = 8 * lsb
        elif kind == "dco_fine_dac_trim":
            currents[cell] = 0.9 * lsb
        else:
            currents[cell] = 0.22 * lsb
    ratios = model.fine_ratios(currents, fine)
    assert ratios["pwm_lsb"] == pytest.approx(8.0)
    assert ratios["trim_lsb"] == pytest.approx(0.9)
    assert ratios["quarter_lsb"] == pytest.approx(0.22)
    first = next(cell for cell in cells if cell.startswith("xth"))
    currents[first] = 1e-12
    with pytest.raises(model.SimulationError):
        model.fine_ratios(currents, fine)


# NGSPICE OUTPUT

def test_echoed_values_must_be_single_and_finite():
    assert model.echoed("x = 1\ny = 2.5e-3\n", "y") == 2.5e-3
    with pytest.raises(model.SimulationError):
        model.echoed("y = 1\ny = 2\n", "y")
    with pytest.raises(model.SimulationError):
        model.echoed("y = nan\n", "y")
    with pytest.raises(model.SimulationError):
        model.echoed("x = 1\n", "y")


def write_raw(path, names, rows, complex_data=False, cut=0):
    header = (f"Title: t\nDate: d\nPlotname: p\nFlags: {'complex' if complex_data else 'real'}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    body = b""
    for row in rows:
        for value in row:
            body += struct.pack("<dd", value.real, value.imag) if complex_data else struct.pack("<d", value)
    path.write_bytes(header.encode() + body[:len(body) - cut])


def test_read_plot_reads_real_and_complex_and_fails_when_short(tmp_path):
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]])
    plot = model.read_plot(tmp_path / "a.raw")
    assert plot["onoise_spectrum"].tolist() == [2e-9, 1e-9]
    write_raw(tmp_path / "b.raw", ["frequency", "v(istarve)"], [[1e3 + 0j, 300 - 3j]], complex_data=True)
    assert model.read_plot(tmp_path / "b.raw")["v(istarve)"][0] == 300 - 3j
    write_raw(tmp_path / "c.raw", ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]], cut=8)
    with pytest.raises(ValueError):
        model.read_plot(tmp_path / "c.raw")
    write_raw(tmp_path / "d.raw", ["frequency", "onoise_spectrum"], [[1e3, float("nan")]])
    with pytest.raises(ValueError):
        model.read_plot(tmp_path / "d.raw")


def test_check_log_fails_on_errors():
    model.check_log("Warning: out of range for ^ in a resistor\nnote\n", 0, "deck")
    with pytest.raises(model.SimulationError):
        model.check_log("Error: no such plot named noise7\n", 0, "deck")
    with pytest.raises(model.SimulationError):
        model.check_log("", 1, "deck")
