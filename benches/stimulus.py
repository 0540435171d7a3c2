import math

EDGE_LOW, EDGE_HIGH = 0.1, 0.9     # edge time is measured between these fractions of the swing


def clock_gain(frequency, edge):
    """Gain k of v = (1 + tanh(k sin(wt)) / tanh(k)) / 2 whose 10-90 % edge lasts edge."""
    if not (frequency > 0 and edge > 0 and math.isfinite(frequency) and math.isfinite(edge)):
        raise ValueError(f"frequency {frequency} and edge {edge} must be positive and finite")
    target = math.sin(math.pi * frequency * edge) if frequency * edge < 0.5 else 1.0
    swing = EDGE_HIGH - EDGE_LOW

    # the slowest edge, k to zero, is the sine itself
    if target >= swing:
        raise ValueError(f"an edge of {edge:.3e} s is too slow for a clock of {frequency:.3e} Hz")

    def sine_at_edge(k):
        return math.atanh(swing * math.tanh(k)) / k

    low, high = 1e-6, 1e4
    if sine_at_edge(high) > target:
        raise ValueError(f"an edge of {edge:.3e} s is too fast for a clock of {frequency:.3e} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sine_at_edge(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def clock(name, node, period, rise, edge, level="{vdd}"):
    """B-source line of a 50 % clock from 0 to level that first crosses level/2 rising at rise.

    The source holds low until a quarter period before that edge, where the sine is at its minimum, so it
    starts without a kink. A B-source sets no breakpoints, unlike the corners of PULSE and PWL."""
    if not name.lower().startswith("b") or len(name.split()) != 1:
        raise ValueError(f"{name!r} is not the name of a B-source")
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"period {period} must be positive and finite")
    start = rise - period / 4
    if not (start >= 0 and math.isfinite(rise)):
        raise ValueError(f"the first rising edge at {rise} s comes before a quarter period")
    gain = clock_gain(1 / period, edge)
    omega = 2 * math.pi / period
    return (f"{name} {node} 0 v=({level})/2*(1+tanh({gain:.9g}*sin({omega:.9e}*max(time-{start:.9e},0)"
            f"-{math.pi / 2:.9f}))/{math.tanh(gain):.9f})")
