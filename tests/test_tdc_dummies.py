import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc_dummies  # noqa: E402
from simulation import SimulationError  # noqa: E402


def test_mismatch_takes_the_worse_edge_in_both_orders():
    assert tdc_dummies.mismatch_pct([1.1, 1.0], [1.0, 1.0]) == pytest.approx(10)
    assert tdc_dummies.mismatch_pct([1.0, 0.8], [1.0, 1.0]) == pytest.approx(20)


def test_mismatch_needs_charge():
    with pytest.raises(SimulationError):
        tdc_dummies.mismatch_pct([1.0, 1.0], [0.0, 1.0])


def test_charges_of_known_pulses():
    t = np.linspace(0, 5e-9, 5001)
    wave = {"time": t}
    for name in tdc_dummies.PINS:
        current = np.zeros_like(t)
        current[(t > 1.0e-9) & (t < 1.1e-9)] = -2e-5
        current[(t > 3.0e-9) & (t < 3.1e-9)] = 3e-5
        wave[f"i(v_{name})"] = current
    found = tdc_dummies.charges(wave)
    assert found["flop"][0] == pytest.approx(2e-15, rel=0.02)
    assert found["flop"][1] == pytest.approx(3e-15, rel=0.02)
