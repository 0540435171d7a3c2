import functools
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402

SEED = 1729
RATIOS = (12, 14, 16)


def tdc_code(n, cycle, unit):
    """TDC word for a reference edge in the middle of T/32 unit `unit` of divider state `cycle`."""
    tick = 2 * unit + 1
    phases = sum(1 << index for index in range(8) if (tick - 8 * index) % 64 < 32)
    split = int((tick + 4 - 32) % 64 < 32)
    state4 = cycle if tick >= 32 else (cycle - 1) % n
    return phases | split << 8 | cycle << 9 | state4 << 13


@functools.lru_cache(maxsize=None)
def codes_by_theta(n):
    table = {}
    for cycle in range(n):
        for unit in range(32):
            code = tdc_code(n, cycle, unit)
            table.setdefault(logic.decode_theta(code, n), []).append(code)
    return table


def code_for(n, theta, generator):
    """A physical TDC word that decodes to theta, from a random one of the cycles that do."""
    return generator.choice(codes_by_theta(n)[theta])


# PYTHON ALONE

def test_theta_at_the_lock_point():
    for n in RATIOS:
        half = n // 2
        assert logic.decode_theta(tdc_code(n, half, 13), n) == -1
        assert logic.decode_theta(tdc_code(n, half, 14), n) == 1
        assert logic.decode_theta(tdc_code(n, half, 17), n) == 4
        assert logic.decode_theta(tdc_code(n, half, 9), n) == -4
        assert logic.decode_theta(tdc_code(n, half + 1, 2), n) == 20
        assert logic.decode_theta(tdc_code(n, 0, 13), n) == 16 * n - 1
        assert logic.decode_theta(tdc_code(n, 0, 14), n) == -16 * n + 1


def test_theta_is_never_zero_and_stays_in_range():
    for n in RATIOS:
        for slot in range(8):
            for split in (0, 1):
                for state in range(16):
                    q = logic.slot_code(slot) | split << 8 | state << 9 | state << 13
                    theta = logic.decode_theta(q, n)
                    assert theta != 0 and -16 * n < theta < 16 * n


def test_one_bubble_keeps_the_slot_or_moves_it_across_an_edge():
    for slot in range(8):
        code = logic.slot_code(slot)
        for bit in range(8):
            found = logic.find_slot(code ^ (1 << bit))
            if bit in ((slot + 1) % 8, (slot + 5) % 8):
                assert found in (slot, (slot + 1) % 8)
            elif bit in (slot, (slot + 4) % 8):
                assert found in (slot, (slot - 1) % 8)
            else:
                assert found == slot


def test_m_rounds_half_up_and_j_stays_inside_its_range():
    for n in RATIOS:
        for k in range(8):
            m = logic.m_of(k, n)
            assert k * n - 4 < 8 * m <= k * n + 4
            for trim in range(n):
                fraction = -(-trim * 65536 // n)
                for step in range(-4, 5):
                    raw = logic.TRIM_OFFSET + trim + n * k - 8 * m + step
                    assert 0 <= raw <= 2 * n
                    assert logic.j_of(fraction, k, n, step) == raw
    assert (logic.m_of(1, 12), logic.j_of(0, 1, 12)) == (2, 4)
    assert (logic.m_of(3, 14), logic.j_of(0, 3, 14)) == (5, 10)


def test_filter_signs():
    gains = logic.Gains(kp_m=8, kp_e=5, ki_m=1, ki_e=4, p=2, kit_m=1, kit_e=12)
    start = logic.FilterState(128 << 16)
    word, step, state, _ = logic.filter_step(start, 4, gains)
    assert (word, step, state.integrator) == (124 << 16, 0, (128 << 16) - (64 << 8))
    word, step, state, _ = logic.filter_step(start, -1, gains)
    assert (word, state.integrator) == (129 << 16, (128 << 16) + (16 << 8))
    tracking = logic.FilterState(128 << 16, tracking=True)
    word, step, state, _ = logic.filter_step(tracking, 1, gains)
    assert (word, step, state.integrator) == (128 << 16, -2, (128 << 16) - 4096)
    word, step, state, _ = logic.filter_step(tracking, -4, gains)
    assert (word, step, state.integrator) == (128 << 16, 2, (128 << 16) + 4096)


def test_gear_shift_loads_the_mean_of_v():
    gains = logic.Gains(kp_m=8, kp_e=5, ki_m=3, ki_e=2)
    state = logic.FilterState(128 << 16)
    words = []
    for theta in [1, -1, 1, 1] * 4:
        assert not state.tracking
        word, _, state, _ = logic.filter_step(state, theta, gains)
        words.append(word)
    assert state.tracking and state.integrator == sum(words) >> 4


# RTL AGAINST PYTHON

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("logic")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "vectors.vvp"), *sources,
                    str(ROOT / "tb" / "tb_vectors.sv")], check=True)

    def run(lines):
        vectors, results = folder / "vectors.txt", folder / "results.txt"
        vectors.write_text("\n".join(lines) + "\n")
        subprocess.run(["vvp", "-n", str(folder / "vectors.vvp"), f"+vectors={vectors}",
                        f"+results={results}"], check=True, capture_output=True)
        rows = [line.split() for line in results.read_text().splitlines()]
        assert len(rows) == len(lines)
        assert all(row[0] == line.split()[0] for row, line in zip(rows, lines))
        return rows

    return run


