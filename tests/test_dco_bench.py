import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
import dco_cells  # noqa: E402
import dco_figures  # noqa: E402
import ring_start  # noqa: E402
from pipe_session import PipeSession  # noqa: E402
from simulation import SimulationError  # noqa: E402


# A DAC of 7.7 uA a band from 230 uA with a fine range of 8 %, and a ring whose exponent falls with the
# current, so that the least overlap lies at the top of the range that meets 600 to 800 MHz.

def currents():
    found = {}
    for band in range(128):
        base = 230e-6 + band * 7.7e-6
        found[(band, 0)] = base
        found[(band, 255)] = base * 1.08
    return found


def ring(current, bend=0.12):
    x = np.log(current / 230e-6)
    return 460e6 * np.exp(0.78 * x - bend * x * x)


def runs(codes, current_of, bend=0.12):
    return {code: (float(ring(current_of[code], bend)), current_of[code]) for code in codes}


def decide_until_closed(current_of, bend=0.12, rounds=5):
    ends = [(0, 0), (127, 255)]
    direct = runs(ends, current_of, bend)
    points = {code: value[0] for code, value in direct.items()}
    law = dco_figures.frequency_law([current_of[code] for code in points], list(points.values()))
    for anchor in dco.anchor_codes(law, current_of):
        points[anchor] = float(ring(current_of[anchor], bend))
    gaps, overlap_error = {}, 0.0
    for _ in range(rounds):
        codes, pairs, keys, _ = dco.decide(points, direct, current_of, gaps, overlap_error)
        missing = sorted(codes - set(direct))
        if not missing:
            return direct, points, overlap_error, pairs
        direct.update(runs(missing, current_of, bend))
        points.update({code: value[0] for code, value in direct.items()})
        _, gaps = dco_figures.agreement(points, current_of, [code for code in direct if code not in ends])
        _, _, keys, exponents = dco.decide(points, direct, current_of, gaps, overlap_error)
        overlap_error = dco.table_error(direct, current_of, keys, exponents, 5e-5)
    raise AssertionError("the decisions did not close")


# RANKING

def test_pair_exponents_of_a_power_law():
    current_of = currents()
    direct = {code: 500e6 * (current_of[code] / 400e-6) ** 0.7 for code in [(10, 255), (11, 0), (40, 0)]}
    found = dco_figures.pair_exponents(direct, current_of)
    assert list(found) == [10]
    assert found[10][1] == pytest.approx(0.7, rel=1e-9)
    assert found[10][0] == pytest.approx(0.5 * math.log(current_of[(10, 255)] * current_of[(11, 0)]))


def test_pair_exponents_reject_a_pair_without_current_step():
    current_of = currents()
    current_of[(10, 255)] = current_of[(11, 0)]
    with pytest.raises(ValueError):
        dco_figures.pair_exponents({(10, 255): 6e8, (11, 0): 5.8e8}, current_of)


def test_ranked_overlaps_take_the_line_through_the_run_pairs():
    ratios = np.array([1.06, 1.061, 1.062, 1.07])
    mean = np.exp([-9.0, -7.75, -7.5, -7.0])
    keys = dco_figures.ranked_overlaps(ratios, mean, {40: (-7.5, 0.6), 3: (-8.0, 0.8), 20: (-7.75, 0.7)})
    assert keys == pytest.approx(100 * (ratios ** np.array([1.2, 0.7, 0.6, 0.4]) - 1))
    # one run pair gives one exponent, so pairs keep the order of their DC ratios
    near = dco_figures.ranked_overlaps(np.array([1.0605, 1.0601]), np.exp([-8.5, -7.0]), {3: (-8.0, 0.8)})
    assert near == pytest.approx(100 * (np.array([1.0605, 1.0601]) ** 0.8 - 1))
    assert near[1] < near[0]


def test_ranked_overlaps_need_a_run_pair():
    with pytest.raises(ValueError):
        dco_figures.ranked_overlaps(np.array([1.06]), np.array([4e-4]), {})


