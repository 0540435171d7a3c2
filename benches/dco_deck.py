from collections import namedtuple
from pathlib import Path

from netlist import subckt_body

NSEL_OF_N = {12: 0, 14: 1, 16: 2}
BANDS = 128
UNITS = 31
N_TABLE = 16

# The loop deck's absolute tolerances: a fifth less run time for 0.03 % of frequency (ci_run_time.rst).
TOLERANCES = "abstol=1e-10 vntol=1e-4 chgtol=1e-13"

# Estimated wire on each phase, as in plevane_core: 15 fF to the TDC and divider, 50 fF to the PHY driver.
WIRE_TDC = "15f"
WIRE_PHY = "50f"


# FINE WORD

def fine_codes(fine, n):
    """DAC codes for fine word F at ratio N with no fraction and no step: (units, m, j, u)."""
    if not 0 <= fine <= 255 or int(fine) != fine:
        raise ValueError(f"fine word {fine} is outside 0..255")
    if n not in NSEL_OF_N:
        raise ValueError(f"ratio {n} is not one of {sorted(NSEL_OF_N)}")
    units, k = fine >> 3, fine & 7
    m = (k * n + 4) >> 3
    return units, m, 8 + k * n - 8 * m, n // 2


def code_levels(band, fine, n):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    units, m, j, u = fine_codes(fine, n)
    levels = {f"b{bit}": band >> bit & 1 for bit in range(7)}
    levels.update({f"th{index}": int(index < units) for index in range(UNITS)})
    levels.update({f"m{bit}": m >> bit & 1 for bit in range(4)})
    levels.update({f"j{bit}": j >> bit & 1 for bit in range(5)})
    levels.update({f"u{bit}": u >> bit & 1 for bit in range(5)})
    levels.update(nsel1=NSEL_OF_N[n] >> 1 & 1, nsel0=NSEL_OF_N[n] & 1)
    return levels


