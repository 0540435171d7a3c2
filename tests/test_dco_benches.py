import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import code_search  # noqa: E402
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_figures  # noqa: E402
import dco_waves  # noqa: E402
import netlist  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402

DC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 31, 63, 95, 127]


# BAND DAC FIT

def binary_dac(codes, curve=0.02):
    codes = np.asarray(codes)
    total = 250e-6 + sum(((codes >> bit) & 1) * 6e-6 * 2 ** bit for bit in range(7))
    x = (total - 600e-6) / 600e-6
    return total * (1 + curve * x - 0.01 * x * x)


def test_binary_dac_fit_reproduces_every_code():
    fit, residual = dco_figures.binary_dac_fit(DC_CODES, binary_dac(DC_CODES))
    every = np.arange(128)
    assert residual < 1e-9
    assert np.allclose(fit(every), binary_dac(every), rtol=1e-7)
    assert fit([100])[0] == pytest.approx(binary_dac([100])[0], rel=1e-7)


def test_binary_dac_fit_sees_a_wrong_point():
    currents = binary_dac(DC_CODES)
    currents[DC_CODES.index(63)] *= 1.003
    _, residual = dco_figures.binary_dac_fit(DC_CODES, currents)
    assert residual > 5e-4


@pytest.mark.parametrize("codes", [[0, 1, 2, 4, 8, 16, 32, 31, 63, 95, 127, 3],
                                   [0, 1, 2, 4, 8, 16, 32, 64, 31, 63]])
def test_binary_dac_fit_needs_its_codes(codes):
    with pytest.raises(ValueError):
        dco_figures.binary_dac_fit(codes, binary_dac(codes))


def test_binary_dac_fit_rejects_nan():
    currents = binary_dac(DC_CODES)
    currents[3] = math.nan
    with pytest.raises(ValueError):
        dco_figures.binary_dac_fit(DC_CODES, currents)


# FREQUENCY LAW

def test_frequency_law_through_two_points_is_a_power_law():
    law = dco_figures.frequency_law([0.25e-3, 1.0e-3], [500e6, 500e6 * 4 ** 0.75])
    assert law(0.5e-3) == pytest.approx(500e6 * 2 ** 0.75, rel=1e-12)


def test_frequency_law_follows_a_bending_curve():
    def ring(current):
        x = np.log(current / 0.5e-3)
        return 800e6 * np.exp(0.75 * x - 0.03 * x * x)

    points = np.array([0.25e-3, 0.35e-3, 0.5e-3, 0.7e-3, 1.1e-3])
    law = dco_figures.frequency_law(points, ring(points))
    probe = np.linspace(0.25e-3, 1.1e-3, 50)
    assert np.max(np.abs(law(probe) / ring(probe) - 1)) < 1e-3


@pytest.mark.parametrize("frequencies", [[500e6, 700e6, 650e6], [500e6, math.nan, 900e6]])
def test_frequency_law_rejects_bad_points(frequencies):
    with pytest.raises(ValueError):
        dco_figures.frequency_law([0.3e-3, 0.5e-3, 0.7e-3], frequencies)


# BAND COVERAGE

def ladder(steps=51):
    f_low = 500e6 + 10e6 * np.arange(steps)
    return f_low, f_low + 30e6


def test_band_coverage_of_a_ladder():
    f_low, f_high = ladder()
    f_bottom, f_top, overlap, pair = dco_figures.band_coverage(f_low, f_high)
    assert f_bottom == pytest.approx(500e6)
    assert f_top == pytest.approx(1030e6)
    # bands 7 to 30 meet 600 to 800 MHz; the least overlap is 20 MHz over band 30's 800 MHz
    assert pair == 29
    assert overlap == pytest.approx(100 * 20 / 800)


@pytest.mark.parametrize("worst", [9, 25])
def test_band_coverage_picks_the_least_overlap_at_either_end(worst):
    f_low, f_high = ladder()
    f_high[worst] = f_low[worst + 1] + 1e6
    _, _, overlap, pair = dco_figures.band_coverage(f_low, f_high)
    assert pair == worst
    assert overlap == pytest.approx(100 * 1e6 / f_low[worst + 1])