def test_member_bands_take_the_error_of_each_end():
    f_low = np.array([560e6, 590e6, 795e6])
    f_high = np.array([597e6, 630e6, 830e6])
    error = np.full(3, 0.01)
    maybe, sure = dco_figures.member_bands(f_low, f_high, error, error, 600e6, 800e6)
    assert list(maybe) == [True, True, True] and list(sure) == [False, True, False]
    maybe, sure = dco_figures.member_bands(f_low, f_high, np.array([0.01, 0.01, 0.0]),
                                           np.array([0.0, 0.01, 0.01]), 600e6, 800e6)
    assert list(maybe) == [False, True, True] and list(sure) == [False, True, True]


def test_local_errors_take_the_nearest_checked_run():
    current_of = currents()
    gaps = {(12, 255): 0.05, (37, 255): 0.3}
    found = dco_figures.local_errors([(11, 255), (40, 0), (12, 255)], current_of, gaps, {(12, 255)})
    assert found == {(11, 255): 0.0005, (40, 0): 0.003, (12, 255): 0.0}
    assert dco_figures.local_errors([(11, 255)], current_of, {}, set()) == {(11, 255): 0.0}


# DECIDING PAIRS

@pytest.mark.parametrize("least", [2, 3])
def test_deciding_pairs_take_the_least_and_the_ends_in_either_order(least):
    keys = np.array([5.0, 4.5, 4.6, 4.7, 4.5, 5.0])
    keys[least] = 4.2
    maybe = sure = np.array([False, True, True, True, True, True, False])
    assert dco_figures.deciding_pairs(keys, maybe, sure, 0.05) == [1, least, 4]


def test_deciding_pairs_take_every_pair_within_the_error():
    keys = np.array([4.20, 4.24, 4.31, 4.50, 4.90])
    flags = np.ones(6, dtype=bool)
    assert dco_figures.deciding_pairs(keys, flags, flags, 0.05) == [0, 1, 4]
    assert dco_figures.deciding_pairs(keys, flags, flags, 0.12) == [0, 1, 2, 4]


def test_deciding_pairs_take_a_pair_that_may_meet_the_range():
    keys = np.array([4.0, 4.3, 4.5, 4.6])
    maybe = np.array([True, True, True, True, True])
    sure = np.array([False, True, True, True, True])
    assert 0 in dco_figures.deciding_pairs(keys, maybe, sure, 0.01)
    # a pair that surely misses the range does not count
    assert dco_figures.deciding_pairs(keys, sure, sure, 0.01) == [1, 3]


def test_deciding_pairs_reject_garbled_keys():
    flags = np.ones(4, dtype=bool)
    with pytest.raises(ValueError):
        dco_figures.deciding_pairs(np.array([4.0, math.nan, 4.2]), flags, flags, 0.01)
    with pytest.raises(ValueError):
        dco_figures.deciding_pairs(np.array([4.0, 4.2]), flags, flags, 0.01)


def test_decisions_run_the_least_pair_at_either_end_of_the_range():
    current_of = currents()
    for bend in (0.12, 0.0):
        direct, points, _, pairs = decide_until_closed(current_of, bend)
        f_low = np.array([float(ring(current_of[(b, 0)], bend)) for b in range(128)])
        f_high = np.array([float(ring(current_of[(b, 255)], bend)) for b in range(128)])
        _, _, overlap, worst = dco_figures.band_coverage(f_low, f_high)
        assert worst in pairs
        assert (worst, 255) in direct and (worst + 1, 0) in direct


# FINISH

def test_finish_prints_figures_from_direct_runs(tmp_path, capsys):
    current_of = currents()
    direct, points, overlap_error, _ = decide_until_closed(current_of)
    dco.finish(dict(folder=tmp_path), direct, points, current_of, [(0, 0), (127, 255)], overlap_error)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_bottom_mhz"]) == pytest.approx(direct[(0, 0)][0] / 1e6, rel=1e-5)
    assert float(printed["f_top_mhz"]) == pytest.approx(direct[(127, 255)][0] / 1e6, rel=1e-5)
    f_low = np.array([float(ring(current_of[(b, 0)])) for b in range(128)])
    f_high = np.array([float(ring(current_of[(b, 255)])) for b in range(128)])
    assert float(printed["overlap_min_pct"]) == pytest.approx(dco_figures.band_coverage(f_low, f_high)[2], rel=1e-4)


