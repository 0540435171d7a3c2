from dataclasses import dataclass

RATIO = {0: 12, 1: 14, 2: 16, 3: 16}
FRACTION_BITS = 16            # integrator and word format 8.16, in fine LSB
WORD_MAX = (1 << 24) - 1
GAIN_SHIFT = 8                # acquisition gains are in 1/256 LSB per phase unit
LOCK_OFFSET = 14              # lock point in T/32 after p0 rises, tau_s before p4
TRIM_OFFSET = 8
SHIFT_WINDOW = 1
SHIFT_CYCLES = 16
LOCK_WINDOW = 1
LOCK_CYCLES = 32
PROPORTIONAL_MAX = 4


# TDC DECODE

def slot_code(slot):
    """Phases p0..p7 as sampled in the middle of slot i: p(i) to p(i-3) high."""
    return sum(1 << ((slot - back) % 8) for back in range(4))


def find_slot(phases):
    """Nearest slot code in Hamming distance, then a 1-to-0 edge at p(i), then the lowest i."""
    def rank(slot):
        agreement = 8 - bin(phases ^ slot_code(slot)).count("1")
        edge = (phases >> slot) & 1 == 1 and (phases >> ((slot + 1) % 8)) & 1 == 0
        return agreement, edge, -slot
    return max(range(8), key=rank)


def slot_centre(slot, split):
    if slot == 3:
        return 15 if split else 13
    return 4 * slot + 2


def decode(q, n):
    """Slot, split bit, whole cycle and phase error theta (T/32) of one TDC word."""
    phases = q & 0xFF
    split = (q >> 8) & 1
    state = (q >> 9) & 0xF
    state4 = (q >> 13) & 0xF
    slot = find_slot(phases)

    cycle = (state4 + 1) % n if slot < 4 else state
    phi = 32 * cycle + slot_centre(slot, split)
    phi_lock = 32 * (n // 2) + LOCK_OFFSET
    theta = (phi - phi_lock + 16 * n) % (32 * n) - 16 * n
    return slot, split, cycle, theta


def decode_theta(q, n):
    return decode(q, n)[3]


# FINE MAP

def m_of(k, n):
    return (k * n + 4) >> 3


def j_of(fraction, k, n, step=0):
    """Trim count for a 16-bit integrator fraction, with the tracking step of +-p."""
    j = TRIM_OFFSET + ((n * fraction) >> FRACTION_BITS) + (n * k - 8 * m_of(k, n)) + step
    return min(max(j, 0), 2 * n, 31)


def fine_map(word, n, step=0):
    """(th, m, j) for an 8.16 word: F = 8t + k, th has t units on from th0."""
    fine = word >> FRACTION_BITS
    fraction = word & ((1 << FRACTION_BITS) - 1)
    t, k = fine >> 3, fine & 7
    return (1 << t) - 1, m_of(k, n), j_of(fraction, k, n, step)


# LOOP FILTER

@dataclass(frozen=True)
class Gains:
    kp_m: int = 0             # acquisition gains M * 2^E in 1/256 LSB per T/32
    kp_e: int = 0
    ki_m: int = 0
    ki_e: int = 0
    p: int = 0                # tracking step in trim counts
    kit_m: int = 0            # tracking integral step M * 2^E in 2^-16 LSB
    kit_e: int = 0

    @property
    def kp(self):
        return self.kp_m << self.kp_e

    @property
    def ki(self):
        return self.ki_m << self.ki_e

    @property
    def kit(self):
        return self.kit_m << self.kit_e

    @property
    def proportional(self):
        return min(self.p, PROPORTIONAL_MAX)


@dataclass(frozen=True)
class FilterState:
    integrator: int = 0       # 8.16
    tracking: bool = False
    count: int = 0            # consecutive cycles inside the window of the gear
    total: int = 0            # sum of V over those cycles, acquisition only


def saturate(value):
    return min(max(value, 0), WORD_MAX)


def filter_step(state, theta, gains):
    """One reference cycle: returns (word, trim step, next state, settled).

    theta > 0 means the DCO is ahead, so the word falls. The word of the cycle in which the gear shifts
    is still the acquisition gear's V, and the integrator is loaded with the mean of the 16 values of V.
    """
    if not state.tracking:
        word = saturate(state.integrator - ((gains.kp * theta) << GAIN_SHIFT))
        integrator = saturate(state.integrator - ((gains.ki * theta) << GAIN_SHIFT))
        if abs(theta) > SHIFT_WINDOW:
            return word, 0, FilterState(integrator), False
        if state.count == SHIFT_CYCLES - 1:
            mean = (state.total + word) >> 4
            return word, 0, FilterState(mean, tracking=True), False
        return word, 0, FilterState(integrator, False, state.count + 1, state.total + word), False

    direction = 1 if theta < 0 else -1
    word = state.integrator
    integrator = saturate(state.integrator + direction * gains.kit)
    near = abs(theta) <= LOCK_WINDOW
    settled = near and state.count == LOCK_CYCLES - 1
    count = min(state.count + 1, LOCK_CYCLES - 1) if near else 0
    next_state = FilterState(integrator, True, count, 0)
    return word, direction * gains.proportional, next_state, settled


# CONTROLLER

IDLE, BIAS_WAIT, BAND_SEARCH, GAIN_TRIM, ACQUIRE, TRACK = range(6)


@dataclass(frozen=True)
class Inputs:
    q: int = 0
    nsel: int = 0
    ovr_en: int = 0
    open_loop: int = 0
    ovr_band: int = 0
    ovr_fine: int = 0
    gains: Gains = Gains()


@dataclass(frozen=True)
class Outputs:
    band: int = 0
    th: int = 0
    m: int = 0
    j: int = 0
    nsel_out: int = 2
    dco_en: int = 0
    bias_en: int = 0
    tracking: int = 0
    lock: int = 0
    theta: int = 0


class Controller:
    """Cycle model of plevane_ctrl: clock() takes the inputs seen at a rising edge of clk and returns
    the registered outputs just after it."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = IDLE
        self.filter = FilterState()
        self.gains = Gains()
        self.outputs = Outputs()
        return self.outputs

    def clock(self, inputs):
        n = RATIO[self.outputs.nsel_out]
        theta = decode_theta(inputs.q, n)
        preset = self.state == IDLE

        # filter
        if preset:
            word, step = inputs.ovr_fine << FRACTION_BITS, 0
            self.filter = FilterState(word)
            settled = shift = False
        else:
            word, step, self.filter, settled = filter_step(self.filter, theta, self.gains)
            shift = self.state == ACQUIRE and self.filter.tracking

        # sequencer
        if not inputs.ovr_en or inputs.open_loop:
            state = IDLE
        elif self.state == IDLE:
            state = ACQUIRE
        elif self.state == ACQUIRE:
            state = TRACK if shift else ACQUIRE
        elif self.state == TRACK:
            state = TRACK
        else:
            state = IDLE
        if preset:
            self.gains = inputs.gains

        th, m, j = fine_map(word, n, step)
        tracking = state == TRACK
        lock = tracking and (self.outputs.lock or settled)
        self.state = state
        if inputs.open_loop:
            th, m, j = fine_map(inputs.ovr_fine << FRACTION_BITS, n)
        self.outputs = Outputs(
            band=inputs.ovr_band, th=th, m=m, j=j, nsel_out=2 if inputs.nsel == 3 else inputs.nsel,
            dco_en=1, bias_en=1, tracking=int(tracking), lock=int(lock), theta=theta)
        return self.outputs
