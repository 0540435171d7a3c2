import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise ValueError(f"{what} must be finite and non-empty")
    return values


# BAND TABLE

def binary_dac_fit(codes, currents, bits=7):
    """Fits I(b) = (I0 + sum of the set bits' weights) * (1 + p1 x + p2 x^2) to DC currents at some codes.

    x is the linear sum's distance from its mean in units of its span. The quadratic factor takes up the
    DACs' output conductance as the starve node's voltage rises with the current. Returns a function of
    the code and the largest relative residual at the given codes.
    """
    codes = np.asarray(codes, dtype=int)
    currents = _finite(currents, "DC currents")
    if codes.shape != currents.shape:
        raise ValueError("codes and currents differ in length")
    basis = [0] + [1 << bit for bit in range(bits)]
    if not set(basis) <= set(codes.tolist()):
        raise ValueError("the fit needs code 0 and every single-bit code")
    if codes.size < len(basis) + 3:
        raise ValueError("the fit needs at least three codes beyond the single-bit ones")
    if np.any(currents <= 0):
        raise ValueError("DC currents must be positive")
    lookup = dict(zip(codes.tolist(), currents))

    def linear(parameters, values):
        weights = np.array([(values >> bit) & 1 for bit in range(bits)]).T
        return parameters[0] + weights @ parameters[1:bits + 1]

    centre = np.mean(currents)
    span = np.ptp(currents) or centre

    def model(parameters, values):
        total = linear(parameters, values)
        x = (total - centre) / span
        return total * (1 + parameters[bits + 1] * x + parameters[bits + 2] * x * x)

    start = np.r_[lookup[0], [lookup[1 << bit] - lookup[0] for bit in range(bits)], 0.0, 0.0]
    fit = least_squares(lambda p: (model(p, codes) - currents) / currents, start, x_scale="jac")
    residual = np.max(np.abs(model(fit.x, codes) - currents) / currents)
    return (lambda values: model(fit.x, np.asarray(values, dtype=int))), float(residual)


def frequency_law(currents, frequencies):
    """f(I) through the transient points: a power law through two, a monotone cubic in log-log above."""
    currents = _finite(currents, "currents")
    frequencies = _finite(frequencies, "frequencies")
    if currents.shape != frequencies.shape or currents.size < 2:
        raise ValueError("the law needs at least two points of current and frequency")
    order = np.argsort(currents)
    x = np.log(currents[order])
    y = np.log(frequencies[order])
    if np.any(np.diff(x) <= 0):
        raise ValueError("two transient points have the same current")
    if np.any(np.diff(y) <= 0):
        raise ValueError("the frequency does not rise with the current")
    if x.size == 2:
        slope = (y[1] - y[0]) / (x[1] - x[0])
        return lambda current: np.exp(y[0] + slope * (np.log(current) - x[0]))
    curve = PchipInterpolator(x, y, extrapolate=True)
    return lambda current: np.exp(curve(np.log(current)))


def band_coverage(f_low, f_high, lower=600e6, upper=800e6):
    """Coverage of [lower, upper] by bands b = 0, 1, ... with ranges [f_low[b], f_high[b]].

    Returns f_bottom (the lowest f for which [f, upper] is covered, nan if upper is not), f_top (the
    highest f for which [lower, f] is covered, nan if lower is not), the least overlap in percent of
    code-adjacent bands that both meet [lower, upper], and the lower band of that pair.
    """
    f_low = _finite(f_low, "band bottoms")
    f_high = _finite(f_high, "band tops")
    if f_low.shape != f_high.shape or f_low.size < 2:
        raise ValueError("band tables must be of equal length, two bands or more")
    if np.any(f_high <= f_low):
        raise ValueError("a band's top lies at or below its bottom")

    # connected stretches of the union of the bands
    order = np.argsort(f_low)
    stretches = []
    for index in order:
        if stretches and f_low[index] <= stretches[-1][1]:
            stretches[-1][1] = max(stretches[-1][1], f_high[index])
        else:
            stretches.append([f_low[index], f_high[index]])
    f_bottom = next((low for low, high in stretches if low <= upper <= high), math.nan)
    f_top = next((high for low, high in stretches if low <= lower <= high), math.nan)

    meets = (f_high >= lower) & (f_low <= upper)
    pairs = [b for b in range(f_low.size - 1) if meets[b] and meets[b + 1]]
    if not pairs:
        return f_bottom, f_top, math.nan, -1
    overlaps = {b: 100 * (f_high[b] - f_low[b + 1]) / f_low[b + 1] for b in pairs}
    worst = min(overlaps, key=overlaps.get)
    return f_bottom, f_top, overlaps[worst], worst


# FINE WORD

