import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_figures as figures  # noqa: E402
import dco_waves  # noqa: E402
import measure  # noqa: E402
import ring_start  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402
from pipe_session import PipeSession  # noqa: E402
from simulation import SimulationError  # noqa: E402
from netlist import instance_model, subckt_body  # noqa: E402
from stimulus import clock  # noqa: E402

N = 16
TARGET = 800e6
STEPS = 50

# Runs start as a load leaves the DCO and are measured over one divider cycle from the third rise of p0
# (doc/notes/bench_dco_run_start.rst).
SETTLE_CYCLES = 2

# The DAC current by its ratios, I(b, F) = STEP (OFFSET + b)(1 + UNIT s(F)) with s(F) the units and the
# windowed cells' share at N = 16, fitted to the DC deck of code_search at tt (without mismatch and two
# samples): the band DAC lies within 0.13 % of this line from band 0 to 127, and a unit carries 0.24 to
# 0.26 % of the band's current. The bench uses it for ratios only, to guide the probes and to place
# F = 128 between a band's two ends, so it needs no DC deck of its own.
STEP = 6.53e-6
OFFSET = 35.35
UNIT = 0.0025
# Start of the band search: f = f0 (I / i0)^exponent for each corner, and the stage supplies' running
# shift (I, dp, dn) where the tt law of ring_supplies does not hold, from this bench's own runs. They only
# pick the first band to run and its start.
PRIOR = {"tt": (820e6, 0.5e-3, 0.68), "ss": (755e6, 0.5e-3, 0.51), "ff": (935e6, 0.5e-3, 0.78)}
SHIFT_PRIOR = {"ss": (5.38e-4, 0.129, 0.149), "ff": (3.94e-4, 0.199, 0.206)}
# A probe runs its first DCO cycles at F = 0 and pauses. It goes on to the whole divider cycle if its band
# stands, and another band is probed otherwise, up to this many. A probe only names a band, which is a
# step of about 0.8 %, so it waits and averages two DCO cycles each.
PROBE_SETTLE = 2
PROBE_PERIODS = 2
PROBES = 4

# CHARGE RUN
# The divider runs at 800 MHz from a 50 ohm source with 100 ps edges, p0 through two kit clock buffers
# and p4 through a kit inverter and buffer, as in the divider bench.
CLOCK_PERIOD = 1.25e-9
EDGE = 100e-12
FIRST_RISE = 0.55e-9
# At most 100 ps a step, with the ring decks' tolerances. Over the PWM counts of N = 16 at tt (band 36, no
# mismatch) each window's charge lay within 0.021 LSB of a run at 10 ps with reltol 1e-4, which took
# 4.7 times its CPU time; 50 ps took 0.003 LSB for 1.3 times the time of 100 ps.
CHARGE_STEP = "100p"
CHARGE_TOLERANCES = dco_deck.TOLERANCES
# Counts of (m, j, u): the PWM windows of N = 16 with the trims and the quarter LSB as at N = 16, then
# the PWM, trim and quarter counts of N = 12 and 14 that N = 16 does not use.
SETS_16 = [(m, 8, 8) for m in range(0, 16, 2)]
SETS_12_14 = [(3, 4, 6), (5, 6, 7), (7, 10, 6), (9, 4, 7), (11, 6, 6)]


# RING SESSION

def ring_drivers(vdd):
    """Code sources of the ring session, each through a kit buffer: one for each band bit, one for the
    bits that differ between F = 0 and F = 255 at N = 16, and one for each level of the rest.

    Returns the lines and the net of each code bit."""
    low, high = dco_deck.code_levels(0, 0, N), dco_deck.code_levels(0, 255, N)
    nets = dict(dco_en="level_high", bias_en="level_high")
    for node in low:
        if node.startswith("b") and node[1:].isdigit():
            nets[node] = f"band_{node}"
        elif low[node] != high[node]:
            nets[node] = "fine_word"
        else:
            nets[node] = "level_high" if low[node] else "level_low"
    lines = []
    for net in sorted(set(nets.values())):
        level = vdd if net == "level_high" else 0
        lines += [f"v{net} {net}_s 0 {level}", f"x{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1"]
    return lines, nets


def ring_levels(band, fine, vdd):
    """alter lines that set the ring session's code sources to band and fine word (0 or 255)."""
    if fine not in (0, 255):
        raise ValueError(f"the ring session runs F = 0 and 255 only, not {fine}")
    levels = dco_deck.code_levels(band, fine, N)
    lines = [f"alter vband_b{bit} dc = {vdd if levels[f'b{bit}'] else 0}" for bit in range(7)]
    return lines + [f"alter vfine_word dc = {vdd if fine else 0}"]


