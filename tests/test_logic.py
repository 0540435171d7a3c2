import functools
import random
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402

SEED = 1729
RATIOS = (12, 14, 16)
NSEL = {12: 0, 14: 1, 16: 2}
F_REFERENCE = 50e6


def tdc_code(n, cycle, unit=None, tick=None):
    """TDC word for a reference edge at tick (T/64), or in the middle of T/32 unit, of divider state cycle."""
    tick = 2 * unit + 1 if tick is None else tick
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


# PLANT
# Phase-domain DCO, divider and TDC at the reference rate, as in the testbench: codes registered at an
# edge act from half a cycle later, and the logic reads the TDC word of an edge on the next edge.

class Plant:
    def __init__(self, n, seed, code=140.0, noise_ps=3.0, lsb=0.00025, wide=False):
        self.lsb = lsb
        self.noise_ps = noise_ps
        self.random = random.Random(seed)
        self.table = [450e6 + 4.8e6 * band for band in range(128)]
        band = {12: 30, 14: 52, 16: 73}[n]
        if wide:
            # bands 62 to 75 3 % apart, the rest 0.3 %, with the target in band 74
            self.table = [450e6]
            for index in range(127):
                self.table.append(self.table[-1] * (1.03 if 62 <= index < 76 else 1.003))
            band = 74
        self.scale = n * F_REFERENCE / (self.table[band] * (1 + lsb * (code - 128)))
        self.drift = 1.0
        self.phase = self.random.uniform(0, n)
        self.old_hz = 0.0
        self.captured = 0

    def frequency(self, outputs):
        if not outputs.dco_en:
            return 0.0
        n = logic.RATIO[outputs.nsel]
        value = (8 * bin(outputs.th).count("1") + 8 * outputs.m / n + outputs.j / n + outputs.u / (4 * n)
                 - 8 / n - 0.125)
        return self.table[outputs.band] * self.scale * self.drift * (1 + self.lsb * (value - 128))

    def step(self, outputs):
        n = logic.RATIO[outputs.nsel]
        now = self.frequency(outputs)
        self.phase = (self.phase + (self.old_hz + now) / 2 / F_REFERENCE) % n
        self.old_hz = now
        sampled = (self.phase + self.random.gauss(0, self.noise_ps * 1e-12 * now)) % n
        cycle = int(sampled)
        captured, self.captured = self.captured, tdc_code(n, cycle, tick=int((sampled - cycle) * 64))
        return captured


def apb_write(inputs, index, data):
    return replace(inputs, psel=1, penable=1, pwrite=1, paddr=index << 2, pwdata=data)


def closed_loop(n, seed, cycles, events=None, drift=None, plant=None):
    """Inputs of a closed-loop run of the model, with the outputs it gave. events maps a cycle to a
    function of (inputs, generator) that returns the inputs for that cycle."""
    generator = random.Random(seed)
    plant = plant or Plant(n, seed)
    controller = logic.Controller()
    steps, expected = [], []
    q = 0
    for cycle in range(cycles):
        inputs = logic.Inputs(rst_n=int(cycle > 0), ready=int(cycle >= 30), q=q)
        if cycle == 3:
            inputs = apb_write(inputs, logic.CTRL, 1 | NSEL[n] << 1)
        if events and cycle in events:
            inputs = events[cycle](inputs, generator)
        if drift:
            plant.drift = drift(cycle)
        outputs = controller.clock(inputs) if inputs.rst_n else (controller.reset(), controller.outputs(inputs))[1]
        steps.append(inputs)
        expected.append(outputs)
        q = plant.step(outputs)
    return steps, expected, controller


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


