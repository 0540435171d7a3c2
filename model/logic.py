from dataclasses import dataclass, replace

RATIO = {0: 12, 1: 14, 2: 16, 3: 16}
FRACTION_BITS = 16            # integrator and word format 8.16, in fine LSB
WORD_MAX = (1 << 24) - 1
GAIN_SHIFT = 4                # acquisition gains are in 2^-12 LSB per phase unit
LOCK_OFFSET = 14              # lock point in T/32 after p0 rises, tau_s before p4
TRIM_OFFSET = 8
SHIFT_WINDOW = 1
SHIFT_CYCLES = 16
LOCK_WINDOW = 1
LOCK_CYCLES = 32
LOL_LIMIT = 8                 # T/4
LOL_CYCLES = 8

# SEQUENCE
SEARCH_FINE = 128
TRIM_STEP = 64
SEARCH_CYCLES = 8
FINAL_CYCLES = 20             # the search's last two steps, 16 measuring cycles
TRIM_CYCLES = 36
SETTLE_CYCLES = 4
DISCARD_CYCLES = 2
DESIGN_CYCLES = 18
ACQUIRE_TIMEOUT = 200
HOP_CYCLES = 32               # at least, in the acquisition gear
HOP_LIMIT = 200
HOP_KI_SHIFT = 1              # Ki twice as large for a hop's first 16 cycles
WIDE_SHIFT = 3                # tracking integral step 8 times larger for |theta| > 1
SHIFT_CHANGES = 3             # sign changes in a gear-shift window
BOOST = 3                     # tracking integral step 8 times larger at entry
BOOST_CYCLES = 16             # for each halving
RELEASE_CYCLES = 16           # the ring's release, ring_start of 0.14 to 0.27 us, before the search
SEARCH_START = 32             # first trial band: the search covers bands 0 to 63
SEARCH_BITS = 5
HOP_LOW = 32
HOP_HIGH = 224
STEP_RESET = 48

# GAIN DESIGN
GAIN_NUMERATOR = 3019899      # 0.18 * 2^24: Kp = 0.18 / Kdco in 2^-12 LSB per T/32, Kdco = K / 4096
KI_SHIFT = 4                  # Ki = Kp / 16
K_EXPECTED = {12: 393, 14: 459, 16: 524}
P_START = {12: 35, 14: 38, 16: 40}   # peaking within 1.5 dB at each corner on the model bench's seed, not on every seed
INTEGRAL_RATIO = {12: 85, 14: 73, 16: 64}   # round(1024 / N): integral step p / (4 N) / 64 LSB
COUNT_WORD = {12: 5462, 14: 4682, 16: 4096}  # ceil(2^16 / N): one trim count in the word's fraction

# BANG-BANG GAIN
BB_WINDOW = 32768
BB_WARMUP = 5
BB_NUMERATOR = 2737           # M R g / 2 for R = 1.92 and g = 0.087, to be multiplied by the dither
P_MAX = 63
LFSR_SEED = 0x7FFF

# STATES
IDLE, BIAS_WAIT, SEARCH, CHECK, RATIO_CHANGE, TRIM_UP, TRIM_DOWN, DESIGN, ACQUIRE, TRACK, HOP, FAIL, RELEASE = range(13)
STATE_NAMES = ["IDLE", "BIAS_WAIT", "SEARCH", "CHECK", "RATIO", "TRIM_UP", "TRIM_DOWN", "DESIGN", "ACQUIRE",
               "TRACK", "HOP", "FAIL", "RELEASE"]

# REGISTER MAP
CTRL, BAND, FINE, GAIN0, GAIN1, STATUS, KMEAS, PHERR = range(8)
GAIN0_RESET = (4 << 12) | (11 << 8) | (9 << 4) | 11
GAIN1_RESET = (6 << 12) | (9 << 8) | 36


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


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


def split_step(step, n):
    """Quarter-cell count u and trim step for a proportional step in quarter counts."""
    half = n // 2
    excess = max(abs(step) - half, 0)
    trim_step = (excess + 3) >> 2
    if step < 0:
        trim_step = -trim_step
    return half + step - 4 * trim_step, trim_step


def j_of(fraction, k, n, trim_step=0):
    """Trim count for a 16-bit word fraction and the trim part of the proportional step."""
    j = TRIM_OFFSET + ((n * fraction) >> FRACTION_BITS) + (n * k - 8 * m_of(k, n)) + trim_step
    return min(max(j, 0), 2 * n, 31)