def test_band_coverage_stops_at_a_gap():
    f_low, f_high = ladder()
    f_low[21:] += 25e6
    f_high[21:] += 25e6
    f_bottom, f_top, overlap, pair = dco_figures.band_coverage(f_low, f_high)
    # band 20 ends at 730 MHz and band 21 starts at 735 MHz
    assert f_top == pytest.approx(730e6)
    assert f_bottom == pytest.approx(735e6)
    assert overlap < 0 and pair == 20


def test_band_coverage_without_800_mhz():
    f_low, f_high = ladder(20)
    f_bottom, f_top, _, _ = dco_figures.band_coverage(f_low, f_high)
    assert math.isnan(f_bottom)
    assert f_top == pytest.approx(720e6)


@pytest.mark.parametrize("change", ["nan", "inverted", "short"])
def test_band_coverage_rejects_garbled_tables(change):
    f_low, f_high = ladder()
    if change == "nan":
        f_high[4] = math.nan
    elif change == "inverted":
        f_high[4] = f_low[4] - 1e6
    else:
        f_high = f_high[:-1]
    with pytest.raises(ValueError):
        dco_figures.band_coverage(f_low, f_high)


# FINE WORD

def ideal_windows(inverted=False):
    return {m: (16 - m if inverted else m) / 2 for m in range(0, 16, 2)}


def test_fine_charges_of_an_ideal_dac_are_the_codes():
    charges = dco_figures.fine_charges(np.full(31, 8.0), ideal_windows())
    assert np.allclose(charges, np.arange(256))
    min_step, dnl, _ = dco_figures.fine_linearity(charges)
    assert min_step == pytest.approx(1)
    assert dnl == pytest.approx(0, abs=1e-12)


def test_fine_linearity_of_an_inverted_pwm_gate():
    charges = dco_figures.fine_charges(np.full(31, 8.0), ideal_windows(inverted=True))
    min_step, dnl, where = dco_figures.fine_linearity(charges)
    lsb = (8 * 31 + 1 - 8) / 255
    assert min_step == pytest.approx(-1 / lsb)
    assert dnl == pytest.approx(15 / lsb - 1)
    assert where % 8 == 7


@pytest.mark.parametrize("unit", [3, 27])
def test_fine_linearity_finds_a_large_unit(unit):
    units = np.full(31, 8.0)
    units[unit] = 10.0
    charges = dco_figures.fine_charges(units, ideal_windows())
    min_step, dnl, where = dco_figures.fine_linearity(charges)
    lsb = (31 * 8 + 2 + 7) / 255
    assert where == 8 * unit + 7
    assert dnl == pytest.approx(3 / lsb - 1)
    assert min_step == pytest.approx(1 / lsb)


def test_fine_charges_follow_the_ratio():
    windows = {m: m / 2 for m in range(16)}
    charges = dco_figures.fine_charges(np.full(31, 8.0), windows, n=12)
    # F = 3 has m = round(36 / 8) = 5
    assert charges[3] == pytest.approx(2.5)


@pytest.mark.parametrize("change", ["missing", "short", "nan"])
def test_fine_charges_reject_garbled_input(change):
    units = np.full(31, 8.0)
    windows = ideal_windows()
    if change == "missing":
        del windows[6]
    elif change == "short":
        units = units[:30]
    else:
        windows[4] = math.nan
    with pytest.raises(ValueError):
        dco_figures.fine_charges(units, windows)


def test_fine_linearity_rejects_a_falling_word():
    with pytest.raises(ValueError):
        dco_figures.fine_linearity(np.arange(256)[::-1].astype(float))


# PHASES

PERIOD = 1.25e-9


def phases(offsets, duties, cycles=20):
    rises, falls = [], []
    for i in range(8):
        times = np.arange(cycles) * PERIOD + i * PERIOD / 8 + offsets[i]
        rises.append(times)
        falls.append(times + duties[i] * PERIOD)
    return rises, falls


def test_phase_figures_of_known_edges():
    offsets = np.zeros(8)
    offsets[3] = 4e-12
    duties = [0.5, 0.5, 0.5, 0.49, 0.5, 0.52, 0.5, 0.5]
    rises, falls = phases(offsets, duties)
    spacing, duty, period = dco_figures.phase_figures(rises, falls, rises[0][1], 16)
    assert period == pytest.approx(PERIOD)
    assert spacing == pytest.approx(4e-12, rel=1e-6)
    assert duty == pytest.approx(duties, rel=1e-9)