def fine_charges(unit_charges, window_charges, n=16):
    """Charge per divider cycle of every fine word at ratio n, less a constant.

    unit_charges holds the charge of each thermometer unit in a cycle, in the order in which they turn on;
    window_charges maps a PWM count m to the charge of its window (m = 0 included). The trim and
    proportional windows do not change with F at n = 16 and are left out.
    """
    units = _finite(unit_charges, "unit charges")
    if units.size != 31:
        raise ValueError(f"{units.size} unit charges, expected 31")
    cumulative = np.concatenate(([0.0], np.cumsum(units)))
    charges = np.empty(256)
    for fine in range(256):
        t, k = fine >> 3, fine & 7
        m = (k * n + 4) >> 3
        if m not in window_charges:
            raise ValueError(f"no charge for the PWM window of {m} cycles")
        value = float(window_charges[m])
        if not math.isfinite(value):
            raise ValueError(f"the PWM window of {m} cycles has no finite charge")
        charges[fine] = cumulative[t] + value
    return charges


def fine_linearity(charges):
    """Smallest step and largest |DNL| over the codes, both in LSB of the end-point slope."""
    charges = _finite(charges, "charges")
    if charges.size < 3:
        raise ValueError("linearity needs three codes or more")
    lsb = (charges[-1] - charges[0]) / (charges.size - 1)
    if lsb <= 0:
        raise ValueError("the charge does not rise from the first code to the last")
    steps = np.diff(charges) / lsb
    worst = int(np.argmax(np.abs(steps - 1)))
    return float(steps.min()), float(abs(steps[worst] - 1)), worst


# PHASES

def phase_figures(rises, falls, start, cycles):
    """Spacing error and duty cycles of eight phases over cycles periods of p0 from its first rise at or
    after start.

    rises and falls hold each phase's edge times. A slot is the time from a rise of p(i) to the next
    rise of p(i+1), and the eighth slot ends at the next rise of p0. Returns the worst |mean slot - T/8|,
    each phase's mean high time as a share of T, and the period T.
    """
    if len(rises) != 8 or len(falls) != 8:
        raise ValueError("eight phases are needed")
    rises = [_finite(edges, f"rises of p{i}") for i, edges in enumerate(rises)]
    falls = [_finite(edges, f"falls of p{i}") for i, edges in enumerate(falls)]
    for edges in rises + falls:
        if np.any(np.diff(edges) <= 0):
            raise ValueError("edge times are not increasing")
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("cycles must be a positive integer")
    cycles = int(cycles)
    p0 = rises[0]
    first = int(np.searchsorted(p0, start))
    if p0.size < first + cycles + 1:
        raise ValueError(f"p0 has fewer than {cycles} periods after the start")
    period = (p0[first + cycles] - p0[first]) / cycles

    # each phase's rises that follow the window's p0 rises, cycle by cycle
    series = [p0[first:first + cycles + 1]]
    for i in range(1, 8):
        index = np.searchsorted(rises[i], series[0][:cycles], side="right")
        if index[-1] >= rises[i].size:
            raise ValueError(f"p{i} lacks rises in the window")
        edges = rises[i][index]
        if np.any(edges - series[0][:cycles] >= period) or np.any(np.diff(index) != 1):
            raise ValueError(f"p{i} misses a rise in the window")
        series.append(edges)
    slots = [np.mean(series[i + 1][:cycles] - series[i][:cycles]) for i in range(7)]
    slots.append(np.mean(series[0][1:cycles + 1] - series[7]))
    spacing = max(abs(slot - period / 8) for slot in slots)

    duty = []
    for i in range(8):
        edges = series[i][:cycles]
        index = np.searchsorted(falls[i], edges, side="right")
        if index[-1] >= falls[i].size:
            raise ValueError(f"p{i} lacks falls in the window")
        high = falls[i][index] - edges
        if np.any(high >= period) or np.any(high <= 0):
            raise ValueError(f"p{i} misses a fall in the window")
        duty.append(float(np.mean(high) / period))
    return float(spacing), duty, float(period)


# DECIDING CODES

def pair_exponents(direct, current_of):
    """Local exponent of f against the DC current at each directly run pair: {b: (ln I, e)} for every b
    whose codes (b, 255) and (b + 1, 0) were both run. direct maps a code to its frequency."""
    found = {}
    for band, fine in direct:
        if fine != 255 or (band + 1, 0) not in direct:
            continue
        high, low = current_of[(band, 255)], current_of[(band + 1, 0)]
        if high <= low:
            raise ValueError(f"band {band} at F = 255 carries no more current than band {band + 1} at F = 0")
        exponent = math.log(direct[(band, 255)] / direct[(band + 1, 0)]) / math.log(high / low)
        found[band] = (0.5 * math.log(high * low), exponent)
    return found


