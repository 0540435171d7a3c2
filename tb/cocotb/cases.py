import math
import os
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import plevane  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CORNER_FOLDER = Path(os.environ.get("PLEVANE_CORNERS", ROOT / "model" / "corners"))
LOCK_LIMIT = 500                 # reference cycles from reset, 10 us
RELOCK_LIMIT = 700
HELD_CYCLES = 64
KMEAS_TOLERANCE = 0.06
HOP_EXCURSION_SHARE = 0.05       # of a DCO period
SEED = 2718
OUTPUTS = ("band", "th", "m", "j", "u", "nsel", "dco_en", "bias_en", "lock", "lol", "cal_fail", "tracking", "theta")


def corner_parameters(name):
    return plevane.Parameters.load(CORNER_FOLDER / f"{name}.toml")


class Checker:
    """Counts checks and keeps each failed one with its case."""

    def __init__(self, log=print):
        self.checks = 0
        self.failed = []
        self.figures = {}
        self.log = log

    def __call__(self, case, condition, message):
        self.checks += 1
        if not condition:
            self.failed.append(f"{case}: {message}")
            self.log(f"FAILED {case}: {message}")
        return bool(condition)


# PLANT VARIANTS

def scaled_table(parameters, factor):
    return replace(parameters, band_low=[f * factor for f in parameters.band_low],
                   band_high=[f * factor for f in parameters.band_high])


def scaled_fine(parameters, factor):
    """The fine range of every band times factor, so K moves by the same factor."""
    return replace(parameters, band_high=[low * (1 + factor * (high / low - 1))
                                          for low, high in zip(parameters.band_low, parameters.band_high)])


def fine_for_k(parameters, k, n):
    """The fine range scaled so that the plant's K at the target's band is k."""
    band, _ = plevane.Dco(parameters).word_for(n * plevane.F_REF, n)
    return scaled_fine(parameters, k / expected_k(parameters, band, n))


def gap_at(parameters, target, n):
    """A table whose bands leave target uncovered: the band below ends 1 % under it and the next
    starts 1 % over it, each band keeping its own fine range."""
    dco = plevane.Dco(parameters)
    band, _ = dco.word_for(target, n)
    low, high = list(parameters.band_low), list(parameters.band_high)
    below = 0.99 * target / high[band]
    above = 1.01 * target / low[band + 1]
    for index in range(plevane.BANDS):
        factor = below if index <= band else above
        low[index] *= factor
        high[index] *= factor
    return replace(parameters, band_low=low, band_high=high)


def reachable(parameters, target):
    return min(parameters.band_low) <= target <= max(parameters.band_high)


def expected_k(parameters, band, n):
    """KMEAS that the plant gives: 32 cycles of theta's slope between F = 192 and F = 64."""
    dco = plevane.Dco(parameters)
    up = dco.frequency(band, dco.value_of_word(192, n))
    down = dco.frequency(band, dco.value_of_word(64, n))
    return 1024 * n * (up - down) / (n * plevane.F_REF)


# HARNESS
# A harness runs the logic one reference cycle at a time around a plant: the RTL under cocotb, or the
# logic's cycle model for the pytest run of these cases. Each gives outputs as a namespace of integers,
# the sequencer state, and APB reads that need no clock edge.

class Harness:
    def __init__(self, parameters, seed=SEED, noise=True, drift=None):
        self.total = 0
        self.use(parameters, seed, noise, drift)

    def use(self, parameters, seed=SEED, noise=True, drift=None, n=None):
        """A new plant for the next case, whose cycles are counted from here, with the noise sources of
        ratio n (each source is listed once for each ratio's operating point)."""
        noisy = parameters.for_ratio(n) if n is not None else parameters
        self.plant = plevane.Plant(noisy, seed=seed, noise=noise, drift=drift)
        self.parameters = parameters
        self.q, self.ready = 0, 0
        self.cycles = 0
        self.outputs = None
        self.pslverr = 0

    async def start(self, n):
        """Reset for two cycles, release, and request ratio N while the bias comes up."""
        await self.cycle(rst_n=0)
        await self.cycle(rst_n=0)
        for _ in range(3):
            await self.cycle()
        if n != 16:
            await self.cycle(write=(logic.CTRL, 1 | plevane.NSEL[n] << 1))

    def advance(self, outputs):
        self.outputs = outputs
        self.q, self.ready = self.plant.step(outputs)
        self.cycles += 1
        self.total += 1