@pytest.mark.parametrize("late", [1, 6])
def test_phase_figures_pick_the_worst_slot(late):
    offsets = np.zeros(8)
    offsets[late] = 3e-12
    offsets[late + 1] = -2e-12
    rises, falls = phases(offsets, [0.5] * 8)
    spacing, _, _ = dco_figures.phase_figures(rises, falls, rises[0][0], 16)
    assert spacing == pytest.approx(5e-12, rel=1e-6)


def test_phase_figures_of_the_last_slot():
    offsets = np.zeros(8)
    offsets[7] = 6e-12
    rises, falls = phases(offsets, [0.5] * 8)
    spacing, _, _ = dco_figures.phase_figures(rises, falls, 0.0, 16)
    assert spacing == pytest.approx(6e-12, rel=1e-6)


@pytest.mark.parametrize("change", ["missing rise", "missing fall", "too short", "nan"])
def test_phase_figures_reject_garbled_edges(change):
    rises, falls = phases(np.zeros(8), [0.5] * 8)
    if change == "missing rise":
        rises[3] = np.delete(rises[3], 5)
    elif change == "missing fall":
        falls[5] = np.delete(falls[5], 5)
    elif change == "too short":
        rises[0] = rises[0][:10]
    else:
        rises[2][4] = math.nan
    with pytest.raises(ValueError):
        dco_figures.phase_figures(rises, falls, 0.0, 16)


# FINE CODES

def test_fine_codes_of_each_ratio():
    assert dco_deck.fine_codes(255, 16) == (31, 14, 8, 8)
    assert dco_deck.fine_codes(0, 16) == (0, 0, 8, 8)
    # k = 3 at N = 12: m = round(4.5) = 5 and j = 8 + 36 - 40 = 4
    assert dco_deck.fine_codes(3, 12) == (0, 5, 4, 6)
    assert dco_deck.fine_codes(7, 14) == (0, 12, 10, 7)


@pytest.mark.parametrize("fine, n", [(256, 16), (-1, 16), (10, 13)])
def test_fine_codes_reject_bad_words(fine, n):
    with pytest.raises(ValueError):
        dco_deck.fine_codes(fine, n)


def test_window_share_of_the_ends():
    # F = 0: trims on for 4 + 4 cycles at 1/8 and the quarter LSB for 8, of 16
    assert dco_deck.window_share(0) == pytest.approx((8 / 8 + 8 / 32) / 16)
    assert dco_deck.window_share(255) == pytest.approx((14 + 8 / 8 + 8 / 32) / 16)


# NETLIST REWRITES

CORE = """\
.subckt dco_core VDD VSS en nbias ld ck b0 istarve vbn r0
xring VDD VSS en istarve vbn r0 dco_ring
xband VDD VSS nbias ld b0 istarve icopy dco_band_dac
xfine VDD VSS icopy ld ck
+ istarve dco_fine_dac
cwire_istarve istarve VSS 20f
.ends dco_core
"""

RING = """\
.subckt dco_ring VDD VSS en istarve vbn r0
xdiode istarve istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7
xdecap VDD istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4
xmirror vbn istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7
xstage VDD VSS istarve vbn r0 dco_ring_stage
.ends dco_ring
"""


def test_sensed_core_moves_both_dacs_behind_the_ammeter():
    text = dco_cells.sensed_core(CORE)
    lines = netlist.logical_lines(text)
    assert lines[0].split()[-1] == "dacout"
    assert "istarve" not in lines[2].split() and "dacout" in lines[2].split()
    assert "istarve" not in lines[3].split() and "dacout" in lines[3].split()
    assert "istarve" in lines[1].split()


def test_sensed_core_needs_both_dacs_on_istarve():
    with pytest.raises(ValueError):
        dco_cells.sensed_core(CORE.replace("b0 istarve icopy", "b0 other icopy"))


def test_starve_load_keeps_the_diode_and_decap_only():
    text = dco_cells.starve_load(CORE, RING)
    names = [line.split()[0] for line in netlist.logical_lines(text)]
    assert "xdiode_ring" in names and "xdecap_ring" in names
    assert "xmirror_ring" not in names and "xstage_ring" not in names
    assert "vbn" not in netlist.logical_lines(text)[0].split()