def window_share(fine, n=N_TABLE):
    """Mean current of the windowed cells in units: the PWM unit for m of n cycles, the trims of an eighth
    for (j + 1) // 2 and j // 2, the quarter LSB for u."""
    _, m, j, u = fine_codes(fine, n)
    return (m + ((j + 1) // 2 + j // 2) / 8 + u / 32) / n


# DECK PARTS

def header_lines(env, title, core_file):
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {core_file}",
    ]


def static_drivers(levels, vdd, shared=True):
    """Code bits from DC levels through kit buffers, as the logic's output cells drive them.

    Returns the lines and the net of each bit. A held level has no edge, so by default every bit at one
    level shares one buffer, which saves some 200 transistors of evaluation at every time step.
    """
    if not shared:
        lines = []
        for node, level in levels.items():
            lines += [f"vdrv_{node} {node}_s 0 {vdd if level else 0}",
                      f"xdrv_{node} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]
        return lines, {node: node for node in levels}
    lines = [f"vlevel_high level_high_s 0 {vdd}", "vlevel_low level_low_s 0 0",
             "xlevel_high level_high_s 0 0 vdd vdd level_high sky130_fd_sc_hd__buf_1",
             "xlevel_low level_low_s 0 0 vdd vdd level_low sky130_fd_sc_hd__buf_1"]
    return lines, {node: "level_high" if level else "level_low" for node, level in levels.items()}


CORE_MODELS = dict(plain="dco_core", sensed="dco_core_sensed", dc="dco_core_dc", charge="dco_core_charge")


def core_instance(cores, nets, variant, ld="fb", ck="k4", state=("s43", "s42", "s41", "s40")):
    """dco_core as it stands (plain), with an ammeter on its DACs (sensed), or with only the ring's
    starve diode behind the ammeter (dc). The ports are taken from the variant's own .subckt line."""
    model = CORE_MODELS[variant]
    ports, _ = subckt_body(Path(cores[variant]).read_text(), model)
    fixed = dict(VDD="vdd", VSS="0", en=nets.get("dco_en", "dco_en"), ld=ld, ck=ck,
                 s3=state[0], s2=state[1], s1=state[2], s0=state[3])
    nodes = [fixed.get(port, nets.get(port, port)) for port in ports]
    lines = [f"xdco {' '.join(nodes)} {model}"]
    if variant != "plain":
        lines.append("vsense istarve dacout 0")
    return lines


def phase_lines(phy=True):
    """Phase buffers with the loads of plevane_core; the real divider inputs sit on p0 and p4. With phy
    False the PHY's strobe drivers are left out, for phy_lines to place, and their 50 fF stays."""
    lines = []
    for i in range(8):
        lines += [
            f"xbuf{i} vdd 0 r{i} p{i} phase_buf",
            f"cwire{i} p{i} 0 {WIRE_TDC}",
            f"cphy{i} p{i} 0 {WIRE_PHY}",
        ]
        if phy:
            lines.append(f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16")
        lines += [
            f"xflopa{i} vdd 0 p{i} plevane_flop_dummy",
            f"xflopb{i} vdd 0 p{i} plevane_flop_dummy",
        ]
        if i not in (0, 4):
            lines.append(f"xdivin{i} vdd 0 p{i} plevane_divider_dummy")
    return lines


# PHY LOADS
# The PHY lies outside the IP, so where a row needs only the charge that its strobe driver takes from a
# phase, a bench may load the phase with phy_load, the driver's input as gate capacitors of the same
# charge (phy_load bench and its row phy_charge).
PHY_KINDS = ("driver", "equivalent")
PHY_EQUIVALENT = Path(__file__).resolve().parent / "phy_load.sp"


def phy_lines(kind):
    """The PHY's strobe driver on every phase: the kit's clkbuf_16 (driver) or phy_load (equivalent)."""
    if kind == "driver":
        return [f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16" for i in range(8)]
    if kind == "equivalent":
        return [f"xphy{i} vdd 0 p{i} phy_load" for i in range(8)]
    raise ValueError(f"PHY load {kind!r} is not one of {PHY_KINDS}")


def divider_lines(nets):
    nsel = f"{nets.get('nsel1', 'nsel1')} {nets.get('nsel0', 'nsel0')}"
    return ["xdiv2 vdd 0 p0 d2 d2b div_tspc2",
            f"xdiv vdd 0 d2 p4 {nsel} s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68"]


Run = namedtuple("Run", "name band fine n step control")


def session_drivers(levels, vdd):
    """Code bits from DC levels through kit buffers, as the logic's output cells drive them, for a
    session of runs with levels[i] in run i.

    Bits with the same level in every run share one source and buffer, which saves some 200 transistors
    of evaluation at every time step against a buffer per bit. Returns the lines, the net of each bit,
    and the level of each source that changes, run by run.
    """
    patterns = {}
    for node in levels[0]:
        patterns.setdefault(tuple(level[node] for level in levels), []).append(node)
    lines, nets, changing = [], {}, {}
    for index, (pattern, nodes) in enumerate(sorted(patterns.items())):
        if len(set(pattern)) == 1:
            net = "level_high" if pattern[0] else "level_low"
        else:
            net = f"level_{index}"
            changing[f"v{net}"] = [vdd if level else 0 for level in pattern]
        lines += [f"v{net} {net}_s 0 {vdd if pattern[0] else 0}",
                  f"x{net} {net}_s 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1"]
        nets.update({node: net for node in nodes})
    return lines, nets, changing


def ring_session(env, cores, runs, variant="plain", saves=("v(p0)",), start=None, title=None, phy=None):
    """The DCO with static codes (bias, dco_core, phase buffers and loads, and the divider) for several
    runs in one ngspice session, which reads and expands the netlist once.

    Each run alters the code sources, solves its own operating point with fb held high, so that the DAC
    latches take the codes before the run starts, and with one ring node pair kicked, and writes
    NAME.raw. start adds node voltages to the operating point. With phy None the PHY's strobe drivers
    stay among the phase loads. "driver" or "equivalent" places them, or their gate equivalent, after the
    divider, so that both draw the same mismatch sample for every other device.
    """
    vdd = env["vdd"]
    levels = []
    for run in runs:
        level = code_levels(run.band, run.fine, run.n)
        level.update(dco_en=1, bias_en=1)
        levels.append(level)
    drivers, nets, changing = session_drivers(levels, vdd)
    initial = {"v(fb)": vdd, "v(r0)": 0, "v(r4)": vdd}
    initial.update(start or {})
    first = runs[0]
    lines = header_lines(env, title or f"plevane DCO at band {first.band}, F = {first.fine}, N = {first.n}",
                         cores[variant])
    if phy == "equivalent":
        lines.append(f".include {PHY_EQUIVALENT}")
    lines += [
        f".include {env['folder'] / 'phase_dummies.sp'}",
        f".options method=trap klu {TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        f"xbias vdd 0 {nets['bias_en']} nbias ready bias_bmult",
        *core_instance(cores, nets, variant),
        *phase_lines(phy is None),
        *divider_lines(nets),
        *(phy_lines(phy) if phy is not None else []),
        # Mismatch is drawn device by device in the order of the deck, and sessions differ in their
        # number of code buffers, so the buffers come last to give every session the same sample.
        *drivers,
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in initial.items()),
        ".control",
        "set num_threads=1",
    ]
    for index, run in enumerate(runs):
        lines += [f"alter {source} dc = {values[index]}" for source, values in changing.items()]
        lines += ["delete all", "save v(d2) " + " ".join(saves), *run.control, f"write {run.name}.raw",
                  "destroy all"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)