# CASES
# Each case takes a harness and a checker, and returns its figures.

async def run_until(harness, limit, condition):
    for _ in range(limit):
        await harness.cycle()
        if condition(harness.outputs):
            return True
    return False


async def lock_from_reset(harness, check, case, parameters, n):
    harness.use(parameters, n=n)
    await harness.start(n)
    start = harness.cycles
    target = n * plevane.F_REF
    searched = []
    locked_at = None
    for _ in range(LOCK_LIMIT + 100):
        await harness.cycle()
        outputs = harness.outputs
        state = harness.state
        if state in (logic.SEARCH, logic.CHECK):
            searched.append(outputs.nsel)
        if outputs.cal_fail or outputs.lol:
            break
        if outputs.lock:
            locked_at = harness.cycles - start
            break
    check(case, not harness.outputs.cal_fail, "cal_fail raised")
    check(case, not harness.outputs.lol, "loss of lock raised")
    check(case, searched and all(value == plevane.NSEL[16] for value in searched),
          "nsel not at N = 16 throughout the search")
    if not check(case, locked_at is not None and locked_at <= LOCK_LIMIT,
                 f"no lock within {LOCK_LIMIT} cycles of reset (lock at {locked_at})"):
        return {}
    check(case, harness.outputs.nsel == plevane.NSEL[n], f"nsel {harness.outputs.nsel} in lock")

    # held lock
    period = 1 / target
    worst = 0.0
    for _ in range(HELD_CYCLES):
        await harness.cycle()
        worst = max(worst, abs(harness.plant.error_seconds()))
        if not harness.outputs.lock or harness.outputs.lol:
            break
    check(case, harness.outputs.lock and not harness.outputs.lol, "lock not held for 64 cycles")
    check(case, worst < period / 8, f"phase error {worst * 1e12:.0f} ps in lock, over T/8")
    kmeas = logic.signed(await harness.read(logic.KMEAS), 16)
    k_plant = expected_k(harness.parameters, harness.outputs.band, n)
    check(case, abs(kmeas / k_plant - 1) < KMEAS_TOLERANCE, f"KMEAS {kmeas} against {k_plant:.1f} of the plant")
    return dict(lock_cycles=locked_at)


async def table_scaled(harness, check, case, parameters, factor, n=12):
    """A band table scaled so that the search would alias at N = 12: lock at 600 MHz or, where the table
    cannot reach it, cal_fail; never lock elsewhere."""
    scaled = scaled_table(parameters, factor)
    harness.use(scaled, n=n)
    await harness.start(n)
    locked = await run_until(harness, LOCK_LIMIT + 200, lambda o: o.lock or o.cal_fail)
    if reachable(scaled, n * plevane.F_REF):
        check(case, locked and harness.outputs.lock, "no lock where the table reaches the target")
        error = abs(harness.plant.frequency / (n * plevane.F_REF) - 1)
        check(case, error < 0.002, f"locked {error * 100:.2f} % off N fref")
    else:
        check(case, harness.outputs.cal_fail and not harness.outputs.lock, "target out of reach without cal_fail")
    return {}


async def slow_ready(harness, check, case, parameters, n=14, ready_time=3e-6):
    slow = replace(parameters, ready_time=ready_time)
    harness.use(slow, n=n)
    await harness.start(n)
    dead = int(round(ready_time / plevane.T_REF))
    enabled_early = False
    for _ in range(dead - 2):
        await harness.cycle()
        enabled_early |= bool(harness.outputs.dco_en) or harness.state not in (logic.IDLE, logic.BIAS_WAIT)
    check(case, not enabled_early, "ring enabled or search started before ready")
    locked = await run_until(harness, LOCK_LIMIT, lambda o: o.lock or o.cal_fail or o.lol)
    check(case, locked and harness.outputs.lock, "no lock after a slow ready")
    band, _ = harness.plant.dco.word_for(n * plevane.F_REF, n)
    check(case, abs(harness.outputs.band - band) <= 1, f"band {harness.outputs.band}, the table gives {band}")
    return {}