def test_rtl_decode_matches_python(bench):
    generator = random.Random(SEED)
    vectors = []
    for n in RATIOS:
        for cycle in range(n):
            for unit in range(32):
                clean = tdc_code(n, cycle, unit)
                vectors.append((clean, n))
                vectors += [(clean ^ (1 << bit), n) for bit in range(8)]
        vectors += [(generator.getrandbits(17), n) for _ in range(3000)]
    rows = bench([f"0 {q} {n}" for q, n in vectors])
    mismatches = [(q, n, row) for (q, n), row in zip(vectors, rows)
                  if (int(row[1]), int(row[2])) != (logic.decode_theta(q, n), logic.decode(q, n)[0])]
    assert not mismatches[:10], f"{len(mismatches)} of {len(vectors)} decode vectors differ"


def test_rtl_fine_map_matches_python(bench):
    generator = random.Random(SEED + 1)
    vectors = []
    for n in RATIOS:
        for fine in range(256):
            vectors.append(((fine << 16) | generator.getrandbits(16), n, generator.randint(-4, 4)))
        vectors += [(generator.getrandbits(24), n, generator.randint(-4, 4)) for _ in range(3000)]
    rows = bench([f"1 {word} {n} {step}" for word, n, step in vectors])
    mismatches = [(word, n, step, row) for (word, n, step), row in zip(vectors, rows)
                  if tuple(int(value) for value in row[1:]) != logic.fine_map(word, n, step)]
    assert not mismatches[:10], f"{len(mismatches)} of {len(vectors)} fine map vectors differ"


def controller_run(generator, cycles):
    """Inputs of one run: reset, a preset, then segments of phase errors that reach both gears."""
    nsel = generator.randint(0, 3)
    gains = logic.Gains(kp_m=generator.randint(0, 15), kp_e=generator.randint(2, 9),
                        ki_m=generator.randint(0, 15), ki_e=generator.randint(0, 7),
                        p=generator.randint(0, 7), kit_m=generator.randint(0, 15),
                        kit_e=generator.randint(0, 14))
    base = dict(nsel=nsel, ovr_en=1, ovr_band=generator.getrandbits(6), ovr_fine=generator.getrandbits(8),
                gains=gains)
    steps = [(0, logic.Inputs(**base)), (0, logic.Inputs(**base))]
    while len(steps) < cycles:
        n = logic.RATIO[nsel]
        kind = generator.choices(["window", "lock", "far", "garbage", "restart", "ratio"],
                                 weights=[30, 30, 20, 8, 2, 2])[0]
        if kind == "window":
            codes = [code_for(n, generator.choice([-4, -1, 1, 4]), generator)
                     for _ in range(generator.randint(5, 30))]
        elif kind == "lock":
            codes = [code_for(n, generator.choice([-1, 1]), generator) for _ in range(generator.randint(20, 60))]
        elif kind == "far":
            codes = [tdc_code(n, generator.randrange(n), generator.randrange(32))
                     for _ in range(generator.randint(1, 5))]
        else:
            codes = []
        steps += [(1, logic.Inputs(q=code, **base)) for code in codes]
        if kind == "garbage":
            steps += [(1, logic.Inputs(q=generator.getrandbits(17), **base))
                      for _ in range(generator.randint(1, 3))]
        elif kind == "restart":
            steps.append((1, logic.Inputs(**{**base, "ovr_en": 0})))
            base["ovr_fine"] = generator.getrandbits(8)
        elif kind == "ratio":
            nsel = base["nsel"] = generator.randint(0, 3)
    return steps[:cycles]


def test_rtl_controller_matches_python(bench):
    generator = random.Random(SEED + 2)
    steps = []
    for _ in range(12):
        steps += controller_run(generator, 500)

    lines = []
    for reset_released, inputs in steps:
        gains = inputs.gains
        lines.append(f"2 {reset_released} {inputs.q} {inputs.nsel} {inputs.ovr_en} {inputs.ovr_band} "
                     f"{inputs.ovr_fine} {gains.kp_m} {gains.kp_e} {gains.ki_m} {gains.ki_e} {gains.p} "
                     f"{gains.kit_m} {gains.kit_e}")
    rows = bench(lines)

    controller = logic.Controller()
    seen = {"tracking": 0, "lock": 0, "rail": 0}
    mismatches = []
    for index, ((reset_released, inputs), row) in enumerate(zip(steps, rows)):
        expected = controller.clock(inputs) if reset_released else controller.reset()
        got = logic.Outputs(*(int(value) for value in row[1:]))
        if got != expected:
            mismatches.append((index, expected, got))
        seen["tracking"] += expected.tracking
        seen["lock"] += expected.lock
        seen["rail"] += controller.filter.integrator in (0, logic.WORD_MAX)
    assert not mismatches[:5], f"{len(mismatches)} of {len(steps)} cycles differ"
    assert all(count > 20 for count in seen.values()), seen