TDC = """\
.subckt tdc VDD VSS p0 p1
* DUMMY FLOP INPUTS
* the text of the dummies
xdf0p VDD p0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
xdf0n VSS p0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15
xdf1p VDD p1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.69 l=0.15

* DUMMY DIVIDER INPUTS
xdd1p VDD p1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15
xdd1n VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15
.ends tdc
"""


def test_phase_dummies_take_the_p0_and_p1_devices():
    text = dco_cells.phase_dummies(TDC)
    flop, divider = text.split(".ends plevane_flop_dummy")
    assert flop.count("sky130_fd_pr") == 2 and " p " in flop
    assert divider.count("sky130_fd_pr") == 2 and "p1" not in divider


def test_phase_dummies_need_their_sections():
    with pytest.raises(ValueError):
        dco_cells.phase_dummies(TDC.replace("* DUMMY DIVIDER INPUTS", "* SPARE"))


STAGES = RING.replace("xstage VDD VSS istarve vbn r0 dco_ring_stage\n",
                      "xrdelay en late VSS sky130_fd_pr__res_xhigh_po_0p35 l=70\n"
                      "xstage0 VDD VSS istarve vbn r0 r1 dco_ring_stage\n"
                      "xstage1 VDD VSS istarve vbn r1 r0 dco_ring_stage\n") + """\
.subckt dco_ring_stage VDD VSS istarve vbn ina outa
xps vp istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=0.7
xns vn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1
xpa outa ina vp VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15
xna outa ina vn VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15
.ends
"""


def test_stage_supplies_are_the_starve_drains():
    assert ring_supplies.stage_supplies(CORE, STAGES) == [
        ("xdco.xring.xstage0.vp", "xdco.xring.xstage0.vn"), ("xdco.xring.xstage1.vp", "xdco.xring.xstage1.vn")]


@pytest.mark.parametrize("change", [("xns vn vbn", "xns vn istarve"), ("xstage0 VDD VSS istarve vbn", "xstage0 VDD VSS vbn istarve")])
def test_stage_supplies_need_both_starve_devices(change):
    text = STAGES.replace(*change)
    if change[0].startswith("xstage0"):
        assert len(ring_supplies.stage_supplies(CORE, text)) == 1
    else:
        with pytest.raises(ValueError):
            ring_supplies.stage_supplies(CORE, text)


def test_stage_supplies_need_a_stage():
    with pytest.raises(ValueError):
        ring_supplies.stage_supplies(CORE, RING.replace("dco_ring_stage", "sky130_fd_pr__pfet_01v8"))


# RUNNING STATE

def test_supply_shift_before_and_after_runs():
    shift = ring_supplies.SupplyShift()
    assert shift(0.5e-3) == pytest.approx((0.148, 0.162))
    assert shift(1e-3) == pytest.approx((0.148 * 2 ** -0.42, 0.162 * 2 ** -0.28))
    shift.add(0.4e-3, 0.1, 0.2)
    assert shift(0.8e-3) == pytest.approx((0.1 * 2 ** -0.42, 0.2 * 2 ** -0.28))
    # a second run 10 % away only moves the nearest point
    shift.add(0.44e-3, 0.3, 0.3)
    assert shift(0.88e-3) == pytest.approx((0.3 * 2 ** -0.42, 0.3 * 2 ** -0.28))
    shift.add(1.6e-3, 0.4, 0.2)
    # power law through 0.44 and 1.6 mA
    x = np.log(0.8 / 0.44) / np.log(1.6 / 0.44)
    assert shift(0.8e-3) == pytest.approx((0.3 * (0.4 / 0.3) ** x, 0.3 * (0.2 / 0.3) ** x))


def test_supply_shift_takes_the_nearest_runs_in_either_order():
    for points in ([(0.25e-3, 0.05, 0.05), (0.5e-3, 0.1, 0.1), (1.0e-3, 0.3, 0.3)],
                   [(1.0e-3, 0.3, 0.3), (0.5e-3, 0.1, 0.1), (0.25e-3, 0.05, 0.05)]):
        shift = ring_supplies.SupplyShift()
        for point in points:
            shift.add(*point)
        assert shift(0.3e-3)[0] == pytest.approx(0.05 * 2 ** (np.log(1.2) / np.log(2)))
        assert shift(0.9e-3)[1] == pytest.approx(0.1 * 3 ** (np.log(1.8) / np.log(2)))