async def calibration_fails(harness, check, case, parameters, n):
    """A plant that the logic cannot calibrate: cal_fail must come and lock must never be asserted."""
    harness.use(parameters, n=n)
    await harness.start(n)
    ever_locked = False
    for _ in range(LOCK_LIMIT + 300):
        await harness.cycle()
        ever_locked |= bool(harness.outputs.lock)
        if harness.outputs.cal_fail:
            break
    for _ in range(16):
        await harness.cycle()
        ever_locked |= bool(harness.outputs.lock)
    failed = bool(harness.outputs.cal_fail) and harness.state == logic.FAIL
    check(case, failed, "calibration did not end in cal_fail")
    check(case, not ever_locked, "lock asserted")
    return dict(calfail_flagged=int(failed and not ever_locked))


async def lock_first(harness, check, case, parameters, n=16, seed=SEED, drift=None):
    harness.use(parameters, seed=seed, drift=drift, n=n)
    await harness.start(n)
    locked = await run_until(harness, LOCK_LIMIT + 100, lambda o: o.lock or o.cal_fail or o.lol)
    return check(case, locked and harness.outputs.lock, "no lock to start from")


async def ratio_write(harness, check, case, parameters, n=12):
    if not await lock_first(harness, check, case, parameters, n):
        return {}
    await harness.cycle(write=(logic.CTRL, 1 | plevane.NSEL[14] << 1))
    restarted = await run_until(harness, 4, lambda o: harness.state == logic.BIAS_WAIT or o.nsel == 2)
    check(case, restarted, "a write of nsel did not restart the sequence")
    dropped = await run_until(harness, 4, lambda o: not o.lock)
    check(case, dropped, "lock held through the restart")
    searched = []
    locked = False
    for _ in range(LOCK_LIMIT):
        await harness.cycle()
        if harness.state in (logic.SEARCH, logic.CHECK):
            searched.append(harness.outputs.nsel)
        if harness.outputs.lock or harness.outputs.cal_fail:
            locked = bool(harness.outputs.lock)
            break
    check(case, searched and all(value == 2 for value in searched), "the new search did not run at N = 16")
    check(case, locked, "no lock at N = 14 after the write")
    if locked:
        error = abs(harness.plant.frequency / (14 * plevane.F_REF) - 1)
        check(case, error < 0.002 and harness.outputs.nsel == plevane.NSEL[14],
              f"locked {error * 100:.2f} % off 700 MHz with nsel {harness.outputs.nsel}")
    return {}


REFUSED = [
    (logic.CTRL, 0x0005 | 3 << 1, "nsel 3"),
    (logic.CTRL, 0x0041, "reserved CTRL bit"),
    (logic.BAND, 128, "band 128"),
    (logic.FINE, 256, "fine 256"),
    (logic.GAIN0, 0x4B95, "Kp mantissa 5"),
    (logic.GAIN0, 0xCB9B, "Ki exponent 12"),
    (logic.GAIN1, 0x2C46, "reserved GAIN1 bit"),
    (logic.GAIN1, 0x2506, "integral mantissa 5"),
    (logic.STATUS, 0x0001, "STATUS lock bit"),
    (logic.KMEAS, 0, "KMEAS"),
    (logic.PHERR, 0, "PHERR"),
]
KEPT = (logic.CTRL, logic.GAIN0, logic.GAIN1, logic.KMEAS)


async def refused_writes(harness, check, case, parameters, n=12):
    if not await lock_first(harness, check, case, parameters, n):
        return {}
    for index, data, label in REFUSED:
        before = {register: await harness.read(register) for register in KEPT}
        state = harness.state
        await harness.cycle(write=(index, data))
        check(case, harness.pslverr == 1, f"{label}: PSLVERR low")
        status = await harness.read(logic.STATUS)
        check(case, status >> 3 & 1, f"{label}: sticky flag not set")
        after = {register: await harness.read(register) for register in KEPT}
        check(case, after == before, f"{label}: registers changed from {before} to {after}")
        check(case, harness.outputs.lock and harness.state == state == logic.TRACK,
              f"{label}: the loop left tracking")
        await harness.cycle(write=(logic.STATUS, 0x0008))
        check(case, harness.pslverr == 0, f"{label}: clearing the flag was refused")
        check(case, not (await harness.read(logic.STATUS)) >> 3 & 1, f"{label}: flag not cleared")
    return {}


