import functools
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

# The slot search is a pure function of the eight phase bits and takes a third of the logic's time a
# cycle, so the model keeps its answers.
logic.find_slot = functools.lru_cache(maxsize=256)(logic.find_slot)

F_REF = 50e6
T_REF = 1 / F_REF
BANDS = 128
N_TABLE = 16
NSEL = {12: 0, 14: 1, 16: 2}
LOCK_POINT = logic.LOCK_OFFSET / 32   # of a DCO cycle after p0 rises, in state N/2
LOAD_POINT = 0.5                      # the DAC latches load while fb is high, from p4's rise in state N-1
RAMP_HOT, RAMP_COLD = 125.0, -40.0


# PARAMETERS

def nominal_table():
    """450 MHz + 4.8 MHz a band at F = 0, and a fine range of 255 LSB of 0.025 % (the logic's plant)."""
    low = 450e6 + 4.8e6 * np.arange(BANDS)
    return low, low * (1 + 0.00025 * 255)


@dataclass
class Source:
    """A noise source as the one-sided PSD of the DCO's fractional frequency, in 1/Hz.

    A white source is flat at psd[0] and is drawn a cycle at a time. A coloured one is interpolated
    log-log in its table and drawn by spectral shaping.
    """
    name: str
    group: str
    frequency: list
    psd: list
    white: bool = False
    ratio: int = 0            # the divide ratio whose operating point it was taken at, 0 for all

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if self.white:
            return np.full_like(f, self.psd[0])
        logf, logs = np.log(self.frequency), np.log(self.psd)
        x = np.log(np.clip(f, 1e-3, None))
        inside = np.interp(x, logf, logs)
        low_slope = (logs[1] - logs[0]) / (logf[1] - logf[0])
        high_slope = (logs[-1] - logs[-2]) / (logf[-1] - logf[-2])
        below = logs[0] + low_slope * (x - logf[0])
        above = logs[-1] + high_slope * (x - logf[-1])
        return np.exp(np.where(x < logf[0], below, np.where(x > logf[-1], above, inside)))

    def scaled(self, factor):
        """The same source with its rms scaled by factor."""
        return replace(self, psd=[value * factor ** 2 for value in self.psd])


def white_source(name, group, h0, ratio=0):
    return Source(name, group, [1.0], [h0], white=True, ratio=ratio)


def flicker_source(name, group, h_minus1, low=1e2, high=1e9, ratio=0):
    frequency = list(np.geomspace(low, high, 8))
    return Source(name, group, frequency, [h_minus1 / f for f in frequency], ratio=ratio)