def fine_map(word, n, step=0):
    """(th, m, j, u) for an 8.16 word: F = 8t + k, th has t units on from th0."""
    fine = word >> FRACTION_BITS
    fraction = word & ((1 << FRACTION_BITS) - 1)
    t, k = fine >> 3, fine & 7
    u, trim_step = split_step(step, n)
    return (1 << t) - 1, m_of(k, n), j_of(fraction, k, n, trim_step), u


# ARITHMETIC

def saturate(value):
    return min(max(value, 0), WORD_MAX)


def normalise(value):
    """(mantissa, exponent) with a mantissa of 8..15 rounded half up; values under 16 stay exact."""
    if value < 16:
        return value, 0
    position = value.bit_length() - 4
    rounded = ((value >> (position - 1)) + 1) >> 1
    if rounded == 16:
        return 8, position + 1
    return rounded, position


def gain(mantissa, exponent):
    return mantissa << (exponent + GAIN_SHIFT)


def acquire_fine(integrator, theta, kp_m, kp_e):
    """F that the acquisition gear applies: V = I - Kp theta, rounded to a whole LSB."""
    return min(max((integrator + 32768 - gain(kp_m, kp_e) * theta) >> FRACTION_BITS, 0), 255)


INTEGRAL_LIMIT = 8             # theta into the acquisition gear's integrator, T/4


def integral_next(integrator, theta, ki_m, ki_e):
    limited = max(min(theta, INTEGRAL_LIMIT), -INTEGRAL_LIMIT)
    return saturate(integrator - gain(ki_m, ki_e) * limited)


def tracking_next(integrator, theta, kit):
    """theta is never zero: a negative phase error raises the integrator by kit."""
    return saturate(integrator + kit if theta < 0 else integrator - kit)


def start_word(sum_down, quotient):
    """F = 64 - 128 S- / K with quotient = floor(2^15 |S-| / K)."""
    offset = quotient << 8
    return saturate((64 << 16) + (offset if sum_down < 0 else -offset))


def design_gains(quotient):
    """(kp_m, kp_e, ki_m, ki_e) from floor(GAIN_NUMERATOR / K)."""
    mantissa, exponent = normalise(quotient)
    return mantissa, exponent, mantissa, (exponent - KI_SHIFT) & 15


def p_from_quotient(quotient, n):
    """p from the bang-bang gain measurement, never below its start value."""
    return min(max(quotient, P_START[n]), P_MAX)


def integral_step(p, n):
    """Tracking integral step for p, as a mantissa and exponent in 2^-16 LSB: 1/64 of the step p / (4 N)."""
    return normalise((p * INTEGRAL_RATIO[n] + 2) >> 2)


def integral_step_lsb(p, n):
    """The tracking integral step for p at ratio n, in LSB a cycle, as the logic applies it."""
    mantissa, exponent = integral_step(p, n)
    return (mantissa << exponent) / (1 << FRACTION_BITS)


def dither_of(p):
    """Dither of the tracking step in quarter counts, half of p rounded up."""
    return (p + 1) >> 1


def tracking_word(integrator, step, n):
    """(word, quarter count) of a tracking step: the whole trim counts of the step join the word, so that
    they carry into F, and the quarter cell takes the rest, 0 to 3 quarter counts."""
    counts = step >> 2
    return saturate(integrator + counts * COUNT_WORD[n]), step - 4 * counts


class Divider:
    """Restoring divider, one quotient bit a cycle, saturated on overflow (a zero divisor included)."""

    def __init__(self, quotient_bits):
        self.bits = quotient_bits
        self.quotient = 0
        self.count = 0
        self.remainder = 0
        self.divisor = 0

    @property
    def busy(self):
        return self.count != 0

    def clock(self, start, numerator, denominator):
        if start:
            self.remainder = numerator
            self.divisor = denominator << (self.bits - 1)
            if numerator >= denominator << self.bits:
                self.quotient = (1 << self.bits) - 1
                self.count = 0
            else:
                self.quotient = 0
                self.count = self.bits
        elif self.count:
            bit = int(self.remainder >= self.divisor)
            if bit:
                self.remainder -= self.divisor
            self.quotient = ((self.quotient << 1) | bit) & ((1 << self.bits) - 1)
            self.divisor >>= 1
            self.count -= 1