async def phase_jump(harness, check, case, parameters, n=12):
    if not await lock_first(harness, check, case, parameters, n):
        return {}
    harness.plant.psi = (harness.plant.psi + 0.4 * n) % harness.plant.n_divider
    raised = await run_until(harness, 40, lambda o: o.lol)
    check(case, raised, "no loss of lock after a phase jump of 0.4 N cycles")
    check(case, not harness.outputs.lock, "lock held with lol")
    relocked = await run_until(harness, RELOCK_LIMIT, lambda o: o.lock or o.cal_fail)
    check(case, relocked and harness.outputs.lock, "no lock again after the jump")
    check(case, (await harness.read(logic.STATUS)) >> 1 & 1, "lol not sticky")
    await harness.cycle(write=(logic.STATUS, 0x0002))
    await harness.cycle()
    check(case, not harness.outputs.lol, "lol not cleared by its write")
    return {}


HOPS = 3


def ramp_needed(parameters, n=16, sign=-1.0):
    """The share of f that the DCO must drift, in the direction of sign, for HOPS hops with a band step to
    spare: from the lock word to the hop threshold, then a band step for each further hop and one more."""
    dco = plevane.Dco(parameters)
    target = n * plevane.F_REF
    band, word = dco.word_for(target, n)
    middle = [dco.frequency(b, dco.value_of_word(128, n)) for b in range(plevane.BANDS)]
    step = abs(middle[band + 1] / middle[band] - 1)
    lsb = dco.lsb_hz(band, dco.value_of_word(int(word), n)) / target
    # a slower DCO (sign < 0) drives the fine word up to the upper threshold
    travel = logic.HOP_HIGH - word if sign < 0 else word - logic.HOP_LOW
    return max(travel, 0.0) * lsb + HOPS * step


def ramp_span(parameters, n=16):
    """The drift factor from 125 C to -40 C: the corner's own where it crosses HOPS band steps at the
    target, or else the smallest of that sign that does."""
    measured = parameters.drift_cold - 1
    needed = ramp_needed(parameters, n, measured if measured else -1.0)
    if abs(measured) >= needed:
        return parameters.drift_cold, False
    return 1 + math.copysign(needed, measured if measured else -1.0), True


def ramp_drift(parameters, start_edge, cycles, span=None):
    """The DCO's drift from 125 C to -40 C over cycles reference cycles from start_edge, linear in
    temperature, with the parameters taken at the corner's own temperature."""
    span = parameters.drift_cold if span is None else span
    slope = (span - 1) / (plevane.RAMP_COLD - plevane.RAMP_HOT)

    def factor(temperature):
        return (1 + slope * (temperature - plevane.RAMP_HOT)) / (1 + slope * (parameters.temperature - plevane.RAMP_HOT))

    def drift(edge):
        share = min(max((edge - start_edge) / cycles, 0.0), 1.0)
        return factor(plevane.RAMP_HOT + share * (plevane.RAMP_COLD - plevane.RAMP_HOT))
    return drift


async def temperature_ramp(harness, check, case, parameters, cycles, settle=600, n=16):
    """Lock at 125 C, then ramp to -40 C. Loss of lock must never be raised and lock must hold; the
    excursion is the largest phase error from a hop's start to 64 cycles after its return to tracking.

    Where the corner's measured drift crosses fewer than HOPS band steps, the ramp is stretched to cross
    them, so that the hops are exercised; the result says by how much."""
    start = settle + 10
    span, stretched = ramp_span(parameters, n)
    drift = ramp_drift(parameters, start, cycles, span)
    if not await lock_first(harness, check, case, parameters, n, drift=drift):
        return {}
    while harness.cycles < start:
        await harness.cycle()
    hops, excursion, lost, since_hop = 0, 0.0, False, None
    for _ in range(cycles + 500):
        band = harness.outputs.band
        await harness.cycle()
        outputs = harness.outputs
        if outputs.lol or not outputs.lock:
            lost = True
            break
        if outputs.band != band:
            hops += 1
            since_hop = 0
        if since_hop is not None:
            excursion = max(excursion, abs(harness.plant.error_seconds()))
            since_hop = since_hop + 1 if harness.state == logic.TRACK else 0
            if since_hop > 64:
                since_hop = None
    period = 1 / (n * plevane.F_REF)
    check(case, not lost, f"loss of lock raised or lock dropped {harness.cycles - start} cycles into the ramp")
    check(case, hops >= HOPS, f"{hops} hops, fewer than {HOPS}")
    check(case, excursion <= HOP_EXCURSION_SHARE * period,
          f"hop excursion {excursion * 1e12:.1f} ps, over {HOP_EXCURSION_SHARE * period * 1e12:.1f} ps")
    return dict(hops=hops, excursion_ps=excursion * 1e12, drift_pct=(span - 1) * 100, stretched=stretched)