def test_finish_fails_when_a_deciding_pair_was_not_run(tmp_path, capsys):
    current_of = currents()
    direct, points, overlap_error, pairs = decide_until_closed(current_of)
    dropped = pairs[-1]
    for code in ((dropped, 255), (dropped + 1, 0)):
        del direct[code]
        del points[code]
    with pytest.raises(SimulationError, match="not run"):
        dco.finish(dict(folder=tmp_path), direct, points, current_of, [(0, 0), (127, 255)], overlap_error)
    assert "overlap_min_pct" not in capsys.readouterr().out


def test_finish_fails_with_nothing_to_compare(tmp_path, capsys):
    current_of = currents()
    ends = [(0, 0), (127, 255)]
    direct = runs(ends, current_of)
    points = {code: value[0] for code, value in direct.items()}
    with pytest.raises(SimulationError):
        dco.finish(dict(folder=tmp_path), direct, points, current_of, ends, 0.0)
    assert "f_bottom_mhz" not in capsys.readouterr().out


def test_agreement_starts_from_nothing():
    current_of = currents()
    points = {code: float(ring(current_of[code])) for code in [(0, 0), (127, 255)]}
    assert dco_figures.agreement(points, current_of, []) == (None, {})
    worst, gaps = dco_figures.agreement(points, current_of, [(0, 0)])
    assert worst is None and gaps == {}


@pytest.mark.parametrize("late", [0, 1])
def test_agreement_takes_the_worse_run_in_either_order(late):
    current_of = currents()
    codes = [(0, 0), (10, 255), (11, 0), (127, 255)]
    points = {code: float(ring(current_of[code])) for code in codes}
    points[codes[1 + late]] *= 1.01
    worst, gaps = dco_figures.agreement(points, current_of, codes[1:3])
    assert worst == max(gaps.values()) == gaps[codes[1 + late]]
    assert 0.5 < worst < 1.5


def test_table_error_of_run_pairs():
    current_of = currents()
    direct = runs([(10, 255), (11, 0)], current_of)
    exponents = {10: (0.0, 0.75)}
    overlap = 100 * (direct[(10, 255)][0] / direct[(11, 0)][0] - 1)
    keys = np.zeros(127)
    keys[10] = overlap
    assert dco.table_error(direct, current_of, keys, exponents, 0.0) == pytest.approx(0.0, abs=1e-12)
    # the ranked overlap misses the run by 0.03 points
    keys[10] = overlap + 0.03
    assert dco.table_error(direct, current_of, keys, exponents, 0.0) == pytest.approx(0.03, rel=1e-6)
    # the run's currents miss the DC ratio by 0.1 %
    keys[10] = overlap
    direct[(10, 255)] = (direct[(10, 255)][0], direct[(10, 255)][1] * 1.001)
    expected = 100 * ((current_of[(10, 255)] * 1.001 / current_of[(11, 0)]) ** 0.75
                      - (current_of[(10, 255)] / current_of[(11, 0)]) ** 0.75)
    assert dco.table_error(direct, current_of, keys, exponents, 0.0) == pytest.approx(expected, rel=1e-6)
    assert dco.table_error(direct, current_of, keys, exponents, 1e-4) == pytest.approx(expected + 0.015, rel=1e-6)


# RUNS AND DECK

def test_anchor_codes_lie_nearest_600_and_800_mhz():
    current_of = currents()
    law = dco_figures.frequency_law([current_of[(0, 0)], current_of[(127, 255)]],
                                    [ring(current_of[(0, 0)]), ring(current_of[(127, 255)])])
    found = dco.anchor_codes(law, current_of)
    assert len(found) == 2 and all(fine == 0 for _, fine in found)
    for (band, _), target in zip(found, (600e6, 800e6)):
        assert abs(law(current_of[(band, 0)]) / target - 1) < abs(law(current_of[(band + 1, 0)]) / target - 1)
        assert abs(law(current_of[(band, 0)]) / target - 1) < abs(law(current_of[(band - 1, 0)]) / target - 1)