def start_holds(supplies, fine_text):
    """B-sources that hold a run's start while its operating point is solved: the stage supplies at the
    levels of vstart_p and vstart_n, and each window flop's master and slave as a load leaves them, on
    where vwin_ROLE is high. vstart_hold switches them all."""
    lines = ["vstart_hold start_hold 0 1", "vstart_p start_p 0 0", "vstart_n start_n 0 0"]
    for index, (vp, vn) in enumerate(supplies):
        lines.append(ring_start.hold_line(f"start_p{index}", vp, "v(start_p)", "start_hold"))
        lines.append(ring_start.hold_line(f"start_n{index}", vn, "v(start_n)", "start_hold"))
    for role, nodes in ring_start.window_flop_nodes(fine_text).items():
        lines += [f"vwin_{role} win_{role} 0 0", f"bcomplement_{role} win_{role}_b 0 v = {{vdd}} - v(win_{role})"]
        for name, node, target in zip(("a", "ab", "b", "bb"), nodes, ("", "_b", "_b", "")):
            lines.append(ring_start.hold_line(f"win_{role}_{name}", node, f"v(win_{role}{target})", "start_hold"))
    return lines


def held_nodes(vdd):
    """Node levels under .ic: fb high, so that the latches take the codes, every ring node with an edge
    entering stage 3, div_tspc2's output, which floats while p0 is low, and the divider's counter in its
    last state, so that the start is a load (doc/notes/bench_phases_operating_point.rst)."""
    levels = {"v(fb)": vdd, "v(xdiv2.q)": 0}
    levels.update({f"v(r{i})": 0 if i < 4 else vdd for i in range(8)})
    counter = ring_start.counter_start(dco_cells.read_cell("div_mod68"), N)
    levels.update({f"v({node})": vdd * level for node, level in counter.items()})
    return levels


def ring_deck(env, cores, supplies):
    """The DCO with its loads and divider, the PHY's strobe drivers as gate equivalents, code sources
    that the session alters before each run, and the holds of each run's start."""
    vdd = env["vdd"]
    drivers, nets = ring_drivers(vdd)
    holds = start_holds(supplies, dco_cells.read_cell("dco_fine_dac"))
    lines = dco_deck.header_lines(env, "plevane DCO at F = 0 and 255, runs chosen one by one", cores["plain"])
    lines += [
        f".include {dco_deck.PHY_EQUIVALENT}",
        f".include {env['folder'] / 'phase_dummies.sp'}",
        # Every operating point starts with gmin stepping, which at -40 C finishes where Newton's method
        # alone fails on nodes that only leakage holds.
        f".options method=trap klu noopiter {dco_deck.TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "plain"),
        *dco_deck.phase_lines(phy=False),
        *dco_deck.divider_lines(nets),
        *dco_deck.phy_lines("equivalent"),
        *[line.replace("{vdd}", f"{vdd}") for line in holds],
        # Mismatch is drawn device by device in the order of the deck, so the buffers come last, as in the
        # other ring decks.
        *drivers,
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in held_nodes(vdd).items()),
        ".end",
        "",
    ]
    return "\n".join(lines)


def p0_rises(count, half):
    """Control lines that resume a paused run until p0 has risen count more times."""
    lines = []
    for _ in range(count):
        lines += ["delete all", f"stop when v(p0) < {half}", "resume",
                  "delete all", f"stop when v(p0) > {half}", "resume"]
    return lines


def edges_needed(periods, settle=SETTLE_CYCLES):
    """Rises of p0 that a run needs: the first, settle periods and then periods."""
    return 1 + settle + periods


def settled_after(wave, vdd, settle):
    """Time of the rise of p0 that ends the first settle periods, counted from its first rise, so that a
    run whose ring leaves the operating point late still waits its periods."""
    edges = measure.edges(wave["time"], wave["v(p0)"], vdd / 2)
    if edges.size <= settle:
        raise SimulationError(f"p0 rose {edges.size} times, fewer than the {settle} periods of settling")
    return edges[settle]


def one_load(wave, vdd, window):
    """Fails unless the divider loads exactly once inside the window, as a running divider does in
    any N DCO cycles."""
    period = (window[1] - window[0]) / N
    loads = dco_waves.load_edges(wave, vdd, period)
    inside = loads[(loads >= window[0]) & (loads < window[1])]
    if inside.size != 1:
        raise SimulationError(f"the divider loaded {inside.size} times in the cycle from "
                              f"{window[0] * 1e9:.2f} ns, not once")