def test_fine_map_by_its_linear_mean():
    """32 N t + 32 m + 4 j + u, less the offsets, in quarter counts equals F, whole trim counts and step."""
    generator = random.Random(SEED)
    for n in RATIOS:
        for fine in range(256):
            for _ in range(4):
                fraction = generator.getrandbits(16)
                step = generator.randint(-20, 20)
                th, m, j, u = logic.fine_map(fine << 16 | fraction, n, step)
                counts = 32 * n * bin(th).count("1") + 32 * m + 4 * j + u - 32 - n // 2
                assert counts == 4 * n * fine + 4 * ((n * fraction) >> 16) + step
                assert 0 <= j <= min(2 * n, 31) and 0 <= u <= n
                assert abs(8 * m - (fine & 7) * n) <= 4
    assert logic.fine_map(1 << 16, 12)[1:] == (2, 4, 6)
    assert logic.fine_map(3 << 16, 14)[1:] == (5, 10, 7)
    assert logic.fine_map(5 << 16 | 0x8000, 16, -13)[1:] == (10, 14, 3)


def test_quarter_cell_takes_the_step_before_the_trims():
    assert logic.split_step(0, 16) == (8, 0)
    assert logic.split_step(8, 16) == (16, 0)
    assert logic.split_step(9, 16) == (13, 1)
    assert logic.split_step(-20, 12) == (2, -4)
    assert logic.split_step(20, 12) == (10, 4)


def test_normalise_rounds_half_up_to_a_mantissa_of_8_to_15():
    assert logic.normalise(5763) == (11, 9)
    assert logic.normalise(15) == (15, 0)
    assert logic.normalise(31) == (8, 2)
    assert logic.normalise(23) == (12, 1)
    assert logic.normalise(22) == (11, 1)
    assert logic.normalise(0) == (0, 0)


