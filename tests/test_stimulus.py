import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.8
CLOCKS = {                           # name: period, first rise, 10-90 % edge
    "bfast": (1.25e-9, 2.05e-9, 80e-12),
    "bslow": (1.25e-9 * 17 / 32, 3.5e-9, 80e-12),
    "bdiv": (1 / 1.6e9, 0.53e-9, 48e-12),
}
STOP = 12e-9


# SAMPLED WAVEFORMS FROM NGSPICE

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stimulus")
    lines = ["clock sources", f".param vdd={VDD}"]
    for name, (period, rise, edge) in CLOCKS.items():
        lines += [stimulus.clock(name, f"n{name}", period, rise, edge), f"r{name} n{name} 0 1k"]
    lines += [".control", "set num_threads=1", f"tran 1p {STOP} 0 1p", "write clocks.raw", ".endc", ".end", ""]
    (folder / "clocks.cir").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "clocks.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_raw(folder / "clocks.raw")


@pytest.mark.parametrize("name", CLOCKS)
def test_clock_edges_period_and_duty(waves, name):
    period, rise, edge = CLOCKS[name]
    t, v = waves["time"], waves[f"v(n{name})"]
    up = measure.edges(t, v, VDD / 2)
    down = measure.edges(t, v, VDD / 2, rising=False)
    assert up[0] == pytest.approx(rise, abs=0.5e-12)
    assert np.diff(up) == pytest.approx(np.full(up.size - 1, period), abs=0.5e-12)
    assert down[0] - up[0] == pytest.approx(period / 2, abs=0.5e-12)

    low, high = measure.edges(t, v, 0.1 * VDD), measure.edges(t, v, 0.9 * VDD)
    assert high[0] - low[0] == pytest.approx(edge, rel=0.01)
    fall = measure.edges(t, v, 0.1 * VDD, rising=False) - measure.edges(t, v, 0.9 * VDD, rising=False)
    assert fall[0] == pytest.approx(edge, rel=0.01)


@pytest.mark.parametrize("name", CLOCKS)
def test_clock_swings_rail_to_rail_and_waits_low(waves, name):
    period, rise, _ = CLOCKS[name]
    t, v = waves["time"], waves[f"v(n{name})"]
    assert v.min() == pytest.approx(0, abs=1e-6)
    assert v.max() == pytest.approx(VDD, abs=1e-6)
    assert np.all(v[t < rise - period / 4] < 1e-6)


# GAIN

def test_gain_of_a_sharp_edge_meets_the_closed_form():
    frequency, edge = 0.8e9, 48e-12
    assert stimulus.clock_gain(frequency, edge) == pytest.approx(
        math.log(3) / math.sin(math.pi * frequency * edge), rel=1e-6)


def test_slower_edge_has_lower_gain():
    assert stimulus.clock_gain(0.8e9, 100e-12) < stimulus.clock_gain(0.8e9, 50e-12)


# BAD ARGUMENTS

@pytest.mark.parametrize("frequency, edge", [(0.8e9, 0.4 / 0.8e9), (0.8e9, 0.0), (-0.8e9, 80e-12),
                                             (0.8e9, math.nan), (math.inf, 80e-12)])
def test_gain_rejects_edges_no_clock_has(frequency, edge):
    with pytest.raises(ValueError):
        stimulus.clock_gain(frequency, edge)


@pytest.mark.parametrize("arguments", [
    ("vp0", "ps0", 1.25e-9, 2e-9, 80e-12),
    ("bp 0", "ps0", 1.25e-9, 2e-9, 80e-12),
    ("bp0", "ps0", 1.25e-9, 0.2e-9, 80e-12),
    ("bp0", "ps0", -1.25e-9, 2e-9, 80e-12),
    ("bp0", "ps0", 1.25e-9, math.nan, 80e-12),
    ("bp0", "ps0", 1.25e-9, 2e-9, 1e-9),
])
def test_clock_rejects_garbled_arguments(arguments):
    with pytest.raises(ValueError):
        stimulus.clock(*arguments)
