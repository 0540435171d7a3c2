import asyncio
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cases  # noqa: E402
import logic_bench  # noqa: E402
import plevane  # noqa: E402


# The logic bench's cases, run on the logic's cycle model around a plant with the nominal table and a
# little ring noise. The cycle model is correct by its own tests, so every case must pass here, and the
# cases that cannot calibrate must all be flagged.

def nominal(corner):
    return plevane.Parameters(corner=corner, sources=[plevane.white_source("ring white", "ring", 2e-16),
                                                      plevane.flicker_source("ring flicker", "ring", 1e-11)])


@pytest.fixture(scope="module")
def results():
    checker = cases.Checker(log=lambda text: None)
    harness = cases.ModelHarness(nominal("tt"))
    found = {}
    for name, case, arguments in cases.plan(nominal, ramp_cycles=0, ramp_corners=()):
        found[name] = asyncio.run(case(harness, checker, name, *arguments))
    return checker, found


def test_every_case_passes_on_the_cycle_model(results):
    checker, _ = results
    assert checker.failed == [] and checker.checks > 100


def test_cases_that_cannot_calibrate_are_flagged(results):
    checker, found = results
    assert cases.summary(checker, found)["calfail_flagged"] == 4


def test_a_plant_that_never_locks_fails_the_lock_case():
    checker = cases.Checker(log=lambda text: None)
    harness = cases.ModelHarness(nominal("tt"))
    asyncio.run(cases.lock_from_reset(harness, checker, "gap", cases.gap_at(nominal("tt"), 800e6, 16), 16))
    assert any("no lock" in line for line in checker.failed)


def test_gap_and_scaled_tables_leave_the_target_where_intended():
    parameters = nominal("tt")
    gapped = cases.gap_at(parameters, 800e6, 16)
    dco = plevane.Dco(gapped)
    band, _ = dco.word_for(800e6, 16)
    assert gapped.band_high[band] < 800e6 < gapped.band_low[band + 1]
    assert not cases.reachable(cases.scaled_table(parameters, 0.6), 800e6)
    k = cases.expected_k(cases.fine_for_k(parameters, 375, 12), plevane.Dco(parameters).word_for(600e6, 12)[0], 12)
    assert k == pytest.approx(375, rel=1e-4)


def test_ramp_drift_runs_from_hot_to_cold():
    parameters = plevane.Parameters(temperature=27.0, drift_cold=0.95)
    drift = cases.ramp_drift(parameters, 100, 1000)
    hot, cold = drift(0), drift(5000)
    assert cold / hot == pytest.approx(0.95, rel=1e-9)
    assert drift(600) == pytest.approx((hot + cold) / 2, rel=1e-9)


def test_logic_bench_figures_must_be_there_and_finite(tmp_path):
    path = tmp_path / "results.json"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(path)
    path.write_text("{not json")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(path)
    good = dict(failures=0, calfail_flagged=4, reset_unknowns=0, band_hop_excursion_ps=21.5, failed=[])
    path.write_text(json.dumps(good))
    assert logic_bench.read_figures(path)[0]["calfail_flagged"] == 4
    path.write_text(json.dumps(dict(good, reset_unknowns=None)))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(path)
    path.write_text(json.dumps(dict(good, failures=float("nan"))))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(path)
    path.write_text(json.dumps({key: value for key, value in good.items() if key != "band_hop_excursion_ps"}))
    assert math.isnan(logic_bench.read_figures(path)[0]["band_hop_excursion_ps"])


def test_ramp_span_keeps_a_wide_drift_and_stretches_a_narrow_one():
    wide = plevane.Parameters(drift_cold=0.90)
    assert cases.ramp_span(wide) == (0.90, False)
    narrow, stretched = cases.ramp_span(plevane.Parameters(drift_cold=1.003))
    assert stretched and narrow > 1.003
    dco = plevane.Dco(plevane.Parameters())
    band, word = dco.word_for(800e6, 16)
    step = dco.frequency(band + 1, dco.value_of_word(128, 16)) / dco.frequency(band, dco.value_of_word(128, 16)) - 1
    lsb = dco.lsb_hz(band, dco.value_of_word(int(word), 16)) / 800e6
    # a DCO faster when cold: from the lock word down to the threshold of 32, then a band step for each hop
    assert narrow - 1 == pytest.approx((word - 32) * lsb + cases.HOPS * step, rel=1e-9)
    slower = cases.ramp_span(plevane.Parameters(drift_cold=0.997))[0]
    assert 1 - slower == pytest.approx((224 - word) * lsb + cases.HOPS * step, rel=1e-9)
