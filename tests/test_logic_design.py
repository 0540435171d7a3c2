import cmath
import math
import random
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import logic  # noqa: E402
from test_logic import Plant, closed_loop  # noqa: E402

T_REFERENCE = 20e-9
TAUS = (5e-9, 10e-9, 20e-9)


# LINEAR LOOP
# A code computed at edge k loads half a cycle later and acts through the starve node's pole tau, and the
# logic reads the phase of edge k - 1 at edge k. Gains are normalised to the DCO: a = Kp Kdco and
# b = Ki Kdco in phase per cycle per phase, with the integral taking the phase read before.

def ramp(t, tau):
    """Phase in code-cycles, from t after a unit code step through the pole."""
    return 0.0 if t <= 0 else (t - tau * (1 - math.exp(-t / tau))) / T_REFERENCE


def increments(tau, count=200):
    """Phase added in cycle n by a unit code held for the cycle after edge 0."""
    def held(n):
        return ramp((n - 0.5) * T_REFERENCE, tau) - ramp((n - 1.5) * T_REFERENCE, tau)
    return [held(n) - held(n - 1) for n in range(count)]


def closed_loop_response(a, b, tau, f):
    z = cmath.exp(2j * math.pi * f * T_REFERENCE)
    steps = increments(tau)
    plant = sum(step * z ** -n for n, step in enumerate(steps)) / (1 - 1 / z)
    loop = plant * (a + b / z / (1 - 1 / z)) / z
    return loop / (1 + loop)


def bandwidth_and_peaking(a, b, tau):
    frequencies = [10 ** (4 + index * 0.005) for index in range(700)]
    magnitudes = [abs(closed_loop_response(a, b, tau, f)) for f in frequencies]
    bandwidth = next(f for f, magnitude in zip(frequencies, magnitudes) if magnitude < 10 ** (-3 / 20))
    return bandwidth, 20 * math.log10(max(magnitudes))


def phase_response(a, b, tau, cycles=10):
    """theta read at each edge after a code pulse at edge 0, in the closed loop."""
    steps = increments(tau, cycles + 2)
    codes, phase, integrator, read = [], [0.0] * cycles, 0.0, [0.0] * cycles
    for k in range(cycles):
        phase[k] = (phase[k - 1] if k else 0.0) + sum(codes[i] * steps[k - i] for i in range(len(codes)))
        read[k] = phase[k - 1] if k else 0.0
        codes.append(integrator - a * read[k] + (1.0 if k == 0 else 0.0))
        integrator -= b * read[k]
    return read


def test_response_model_has_known_answers():
    """A unit code held one cycle adds one cycle of phase. A proportional loop of gain 0.1 a cycle has a
    bandwidth near 0.1 fref / 2 pi (0.8 MHz), a little more with its latency."""
    assert abs(ramp(10 * T_REFERENCE, 1e-15) - 10) < 1e-6
    assert abs(sum(increments(5e-9)) - 1) < 1e-6
    bandwidth, _ = bandwidth_and_peaking(0.1, 0.0, 1e-12)
    assert 0.75e6 < bandwidth < 1.1e6, bandwidth


def test_acquisition_gains_give_about_3_mhz():
    """Kp Kdco = 0.18 and Ki = Kp / 16, as the trim designs them."""
    for tau in TAUS:
        bandwidth, peaking = bandwidth_and_peaking(0.18, 0.18 / 16, tau)
        assert 2.5e6 < bandwidth < 3.6e6 and peaking < 4.0, (tau, bandwidth, peaking)


def test_tracking_gains_give_1_mhz_with_little_peaking():
    """A proportional gain of 0.087 a cycle and an integral step of 1/64 of it, the logic's ratio."""
    for tau in TAUS:
        bandwidth, peaking = bandwidth_and_peaking(0.087, 0.087 / 64, tau)
        assert 0.95e6 < bandwidth < 1.2e6 and peaking < 1.3, (tau, bandwidth, peaking)
    # twice the gain must leave the 0.7 to 1.4 MHz window
    assert bandwidth_and_peaking(0.174, 0.174 / 64, 10e-9)[0] > 1.4e6
    # the logic's integral step is 1/64 of the proportional step p / (4 N)
    for n in (12, 14, 16):
        assert abs(logic.integral_step_lsb(52, n) / (52 / (4 * n) / 64) - 1) < 0.04


def test_correlation_factor_at_lags_4_and_5():
    """R, the response of theta read 4 and 5 edges after a unit code pulse, in BB_NUMERATOR."""
    factors = [sum(phase_response(0.087, 0.087 / 64, tau)[4:6]) for tau in TAUS]
    assert all(1.75 < factor < 2.0 for factor in factors), factors
    # for a dither of one quarter count; the logic multiplies it by its dither ceil(p / 2)
    numerator = logic.BB_WINDOW * 1.92 * 0.087 / 2
    assert abs(numerator - logic.BB_NUMERATOR) < 1


# LOCK OF THE MODEL
# The model's logic around the phase-domain plant of test_logic, at each ratio, 3 and 10 ps of jitter and
# eight start phases, from reset with ready after 30 cycles.

def test_model_locks_from_every_start():
    first_locks = []
    for n in (12, 14, 16):
        for seed in range(8):
            for noise in (3.0, 10.0):
                plant = Plant(n, seed, noise_ps=noise)
                plant.scale *= random.Random(seed).uniform(0.97, 1.03)
                _, expected, _ = closed_loop(n, seed, 700, plant=plant)
                first = next((cycle for cycle, outputs in enumerate(expected) if outputs.lock), None)
                assert first is not None and not any(outputs.lol or outputs.cal_fail for outputs in expected), \
                    (n, seed, noise, first)
                first_locks.append(first)
    assert max(first_locks) < 450, sorted(first_locks)[-5:]
    print(f"lock from reset: median cycle {statistics.median(first_locks)}, latest {max(first_locks)}")


def test_model_pulls_in_presets_off_the_lock_code():
    """Presets 64, 40 and 15 LSB from the lock code, with the loop bench's override gains, at N = 12."""
    from test_logic import backdoor
    for offset in (64, -40, 15):
        plant = Plant(12, 7, code=100.0)
        controller = logic.Controller()
        q = 0
        first = None
        for cycle in range(400):
            inputs = logic.Inputs(ready=1, q=q, force=backdoor(0, 0, 30, 100 + offset))
            outputs = controller.clock(inputs)
            q = plant.step(outputs)
            if outputs.lock and first is None:
                first = cycle
        assert first is not None and first < 300, (offset, first)