@pytest.mark.parametrize("point", [(0.5e-3, math.nan, 0.1), (0.5e-3, 0.1, -0.01), (0.0, 0.1, 0.1)])
def test_supply_shift_rejects_garbled_runs(point):
    with pytest.raises(simulation.SimulationError):
        ring_supplies.SupplyShift().add(*point)


def test_supply_start_takes_the_share_of_the_shift():
    start = ring_supplies.supply_start([("a.vp", "a.vn")], (0.2, 0.1), 1.8)
    assert start == pytest.approx({"v(a.vp)": 1.8 - 0.2 * ring_supplies.START_SHARE,
                                   "v(a.vn)": 0.1 * ring_supplies.START_SHARE})


def test_running_shift_of_known_supplies():
    t = np.linspace(0, 10e-9, 1001)
    ripple = 0.05 * np.sin(2 * np.pi * 1e9 * t)
    wave = {"time": t, "v(a.vp)": 1.6 + ripple, "v(a.vn)": 0.1 + ripple,
            "v(b.vp)": 1.7 - ripple, "v(b.vn)": 0.3 - ripple}
    dp, dn = ring_supplies.running_shift(wave, [("a.vp", "a.vn"), ("b.vp", "b.vn")], (2e-9, 8e-9), 1.8)
    assert dp == pytest.approx(0.15, abs=1e-4)
    assert dn == pytest.approx(0.2, abs=1e-4)


def test_running_shift_needs_its_nodes():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(KeyError):
        ring_supplies.running_shift({"time": t, "v(a.vp)": t}, [("a.vp", "a.vn")], (2e-9, 8e-9), 1.8)


# SESSIONS

def test_session_drivers_share_steady_bits_and_alter_the_rest():
    levels = [dict(b0=1, b1=0, th0=0, th1=0, m0=1), dict(b0=1, b1=1, th0=1, th1=1, m0=0)]
    lines, nets, changing = dco_deck.session_drivers(levels, 1.8)
    assert nets["b0"] == "level_high"
    assert nets["th0"] == nets["th1"] == nets["b1"] != nets["m0"]
    assert changing == {f"v{nets['th0']}": [0, 1.8], f"v{nets['m0']}": [1.8, 0]}
    assert sum("sky130_fd_sc_hd__buf_1" in line for line in lines) == 3
    assert f"v{nets['m0']} {nets['m0']}_s 0 1.8" in lines


# MEASUREMENTS

def square(frequency, stop, points_per_cycle=200):
    t = np.linspace(0, stop, int(stop * frequency * points_per_cycle) + 1)
    return {"time": t, "v(p0)": 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)}


def test_whole_cycle_frequency_of_a_sine():
    wave = square(800e6, 30e-9)
    frequency, window = dco_waves.whole_cycle_frequency(wave, 1.8, 2e-9, 1)
    assert frequency == pytest.approx(800e6, rel=1e-6)
    assert window[1] - window[0] == pytest.approx(20e-9, rel=1e-6)


def test_whole_cycle_frequency_needs_the_cycles():
    with pytest.raises(simulation.SimulationError):
        dco_waves.whole_cycle_frequency(square(800e6, 15e-9), 1.8, 2e-9, 1)


def test_whole_cycle_frequency_starts_after_the_settling():
    wave = square(800e6, 70e-9)
    wave["v(p0)"] = np.where(wave["time"] < 20e-9, 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * wave["time"]),
                             wave["v(p0)"])
    frequency, window = dco_waves.whole_cycle_frequency(wave, 1.8, 21e-9, 2)
    assert frequency == pytest.approx(800e6, rel=1e-6)
    assert window[0] >= 21e-9


def test_load_edges_skip_a_glitch():
    t = np.linspace(0, 40e-9, 40001)
    fb = np.zeros_like(t)
    fb[(t > 0.4e-9) & (t < 0.45e-9)] = 1.8
    for start in (5e-9, 25e-9):
        fb[(t > start) & (t < start + 1.25e-9)] = 1.8
    edges = dco_waves.load_edges({"time": t, "v(fb)": fb}, 1.8, 1.25e-9)
    assert edges == pytest.approx([5e-9, 25e-9], abs=2e-12)