# REGISTER BLOCK

def mantissa_ok(mantissa):
    return mantissa == 0 or mantissa >= 8


def write_accepted(index, data):
    if index == CTRL:
        return data <= 0x3F and (data >> 1) & 3 != 3
    if index == BAND:
        return data <= 127
    if index == FINE:
        return data <= 255
    if index == GAIN0:
        return (mantissa_ok(data & 15) and (data >> 4) & 15 <= 11 and mantissa_ok((data >> 8) & 15)
                and data >> 12 <= 11)
    if index == GAIN1:
        return data & 0xC0 == 0 and mantissa_ok((data >> 8) & 15)
    if index == STATUS:
        return data & ~0x000A == 0
    return False


@dataclass
class Registers:
    en: int = 1
    nsel: int = 2
    open_loop: int = 0
    overrides: int = 0
    restart: int = 0
    band_override: int = 64
    fine_override: int = 128
    gain0_override: int = GAIN0_RESET
    gain1_override: int = GAIN1_RESET
    refused: int = 0
    clear_lol: int = 0


# Fields that a bench wrapper may force, as the loop bench's wrapper does.
FORCEABLE = ("en", "nsel", "open_loop", "overrides", "band_override", "fine_override", "gain0_override",
             "gain1_override")


@dataclass(frozen=True)
class Inputs:
    rst_n: int = 1
    ready: int = 1
    q: int = 0
    psel: int = 0
    penable: int = 0
    pwrite: int = 0
    paddr: int = 0
    pwdata: int = 0
    force: tuple = ()         # (field, value) pairs held on the register block


@dataclass(frozen=True)
class Outputs:
    band: int = 0
    th: int = 0
    m: int = 0
    j: int = 0
    u: int = 0
    nsel: int = 2
    dco_en: int = 0
    bias_en: int = 0
    lock: int = 0
    lol: int = 0
    cal_fail: int = 0
    tracking: int = 0
    theta: int = 0
    prdata: int = 0
    pready: int = 1
    pslverr: int = 0


# CONTROLLER