@dataclass
class Parameters:
    corner: str = "nominal"
    temperature: float = 27.0
    band_low: list = field(default_factory=lambda: list(nominal_table()[0]))    # Hz at F = 0, N = 16
    band_high: list = field(default_factory=lambda: list(nominal_table()[1]))   # Hz at F = 255, N = 16
    exponent: float = 0.75       # f goes as I^e
    pwm_lsb: float = 8.0         # PWM unit's charge for each cycle on, in LSB cycles
    trim_lsb: float = 1.0        # trim cell, each count
    trim_loss_lsb: float = 0.0   # lost at each trim window that is not empty
    quarter_lsb: float = 0.25    # quarter cell, each count
    tau: float = 10e-9           # starve node's pole
    split: float = 1 / 16        # tau_s / T
    thresholds: list = field(default_factory=lambda: [index / 8 for index in range(8)])
    ready_time: float = 1.2e-6   # bias_en to ready
    ring_start: float = 0.19e-6  # dco_en to the ring's first edge
    drift_cold: float = 0.95     # f(-40 C) / f(125 C) at fixed codes
    sources: list = field(default_factory=list)

    # FILES
    # A corner's parameters are written as TOML whose first line names their generator.

    def save(self, path, first_line):
        lines = [f"# {first_line}"]
        for name in ("corner", "temperature", "exponent", "pwm_lsb", "trim_lsb", "trim_loss_lsb", "quarter_lsb",
                     "tau", "split", "ready_time", "ring_start", "drift_cold"):
            value = getattr(self, name)
            lines.append(f'{name} = "{value}"' if isinstance(value, str) else f"{name} = {float(value)!r}")
        for name in ("band_low", "band_high", "thresholds"):
            lines.append(f"{name} = [{', '.join(repr(float(value)) for value in getattr(self, name))}]")
        for source in self.sources:
            lines += ["", "[[sources]]", f'name = "{source.name}"', f'group = "{source.group}"',
                      f"white = {str(source.white).lower()}", f"ratio = {source.ratio}",
                      f"frequency = [{', '.join(repr(float(v)) for v in source.frequency)}]",
                      f"psd = [{', '.join(repr(float(v)) for v in source.psd)}]"]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def load(cls, path):
        data = tomllib.loads(Path(path).read_text())
        data["sources"] = [Source(**source) for source in data.get("sources", [])]
        parameters = cls(**data)
        parameters.check()
        return parameters

    def check(self):
        numbers = [self.exponent, self.pwm_lsb, self.trim_lsb, self.trim_loss_lsb, self.quarter_lsb, self.tau,
                   self.split, self.ready_time, self.ring_start, self.drift_cold]
        numbers += list(self.band_low) + list(self.band_high) + list(self.thresholds)
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"parameters of {self.corner} hold a value that is not finite")
        if len(self.band_low) != BANDS or len(self.band_high) != BANDS or len(self.thresholds) != 8:
            raise ValueError(f"parameters of {self.corner}: a band table of {BANDS} and 8 thresholds are needed")
        if any(high <= low for low, high in zip(self.band_low, self.band_high)) or min(self.band_low) <= 0:
            raise ValueError(f"parameters of {self.corner}: a band's F = 255 is not above its F = 0")
        if not (self.tau > 0 and 0 < self.split < 0.5 and self.exponent > 0):
            raise ValueError(f"parameters of {self.corner}: tau, split or exponent out of range")
        for source in self.sources:
            if not all(math.isfinite(v) and v >= 0 for v in list(source.psd) + list(source.frequency)):
                raise ValueError(f"noise source {source.name} holds a negative or non-finite value")

    def with_ring_noise(self, factor):
        return replace(self, sources=[s.scaled(factor) if s.group == "ring" else s for s in self.sources])

    def with_sources(self, keep):
        return replace(self, sources=[s for s in self.sources if keep(s)])

    def for_ratio(self, n):
        """The noise sources taken at ratio n's operating point, with those common to every ratio."""
        return self.with_sources(lambda source: source.ratio in (0, n))


# DCO

def fine_value(parameters, th, m, j, u, n):
    """Mean fine value of a divider cycle in LSB: t units, m cycles of the PWM unit, j trim counts in
    two cells and u quarter counts, each over the N cycles of the divider."""
    units = bin(th).count("1")
    windows = (j >= 1) + (j >= 2)
    return (8.0 * units + (parameters.pwm_lsb * m + parameters.trim_lsb * j - parameters.trim_loss_lsb * windows
                           + parameters.quarter_lsb * u) / n)