def test_window_mean_of_a_ramp():
    wave = {"time": np.linspace(0, 1, 11), "i(x)": np.linspace(0, 2, 11)}
    assert dco_waves.window_mean(wave, "i(x)", (0.25, 0.75)) == pytest.approx(1.0)


GATES = [("xdco.xfine.pon", "xdco.xfine.poff")]


def test_read_dc_points():
    log = "dcpoint 0 0 2.5e-4 1e-6 1.8\ndcpoint 1 0 3.0e-4 1e-6 1.08\n"
    found = code_search.read_dc_points(log, [0, 64], (0,), GATES)
    assert found == {(0, 0): 2.5e-4, (64, 0): 3.0e-4}


@pytest.mark.parametrize("log", [
    "dcpoint 0 0 2.5e-4 1e-6 1.8\n",
    "dcpoint 0 0 2.5e-4 1e-6 1.8\ndcpoint 1 0 3.0e-4 1.8 1e-6\n",
    "dcpoint 0 0 2.5e-4 1e-6 1.8\ndcpoint 1 0 3.0e-4 1e-6\n",
])
def test_read_dc_points_rejects_missing_on_or_garbled_points(log):
    with pytest.raises(simulation.SimulationError):
        code_search.read_dc_points(log, [0, 64], (0,), GATES)


# FINE BENCH WINDOWS

def window_wave(start, stop, swapped=False):
    t = np.linspace(0, 40e-9, 40001)
    on = np.where((t > start) & (t < stop), 1.08, 0.0)
    off = 1.08 - on
    if swapped:
        on, off = off, on
    return {"time": t, "v(on)": on, "v(off)": off}


def test_window_lengths_of_a_known_window():
    import fine
    lengths = fine.window_lengths(window_wave(21e-9, 23.5e-9), "on", "off", [0.5e-9, 20.5e-9, 40e-9])
    assert lengths == pytest.approx([0.0, 2.5e-9], abs=2e-12)


def test_window_lengths_of_swapped_gates():
    import fine
    lengths = fine.window_lengths(window_wave(21e-9, 23.5e-9, swapped=True), "on", "off", [0.5e-9, 20.5e-9, 40e-9])
    assert lengths == pytest.approx([20e-9, 17e-9], abs=2e-12)


def test_cycle_charges_of_a_known_current():
    import fine
    t = np.linspace(0, 65e-9, 65001)
    fb = np.zeros_like(t)
    for start in (2e-9, 22e-9, 42e-9, 62e-9):
        fb[(t > start) & (t < start + 1.25e-9)] = 1.8
    current = np.where(t < 22.625e-9, 1e-6, 2e-6)
    wave = {"time": t, "v(fb)": fb, "i(x)": current}
    charges, bounds = fine.cycle_charges(wave, 1.8, ["i(x)"], 2)
    assert bounds[0] == pytest.approx(2.625e-9, abs=2e-12)
    assert charges["i(x)"] == pytest.approx([20e-15, 40e-15], rel=1e-6)


def test_cycle_charges_need_their_loads():
    import fine
    t = np.linspace(0, 30e-9, 30001)
    wave = {"time": t, "v(fb)": np.zeros_like(t), "i(x)": np.ones_like(t)}
    with pytest.raises(simulation.SimulationError):
        fine.cycle_charges(wave, 1.8, ["i(x)"], 2)


# FINE DAC CELLS