def exponent_line(exponents):
    """e(ln I) as the least-squares line through the run pairs' exponents {b: (ln I, e)}, or their one value."""
    if not exponents:
        raise ValueError("no pair was run, so there is no exponent to rank by")
    x = np.array([point[0] for point in exponents.values()])
    e = np.array([point[1] for point in exponents.values()])
    if x.size == 1 or np.ptp(x) == 0:
        return lambda log_current: np.full_like(np.asarray(log_current, dtype=float), float(np.mean(e)))
    slope, offset = np.polyfit(x, e, 1)
    return lambda log_current: offset + slope * np.asarray(log_current, dtype=float)


def ranked_overlaps(ratios, currents, exponents):
    """Overlap in percent that each pair's DC ratio I(b, 255)/I(b + 1, 0) gives with the exponent of f
    against I at the pair's current, from the line through the run pairs' exponents.

    The law's level error cancels in a ratio of two currents 4 % apart, so only the exponent enters. A
    line keeps the keys smooth from band to band, where the run pairs' own exponents scatter by some
    0.002 (0.01 points of overlap) with the settling of each run.
    """
    ratios = _finite(ratios, "DC ratios")
    currents = _finite(currents, "pair currents")
    if ratios.shape != currents.shape:
        raise ValueError("ratios and currents differ in length")
    return 100 * (ratios ** exponent_line(exponents)(np.log(currents)) - 1)


def member_bands(f_low, f_high, error_low, error_high, lower, upper):
    """Bands that may meet [lower, upper] and bands that surely do, with the table's relative frequency
    error at each band's bottom and top (0 where that code was run)."""
    maybe = (f_high * (1 + error_high) >= lower) & (f_low * (1 - error_low) <= upper)
    sure = (f_high * (1 - error_high) >= lower) & (f_low * (1 + error_low) <= upper)
    return maybe, sure


def local_errors(codes, current_of, gaps, direct_codes):
    """The table's relative frequency error at each code: 0 for a run code, otherwise the gap of the
    checked run nearest in current. gaps maps a checked run to its gap in percent."""
    if not gaps:
        return {code: 0.0 for code in codes}
    checked = list(gaps)
    logs = np.log([current_of[code] for code in checked])
    found = {}
    for code in codes:
        if code in direct_codes:
            found[code] = 0.0
            continue
        nearest = checked[int(np.argmin(np.abs(logs - math.log(current_of[code]))))]
        found[code] = gaps[nearest] / 100
    return found


def deciding_pairs(keys, maybe, sure, overlap_error):
    """Pairs that may hold the least overlap of bands that meet the range.

    keys are the ranked overlaps of every pair, maybe and sure the member bands. The candidates are the
    pairs of bands that may both meet the range. Every candidate whose key lies within overlap_error of
    the least key of a sure pair decides, and so do the lowest and highest candidates: the DC ratio rises
    with the band and the exponent falls, so either end may hold the least. Returns the deciding pairs,
    lowest first.
    """
    keys = np.asarray(keys, dtype=float)
    count = keys.size
    if len(maybe) != count + 1 or len(sure) != count + 1:
        raise ValueError("member flags must cover one band more than the pairs")
    if not np.isfinite(keys).all():
        raise ValueError("a ranked overlap is not finite")
    candidates = [b for b in range(count) if maybe[b] and maybe[b + 1]]
    if not candidates:
        return []
    least = min((keys[b] for b in candidates if sure[b] and sure[b + 1]), default=math.inf)
    chosen = {b for b in candidates if keys[b] <= least + overlap_error}
    chosen.update((candidates[0], candidates[-1]))
    return sorted(chosen)


def coverage_codes(f_low, f_high, lower, upper):
    """The codes that set f_bottom and f_top: band b at F = 0 whose bottom is f_bottom and band b at
    F = 255 whose top is f_top. Either is None where its figure is nan."""
    f_bottom, f_top, _, _ = band_coverage(f_low, f_high, lower, upper)
    codes = []
    for value, table, fine in ((f_bottom, f_low, 0), (f_top, f_high, 255)):
        codes.append(None if math.isnan(value) else (int(np.flatnonzero(table == value)[0]), fine))
    return codes


def agreement(points, current_of, checked):
    """Largest gap in percent between each checked run and the law through all the other points, and the
    gap of each. The worst starts from None and stays None where no run could be compared."""
    worst = None
    gaps = {}
    for code in sorted(checked):
        others = [other for other in points if other != code]
        if code not in points or len(others) < 2:
            continue
        law = frequency_law([current_of[other] for other in others], [points[other] for other in others])
        gaps[code] = abs(float(law(current_of[code])) / points[code] - 1) * 100
        worst = gaps[code] if worst is None else max(worst, gaps[code])
    return worst, gaps
