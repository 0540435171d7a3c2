import sys
from pathlib import Path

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