def test_run_lines_release_the_holds_after_the_first_step():
    env = dict(vdd=1.8)
    lines = dco.run_lines(env, "run", 13, 255, 6e8, 1.03, {"vstart_p": 1.7, "vstart_n": 0.1}, ["v(p0)"])
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert lines[tran + 1] == "alter vstart_hold dc = 0"
    assert lines.index("alter vstart_hold dc = 1") < tran
    assert "alter vcode dc = 13" in lines and "alter vunits dc = 31" in lines
    assert "alter vwin_pwm dc = 1.8" in lines
    assert dco.run_lines(env, "run", 13, 0, 6e8, 1.03, {}, ["v(p0)"]).count("alter vwin_pwm dc = 0") == 1
    assert lines[-2:] == ["write run.raw", "destroy all"]


def test_window_counts_at_both_ends_of_the_fine_word():
    assert dco.window_counts(0) == dict(pwm=0, trima=4, trimb=4, quarter=8)
    assert dco.window_counts(255)["pwm"] == 14


def test_fine_group_moves_the_thermometer_and_pwm_bits_only():
    changing, held = dco.fine_group()
    assert {f"th{index}" for index in range(31)} <= set(changing)
    assert not any(node.startswith(("b", "j", "u", "nsel")) for node in changing)
    assert "b0" not in held


def test_counter_start_is_the_last_state_of_each_ratio():
    text = dco_cells.read_cell("div_mod68")
    flops = ring_start.counter_flops(text)
    assert sorted(output for _, output, _, _ in flops) == ["s1", "s2", "s3"]
    at16 = ring_start.counter_start(text, 16)
    assert all(level == 0 for level in at16.values())
    at12 = ring_start.counter_start(text, 12)
    slave = {name: at12[f"xdiv.{name}.{node}"] for name, output, node, _ in flops}
    # last state 5: s1 and s3 high, so their slaves low
    assert [slave[name] for name, output, _, _ in sorted(flops, key=lambda flop: flop[1])] == [0, 1, 0]


def test_counter_flops_need_all_three_bits():
    text = dco_cells.read_cell("div_mod68").replace(" s3 d2n ck", " s5 d2n ck")
    with pytest.raises(ValueError):
        ring_start.counter_flops(text)


def test_window_flop_nodes_follow_the_flops_of_each_cell():
    nodes = ring_start.window_flop_nodes(dco_cells.read_cell("dco_fine_dac"))
    assert sorted(nodes) == ["pwm", "quarter", "trima", "trimb"]
    for a, ab, b, bb in nodes.values():
        prefix = a.rsplit(".", 1)[0]
        assert {ab, b, bb} <= {f"{prefix}.{name}" for name in ("ab", "b", "bb")}


def test_inverter_input_needs_one_static_inverter():
    body = ["xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            "xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    assert ring_start.inverter_input(body, "y") == "a"
    with pytest.raises(ValueError):
        ring_start.inverter_input(body[:1], "y")


# PIPE SESSION

DECK = """\
pipe session test
v1 a 0 1
r1 a b 1k
c1 b 0 1p ic=0
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pipe_session_runs_batches_and_fails_on_an_error(tmp_path):
    session = PipeSession(tmp_path, "pipe", DECK)
    with session:
        text = session.run(["tran 10p 5n uic", "let last = v(b)[length(v(b)) - 1]", "echo last $&last"])
        value = float(next(line.split()[1] for line in text.splitlines() if line.startswith("last ")))
        assert value == pytest.approx(1 - math.exp(-5), rel=1e-3)
        with pytest.raises(SimulationError):
            session.run(["tran 10p"])
    assert session.job.returncode == 0
    assert "last" in (tmp_path / "pipe.log").read_text()
