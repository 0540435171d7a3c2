import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tdc_sweep  # noqa: E402

N = tdc_sweep.N


def ideal_sweep():
    """512 positions over the divider cycle, each decoded to the bin whose share of the cycle it falls in."""
    ranks = tdc_sweep.bins(N)
    positions = tdc_sweep.POSITIONS
    theta_true = np.arange(positions) - positions / 2 + 0.5
    decoded = np.array([ranks[k * len(ranks) // positions] for k in range(positions)])
    return theta_true, decoded, ranks


# MONOTONIC STEPS

def test_ideal_sweep_has_no_bad_step():
    theta_true, decoded, _ = ideal_sweep()
    assert tdc_sweep.bad_steps(theta_true, decoded, N) == 0


def test_order_of_positions_does_not_matter():
    theta_true, decoded, _ = ideal_sweep()
    shuffle = np.random.default_rng(7).permutation(theta_true.size)
    assert tdc_sweep.bad_steps(theta_true[shuffle], decoded[shuffle], N) == 0


def test_swapped_neighbours_give_one_backward_step():
    theta_true, decoded, ranks = ideal_sweep()
    first = np.flatnonzero(decoded == ranks[40])[-1]
    decoded[first], decoded[first + 1] = decoded[first + 1], decoded[first]
    assert tdc_sweep.bad_steps(theta_true, decoded, N) == 1


def test_missing_bin_is_one_skip():
    theta_true, decoded, ranks = ideal_sweep()
    decoded[decoded == ranks[40]] = ranks[41]
    assert tdc_sweep.bad_steps(theta_true, decoded, N) == 1


def test_stuck_tdc_fails():
    theta_true, decoded, ranks = ideal_sweep()
    with pytest.raises(ValueError):
        tdc_sweep.bad_steps(theta_true, np.full_like(decoded, ranks[3]), N)


def test_code_outside_the_bins_fails():
    theta_true, decoded, ranks = ideal_sweep()
    decoded[100] = ranks[-1] + 1000
    with pytest.raises(ValueError):
        tdc_sweep.bad_steps(theta_true, decoded, N)


# WHOLE CYCLES

def test_whole_cycle_errors_counts_half_a_cycle_and_more():
    theta_true = np.array([0.0, 10.0, 20.0, 30.0])
    decoded = theta_true + np.array([15.0, 16.0, -16.0, 47.0])
    assert tdc_sweep.whole_cycle_errors(theta_true, decoded) == 3


def test_whole_cycle_errors_wraps_round_the_divider_cycle():
    half = tdc_sweep.POSITIONS / 2
    theta_true = np.array([half - 1.0, -half + 1.0])
    decoded = np.array([-half + 2.0, half - 3.0])
    assert tdc_sweep.whole_cycle_errors(theta_true, decoded) == 0