def window_levels(fine, vdd):
    """alter lines that set each window flop's hold on where the fine word's count at N = 16 is not 0."""
    counts = window_counts(dco_deck.fine_codes(fine, N)[1:])
    return [f"alter vwin_{role} dc = {vdd if counts[role] else 0}" for role in ("pwm", "trima", "trimb", "quarter")]


def supply_levels(shift, vdd):
    """alter lines that start the stage supplies at START_SHARE of a running shift (dp, dn)."""
    dp, dn = shift
    return [f"alter vstart_p dc = {vdd - ring_supplies.START_SHARE * dp:.6g}",
            f"alter vstart_n dc = {ring_supplies.START_SHARE * dn:.6g}"]


def checked(output, deck):
    """ngspice names a command that it does not know on one line and goes on, so such a line fails."""
    unknown = [line.strip() for line in output.splitlines() if "no such command" in line]
    if unknown:
        raise SimulationError(f"ngspice failed on {deck}: {unknown[:3]}")
    return output


class RingSession:
    """Runs of the DCO at F = 0 and 255 in one ngspice session. Each run starts from its own operating
    point as a load leaves the DCO, with the stage supplies near their running state, pauses after a
    given count of rises of p0 and may be resumed."""

    def __init__(self, env, cores, model, shift, current):
        self.model, self.shift = model, shift
        self.vdd = env["vdd"]
        self.folder = env["folder"]
        self.supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"),
                                                     dco_cells.read_cell("dco_ring"))
        self.session = PipeSession(self.folder, "ring", ring_deck(env, cores, self.supplies))
        self.run_lines(["set num_threads=1"])
        self.rises = 0
        self.shifts = {}
        self.starts = {}
        self.probed = None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return self.session.__exit__(kind, value, trace)

    def run_lines(self, lines):
        return checked(self.session.run(lines), self.session.deck)

    def read(self, name):
        path = self.folder / f"{name}.raw"
        if not path.exists():
            raise SimulationError(f"ngspice wrote no waveform for run {name} of {self.session.deck}")
        return measure.read_raw(path)

    def begin(self, name, band, fine, guess, edges, limit):
        """Starts a run of at most limit rises of p0 and pauses it after edges, writing NAME.raw."""
        step = f"{1 / (STEPS * guess):.4g}"
        half = self.vdd / 2
        start = self.shift(self.model(band, fine))
        self.starts[(band, fine)] = start
        saves = ["v(p0)", "v(fb)"] + ring_supplies.supply_saves(self.supplies)
        # A stop on a node before the run starts makes ngspice keep every vector, so the first stop is on
        # time alone. The holds let go after the first step.
        lines = ring_levels(band, fine, self.vdd) + window_levels(fine, self.vdd) + supply_levels(start, self.vdd)
        lines += ["alter vstart_hold dc = 1", "destroy all", "delete all", "save " + " ".join(saves),
                  "stop when time > 1e-12", f"tran {step} {1.5 * limit / guess:.4e} 0 {step}",
                  "alter vstart_hold dc = 0"]
        self.rises = edges
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        self.probed = None
        self.run_lines(lines + p0_rises(edges, half) + [f"write {name}.raw"])
        return self.read(name)

    def extend(self, name, edges):
        """Resumes the paused run until edges rises of p0 in all, and writes NAME.raw."""
        lines = p0_rises(max(edges - self.rises, 0), self.vdd / 2)
        self.rises = max(edges, self.rises)
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        self.run_lines(lines + [f"write {name}.raw"])
        return self.read(name)

    def frequency(self, name, wave, band, fine):
        """Frequency over the divider cycle from the rise of p0 that ends SETTLE_CYCLES DCO cycles."""
        frequency, window = dco_waves.whole_cycle_frequency(wave, self.vdd, settled_after(wave, self.vdd,
                                                                                          SETTLE_CYCLES), 1)
        one_load(wave, self.vdd, window)
        dp, dn = ring_supplies.running_shift(wave, self.supplies, window, self.vdd)
        self.shift.add(self.model(band, fine), dp, dn)
        self.shifts[(band, fine)] = (dp, dn)
        started = self.starts[(band, fine)]
        print(f"band {band}, F = {fine}: {frequency / 1e6:.3f} MHz over one divider cycle; stage supplies "
              f"{dp * 1e3:.1f} and {dn * 1e3:.1f} mV inside the rails, started at {started[0] * 1e3:.1f} "
              f"and {started[1] * 1e3:.1f} mV / {ring_supplies.START_SHARE}", file=sys.stderr)
        return frequency

    def run(self, band, fine, guess):
        name = f"ring_b{band}_f{fine}"
        wave = self.begin(name, band, fine, guess, edges_needed(N), edges_needed(N) + 2)
        return self.frequency(name, wave, band, fine)

    def probe(self, band, guess):
        """Mean frequency over the first DCO cycles at F = 0, pausing the run there."""
        wave = self.begin(f"probe_b{band}", band, 0, guess, edges_needed(PROBE_PERIODS, PROBE_SETTLE),
                          edges_needed(N) + 2)
        self.probed = band
        settled = settled_after(wave, self.vdd, PROBE_SETTLE)
        return dco_waves.mean_frequency(wave, self.vdd, settled, PROBE_PERIODS)[0]

    def extend_end(self, band):
        """The paused probe of band, run on over the whole divider cycle as the end at F = 0."""
        if self.probed != band:
            raise SimulationError(f"the paused run is band {self.probed}, not band {band}")
        self.probed = None
        wave = self.extend(f"ring_b{band}_f0", edges_needed(N))
        return self.frequency(f"ring_b{band}_f0", wave, band, 0)

    def cpu_minutes(self):
        seconds = self.session.cpu_seconds()
        return float("nan") if seconds is None else seconds / 60