def fine_dac_text(trims=2):
    lines = [".subckt dco_fine_dac_unit nfine on off iout VDD VSS", ".ends dco_fine_dac_unit",
             ".subckt dco_fine_dac_trim nfine on off iout VDD VSS", ".ends dco_fine_dac_trim",
             ".subckt dco_fine_dac_quarter nfine on off iout VDD VSS", ".ends dco_fine_dac_quarter",
             ".subckt dco_fine_dac_latch d q qb lt ltb VDD VSS", ".ends dco_fine_dac_latch",
             ".subckt dco_fine_dac_window st d lt ck vhi on off VDD VSS", ".ends dco_fine_dac_window",
             ".subckt dco_fine_dac VDD VSS icopy ld ck " + " ".join(f"th{i}" for i in range(31)) + " iout"]
    for i in reversed(range(31)):
        lines.append(f"xlth{i} th{i} ton{i} toff{i} lt ltb VDD VSS dco_fine_dac_latch")
    for name in ("p", "a", "b", "q"):
        lines.append(f"xw{name} st d lt ck VDD {name}on {name}off VDD VSS dco_fine_dac_window")
    # the units are listed out of order, as a layout-driven netlist might
    for i in [5, 3] + [k for k in range(31) if k not in (3, 5)]:
        lines.append(f"xcell{i} nfine ton{i} toff{i} iout VDD VSS dco_fine_dac_unit")
    lines.append("xpwm nfine pon poff iout VDD VSS dco_fine_dac_unit")
    for name in "ab"[:trims]:
        lines.append(f"xtrim{name} nfine {name}on {name}off iout VDD VSS dco_fine_dac_trim")
    lines.append("xquarter nfine qon qoff iout VDD VSS dco_fine_dac_quarter")
    lines.append("ciout iout VSS 30f")
    lines.append(".ends dco_fine_dac")
    return "\n".join(lines) + "\n"


def test_cell_roles_order_the_units_by_their_inputs():
    order, roles = dco_cells.cell_roles(fine_dac_text())
    assert order[:4] == ["xcell0", "xcell1", "xcell2", "xcell3"] and order[-1] == "xcell30"
    assert roles == dict(pwm="xpwm", trima="xtrima", trimb="xtrimb", quarter="xquarter")


def test_window_nets_follow_the_cells_own_gates():
    text = fine_dac_text().replace("xpwm nfine pon poff", "xpwm nfine poff pon")
    _, roles = dco_cells.cell_roles(text)
    assert dco_cells.window_nets(text, roles)[0] == ("xdco.xfine.poff", "xdco.xfine.pon")


def test_cell_roles_need_every_window_cell():
    with pytest.raises(ValueError):
        dco_cells.cell_roles(fine_dac_text(trims=1))


def test_fine_cells_give_every_cell_a_port():
    text, cells = dco_cells.fine_cells(fine_dac_text())
    header = netlist.logical_lines(text)[0].split()
    assert len(cells) == 35 and header[-1] == "cell_xquarter"
    assert "iout" in header


def test_ring_session_runs_every_code_in_order(tmp_path):
    core = tmp_path / "dco_core.sp"
    core.write_text(CORE)
    env = dict(vdd=1.8, header="header.spice", netlist="cells.spice", folder=tmp_path)
    runs = [dco_deck.Run("low", 3, 0, 16, "25p", ["tran 25p 20n"]),
            dco_deck.Run("high", 3, 255, 16, "20p", ["tran 20p 20n"])]
    text = dco_deck.ring_session(env, dict(plain=core), runs, start={"v(x.vp)": 1.7})
    lines = text.splitlines()
    ic = next(line for line in lines if line.startswith(".ic "))
    assert "v(x.vp)=1.7" in ic and "v(fb)=1.8" in ic
    order = [line for line in lines if line.startswith(("tran", "write", "alter"))]
    altered = [line for line in order if line.startswith("alter")]
    assert len(altered) == 2 * len({line.split()[1] for line in altered})
    assert [line for line in order if not line.startswith("alter")] == [
        "tran 25p 20n", "write low.raw", "tran 20p 20n", "write high.raw"]
    assert order.index("tran 20p 20n") > order.index("write low.raw") > max(
        index for index, line in enumerate(order[:order.index("write low.raw")]) if line.startswith("alter"))


def test_ring_session_puts_the_code_buffers_after_the_circuit(tmp_path):
    core = tmp_path / "dco_core.sp"
    core.write_text(CORE)
    env = dict(vdd=1.8, header="header.spice", netlist="cells.spice", folder=tmp_path)
    for fines in ((0,), (0, 255)):
        runs = [dco_deck.Run(f"run{fine}", 3, fine, 16, "25p", ["tran 25p 20n"]) for fine in fines]
        lines = dco_deck.ring_session(env, dict(plain=core), runs).splitlines()
        names = [line.split()[0] for line in lines if line[:1] in "xv"]
        circuit = [index for index, name in enumerate(names) if not name.startswith(("xlevel", "vlevel"))]
        buffers = [index for index, name in enumerate(names) if name.startswith("xlevel")]
        assert names[circuit[-1]].startswith("xdiv") and min(buffers) > circuit[-1]