class Dco:
    """Band table and fine value to frequency, f = f0(b) (1 + g(b) x)^e, x taken from F = 0 at N = 16."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.low = np.asarray(parameters.band_low, dtype=float)
        self.high = np.asarray(parameters.band_high, dtype=float)
        self.origin = self.value_of_word(0, N_TABLE)
        span = self.value_of_word(255, N_TABLE) - self.origin
        self.gain = ((self.high / self.low) ** (1 / parameters.exponent) - 1) / span

    def value_of_word(self, fine, n):
        th, m, j, u = logic.fine_map(fine << logic.FRACTION_BITS, n)
        return fine_value(self.parameters, th, m, j, u, n)

    def frequency(self, band, value):
        x = value - self.origin
        return self.low[band] * (1 + self.gain[band] * x) ** self.parameters.exponent

    def lsb_hz(self, band, value):
        """df/dx at a fine value."""
        x = value - self.origin
        e = self.parameters.exponent
        return self.low[band] * e * self.gain[band] * (1 + self.gain[band] * x) ** (e - 1)

    def word_for(self, target, n):
        """(band, fine word as a float) that puts the DCO at target: the band whose F = 128 lies at or
        below it and nearest, as the search ends."""
        middle = np.array([self.frequency(band, self.value_of_word(128, n)) for band in range(BANDS)])
        candidates = np.flatnonzero(middle <= target)
        band = int(candidates[-1]) if candidates.size else 0
        low, high = self.value_of_word(0, n), self.value_of_word(255, n)
        x = ((target / self.low[band]) ** (1 / self.parameters.exponent) - 1) / self.gain[band] + self.origin
        return band, 255 * (x - low) / (high - low)


# TDC

class Tdc:
    """Eight phases sampled at the reference edge, p4 sampled tau_s later, and the divider's state.

    psi is the divider's phase in DCO cycles, whose whole part is the state s and whose fraction runs from
    p0's rise. Phase i is high for half a cycle from its threshold.
    """

    def __init__(self, parameters):
        self.thresholds = np.asarray(parameters.thresholds, dtype=float)
        self.split = parameters.split

    def word(self, psi, n, running=True):
        if not running:
            return 0
        cycle = int(math.floor(psi)) % n
        fraction = psi - math.floor(psi)
        phases = 0
        for index, threshold in enumerate(self.thresholds):
            if (fraction - threshold) % 1.0 < 0.5:
                phases |= 1 << index
        split = int((fraction + self.split - self.thresholds[4]) % 1.0 < 0.5)
        state4 = cycle if fraction >= self.thresholds[4] else (cycle - 1) % n
        return phases | split << 8 | cycle << 9 | state4 << 13


# NOISE

def colored_noise(sources, count, generator):
    """count values of the fractional frequency averaged over each reference cycle, by spectral shaping.

    The cycle average is taken as sinc^2 on the PSD, and what lies above fref/2 is dropped, which the
    sources' roll-off above the starve pole makes small.
    """
    f = np.fft.rfftfreq(count, T_REF)
    psd = np.zeros_like(f)
    for source in sources:
        psd[1:] += source(f[1:])
    psd *= np.sinc(f * T_REF) ** 2
    amplitude = np.sqrt(psd * count * F_REF / 4)
    spectrum = amplitude * (generator.standard_normal(f.size) + 1j * generator.standard_normal(f.size))
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)


def white_noise(sources, count, generator):
    """Cycle averages of white fractional-frequency noise: h0 / (2 T) of variance each, drawn independently."""
    h0 = sum(source.psd[0] for source in sources)
    return generator.standard_normal(count) * math.sqrt(h0 / (2 * T_REF))


class NoiseStream:
    """Fractional frequency a reference cycle at a time, made in blocks of independent draws."""

    BLOCK = 1 << 17

    def __init__(self, sources, seed):
        self.white = [source for source in sources if source.white]
        self.colored = [source for source in sources if not source.white]
        self.generator = np.random.default_rng(seed)
        self.values = np.zeros(0)
        self.index = 0

    def next(self):
        if self.index == self.values.size:
            self.values = np.zeros(self.BLOCK)
            if self.white:
                self.values += white_noise(self.white, self.BLOCK, self.generator)
            if self.colored:
                self.values += colored_noise(self.colored, self.BLOCK, self.generator)
            self.index = 0
        value = self.values[self.index]
        self.index += 1
        return value


# PLANT

def tone_offsets(tones, edge):
    """Reference edge offset in seconds at an edge, for tones [(frequency, amplitude, phase)]."""
    return sum(amplitude * math.sin(2 * math.pi * frequency * edge * T_REF + phase)
               for frequency, amplitude, phase in tones)


class Plant:
    """Bias, DCO, divider and TDC between two reference edges.

    The codes that the logic registers at an edge reach the DACs at the next load of the divider, with
    the fine word taken as its mean over the divider cycle. The ring's frequency follows the DACs' target
    through the starve node's pole. step() takes the codes registered at this edge and returns the TDC
    word and ready as the logic sees them at the next edge: the word captured at this edge.
    """

    def __init__(self, parameters, seed=0, noise=True, start_phase=None, tones=(), drift=None):
        self.parameters = parameters
        self.dco = Dco(parameters)
        self.tdc = Tdc(parameters)
        self.noise = NoiseStream(parameters.sources, seed) if noise and parameters.sources else None
        self.tones = list(tones)
        self.drift = drift or (lambda edge: 1.0)
        generator = np.random.default_rng(seed + 7919)
        self.edge = 0
        self.psi = float(generator.uniform(0, N_TABLE)) if start_phase is None else float(start_phase)
        self.n_divider = N_TABLE
        self.n_next = N_TABLE
        self.frequency = 0.0
        self.target = 0.0
        self.latched = None     # codes in the DAC latches: (band, fine value)
        self.pending = None     # codes the logic holds for the next load
        self.bias_since = None
        self.enabled_since = None
        self.running = False
        self.captured = 0
        self.excess = 0.0       # noise phase, DCO cycles

    # TIME AND PHASE

    def _phase_over(self, duration):
        """DCO cycles gained over duration with the present target, and the frequency at its end."""
        tau = self.parameters.tau
        decay = math.exp(-duration / tau)
        gained = self.target * duration + (self.frequency - self.target) * tau * (1 - decay)
        return gained, self.target + (self.frequency - self.target) * decay

    def _time_to(self, cycles):
        """Time for the phase to gain cycles, by Newton's method from the present frequency."""
        t = cycles / max(self.frequency, self.target, 1.0)
        for _ in range(40):
            gained, frequency = self._phase_over(t)
            step = (gained - cycles) / max(frequency, 1.0)
            t = max(t - step, 0.0)
            if abs(step) < 1e-18:
                break
        return t

    def _target_of(self, codes, edge):
        if codes is None or not self.running:
            return 0.0
        band, value = codes
        return self.dco.frequency(band, value) * self.drift(edge)

    def _advance(self, duration):
        gained, self.frequency = self._phase_over(duration)
        self.psi += gained

    # ONE REFERENCE CYCLE

    def step(self, outputs):
        parameters = self.parameters
        start = self.edge * T_REF
        n_request = logic.RATIO[outputs.nsel]

        # bias and ring enables
        if outputs.bias_en and self.bias_since is None:
            self.bias_since = start
        elif not outputs.bias_en:
            self.bias_since = None
        if outputs.dco_en and self.enabled_since is None:
            self.enabled_since = start
        elif not outputs.dco_en:
            self.enabled_since = None
            self.running = False
            self.frequency = self.target = 0.0
        self.pending = (outputs.band, fine_value(parameters, outputs.th, outputs.m, outputs.j, outputs.u, n_request))
        self.n_next = n_request

        # events to the next edge: ring start, loads and wraps
        elapsed = 0.0
        while elapsed < T_REF:
            left = T_REF - elapsed
            if not self.running:
                if self.enabled_since is not None and start + elapsed >= self.enabled_since + parameters.ring_start - 1e-15:
                    self.running = True
                    self.latched = self.pending
                    self.target = self.frequency = self._target_of(self.latched, self.edge)
                    continue
                if self.enabled_since is not None:
                    wait = self.enabled_since + parameters.ring_start - start - elapsed
                    if wait < left:
                        elapsed += max(wait, 0.0)
                        continue
                break
            load = self.n_divider - LOAD_POINT
            to_load = (load - self.psi) if self.psi < load else None
            event = to_load if to_load is not None else self.n_divider - self.psi
            gained, frequency = self._phase_over(left)
            if gained < event:
                self.psi += gained
                self.frequency = frequency
                break
            t = self._time_to(event)
            self._advance(t)
            elapsed += t
            if to_load is not None:
                self.psi = load
                self.latched = self.pending
                self.target = self._target_of(self.latched, self.edge)
            else:
                self.psi = 0.0
                self.n_divider = self.n_next

        # noise accumulated over the cycle
        self.edge += 1
        if self.running and self.noise is not None:
            shift = self.frequency * T_REF * self.noise.next()
            self.excess += shift
            self.psi += shift
            while self.psi >= self.n_divider:
                self.psi -= self.n_divider
                self.n_divider = self.n_next
            while self.psi < 0:
                self.psi += self.n_divider

        # TDC at the next edge
        sampled = self.psi + self.frequency * tone_offsets(self.tones, self.edge)
        word = self.tdc.word(sampled % self.n_divider, self.n_divider, self.running)
        q, self.captured = self.captured, word
        return q, self.ready()

    def ready(self):
        now = self.edge * T_REF
        return int(self.bias_since is not None and now >= self.bias_since + self.parameters.ready_time)

    def error_seconds(self):
        """How late the DCO's edges lie against the lock point, in seconds at the present frequency."""
        n = self.n_divider
        offset = (self.psi - (n // 2 + LOCK_POINT) + n / 2) % n - n / 2
        return -offset / max(self.frequency, 1.0)


# CLOSED LOOP

def apb_write(index, data):
    return dict(psel=1, penable=1, pwrite=1, paddr=index << 2, pwdata=data)


@dataclass
class Record:
    n: int
    lock: np.ndarray
    lol: np.ndarray
    cal_fail: np.ndarray
    tracking: np.ndarray
    state: np.ndarray
    theta: np.ndarray
    edge: np.ndarray        # reference edge of each entry
    error: np.ndarray       # output edge lateness against the reference, seconds
    fine: np.ndarray
    band: np.ndarray
    p: np.ndarray
    tones: list

    def first(self, flags):
        found = np.flatnonzero(flags)
        return int(found[0]) if found.size else None

    def __add__(self, other):
        joined = {name: np.concatenate([getattr(self, name), getattr(other, name)])
                  for name in RECORD_FIELDS}
        return Record(self.n, tones=other.tones, **joined)


RECORD_FIELDS = ("lock", "lol", "cal_fail", "tracking", "state", "theta", "edge", "error", "fine", "band", "p")


class Loop:
    """plevane_ctrl's cycle model around the plant, from reset.

    Cycle 0 holds rst_n low. CTRL is written with the requested ratio on cycle 3, while the sequence
    waits for the bias, which restarts it in BIAS_WAIT at that ratio.
    """

    def __init__(self, parameters, n, seed=0, noise=True, start_phase=None, tones=(), tones_from=None, drift=None):
        self.n = n
        self.parameters = parameters
        self.plant = Plant(parameters.for_ratio(n), seed, noise, start_phase, (), drift)
        self.controller = logic.Controller()
        # The plant needs only the registered outputs, which are what outputs() gives while neither open
        # loop nor overrides is set. Reading them directly saves a second evaluation of the logic a cycle.
        self.controller.outputs = self._registered
        self.all_tones = list(tones)
        self.tones_from = tones_from
        self.q, self.ready = 0, 0
        self.cycle = 0

    def _registered(self, inputs):
        controller = self.controller
        if controller.regs.open_loop or controller.regs.overrides or inputs.force:
            return logic.Controller.outputs(controller, inputs)
        return logic.Outputs(band=controller.band_q, th=controller.th_q, m=controller.m_q, j=controller.j_q,
                             u=controller.u_q, nsel=controller.nsel_q, dco_en=controller.dco_en_q,
                             bias_en=controller.bias_en_q, lock=controller.lock, lol=controller.lol,
                             cal_fail=controller.cal_fail, tracking=controller.tracking, theta=controller.theta)

    def clock(self, **bus):
        rst_n = int(self.cycle > 0)
        if self.cycle == 3 and self.n != 16:
            bus = dict(apb_write(logic.CTRL, 1 | NSEL[self.n] << 1), **bus)
        inputs = logic.Inputs(rst_n=rst_n, ready=self.ready, q=self.q, **bus)
        if rst_n:
            outputs = self.controller.clock(inputs)
        else:
            self.controller.reset()
            outputs = self.controller.outputs(inputs)
        self.q, self.ready = self.plant.step(outputs)
        self.cycle += 1
        return outputs

    def run(self, cycles, stop=None):
        n = cycles
        record = dict(edge=np.zeros(n, np.int64), lock=np.zeros(n, bool), lol=np.zeros(n, bool), cal_fail=np.zeros(n, bool),
                      tracking=np.zeros(n, bool), state=np.zeros(n, np.int8), theta=np.zeros(n, np.int16),
                      error=np.zeros(n), fine=np.zeros(n), band=np.zeros(n, np.int16), p=np.zeros(n, np.int8))
        count = 0
        for index in range(cycles):
            if self.tones_from is not None and self.cycle == self.tones_from:
                self.plant.tones = self.all_tones
            outputs = self.clock()
            controller = self.controller
            record["lock"][index] = outputs.lock
            record["lol"][index] = outputs.lol
            record["cal_fail"][index] = outputs.cal_fail
            record["tracking"][index] = outputs.tracking
            record["state"][index] = controller.state
            record["theta"][index] = outputs.theta
            record["edge"][index] = self.plant.edge
            record["error"][index] = self.plant.error_seconds()
            record["fine"][index] = controller.integrator / (1 << logic.FRACTION_BITS)
            record["band"][index] = outputs.band
            record["p"][index] = controller.design["p"]
            count = index + 1
            if stop is not None and stop(outputs, controller):
                break
        return Record(self.n, tones=self.plant.tones, **{key: value[:count] for key, value in record.items()})


# TONES AND SPECTRA

def probe_tones(frequencies, amplitude, cycles, seed=0):
    """Tones near the frequencies asked that complete whole periods in cycles, each with its own phase."""
    generator = np.random.default_rng(seed)
    window = cycles * T_REF
    bins = [max(1, round(f * window)) for f in frequencies]
    if len(set(bins)) != len(bins):
        raise ValueError(f"{cycles} cycles cannot hold the tones {frequencies} apart")
    return [(b / window, amplitude, float(generator.uniform(0, 2 * math.pi))) for b in bins]


def demodulate(samples, edges, frequency):
    """Complex amplitude of a tone in samples taken at the given reference edges."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or np.isnan(samples).any():
        raise ValueError("samples for demodulation are empty or hold NaN")
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * np.asarray(edges) * T_REF))


def tone_gains(error, edges, tones):
    """The output's component at each tone over the reference's own, as complex gains."""
    gains = []
    for frequency, amplitude, phase in tones:
        reference = amplitude * np.sin(2 * math.pi * frequency * np.asarray(edges) * T_REF + phase)
        gains.append(demodulate(error, edges, frequency) / demodulate(reference, edges, frequency))
    return np.array(gains)


def remove_tones(error, edges, tones):
    """error less a least-squares sine and cosine at each tone."""
    edges = np.asarray(edges)
    residual = np.asarray(error, dtype=float) - np.mean(error)
    for frequency, _, _ in tones:
        angle = 2 * math.pi * frequency * edges * T_REF
        basis = np.column_stack([np.cos(angle), np.sin(angle)])
        weights, *_ = np.linalg.lstsq(basis, residual, rcond=None)
        residual = residual - basis @ weights
    return residual


def bandwidth(frequencies, gains_db):
    """Frequency where the gain first falls through -3 dB, interpolated in dB against log f."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.size < 2 or np.isnan(frequencies).any() or np.isnan(gains_db).any():
        raise ValueError("bandwidth needs two or more finite gains")
    order = np.argsort(frequencies)
    frequencies, gains_db = frequencies[order], gains_db[order]
    if gains_db[0] < -3:
        raise ValueError(f"the gain is already {gains_db[0]:.2f} dB at the lowest tone")
    below = np.flatnonzero(gains_db < -3)
    if below.size == 0:
        raise ValueError(f"the gain stays above -3 dB up to {frequencies[-1]:.3g} Hz")
    i = below[0]
    share = (gains_db[i - 1] + 3) / (gains_db[i - 1] - gains_db[i])
    return float(np.exp(np.log(frequencies[i - 1]) + share * np.log(frequencies[i] / frequencies[i - 1])))


def peaking(gains_db):
    """Largest gain in dB, taken as 0 dB where every tone lies below the gain of 1 at DC."""
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.size == 0 or np.isnan(gains_db).any():
        raise ValueError("peaking needs finite gains")
    return max(0.0, float(gains_db.max()))


JITTER_LOW, JITTER_HIGH = 1e4, 25e6


def phase_spectrum(error, segment=1 << 15):
    """One-sided PSD of the output's lateness sampled at each reference edge, s^2/Hz."""
    error = np.asarray(error, dtype=float)
    if np.isnan(error).any():
        raise ValueError("the phase record holds NaN")
    if error.size < segment:
        raise ValueError(f"{error.size} samples are fewer than one segment of {segment}")
    return signal.welch(error, fs=F_REF, window="hann", nperseg=segment, detrend="constant")


def integrated_jitter(error, low=JITTER_LOW, high=JITTER_HIGH, segment=1 << 15):
    """rms lateness from low to high, integrated over the Welch spectrum."""
    f, psd = phase_spectrum(error, segment)
    if f[1] > low / 2:
        raise ValueError(f"a segment of {segment} resolves {f[1]:.3g} Hz, too coarse for {low:.3g} Hz")
    inside = (f >= low) & (f <= high)
    return float(math.sqrt(np.trapezoid(psd[inside], f[inside])))


# RUNS IN LOCK

PROBE_FREQUENCIES = (1e5, 2e5, 3.5e5, 5e5, 7e5, 1e6, 1.4e6, 2e6, 3e6, 4.5e6, 7e6)
PROBE_AMPLITUDE = 1.5e-12      # well under the phase error, and far over the noise in a tone's bin
LOCK_LIMIT = 1000                                          # reference cycles from reset
GAIN_SETTLE = logic.BB_WARMUP + logic.BB_WINDOW + 400      # until the first bang-bang gain measurement


class LoopError(RuntimeError):
    pass


@dataclass
class LoopFigures:
    n: int
    lock_cycle: int
    jitter: float            # s rms, 10 kHz to 25 MHz
    bandwidth: float         # Hz
    peaking: float           # dB
    gains: np.ndarray        # complex closed-loop gain at each tone
    frequencies: np.ndarray
    sigma: float             # s rms of the sampled phase error in lock, without tones
    p: int
    integral_step: float     # LSB a cycle
    record: Record
    remark: str = ""         # why a figure is NaN


def lock_cycle(parameters, n, seed=0, start_phase=None):
    """Reference cycles from reset to lock, or None."""
    loop = Loop(parameters, n, seed, start_phase=start_phase)
    record = loop.run(LOCK_LIMIT, stop=lambda outputs, controller: outputs.lock or outputs.cal_fail)
    return record.first(record.lock)


def tracking_figures(parameters, n, seed=1, cycles=1 << 17, amplitude=PROBE_AMPLITUDE,
                     frequencies=PROBE_FREQUENCIES):
    """Lock from reset, wait for the first bang-bang gain measurement, then probe with reference tones:
    closed-loop gains, bandwidth and peaking from the tones, and jitter from what is left."""
    loop = Loop(parameters, n, seed)
    head = loop.run(LOCK_LIMIT, stop=lambda outputs, controller: outputs.lock or outputs.cal_fail)
    locked = head.first(head.lock)
    if locked is None:
        raise LoopError(f"no lock at N = {n} within {LOCK_LIMIT} cycles (cal_fail {bool(head.cal_fail.any())})")
    settle = loop.run(GAIN_SETTLE)
    tones = probe_tones(frequencies, amplitude, cycles, seed)
    loop.plant.tones = tones
    body = loop.run(cycles)
    if settle.lol.any() or body.lol.any() or not body.lock.all():
        raise LoopError(f"lock lost at N = {n} in the run")
    gains = tone_gains(body.error, body.edge, tones)
    decibels = 20 * np.log10(np.abs(gains))
    kit = loop.controller.design["kit_m"] << loop.controller.design["kit_e"]
    # A gain that never falls through -3 dB within the tones, or already lies below it at the first, leaves
    # the bandwidth unmeasured, and only that figure is NaN.
    try:
        measured, remark = bandwidth([tone[0] for tone in tones], decibels), ""
    except ValueError as reason:
        measured, remark = math.nan, f"bandwidth at N = {n} not measured: {reason}"
    return LoopFigures(
        n=n, lock_cycle=locked, jitter=integrated_jitter(remove_tones(body.error, body.edge, tones)),
        bandwidth=measured, peaking=peaking(decibels), gains=gains,
        frequencies=np.array([tone[0] for tone in tones]), sigma=float(np.std(settle.error[-(1 << 14):])),
        p=int(loop.controller.design["p"]), integral_step=kit / (1 << logic.FRACTION_BITS), record=head + body,
        remark=remark)


def place_lock_code(parameters, n, code):
    """The band table scaled so that the search ends in a band whose fine word code puts the DCO at
    N fref, with every band keeping its own ratios."""
    dco = Dco(parameters)
    target = n * F_REF
    middle = np.array([dco.frequency(band, dco.value_of_word(128, n)) for band in range(BANDS)])
    x = dco.value_of_word(int(math.floor(code)), n)
    x += (code - math.floor(code)) * (dco.value_of_word(int(math.floor(code)) + 1, n) - x)
    best = None
    for band in range(BANDS - 1):
        scale = target / dco.frequency(band, x)
        if scale * middle[band] <= target < scale * middle[band + 1]:
            if best is None or abs(scale - 1) < abs(best - 1):
                best = scale
    if best is None:
        raise LoopError(f"no band can hold the lock code {code} at N = {n}")
    return replace(parameters, band_low=[f * best for f in parameters.band_low],
                   band_high=[f * best for f in parameters.band_high])


# LINEAR LOOP
# The tracking gear with its sign detector taken as a gain of sqrt(2/pi) / sigma. A code set at an edge
# loads W/N of a cycle later and reaches the ring through the starve node's pole, and the logic reads at
# each edge the phase of the edge before.

def code_increments(tau, delay, count=400):
    """Seconds of phase gained in each reference cycle by one unit of frequency held for one cycle
    from delay (a share of the cycle) after edge 0, through the pole tau."""
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - tau * (1 - np.exp(-t / tau))

    def held(t):
        return ramp(t - delay * T_REF) - ramp(t - (delay + 1) * T_REF)
    edges = np.arange(count + 1) * T_REF
    return np.diff(held(edges))


def load_delay(n):
    """Share of a reference cycle from the lock point to the DACs' load."""
    return ((n - LOAD_POINT) - (n // 2 + LOCK_POINT)) / n


def linear_tracking(parameters, n, p, integral_step, sigma, frequencies, band=None, value=None):
    """Closed-loop gain from the reference's phase to the output's, at the given frequencies."""
    dco = Dco(parameters)
    if band is None:
        band, word = dco.word_for(n * F_REF, n)
        value = dco.value_of_word(int(word), n)
    gain_hz = dco.lsb_hz(band, value)
    proportional = p * parameters.quarter_lsb / n
    integral = integral_step * parameters.trim_lsb
    detector = math.sqrt(2 / math.pi) / sigma
    steps = code_increments(parameters.tau, load_delay(n))
    z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) * T_REF)
    plant = sum(step * z ** -index for index, step in enumerate(steps))
    controller = detector * (proportional + integral / (1 - 1 / z)) / z
    loop = gain_hz / (n * F_REF) * plant * controller / (z - 1)
    return loop / (1 + loop)


def response_figures(frequencies, response):
    """(bandwidth, peaking) of a closed-loop response on a fine grid."""
    decibels = 20 * np.log10(np.abs(response))
    return bandwidth(frequencies, decibels), peaking(decibels)


def tracking_integral(p, n):
    """The tracking gear's integral step for p, in LSB a cycle, as the logic rounds it."""
    mantissa, exponent = logic.integral_step(p, n)
    return (mantissa << exponent) / (1 << logic.FRACTION_BITS)


@dataclass
class LinearJitter:
    n: int
    bandwidth: float         # Hz, the target that sets the detector's gain
    peaking: float           # dB
    sigma: float             # s rms, the phase error that gives the detector that gain at p
    error: float             # s rms, the phase error that the sources leave from 1 kHz to fref/2
    groups: dict             # s rms of each source group from JITTER_LOW to JITTER_HIGH

    @property
    def jitter(self):
        return math.sqrt(sum(value ** 2 for value in self.groups.values()))


def linear_jitter(parameters, n, target, p=None):
    """Each source group's jitter behind the linear tracking loop whose detector gain puts its -3 dB point
    at target, with p at logic.P_MAX and the logic's integral step for it.

    A bang-bang detector has the gain sqrt(2/pi)/sigma only where sigma is the rms of the error it sees,
    so the loop reaches target at this p only while error stays at or below sigma.
    """
    p = logic.P_MAX if p is None else p
    parameters = parameters.for_ratio(n)
    if not parameters.sources:
        raise ValueError(f"no noise sources at N = {n}")
    integral = tracking_integral(p, n)
    grid = np.geomspace(1e4, F_REF / 2, 600)

    def reached(sigma):
        decibels = 20 * np.log10(np.abs(linear_tracking(parameters, n, p, integral, sigma, grid)))
        below = np.flatnonzero(decibels < -3)
        return grid[below[0]] if below.size else math.inf

    low, high = 1e-13, 1e-9
    if not (target < grid[-1] / 2 and reached(low) > target > reached(high)):
        raise ValueError(f"no detector gain gives {target:.3g} Hz at N = {n} and p = {p}")
    for _ in range(30):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if reached(middle) > target else (low, middle)
    sigma = math.sqrt(low * high)
    _, peak = response_figures(grid, linear_tracking(parameters, n, p, integral, sigma, grid))

    f = np.geomspace(1e3, F_REF / 2, 3000)
    weight = np.abs(1 - linear_tracking(parameters, n, p, integral, sigma, f)) ** 2 / (2 * math.pi * f) ** 2
    inside = (f >= JITTER_LOW) & (f <= JITTER_HIGH)

    def rms(group, band):
        psd = sum(source(f[band]) for source in parameters.sources if group in (None, source.group))
        return math.sqrt(np.trapezoid(psd * weight[band], f[band]))

    groups = {group: rms(group, inside) for group in sorted({source.group for source in parameters.sources})}
    return LinearJitter(n, target, peak, sigma, rms(None, f > 0), groups)


def pwm_spur(parameters, n=16, k=4):
    """Reference spur in dBc of the PWM unit's window at fine word 8t + k, with the trims' windows at their
    offset and the quarter cell at rest, through the starve node's pole. The DCO gain is the band's at
    the middle of its range."""
    m = logic.m_of(k, n)
    j = logic.TRIM_OFFSET + n * k - 8 * m
    dco = Dco(parameters)
    band, word = dco.word_for(n * F_REF, n)
    gain_hz = dco.lsb_hz(band, dco.value_of_word(int(word), n))
    windows = [(parameters.pwm_lsb, m), (parameters.trim_lsb, (j + 1) // 2), (parameters.trim_lsb, j // 2),
               (parameters.quarter_lsb, n // 2)]
    # fundamental of each window starting at the load, a window of c cycles of N
    fundamental = sum(lsb * (1 - np.exp(-2j * math.pi * cycles / n)) / (2j * math.pi) for lsb, cycles in windows)
    deviation = 2 * abs(fundamental) * gain_hz / abs(1 + 2j * math.pi * F_REF * parameters.tau)
    return 20 * math.log10(deviation / F_REF / 2)