def dac_current(band, fine):
    """I(band, F) at N = 16 from the DAC's design ratios."""
    if not 0 <= band < dco_deck.BANDS:
        raise ValueError(f"band {band} is outside 0..{dco_deck.BANDS - 1}")
    units = dco_deck.fine_codes(fine, N)[0]
    return STEP * (OFFSET + band) * (1 + UNIT * (units + dco_deck.window_share(fine, N)))


def power_law(points, exponent=None):
    """f(I) through the two points furthest apart in current, or through one with the given exponent."""
    order = sorted(points)
    (i0, f0), (i1, f1) = order[0], order[-1]
    if i1 > i0:
        exponent = np.log(f1 / f0) / np.log(i1 / i0)
    if exponent is None or not 0.2 < exponent < 2:
        raise SimulationError(f"no power law through {points} (exponent {exponent})")
    return lambda current: f0 * (np.asarray(current) / i0) ** exponent


def nearest(law, model, target=TARGET, fine=128):
    """The band whose code `fine` lies nearest target by the law, and its frequency there."""
    currents = np.array([model(band, fine) for band in range(dco_deck.BANDS)])
    predicted = law(currents)
    band = int(np.argmin(np.abs(predicted - target)))
    return band, float(predicted[band])


def ring_ends(env, cores, model, shift):
    """The band whose F = 128 lies nearest the target, f(F = 0) and f(F = 255) in it, its frequency at
    F = 128 by the power law through its ends, and the mean running shift of the stage supplies there.

    Probes at F = 0 run a few DCO cycles and pause: the first in the band that the corner's prior puts
    nearest, the next in the band that the last probe names with the prior's exponent. Two probes of
    neighbouring bands give no exponent, because a band bit's mismatch can double one band's step. The
    probe of the band that its own law names goes on over the whole divider cycle as the end at F = 0.
    When a probe names a band probed before, the two lie near a tie, and their own probes, each taken to
    F = 128 with the prior's exponent, choose between them without a further probe.

    Once a band's ends have run, the neighbour on the side of the target is probed too (unless it was
    probed already, or the ends' law puts it more than twice as far), and its F = 128 is taken from its
    probe with the ends' exponent. A probe has not settled as far as a whole cycle from its third DCO
    cycle, so the neighbour's probe is scaled by the ratio of the band's end at F = 0 to its probe.
    If the neighbour lies nearer, its ends are run and its own neighbour is checked in turn.
    """
    f_prior, i_prior, exponent = PRIOR.get(env["name"], PRIOR["tt"])
    band, _ = nearest(power_law([(i_prior, f_prior)], exponent), model)
    probes = {}

    def probe_mid(probed):
        return probes[probed] * (model(probed, 128) / model(probed, 0)) ** exponent

    with RingSession(env, cores, model, shift, model(band, 0)) as ring:
        law = power_law([(i_prior, f_prior)], exponent)
        for _ in range(PROBES):
            probes[band] = ring.probe(band, float(law(model(band, 0))))
            law = power_law([(model(band, 0), probes[band])], exponent)
            chosen, _ = nearest(law, model)
            print(f"probe of band {band} at F = 0: {probes[band] / 1e6:.2f} MHz, which names band {chosen}",
                  file=sys.stderr)
            if chosen == band:
                break
            if chosen in probes:
                pair = sorted((band, chosen))
                band = min(pair, key=lambda each: abs(probe_mid(each) - TARGET))
                print(f"bands {pair[0]} and {pair[1]} near a tie: {probe_mid(pair[0]) / 1e6:.2f} and "
                      f"{probe_mid(pair[1]) / 1e6:.2f} MHz at F = 128 from their probes", file=sys.stderr)
                break
            band = chosen
        else:
            raise SimulationError(f"{PROBES} probes named {PROBES} different bands")

        checked = {band}
        while True:
            if ring.probed == band:
                f_low = ring.extend_end(band)
            else:
                f_low = ring.run(band, 0, probes[band])
            f_high = ring.run(band, 255, f_low * (model(band, 255) / model(band, 0)) ** exponent)
            law = power_law([(model(band, 0), f_low), (model(band, 255), f_high)])
            slope = np.log(f_high / f_low) / np.log(model(band, 255) / model(band, 0))
            f_mid = float(law(model(band, 128)))
            rival = band + (1 if f_mid < TARGET else -1)
            if rival in checked or not 0 <= rival < dco_deck.BANDS:
                break
            checked.add(rival)
            if rival not in probes:
                if abs(float(law(model(rival, 128))) - TARGET) > 2 * abs(f_mid - TARGET):
                    break
                probes[rival] = ring.probe(rival, float(law(model(rival, 0))))
            settled = f_low / probes[band]
            f_rival = settled * probes[rival] * (model(rival, 128) / model(rival, 0)) ** slope
            print(f"band {rival}: {f_rival / 1e6:.2f} MHz at F = 128 from its probe, times {settled:.5f} as in "
                  f"band {band}, with the ends' exponent, against {f_mid / 1e6:.2f} MHz in band {band}",
                  file=sys.stderr)
            if abs(f_rival - TARGET) >= abs(f_mid - TARGET):
                break
            band = rival
        shift = np.mean([ring.shifts[(band, 0)], ring.shifts[(band, 255)]], axis=0)
    return band, f_low, f_high, f_mid, shift