def test_divider_quotient_and_saturation():
    for numerator, denominator, bits in ((3019899, 524, 16), (1000, 7, 8), (5, 9, 5), (2000, 7, 8), (3, 0, 5)):
        divider = logic.Divider(bits)
        divider.clock(True, numerator, denominator)
        cycles = 0
        while divider.busy:
            divider.clock(False, 0, 0)
            cycles += 1
        expected = min(numerator // denominator, (1 << bits) - 1) if denominator else (1 << bits) - 1
        assert divider.quotient == expected
        assert cycles in (0, bits)


def test_gains_from_k_scale_with_one_over_k():
    """Kp Kdco = 0.18 within the mantissa's rounding, and Ki = Kp / 16."""
    for k in (197, 393, 524, 786, 1049):
        kp_m, kp_e, ki_m, ki_e = logic.design_gains(logic.GAIN_NUMERATOR // k)
        kp = kp_m * 2 ** kp_e / 4096
        assert abs(kp * k / 4096 / 0.18 - 1) < 0.07
        assert 8 <= kp_m <= 15 and (ki_m, ki_e) == (kp_m, kp_e - 4)


def test_start_code_where_the_slopes_cross_zero():
    # S- = -262 and K = 524: 128 * 262 / 524 = 64 LSB above F = 64
    quotient = (262 << 15) // 524
    assert logic.start_word(-262, quotient) == 128 << 16
    assert logic.start_word(262, quotient) == 0
    assert logic.start_word(-131, (131 << 15) // 524) == 96 << 16


def test_filter_signs():
    """A positive phase error (DCO ahead) lowers the word in both gears."""
    integrator = 128 << 16
    assert logic.acquire_fine(integrator, 4, 11, 9) == 128 - 5      # 1.375 LSB per T/32, rounded
    assert logic.acquire_fine(integrator, -4, 11, 9) == 128 + 6
    assert logic.integral_next(integrator, 1, 11, 5) == integrator - 11 * 2 ** 9
    assert logic.tracking_next(integrator, 1, 48) == integrator - 48
    assert logic.tracking_next(integrator, -1, 48) == integrator + 48
    assert logic.acquire_fine(integrator, -256, 15, 11) == 255
    assert logic.integral_next(0, 4, 15, 11) == 0
    assert logic.integral_next(integrator, 100, 8, 0) == integrator - 8 * 16 * 8


def test_register_block_refuses_out_of_range_writes():
    cases = [(logic.CTRL, 0x0007, False), (logic.CTRL, 0x0005, True), (logic.CTRL, 0x0040, False),
             (logic.BAND, 127, True), (logic.BAND, 128, False), (logic.FINE, 256, False),
             (logic.GAIN0, 0x4B9B, True), (logic.GAIN0, 0x4B95, False), (logic.GAIN0, 0xC09B, False),
             (logic.GAIN1, 0x2C3F, True), (logic.GAIN1, 0x2C40, False), (logic.GAIN1, 0x2306, False),
             (logic.STATUS, 0x000A, True), (logic.STATUS, 0x0001, False), (logic.KMEAS, 0, False),
             (logic.PHERR, 0, False)]
    for index, data, accepted in cases:
        assert logic.write_accepted(index, data) == accepted, (index, hex(data))


def test_model_locks_at_every_ratio():
    for n in RATIOS:
        _, expected, controller = closed_loop(n, SEED + n, 700)
        first = next(cycle for cycle, outputs in enumerate(expected) if outputs.lock)
        assert first < 500 and not any(outputs.lol or outputs.cal_fail for outputs in expected)
        assert controller.band_q == {12: 30, 14: 52, 16: 73}[n]
        assert abs(controller.kmeas / logic.K_EXPECTED[n] - 1) < 0.05


# LOOP BENCH WRAPPER

@pytest.mark.parametrize("parameter, value, refused", [
    ("GAIN1", 0x8810, False), ("GAIN1", 0x8811, False), ("GAIN1", 0x883F, False), ("GAIN1", 0x8850, True),
    ("GAIN1", 0x8310, True), ("GAIN0", 0x1568, True), ("GAIN0", 0x68AD, False), ("NSEL", 3, True)])
def test_loop_top_refuses_what_a_write_would_refuse(tmp_path, parameter, value, refused):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_top.sv")]
    target = tmp_path / "loop_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "loop_top", f"-Ploop_top.{parameter}={value}",
                    *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    stopped = result.returncode != 0 or "out of range" in result.stdout or "reserved" in result.stdout
    assert stopped == refused, result.stdout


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

    run.vvp = folder / "vectors.vvp"
    run.folder = folder
    return run


def test_garbled_vectors_fail(bench):
    garbled = bench.folder / "garbled.txt"
    garbled.write_text("7 1 2\n")
    result = subprocess.run(["vvp", "-n", str(bench.vvp), f"+vectors={garbled}",
                             f"+results={bench.folder / 'garbled_results.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0 or "unknown vector kind" in result.stdout + result.stderr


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
            vectors.append(((fine << 16) | generator.getrandbits(16), n, generator.randint(-20, 20)))
        vectors += [(generator.getrandbits(24), n, generator.randint(-20, 20)) for _ in range(3000)]
    rows = bench([f"1 {word} {n} {step}" for word, n, step in vectors])
    mismatches = [(word, n, step, row) for (word, n, step), row in zip(vectors, rows)
                  if tuple(int(value) for value in row[1:]) != logic.fine_map(word, n, step)]
    assert not mismatches[:10], f"{len(mismatches)} of {len(vectors)} fine map vectors differ"


def vector_line(inputs):
    force = dict(inputs.force)
    fields = [inputs.rst_n, inputs.ready, inputs.q, inputs.psel, inputs.penable, inputs.pwrite, inputs.paddr,
              inputs.pwdata, int(bool(force)), force.get("open_loop", 0), force.get("nsel", 0),
              force.get("band_override", 0), force.get("fine_override", 0), force.get("gain0_override", 0),
              force.get("gain1_override", 0)]
    return "2 " + " ".join(str(value) for value in fields)


def compare(bench, steps, expected):
    rows = bench([vector_line(inputs) for inputs in steps])
    mismatches = [(cycle, want, logic.Outputs(*(int(value) for value in row[1:])))
                  for cycle, (want, row) in enumerate(zip(expected, rows))
                  if logic.Outputs(*(int(value) for value in row[1:])) != want]
    assert not mismatches[:3], f"{len(mismatches)} of {len(steps)} cycles differ"


def backdoor(open_loop, nsel, band, fine):
    """Fields held as the loop bench's wrapper holds them."""
    return (("en", 1), ("overrides", 1), ("open_loop", open_loop), ("nsel", nsel), ("band_override", band),
            ("fine_override", fine), ("gain0_override", 0x68AD), ("gain1_override", 0x8810))


def garbage(inputs, generator):
    return replace(inputs, q=generator.getrandbits(17))


def random_write(inputs, generator):
    index = generator.randrange(8)
    return apb_write(inputs, index, generator.choice([generator.getrandbits(16), generator.getrandbits(7)]))


def test_rtl_matches_python_in_closed_loop(bench):
    """Runs that lock, with garbage TDC words, APB traffic and a write of nsel in mid-run."""
    steps, expected = [], []
    for n in RATIOS:
        events = {cycle: garbage for cycle in (150, 151, 420)}
        events[460] = lambda inputs, generator: apb_write(inputs, logic.BAND, 90)
        events[470] = random_write
        events[480] = lambda inputs, generator: replace(apb_write(inputs, logic.GAIN0, 0x1234), psel=1)
        events[520] = lambda inputs, generator: apb_write(inputs, logic.CTRL, 1 | NSEL[{12: 16, 14: 12, 16: 14}[n]] << 1)
        run_steps, run_expected, _ = closed_loop(n, SEED + n, 900, events)
        assert sum(outputs.lock for outputs in run_expected) > 50
        steps += run_steps
        expected += run_expected
    compare(bench, steps, expected)


def test_rtl_matches_python_with_resets_and_open_loop(bench):
    """Resets in mid-run, open loop held through the backdoor from reset as the loop bench does, and
    open loop written through CTRL."""
    generator = random.Random(SEED + 3)
    plant = Plant(12, SEED + 3, code=100.0)
    controller = logic.Controller()
    steps, expected = [], []
    q = 0
    force = backdoor(1, 0, 30, 99)
    for cycle in range(1400):
        inputs = logic.Inputs(rst_n=int(not 100 <= cycle < 103 and cycle > 0), ready=1, q=q, force=force)
        if cycle == 2:
            force = backdoor(0, 0, 30, 99)
            inputs = replace(inputs, force=force)
        if cycle == 98:
            force = ()
            inputs = replace(inputs, force=force)
        if cycle == 100:
            inputs = replace(inputs, force=backdoor(1, 0, 31, 140))
            force = inputs.force
        if cycle == 104:
            force = backdoor(0, 0, 31, 140)
            inputs = replace(inputs, force=force)
        if cycle == 300:
            force = ()
            inputs = replace(inputs, force=force)
        if cycle == 310:
            inputs = apb_write(inputs, logic.CTRL, 0x0011)
        if cycle == 340:
            inputs = apb_write(inputs, logic.CTRL, 0x0001)
        if cycle in (700, 701) or (cycle > 720 and generator.random() < 0.003):
            inputs = replace(inputs, rst_n=0)
        if 900 <= cycle < 905:
            inputs = replace(inputs, q=generator.getrandbits(17))
        if inputs.rst_n:
            outputs = controller.clock(inputs)
        else:
            controller.reset()
            outputs = controller.outputs(inputs)
        steps.append(inputs)
        expected.append(outputs)
        q = plant.step(outputs)
    assert any(outputs.lock for outputs in expected[104:300])
    compare(bench, steps, expected)


def test_rtl_matches_python_through_a_hop_and_a_gain_measurement(bench):
    """A drift that makes the loop hop a band, then the first measurement of the bang-bang gain."""
    plant = Plant(16, SEED + 4, code=221.0, wide=True)
    steps, expected, controller = closed_loop(16, SEED + 4, 40000, plant=plant,
                                              drift=lambda cycle: 1 - 1.4e-7 * min(max(cycle - 800, 0), 7200))
    bands = {outputs.band for outputs in expected[700:]}
    assert bands == {74, 75}, bands
    assert controller.p_divider.quotient != 0, "no gain measurement"
    assert not any(outputs.lol for outputs in expected)
    compare(bench, steps, expected)