class Controller:
    """Cycle model of plevane_ctrl. clock(inputs) takes the inputs seen at a rising edge of clk and
    returns the outputs just after it, and outputs(inputs) gives the outputs for the present state,
    which follow some inputs without a clock. reset() models rst_n low."""

    def __init__(self):
        self.reset()

    # STATE

    def reset(self):
        self.reset_sync = 0
        self.ready_sync = 0
        self.clear()

    def clear(self):
        """The registers behind the synchronized reset."""
        self.regs = Registers()
        self.state = BIAS_WAIT
        self.cycle = 0
        self.window = 0
        self.changes = 0
        self.last_sign = 0
        self.crossed = 0
        self.far_count = 0
        self.bit_index = 0
        self.upper = 0
        self.band_q = SEARCH_START
        self.previous_band = 0
        self.sum = 0
        self.sum_up = 0
        self.previous_sum = 0
        self.band_delta = 0
        self.kmeas = 0
        self.theta_previous = 0
        self.design = dict(kp_m=11, kp_e=9, ki_m=11, ki_e=4, kit_m=9, kit_e=6, p=36)
        self.default_step = STEP_RESET
        self.step_valid = [0] * 16
        self.step_tag = [0] * 16
        self.step_value = [0] * 16
        self.step_up = STEP_RESET
        self.step_down = STEP_RESET
        self.hop_boundary = 0
        self.hop_rising = 0
        self.hop_before = 0
        self.learn = 0
        self.lfsr = LFSR_SEED
        self.dither_history = 0
        self.bb_count = 0
        self.bb_sum = 0
        self.bb_pending = 0
        self.lock = 0
        self.lol = 0
        self.lol_restart = 0
        self.cal_fail = 0
        self.tracking = 0
        self.th_q = 0
        self.m_q = 0
        self.j_q = 0
        self.u_q = 0
        self.nsel_q = 2
        self.dco_en_q = 0
        self.bias_en_q = 0
        self.fine_q = 0
        self.theta = 0
        self.integrator = 0
        self.total = 0
        self.applied = 0
        self.gain_divider = Divider(16)
        self.start_divider = Divider(16)
        self.step_divider = Divider(8)
        self.p_divider = Divider(6)

    def held(self, inputs):
        """The register block as the logic sees it, with forced fields."""
        regs = replace(self.regs)
        for name, value in inputs.force:
            setattr(regs, name, value)
        return regs

    @property
    def reset_n(self):
        return self.reset_sync >> 1 & 1

    # COMBINATIONAL VIEW

    def evaluate(self, inputs):
        """Every combinational value of the present cycle, as a dictionary."""
        regs = self.held(inputs)
        c = dict(regs=regs)
        state = self.state
        ready_s = self.ready_sync >> 1 & 1
        n_request = RATIO[regs.nsel]

        presets = bool(regs.open_loop or (regs.overrides and state == BIAS_WAIT))
        theta = decode_theta(inputs.q, n_request if presets else RATIO[self.nsel_q])
        nsel_port = regs.nsel if presets else self.nsel_q
        n_port = RATIO[nsel_port]
        near = abs(theta) <= 1
        far = abs(theta) > LOL_LIMIT
        difference = theta - self.theta_previous
        delta = difference
        if difference >= 16 * n_port:
            delta -= 32 * n_port
        elif difference < -16 * n_port:
            delta += 32 * n_port
        sum_next = signed(self.sum + delta, 16)

        check = state == CHECK
        measuring = self.cycle >= SETTLE_CYCLES + int(check)
        final_steps = state == SEARCH and self.bit_index <= 1
        step_end = self.cycle == (SEARCH_CYCLES if check else FINAL_CYCLES - 1 if final_steps else SEARCH_CYCLES - 1)
        target = 128 * n_request - 2048
        too_fast = sum_next > (4 * target if final_steps else target)
        # bands 0 to 63 first, then, where that ends in band 63, bands 64 to 127
        if self.upper and self.band_q == 64 and too_fast:
            final_band = 63
        else:
            final_band = self.band_q & ~(1 << self.bit_index) if too_fast else self.band_q
        extend = not self.upper and final_band == 63
        unreachable = too_fast if self.band_q == 0 else sum_next < target
        k_expected = K_EXPECTED[n_request]
        k_valid = 0 <= self.kmeas and 2 * self.kmeas >= k_expected and self.kmeas <= 2 * k_expected

        sign = int(theta > 0)
        changes_next = (self.changes + int(self.window != 0 and sign != self.last_sign)) & 15
        window_open = state == ACQUIRE or (state == HOP and self.cycle >= HOP_CYCLES - SHIFT_CYCLES)
        window_full = window_open and near and self.window == SHIFT_CYCLES - 1
        shift_now = window_full and changes_next >= SHIFT_CHANGES
        if regs.overrides or state != TRACK or self.cycle >= BOOST * BOOST_CYCLES:
            boost = 0
        else:
            boost = BOOST - self.cycle // BOOST_CYCLES
        settled = boost == 0
        timeout = self.cycle == ACQUIRE_TIMEOUT - 1
        lock_now = near and self.window == LOCK_CYCLES - 1 and settled
        rail = self.integrator in (0, WORD_MAX)
        lol_event = not self.lol_restart and (
            (state == TRACK and ((far and self.far_count == LOL_CYCLES - 1) or rail))
            or (state == HOP and self.cycle == HOP_LIMIT - 1))
        fine_now = self.integrator >> 16
        # a hop starts on the cycle after theta changed sign, with the phase near the lock point
        hop_up = (state == TRACK and self.lock and not regs.overrides and self.crossed and fine_now >= HOP_HIGH
                  and self.band_q != 127)
        hop_down = (state == TRACK and self.lock and not regs.overrides and self.crossed and fine_now < HOP_LOW
                    and self.band_q != 0)
        restarting = (not regs.en) or regs.restart or regs.open_loop or self.lol_restart
        hop_start = not restarting and (hop_up or hop_down)

        # sequencer
        state_next = state
        if not regs.en:
            state_next = IDLE
        elif restarting:
            state_next = BIAS_WAIT
        elif state == IDLE:
            state_next = BIAS_WAIT
        elif state == BIAS_WAIT:
            if ready_s:
                state_next = ACQUIRE if regs.overrides else RELEASE
        elif state == RELEASE:
            if self.cycle == RELEASE_CYCLES - 1:
                state_next = SEARCH
        elif state == SEARCH:
            if step_end and self.bit_index == 0 and not extend:
                state_next = CHECK
        elif state == CHECK:
            if step_end:
                state_next = FAIL if unreachable else RATIO_CHANGE
        elif state == RATIO_CHANGE:
            if self.cycle == DISCARD_CYCLES - 1:
                state_next = TRIM_UP
        elif state in (TRIM_UP, TRIM_DOWN):
            if self.cycle == TRIM_CYCLES - 1:
                state_next = TRIM_DOWN if state == TRIM_UP else DESIGN
        elif state == DESIGN:
            if self.cycle == DESIGN_CYCLES - 1:
                state_next = ACQUIRE if k_valid else FAIL
        elif state == ACQUIRE:
            if shift_now:
                state_next = TRACK
            elif timeout:
                state_next = FAIL
        elif state == TRACK:
            if hop_up or hop_down:
                state_next = HOP
        elif state == HOP:
            if shift_now:
                state_next = TRACK

        # divisions
        down_magnitude = abs(self.sum)
        band_delta = self.band_delta
        kmeas = self.kmeas & 0xFFFF
        step_numerator = 0 if band_delta < 0 else (band_delta << 8) + (kmeas >> 1)
        start = start_word(self.sum, self.start_divider.quotient)
        designed = design_gains(self.gain_divider.quotient)
        step_quotient = self.step_divider.quotient

        # bang-bang gain
        track_state = state == TRACK and not restarting and not (hop_up or hop_down)
        dithering = track_state and not regs.overrides
        bb_start = dithering and self.lock and settled and self.bb_count == BB_WARMUP + BB_WINDOW
        bb_denominator = self.bb_sum if self.bb_sum > 0 else 1
        bb_numerator = BB_NUMERATOR * dither_of(self.design["p"]) + (bb_denominator >> 1)

        # gains
        if regs.overrides:
            g0, g1 = regs.gain0_override, regs.gain1_override
            gains = dict(kp_m=g0 & 15, kp_e=g0 >> 4 & 15, ki_m=g0 >> 8 & 15, ki_e=g0 >> 12 & 15,
                         kit_m=g1 >> 8 & 15, kit_e=g1 >> 12 & 15, p=g1 & 63)
        else:
            gains = dict(self.design)
        p_next = P_START[n_request] if state == DESIGN else p_from_quotient(self.p_divider.quotient, n_request)
        kit_normal = integral_step(p_next, n_request)

        # band steps
        def lookup(boundary):
            slot = boundary & 15
            if self.step_valid[slot] and self.step_tag[slot] == boundary >> 4:
                return self.step_value[slot]
            return self.default_step
        step_up_next = lookup(self.band_q)
        step_down_next = lookup((self.band_q - 1) & 127)
        hop_change = (self.hop_before - self.integrator) if self.hop_rising else (self.integrator - self.hop_before)
        if hop_change < 0:
            learned_step = 0
        elif hop_change >= 16744448:
            learned_step = 255
        else:
            learned_step = (hop_change + 32768) >> 16

        # filter control
        fixed_fine = SEARCH_FINE
        if not restarting:
            if state == BIAS_WAIT and ready_s and regs.overrides:
                fixed_fine = regs.fine_override
            elif state == CHECK and not step_end:
                fixed_fine = 0 if self.band_q == 0 else 255
            elif state == RATIO_CHANGE and self.cycle == DISCARD_CYCLES - 1:
                fixed_fine = SEARCH_FINE + TRIM_STEP
            elif state == TRIM_UP:
                fixed_fine = SEARCH_FINE - TRIM_STEP if self.cycle == TRIM_CYCLES - 1 else SEARCH_FINE + TRIM_STEP
            elif state in (TRIM_DOWN, DESIGN):
                fixed_fine = SEARCH_FINE - TRIM_STEP
        load, acquire, track, accumulate, shift = True, False, False, False, False
        load_word = fixed_fine << 16
        if not restarting:
            if state == DESIGN:
                if self.cycle == DESIGN_CYCLES - 1 and k_valid:
                    load_word = start
            elif state in (ACQUIRE, HOP):
                load, acquire, shift = False, True, shift_now
                accumulate = window_open and near and not window_full
            elif state == TRACK:
                if hop_up:
                    load_word = max(self.integrator - (self.step_up << 16), 0)
                elif hop_down:
                    load_word = min(self.integrator + (self.step_down << 16), WORD_MAX)
                else:
                    load, track = False, True
            elif state == FAIL:
                load = False

        # filter
        applied_fine = acquire_fine(self.integrator, theta, gains["kp_m"], gains["kp_e"])
        hop_fast = state == HOP and self.cycle < HOP_CYCLES - SHIFT_CYCLES
        acquire_next = integral_next(self.integrator, theta, gains["ki_m"],
                                     (gains["ki_e"] + HOP_KI_SHIFT) & 15 if hop_fast else gains["ki_e"])
        kit = (gains["kit_m"] << gains["kit_e"]) << boost
        # outside the two bins beside the lock point the tracking gear's integral step is 8 times larger
        wide = track and not near
        track_next = tracking_next(self.integrator, theta, (kit << WIDE_SHIFT) & WORD_MAX if wide else kit)
        word = load_word if load else (applied_fine << 16) if acquire else self.integrator
        total_next = (self.total + self.applied) & 0xFFF
        mean = total_next << 12

        # step: its whole trim counts join the word and the quarter cell takes the rest
        step = 0
        mapped = word
        if track:
            p_track = gains["p"] if settled else min(gains["p"] << 1, P_MAX)
            step = p_track if theta < 0 else -p_track
            if not regs.overrides:
                dither = dither_of(gains["p"])
                step += dither if self.lfsr & 1 else -dither
            mapped, step = tracking_word(self.integrator, step, n_request)

        # outputs
        search_ratio = not regs.overrides and (restarting or state in (IDLE, BIAS_WAIT, RELEASE, SEARCH)
                                               or (state == CHECK and not step_end))
        nsel_next = 2 if search_ratio else regs.nsel
        band_next = self.band_q
        if restarting or state == IDLE or (state == BIAS_WAIT and not (ready_s and regs.overrides)):
            band_next = SEARCH_START
        elif state == BIAS_WAIT:
            band_next = regs.band_override
        elif state == SEARCH and step_end:
            if self.bit_index:
                band_next = final_band | (1 << (self.bit_index - 1))
            else:
                band_next = 96 if extend else final_band
        elif hop_start:
            band_next = self.band_q + 1 if hop_up else self.band_q - 1

        c.update(locals())
        del c["self"]
        return c

    def outputs(self, inputs):
        c = self.evaluate(inputs)
        regs = c["regs"]
        presets = c["presets"]
        if presets:
            th, m, j, u = fine_map(regs.fine_override << 16, c["n_request"])
            band, nsel = regs.band_override, regs.nsel
        else:
            th, m, j, u = self.th_q, self.m_q, self.j_q, self.u_q
            band, nsel = self.band_q, self.nsel_q
        fine_present = regs.fine_override if presets else self.fine_q
        status = (self.lock | self.lol << 1 | self.cal_fail << 2 | regs.refused << 3 | self.tracking << 4
                  | self.state << 8)
        gains = c["gains"]
        gain0_now = gains["kp_m"] | gains["kp_e"] << 4 | gains["ki_m"] << 8 | gains["ki_e"] << 12
        gain1_now = gains["p"] | gains["kit_m"] << 8 | gains["kit_e"] << 12
        index = inputs.paddr >> 2 & 7
        prdata = 0
        if inputs.psel and not inputs.pwrite:
            prdata = [(regs.en | regs.nsel << 1 | regs.open_loop << 4 | regs.overrides << 5),
                      band, fine_present, gain0_now, gain1_now, status, self.kmeas & 0xFFFF,
                      self.theta & 0xFFFF][index]
        write = inputs.psel and inputs.penable and inputs.pwrite
        pslverr = int(bool(write and not write_accepted(index, inputs.pwdata)))
        return Outputs(band=band, th=th, m=m, j=j, u=u, nsel=nsel, dco_en=int(presets or self.dco_en_q),
                       bias_en=int(presets or self.bias_en_q), lock=self.lock, lol=self.lol,
                       cal_fail=self.cal_fail, tracking=self.tracking, theta=self.theta, prdata=prdata,
                       pready=1, pslverr=pslverr)

    # CLOCK EDGE

    def clock(self, inputs):
        if not inputs.rst_n:
            self.reset()
            return self.outputs(inputs)
        if self.reset_n:
            self.step(inputs)
        self.reset_sync = (self.reset_sync << 1 | 1) & 3
        self.ready_sync = (self.ready_sync << 1 | inputs.ready) & 3
        return self.outputs(inputs)

    def step(self, inputs):
        c = self.evaluate(inputs)
        regs = c["regs"]
        state, state_next = self.state, c["state_next"]
        n_request = c["n_request"]

        # register block
        new_regs = replace(self.regs, restart=0, clear_lol=0)
        index = inputs.paddr >> 2 & 7
        if inputs.psel and inputs.penable and inputs.pwrite:
            data = inputs.pwdata
            if not write_accepted(index, data):
                new_regs.refused = 1
            elif index == CTRL:
                new_regs.en = data & 1
                new_regs.nsel = data >> 1 & 3
                new_regs.open_loop = data >> 4 & 1
                new_regs.overrides = data >> 5 & 1
                new_regs.restart = int(bool(data >> 3 & 1 or (data >> 1 & 3) != regs.nsel
                                            or (data >> 5 & 1) != regs.overrides))
            elif index == BAND:
                new_regs.band_override = data
            elif index == FINE:
                new_regs.fine_override = data
            elif index == GAIN0:
                new_regs.gain0_override = data
            elif index == GAIN1:
                new_regs.gain1_override = data
            elif index == STATUS:
                new_regs.clear_lol = data >> 1 & 1
                if data >> 3 & 1:
                    new_regs.refused = 0
        for name, value in inputs.force:
            setattr(new_regs, name, value)

        # dividers
        design_start = state == DESIGN and self.cycle == 0
        kmeas = self.kmeas & 0xFFFF
        self.gain_divider.clock(design_start, GAIN_NUMERATOR, kmeas)
        self.start_divider.clock(design_start, c["down_magnitude"] << 15, kmeas)
        self.step_divider.clock(design_start, c["step_numerator"], kmeas)
        p_busy = self.p_divider.busy
        self.p_divider.clock(c["bb_start"], c["bb_numerator"], c["bb_denominator"])

        # filter
        if c["load"]:
            integrator, total = c["load_word"], 0
        elif c["acquire"]:
            integrator = c["mean"] if c["shift"] else c["acquire_next"]
            total = c["total_next"] if c["accumulate"] and not c["shift"] else 0
        else:
            integrator = c["track_next"] if c["track"] else self.integrator
            total = 0
        applied = c["word"] >> 16

        # counters
        if state_next != state or (state in (SEARCH, CHECK) and c["step_end"]):
            cycle = 0
        else:
            cycle = min(self.cycle + 1, 255)
        if state_next != state:
            window = 0
        elif c["window_open"]:
            window = self.window + 1 if c["near"] and not c["window_full"] else 0
        elif state == TRACK:
            window = (self.window if self.window == LOCK_CYCLES - 1 else self.window + 1) if c["near"] else 0
        else:
            window = 0
        changes = (c["changes_next"] if c["window_open"] and c["near"] and not c["window_full"]
                   and state_next == state else 0)
        far_count = (self.far_count + 1) & 7 if state == TRACK and state_next == TRACK and c["far"] else 0

        # search and trim
        theta = c["theta"]
        sum_value = self.sum
        if state in (SEARCH, CHECK, TRIM_UP, TRIM_DOWN):
            sum_value = c["sum_next"] if c["measuring"] else 0
        previous_sum, previous_band, bit_index = self.previous_sum, self.previous_band, self.bit_index
        upper = self.upper
        band_delta, sum_up, kmeas_next = self.band_delta, self.sum_up, self.kmeas
        if state == SEARCH and c["step_end"]:
            previous_sum, previous_band = c["sum_next"], self.band_q
            bit_index = SEARCH_BITS if self.bit_index == 0 else self.bit_index - 1
            if self.bit_index == 0:
                upper = 1
                difference = (c["sum_next"] - self.previous_sum if self.band_q > self.previous_band
                              else self.previous_sum - c["sum_next"])
                band_delta = signed(difference, 13)
        elif state_next == SEARCH and state != SEARCH:
            bit_index, upper = SEARCH_BITS, 0
        if state == TRIM_UP and state_next == TRIM_DOWN:
            sum_up = c["sum_next"]
        if state == TRIM_DOWN and state_next == DESIGN:
            sum_value = c["sum_next"]
            kmeas_next = signed(self.sum_up - c["sum_next"], 16)

        # gains
        design = dict(self.design)
        default_step = self.default_step
        if state == DESIGN and state_next == ACQUIRE:
            kp_m, kp_e, ki_m, ki_e = c["designed"]
            design.update(kp_m=kp_m, kp_e=kp_e, ki_m=ki_m, ki_e=ki_e)
            default_step = c["step_quotient"]
        if (state == DESIGN and state_next == ACQUIRE) or (self.bb_pending and not p_busy):
            kit_m, kit_e = c["kit_normal"]
            design.update(p=c["p_next"], kit_m=kit_m, kit_e=kit_e)

        # bang-bang gain
        lfsr, dither_history = self.lfsr, self.dither_history
        if c["dithering"]:
            lfsr = ((self.lfsr << 1) | ((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1) & 0x7FFF
            dither_history = ((self.dither_history << 1) | (self.lfsr & 1)) & 31
        if not c["dithering"] or not self.lock or not c["settled"] or c["bb_start"]:
            bb_count, bb_sum = 0, 0
        else:
            bb_count, bb_sum = self.bb_count + 1, self.bb_sum
            if self.bb_count >= BB_WARMUP:
                d4, d5 = self.dither_history >> 3 & 1, self.dither_history >> 4 & 1
                if d4 == d5:
                    bb_sum = signed(bb_sum + (1 if d4 == int(theta > 0) else -1), 17)
        if c["bb_start"]:
            bb_pending = 1
        elif not p_busy:
            bb_pending = 0
        else:
            bb_pending = self.bb_pending

        # band hops
        hop_boundary, hop_rising, hop_before = self.hop_boundary, self.hop_rising, self.hop_before
        if c["hop_start"]:
            hop_rising = int(c["hop_up"])
            hop_boundary = self.band_q if c["hop_up"] else (self.band_q - 1) & 127
            hop_before = self.integrator
        step_valid, step_tag, step_value = list(self.step_valid), list(self.step_tag), list(self.step_value)
        if state == RELEASE and state_next == SEARCH:
            step_valid = [0] * 16
        elif self.learn:
            default_step = c["learned_step"]
            slot = self.hop_boundary & 15
            step_valid[slot], step_tag[slot], step_value[slot] = 1, self.hop_boundary >> 4, c["learned_step"]

        # flags
        lock = self.lock
        if state_next in (IDLE, BIAS_WAIT, FAIL) or c["lol_event"]:
            lock = 0
        elif state == TRACK and c["lock_now"]:
            lock = 1
        lol = 1 if c["lol_event"] else 0 if regs.clear_lol else self.lol
        cal_fail = 1 if state_next == FAIL else 0 if state_next in (IDLE, BIAS_WAIT) else self.cal_fail

        # outputs
        th, m, j, u = fine_map(c["mapped"], RATIO[c["nsel_next"]], c["step"])

        self.regs = new_regs
        self.state = state_next
        self.cycle, self.window, self.far_count, self.bit_index = cycle, window, far_count, bit_index
        self.upper = upper
        self.crossed = int(c["sign"] != self.last_sign)
        self.changes, self.last_sign = changes, c["sign"]
        self.band_q, self.previous_band, self.previous_sum = c["band_next"], previous_band, previous_sum
        self.sum, self.sum_up, self.band_delta, self.kmeas = sum_value, sum_up, band_delta, kmeas_next
        self.theta_previous = theta
        self.design, self.default_step = design, default_step
        self.step_up, self.step_down = c["step_up_next"], c["step_down_next"]
        self.step_valid, self.step_tag, self.step_value = step_valid, step_tag, step_value
        self.hop_boundary, self.hop_rising, self.hop_before = hop_boundary, hop_rising, hop_before
        self.learn = int(state == HOP and state_next == TRACK)
        self.lfsr, self.dither_history = lfsr, dither_history
        self.bb_count, self.bb_sum, self.bb_pending = bb_count, bb_sum, bb_pending
        self.lock, self.lol, self.lol_restart, self.cal_fail = lock, lol, int(bool(c["lol_event"])), cal_fail
        self.tracking = int(state_next == TRACK)
        self.th_q, self.m_q, self.j_q, self.u_q = th, m, j, u
        self.nsel_q = c["nsel_next"]
        self.dco_en_q = int(state_next not in (IDLE, BIAS_WAIT))
        self.bias_en_q = int(state_next != IDLE)
        self.fine_q = c["word"] >> 16
        self.theta = theta
        self.integrator, self.total, self.applied = integrator, total, applied