def plan(parameters_of, ramp_cycles, ramp_corners=CORNERS):
    """The cases as (name, coroutine function, arguments)."""
    cases = []
    for corner in CORNERS:
        parameters = parameters_of(corner)
        for n in (12, 14, 16):
            cases.append((f"lock_{corner}_n{n}", lock_from_reset, (parameters, n)))
    tt = parameters_of("tt")
    for factor in (1.25, 1.33):
        cases.append((f"table_x{factor}", table_scaled, (tt, factor)))
    cases.append(("slow_ready", slow_ready, (tt,)))
    cases.append(("band_gap", calibration_fails, (gap_at(tt, 800e6, 16), 16)))
    cases.append(("beyond_last_band", calibration_fails, (scaled_table(tt, 0.97 * 800e6 / max(tt.band_high)), 16)))
    # K at 0.45 and 2.2 times the logic's expected K for N = 16, outside its window of half to twice
    cases.append(("gain_low", calibration_fails, (fine_for_k(tt, 0.45 * logic.K_EXPECTED[16], 16), 16)))
    cases.append(("gain_high", calibration_fails, (fine_for_k(tt, 2.2 * logic.K_EXPECTED[16], 16), 16)))
    # A measured K of 369 to 380 puts the top five bits of the gain quotient at ones, where its
    # rounding carries into the exponent.
    cases.append(("gain_rounding_n12", lock_from_reset, (fine_for_k(tt, 375, 12), 12)))
    cases.append(("ratio_write", ratio_write, (tt,)))
    cases.append(("refused_writes", refused_writes, (tt,)))
    cases.append(("phase_jump", phase_jump, (tt,)))
    for corner in ramp_corners:
        cases.append((f"ramp_{corner}", temperature_ramp, (parameters_of(corner), ramp_cycles)))
    return cases


def summary(checker, results):
    calfail = sum(result.get("calfail_flagged", 0) for result in results.values())
    excursions = [result["excursion_ps"] for result in results.values() if result.get("hops")]
    figures = dict(failures=len(checker.failed), calfail_flagged=calfail, checks=checker.checks)
    if excursions:
        figures["band_hop_excursion_ps"] = max(excursions)
    return figures


def namespace(values):
    return SimpleNamespace(**{name: values[name] for name in OUTPUTS})


class ModelHarness(Harness):
    """The logic's cycle model in place of the RTL."""

    def __init__(self, parameters, seed=SEED, noise=True, drift=None):
        super().__init__(parameters, seed, noise, drift)
        self.controller = logic.Controller()

    def use(self, parameters, seed=SEED, noise=True, drift=None, n=None):
        super().use(parameters, seed, noise, drift, n)
        self.controller = logic.Controller()

    @property
    def state(self):
        return self.controller.state

    async def cycle(self, rst_n=1, write=None):
        bus = {}
        if write:
            bus = dict(psel=1, penable=1, pwrite=1, paddr=write[0] << 2, pwdata=write[1])
        inputs = logic.Inputs(rst_n=rst_n, ready=self.ready, q=self.q, **bus)
        if not rst_n:
            self.controller.reset()
        self.pslverr = self.controller.outputs(inputs).pslverr
        outputs = self.controller.clock(inputs) if rst_n else self.controller.outputs(inputs)
        self.advance(outputs)

    async def read(self, index):
        return self.controller.outputs(logic.Inputs(psel=1, paddr=index << 2)).prdata
