import numpy as np

from dco_waves import window_mean
from netlist import instance_model, logical_lines, subckt_body
from simulation import SimulationError


# The operating point leaves every stage's starved supplies at the rails, because the ring stands still,
# and once it runs they settle some 0.15 V inside them. Their charge reaches istarve through the starve
# gates, and the ring then runs up to 1.9 % fast and settles with the starve node's pole. Starting them
# at this share of their running shift cancels that kick (tt, band 41, F = 0: first divider cycle 0.06 %
# fast against 0.57 %, and -0.25 % with no share taken off).
START_SHARE = 0.69


def stage_supplies(core_text, ring_text):
    """Every ring stage's starved supplies [(vp, vn)] as a deck with dco_core as xdco names them: the
    drains of the stage devices whose gates are istarve and vbn."""
    _, core_body = subckt_body(core_text, "dco_core")
    rings = [line.split()[0].lower() for line in core_body
             if line.split()[0].lower().startswith("x") and instance_model(line.split()) == "dco_ring"]
    if len(rings) != 1:
        raise ValueError(f"dco_core holds {len(rings)} rings")
    _, ring_body = subckt_body(ring_text, "dco_ring")
    defined = {line.split()[1].lower() for line in logical_lines(ring_text) if line.split()[0].lower() == ".subckt"}
    supplies = []
    for line in ring_body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or instance_model(tokens) not in defined:
            continue
        ports, body = subckt_body(ring_text, instance_model(tokens))
        nets = dict(zip(ports, tokens[1:1 + len(ports)]))
        if nets.get("istarve") != "istarve" or nets.get("vbn") != "vbn":
            continue
        drains = {}
        for device in body:
            parts = device.split()
            if parts[0].lower().startswith("x") and "fet" in instance_model(parts) and parts[2] in ("istarve", "vbn"):
                drains.setdefault(parts[2], []).append(parts[1])
        if any(len(drains.get(gate, [])) != 1 for gate in ("istarve", "vbn")):
            raise ValueError(f"stage {tokens[0]} lacks one starve device on each of istarve and vbn")
        prefix = f"xdco.{rings[0]}.{tokens[0].lower()}"
        supplies.append((f"{prefix}.{drains['istarve'][0]}", f"{prefix}.{drains['vbn'][0]}"))
    if not supplies:
        raise ValueError("dco_ring holds no starved stages")
    return supplies


class SupplyShift:
    """Running shift (dp below VDD, dn above ground) of the stage supplies against the starve current,
    from the runs so far.

    The shift falls as the current rises: from 0.23 to 1.14 mA at tt dp went about as I^-0.42 and dn as
    I^-0.28, and ss gave some 10 % less. Before any run the law is that of tt. A run scales it, and two
    runs at least 30 % apart in current give a power law of their own.
    """

    PRIOR = (0.5e-3, 0.148, 0.162)
    POWERS = (-0.42, -0.28)
    SPAN = 1.3

    def __init__(self):
        self.points = []

    def add(self, current, dp, dn):
        if not (current > 0 and dp > 0 and dn > 0):
            raise SimulationError(f"running shift of {dp:.4f} V and {dn:.4f} V at {current * 1e6:.1f} uA")
        self.points.append((current, dp, dn))

    def __call__(self, current):
        if not self.points:
            return self._scaled(self.PRIOR, current)
        nearest = sorted(self.points, key=lambda point: abs(np.log(point[0] / current)))
        wide = [point for point in nearest[1:] if max(point[0], nearest[0][0]) / min(point[0], nearest[0][0])
                >= self.SPAN]
        if not wide:
            return self._scaled(nearest[0], current)
        (i1, p1, n1), (i2, p2, n2) = sorted([nearest[0], wide[0]])
        x = np.log(current / i1) / np.log(i2 / i1)
        return float(p1 * (p2 / p1) ** x), float(n1 * (n2 / n1) ** x)

    def _scaled(self, point, current):
        i0, dp, dn = point
        return dp * (current / i0) ** self.POWERS[0], dn * (current / i0) ** self.POWERS[1]


def supply_start(supplies, shift, vdd):
    """Node voltages that start the stage supplies at START_SHARE of a running shift (dp, dn)."""
    dp, dn = shift
    start = {}
    for vp, vn in supplies:
        start[f"v({vp})"] = vdd - START_SHARE * dp
        start[f"v({vn})"] = START_SHARE * dn
    return start


def supply_saves(supplies):
    return [f"v({node})" for pair in supplies for node in pair]


def running_shift(wave, supplies, window, vdd):
    """Mean shift (dp, dn) of the stage supplies over a window, averaged over the stages."""
    dp = np.mean([vdd - window_mean(wave, f"v({vp})", window) for vp, _ in supplies])
    dn = np.mean([window_mean(wave, f"v({vn})", window) for _, vn in supplies])
    return float(dp), float(dn)