# CHARGE RUN

def code_sources(sets, vdd):
    """PWL sources and kit buffers for the window counts, at the first set's levels until altered."""
    lines = []
    for node, level in set_levels(sets[0]).items():
        value = vdd if level else 0
        lines += [f"vcode_{node} {node}_s 0 pwl(0 {value} 1 {value})",
                  f"xcode_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]
    return lines


def set_levels(counts):
    m, j, u = counts
    levels = {f"m{bit}": m >> bit & 1 for bit in range(4)}
    levels.update({f"j{bit}": j >> bit & 1 for bit in range(5)})
    levels.update({f"u{bit}": u >> bit & 1 for bit in range(5)})
    return levels


def schedule_control(sets, vdd, stop_limit, tmax):
    """Runs to the end of the load state in which the operating point starts, then changes the counts in
    the middle of every divider cycle, so that set s acts in cycle s, the first being set 0."""
    cycle = N * CLOCK_PERIOD
    lines = [f"stop when time > {dco_waves.RELEASE:.3e}", f"tran {tmax} {stop_limit:.4e} 0 {tmax}",
             "delete all", f"stop when v(fb) < {vdd / 2}", "resume", "let tstart = time[length(time) - 1]"]
    for index in range(1, len(sets)):
        lines += [f"let change{index} = tstart + {(index - 1) * cycle + N / 2 * CLOCK_PERIOD:.6e}",
                  f"let settled{index} = change{index} + {EDGE:.3e}"]
    for node in set_levels(sets[0]):
        points = [f"0 {vdd if set_levels(sets[0])[node] else 0}"]
        for index in range(1, len(sets)):
            before = vdd if set_levels(sets[index - 1])[node] else 0
            after = vdd if set_levels(sets[index])[node] else 0
            points.append(f"$&change{index} {before} $&settled{index} {after}")
        lines.append(f"alter @vcode_{node}[pwl] = [ {' '.join(points)} ]")
    lines += [f"let tend = tstart + {len(sets) * cycle + CLOCK_PERIOD / 2:.6e}", "delete all",
              "stop when time = $&tend", "resume"]
    return lines


def load_flop(div_text, instance="xdiv"):
    """Nodes of the retiming flop that drives fb in div_mod68, which keep fb high: its master node high,
    the master's inverted output low and the slave node low. Returns {node: level}.

    The output inverter's input is the slave node. The slave's pass gate takes it from the master's
    inverter, whose input is the master node, and its keeper's stack nodes are driven by no inverter."""
    _, body = subckt_body(div_text, "div_mod68")
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or "fet" in instance_model(tokens):
            continue
        ports, inner = subckt_body(div_text, instance_model(tokens))
        nets = dict(zip(ports, tokens[1:1 + len(ports)]))
        if nets.get("q") != "fb" or not {"cp", "cn"} <= set(ports):
            continue
        slave = ring_start.inverter_input(inner, "q")
        inverted, master = ring_start.master_before(inner, slave, ("cp", "cn"), f"the flop {tokens[0]} of fb")
        prefix = f"{instance}.{tokens[0].lower()}"
        return {f"{prefix}.{master}": 1, f"{prefix}.{inverted}": 0, f"{prefix}.{slave}": 0}
    raise ValueError("no flop of div_mod68 drives fb")


def charge_start(vdd):
    """Node levels under .ic that start the charge run in a load state: fb and its retiming flop high,
    so that the latches take the first set and fb stays high until the first edge of k4, the divider's
    counter in its last state, div_tspc2's output low, and every window flop off, as the end of a cycle
    leaves it. That edge then ends the load state, and the first cycle is a whole one."""
    div_text = dco_cells.read_cell("div_mod68")
    levels = {"v(fb)": vdd, "v(xdiv2.q)": 0}
    counter = ring_start.counter_start(div_text, N)
    levels.update({f"v({node})": vdd * level for node, level in counter.items()})
    levels.update({f"v({node})": vdd * level for node, level in load_flop(div_text).items()})
    for a, ab, b, bb in ring_start.window_flop_nodes(dco_cells.read_cell("dco_fine_dac")).values():
        levels.update({f"v({a})": 0, f"v({ab})": vdd, f"v({b})": vdd, f"v({bb})": 0})
    return levels


def charge_deck(env, cores, band, sets, cells, probes, tmax=CHARGE_STEP):
    """The fine DAC in dco_core with the ring cut to its starve diode, an ammeter on every current cell,
    and the divider clocked from a bench source, with the window counts of set s in divider cycle s."""
    vdd = env["vdd"]
    levels = dco_deck.code_levels(band, 255, N)
    fixed = {node: level for node, level in levels.items() if node[0] in "bt" or node.startswith("nsel")}
    fixed.update(dco_en=1, bias_en=1)
    drivers, nets = dco_deck.static_drivers(fixed, vdd)
    # Without its stages the ring's vbn carries only its wire, with no path at DC, so it goes to ground.
    nets["vbn"] = "0"
    lines = dco_deck.header_lines(env, f"plevane fine DAC charge per divider cycle, band {band}", cores["charge"])
    lines += [
        f".options method=trap klu noopiter {CHARGE_TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        *drivers,
        *code_sources(sets, vdd),
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *dco_deck.core_instance(cores, nets, "charge"),
        *[f"vcell_{cell} dacout cell_{cell} 0" for cell in cells],
        "* DIVIDER CLOCK",
        clock("bclock", "clock_s", CLOCK_PERIOD, FIRST_RISE, EDGE, vdd),
        "rclock clock_s clock 50",
        "xclk0a clock 0 0 vdd vdd clk0a sky130_fd_sc_hd__clkbuf_2",
        "xclk0b clk0a 0 0 vdd vdd clk0 sky130_fd_sc_hd__clkbuf_16",
        "xclk4a clock 0 0 vdd vdd clk4a sky130_fd_sc_hd__clkinv_2",
        "ctrim clk4a 0 12f",
        "xclk4b clk4a 0 0 vdd vdd clk4 sky130_fd_sc_hd__clkbuf_16",
        "cclk0 clk0 0 60f",
        "cclk4 clk4 0 60f",
        "xdiv2 vdd 0 clk0 d2 d2b div_tspc2",
        f"xdiv vdd 0 d2 clk4 {nets['nsel1']} {nets['nsel0']} s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68",
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in charge_start(vdd).items()),
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        *schedule_control(sets, vdd, FIRST_RISE + (len(sets) + 1) * N * CLOCK_PERIOD, tmax),
        "rusage all",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class ChargeCells:
    """The fine DAC's current cells and window gates, as the charge run names them."""

    def __init__(self, vdd):
        self.vdd = vdd
        fine_text = dco_cells.read_cell("dco_fine_dac")
        _, self.cells = dco_cells.fine_cells(fine_text)
        self.order, self.windows = dco_cells.cell_roles(fine_text)
        self.gates = dco_cells.window_nets(fine_text, self.windows)
        self.probes = ["i(vsense)", "v(fb)", "v(clk4)"] + [f"i(vcell_{cell})" for cell in self.cells]
        self.probes += [f"v({net})" for on, off in self.gates for net in (on, off)]


def charge_run(env, cores, band, sets, cells, tmax=CHARGE_STEP, name="charge"):
    """Charge of every cell in each divider cycle, for each set of counts in turn."""
    deck = charge_deck(env, cores, band, sets, cells.cells, cells.probes, tmax)
    wave = simulation.run_all(env["folder"], {name: deck})[name]
    signals = [f"i(vcell_{cell})" for cell in cells.cells]
    charges, bounds = cycle_charges(wave, cells.vdd, signals, len(sets))
    return wave, charges, bounds


def cycle_bounds(wave, vdd, count):
    """Bounds of the first count divider cycles: from the middle of the load state in which the run
    starts, whose end is the first fall of fb, to the middle of each later load state, where neither the
    windows nor the thermometer move."""
    t = wave["time"]
    if wave["v(fb)"][0] < vdd / 2:
        raise SimulationError("fb starts low, so the run does not start in a load state")
    falls = measure.edges(t, wave["v(fb)"], vdd / 2, rising=False)
    loads = dco_waves.load_edges(wave, vdd, CLOCK_PERIOD)
    if falls.size == 0:
        raise SimulationError("fb never falls, so the divider never leaves its load state")
    loads = loads[loads > falls[0]]
    if loads.size < count:
        raise SimulationError(f"{loads.size} loads of the divider after the first, expected {count}")
    bounds = np.concatenate(([falls[0] - CLOCK_PERIOD / 2], loads[:count] + CLOCK_PERIOD / 2))
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise SimulationError("the run does not hold the whole of its first and last divider cycles")
    return bounds


def cycle_charges(wave, vdd, signals, count):
    """Charge of each signal in each of the count divider cycles from the start."""
    bounds = cycle_bounds(wave, vdd, count)
    charges = {}
    for signal in signals:
        charges[signal] = np.array([dco_waves.window_mean(wave, signal, (a, b)) * (b - a)
                                    for a, b in zip(bounds[:-1], bounds[1:])])
    return charges, bounds


def window_lengths(wave, on, off, bounds):
    """Time in each cycle for which the cell's on gate stands above its off gate."""
    t = wave["time"]
    difference = wave[f"v({on})"] - wave[f"v({off})"]
    crossings = np.sort(np.concatenate([measure.edges(t, difference, 0.0),
                                        measure.edges(t, difference, 0.0, rising=False)]))
    lengths = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        inside = crossings[(crossings > a) & (crossings < b)]
        marks = np.concatenate(([a], inside, [b]))
        state = np.interp(a, t, difference) > 0
        length = 0.0
        for start, stop in zip(marks[:-1], marks[1:]):
            if state:
                length += stop - start
            state = not state
        lengths.append(length)
    return np.array(lengths)


def window_counts(counts, n=N):
    m, j, u = counts
    return dict(pwm=m, trima=(j + 1) // 2, trimb=j // 2, quarter=n if u >= 16 else u)


def ratio_totals(units, pwm, trims, quarters, n):
    """Charge of every fine word at ratio n from the charges measured at N = 16: the units scaled to the
    shorter cycle, and the PWM, trim and quarter windows of each count as they were measured."""
    totals = []
    for fine in range(256):
        count, m, j, u = dco_deck.fine_codes(fine, n)
        if m not in pwm or j not in trims or u not in quarters:
            raise ValueError(f"no charge for the windows ({m}, {j}, {u}) of F = {fine} at N = {n}")
        totals.append(n / N * np.sum(units[:count]) + pwm[m] + trims[j] + quarters[u])
    return np.array(totals)


def charge_figures(wave, charges, bounds, cells, sets, first_sample):
    order, windows, gates = cells.order, cells.windows, cells.gates

    # thermometer units in the order they turn on, each averaged over every cycle
    units = np.array([np.mean(charges[f"i(vcell_{cell})"]) for cell in order])
    spread = max(np.ptp(charges[f"i(vcell_{cell})"]) for cell in order) / np.mean(units)
    print(f"unit charge {np.mean(units) * 1e15:.3f} fC a cycle, sigma {np.std(units) / np.mean(units) * 100:.2f} %, "
          f"largest change over the cycles {spread * 100:.3f} % of a unit", file=sys.stderr)

    # windows: charge of each count, and its length at the switch gates
    pwm, trims, quarters = {}, {}, {}
    for counts, p, a, b, q in zip(sets, *(charges[f"i(vcell_{windows[role]})"]
                                          for role in ("pwm", "trima", "trimb", "quarter"))):
        m, j, u = counts
        pwm.setdefault(m, p)
        trims.setdefault(j, []).append(a + b)
        quarters.setdefault(u, []).append(q)
    trims = {count: float(np.mean(values)) for count, values in trims.items()}
    quarters = {count: float(np.mean(values)) for count, values in quarters.items()}
    worst = 0.0
    for role, (on, off) in zip(("pwm", "trima", "trimb", "quarter"), gates):
        lengths = window_lengths(wave, on, off, bounds)
        for counts, length in zip(sets, lengths):
            expected = window_counts(counts)[role] * CLOCK_PERIOD
            if expected == 0 and length == 0:
                continue
            worst = max(worst, abs(length - expected))
            print(f"window {role} of {window_counts(counts)[role]} cycles: {length * 1e12:.1f} ps, "
                  f"{(length - expected) * 1e12:+.1f} ps", file=sys.stderr)
    q = figures.fine_charges(units, {m: pwm[m] for m, _, _ in SETS_16}, N)
    min_step, dnl, where = figures.fine_linearity(q)
    lsb = (q[-1] - q[0]) / 255
    print("PWM window charges in LSB: " + ", ".join(f"m {m}: {pwm[m] / lsb:.3f}" for m in sorted(pwm)),
          file=sys.stderr)
    print(f"largest |DNL| at F = {where} to {where + 1}", file=sys.stderr)
    for count in sorted(trims):
        print(f"trim count {count}: {trims[count] / lsb:.4f} LSB at N = 16", file=sys.stderr)
    for count in sorted(quarters):
        print(f"quarter count {count}: {quarters[count] / lsb:.4f} LSB at N = 16", file=sys.stderr)
    if first_sample:
        for n in (12, 14):
            step, worst_dnl, at = figures.fine_linearity(ratio_totals(units, pwm, trims, quarters, n))
            print(f"ratio {n}: smallest step {step:.3f} LSB, largest |DNL| {worst_dnl:.3f} LSB at F = {at}",
                  file=sys.stderr)
    return min_step, dnl, worst, (q - q[0]) / lsb


# MAIN

def main():
    env = simulation.corner()
    cores = dco_cells.write_support(env["folder"])
    # the counts that only N = 12 and 14 use are timed once a corner, in its first mismatch sample
    first_sample = env["seed"] <= 1
    sets = SETS_16 + (SETS_12_14 if first_sample else [])

    shift = ring_supplies.SupplyShift()
    if env["name"] in SHIFT_PRIOR:
        shift.add(*SHIFT_PRIOR[env["name"]])
    band, f_low, f_high, f_mid, shift = ring_ends(env, cores, dac_current, shift)
    ring_cpu = simulation.children_cpu_minutes()
    print(f"band {band}: {f_low / 1e6:.3f} MHz at F = 0, {f_high / 1e6:.3f} MHz at F = 255, "
          f"{f_mid / 1e6:.2f} MHz at F = 128 by the law", file=sys.stderr)
    cells = ChargeCells(env["vdd"])
    wave, charges, bounds = charge_run(env, cores, band, sets, cells)
    min_step, dnl, window_err, codes = charge_figures(wave, charges, bounds, cells, sets, first_sample)

    # the charge of every code in LSB, which the sweep of all codes on the ring compares with
    np.savetxt(env["folder"] / "fine_charges.txt", np.column_stack([np.arange(256), codes]), fmt="%d %.6f",
               header=f"band {band} f0 {f_low:.6e} f255 {f_high:.6e} dp {shift[0]:.6f} dn {shift[1]:.6f}")
    total_cpu = simulation.children_cpu_minutes()
    print(f"CPU of the ring session {ring_cpu:.2f} and of the charge deck {total_cpu - ring_cpu:.2f} minutes",
          file=sys.stderr)
    print(f"CPU of the simulations: {total_cpu:.2f} minutes", file=sys.stderr)
    simulation.print_figures(dict(
        step_khz=(f_high - f_low) / 255 / 1e3,
        min_step_lsb=min_step,
        dnl_abs_lsb=dnl,
        window_err_ps=window_err * 1e12,
    ))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"fine bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
