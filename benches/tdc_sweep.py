#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import stimulus  # noqa: E402
from logic import LOCK_OFFSET, decode_theta, slot_code  # noqa: E402

N = 16
NSEL = (1, 0)                      # nsel1, nsel0 for N = 16
PERIOD = 1.25e-9                   # DCO cycle at 800 MHz
UNITS = 32                         # positions per DCO cycle
POSITIONS = UNITS * N
# Each reference edge lands 17/32 of a DCO cycle after the last. 17 and 512 are coprime, so 512 edges
# visit every 1/32 position of the divider cycle once. This is the same check as a slow reference
# walking in 1/32 steps because every flop precharges between edges and carries nothing over, and
# half a DCO cycle still leaves the flops their full resolution and precharge time at ss.
STRIDE = 17
EDGES = POSITIONS
# At ss the first reference edges after the start decoded one bin back while the divider and the flops
# came out of their operating point, so the edges before the sweep's 512 are run and left out.
WARMUP = 8
FIRST_EDGE = 3.5e-9
SAMPLING_OFFSET = 30e-12           # sampling point after the flop clock, from the sa_flop bench at tt
EDGE = 80e-12                      # 10-90 % edge of the phases and the reference
READ_DELAY = 0.6e-9                # q is read this long after the flop clock, before the next edge
STATE_READ = 0.85 * PERIOD         # the divider state is read this long after p0 rises
# Starve current that runs the ring at 800 MHz, from the ring bench's idac_800_ma (schematic)
STARVE_CURRENT = {"tt": 0.485e-3, "ss": 0.552e-3, "ff": 0.416e-3}
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_1"]


class SimulationError(Exception):
    pass


# DECK

def kit_cells(folder):
    """Copies the kit standard cells that the deck uses, which signoff's netlist leaves out."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    library = kit / "spice/sky130_fd_sc_hd.spice"
    wanted, kept, keep = set(KIT_CELLS), [], False
    for line in library.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1 and fields[1] in wanted:
            keep = True
            wanted.discard(fields[1])
        if keep:
            kept.append(line)
        if keep and fields[:1] == [".ends"]:
            keep = False
    if wanted:
        raise SimulationError(f"kit cells not found: {sorted(wanted)}")
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def deck(header, netlist, cells, edges, starve_current, stride=STRIDE):
    step = PERIOD * stride / UNITS
    stop = FIRST_EDGE + (edges - 1) * step + 1.4e-9
    # Ring-like edges straight into phase_buf. A kit buffer in between moved the duty at ff, 125 C and 1.71 V
    # and made the TDC bench read wrong levels. The edges are smooth because every PULSE corner is a
    # breakpoint, and the eight phases' 32 corners a cycle would set the time step.
    phases = []
    for index in range(8):
        rise = 2.05e-9 + index * PERIOD / 8
        phases += [
            stimulus.clock(f"bp{index}", f"ps{index}", PERIOD, rise, EDGE),
            f"xpb{index} vdd 0 ps{index} p{index} phase_buf",
            f"xphy{index} p{index} 0 0 vdd vdd phy{index} sky130_fd_sc_hd__clkbuf_16",
            f"cwp{index} p{index} 0 50f",
        ]
    loads = []
    for bit in range(17):
        loads += [f"xl{bit} q{bit} 0 0 vdd vdd l{bit} sky130_fd_sc_hd__inv_1", f"cq{bit} q{bit} 0 20f"]
    nsel = " ".join("vdd" if level else "0" for level in NSEL)
    q_ports = " ".join(f"q{bit}" for bit in reversed(range(17)))
    saved = " ".join(["v(vdd)", "v(p0)", "v(xtdc.ck)", "v(xtdc.cks)"]
                     + [f"v(s{bit})" for bit in range(4)] + [f"v(q{bit})" for bit in range(17)])
    return "\n".join([
        "tdc sweep across a divider cycle",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {ROOT}/cells/tdc.sp",
        ".options method=trap klu abstol=1e-10 vntol=1e-4 chgtol=1e-13",
        "vdd vdd 0 {vdd}",
        "",
        "* STARVE BIAS",
        "* stands for the ring's starve node at the current that runs the ring at 800 MHz, with dco_ring's devices",
        f"ibias vbp 0 {starve_current * 1e3:.4f}m",
        "xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48",
        "xdecapp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=84 mult=84 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38",
        "xdioden vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9",
        "xdecapn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "",
        "* PHASES",
        *phases,
        "",
        "* DIVIDER",
        "xdiv2 vdd 0 p0 d2 d2b div_tspc2",
        f"xdiv68 vdd 0 d2 p4 {nsel} s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68",
        "cfb fb 0 40f",
        "",
        "* REFERENCE",
        stimulus.clock("bref", "refsrc", step, FIRST_EDGE, EDGE),
        "rref refsrc refin 50",
        "xrefk refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        "",
        "* TDC",
        f"xtdc vdd 0 ref vbp vbn p0 p1 p2 p3 p4 p5 p6 p7 s3 s2 s1 s0 s43 s42 s41 s40 {q_ports} tdc",
        *loads,
        "",
        ".control",
        "set num_threads=1",
        "* 50 steps a DCO cycle, with KLU and the looser absolute tolerances, decode the same bin at all 512",
        "* positions as 100 steps with ngspice's defaults did (22 against 31 minutes in CI)",
        f"save {saved}",
        f"tran 0.2p {stop:.6e} 0 {PERIOD / 50:.6e}",
        f"write sweep.raw {saved}",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text):
    (folder / "sweep.sp").write_text(text)
    raw = folder / "sweep.raw"
    if raw.exists():
        raw.unlink()
    with open(folder / "sweep.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log = (folder / "sweep.log").read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed: {failed[:3] or result.returncode}")
    if not raw.exists():
        raise SimulationError("ngspice wrote no waveform")
    return measure.read_raw(raw)


# SAMPLES

def level(wave, name, time, half):
    return float(np.interp(time, wave["time"], wave[name])) > half


def samples(wave, edges, warmup=0):
    t = wave["time"]
    half = wave["v(vdd)"][0] / 2
    clock = measure.edges(t, wave["v(xtdc.ck)"], half)
    split = measure.edges(t, wave["v(xtdc.cks)"], half)
    p0 = measure.edges(t, wave["v(p0)"], half)
    if clock.size < warmup + edges:
        raise SimulationError(f"{clock.size} flop clock edges, {warmup + edges} expected")
    clock = clock[warmup:warmup + edges]
    if p0.size < 2:
        raise SimulationError("p0 does not run")

    words, theta_true, tau = [], [], []
    for when in clock:
        after = split[split > when]
        if after.size == 0:
            raise SimulationError("the split clock misses an edge")
        tau.append(after[0] - when)

        word = 0
        for bit in range(17):
            word |= level(wave, f"v(q{bit})", when + READ_DELAY, half) << bit
        words.append(word)

        sampled = when + SAMPLING_OFFSET
        cycle = np.searchsorted(p0, sampled) - 1
        if cycle < 0 or p0[cycle] + STATE_READ > t[-1]:
            raise SimulationError("a reference edge falls outside the running phases")
        state = sum(level(wave, f"v(s{bit})", p0[cycle] + STATE_READ, half) << bit for bit in range(4))
        fraction = (sampled - p0[cycle]) / PERIOD
        theta_true.append(wrap(UNITS * (state + fraction) - UNITS * (N // 2) - LOCK_OFFSET))
    return np.array(words), np.array(theta_true), np.array(tau)


# CHECKS

def wrap(theta):
    return (theta + POSITIONS / 2) % POSITIONS - POSITIONS / 2


def bins(n):
    """Every theta that a valid word decodes to, in order around the divider cycle."""
    reachable = set()
    for cycle in range(n):
        for slot in range(8):
            for split in (0, 1):
                state = cycle
                state4 = (cycle - 1) % n if slot < 4 else cycle
                word = slot_code(slot) | split << 8 | state << 9 | state4 << 13
                reachable.add(decode_theta(word, n))
    return sorted(reachable)


def bad_steps(theta_true, theta_decoded, n):
    """Steps between neighbouring positions that go backwards or skip a bin, around the whole cycle."""
    order = np.argsort(theta_true)
    ranks = bins(n)
    index = {value: rank for rank, value in enumerate(ranks)}
    try:
        sequence = [index[theta_decoded[k]] for k in order]
    except KeyError as value:
        raise ValueError(f"decoded theta {value} is not a bin centre") from None
    turn = len(ranks)
    steps = (np.diff(sequence + sequence[:1]) + turn // 2) % turn - turn // 2
    # Once round the divider cycle the signed steps must add up to one turn of the bins. A TDC stuck on one
    # code adds up to nothing, so it fails here rather than reading as free of bad steps.
    if steps.sum() != turn:
        raise ValueError(f"the decoded phase turns {steps.sum()} bins in a divider cycle of {turn}")
    return int(np.count_nonzero((steps < 0) | (steps > 1)))


def whole_cycle_errors(theta_true, theta_decoded):
    error = wrap(np.asarray(theta_decoded, dtype=float) - theta_true)
    return int(np.count_nonzero(np.abs(error) >= UNITS / 2))


# MAIN

def main(edges=EDGES):
    parser = argparse.ArgumentParser()
    parser.add_argument("--stride", type=int, default=STRIDE,
                        help="positions of 1/32 cycle between reference edges, coprime with 512")
    stride = parser.parse_args().stride
    if stride < 1 or np.gcd(stride, POSITIONS) != 1:
        raise SimulationError(f"a stride of {stride} does not visit every position")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run through signoff") from None

    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in STARVE_CURRENT:
        raise SimulationError(f"no starve current for corner {corner!r}")
    wave = simulate(folder, deck(header, netlist, kit_cells(folder), WARMUP + edges, STARVE_CURRENT[corner],
                                 stride))
    words, theta_true, tau = samples(wave, edges, WARMUP)
    theta_decoded = np.array([decode_theta(int(word), N) for word in words])
    with open(folder / "sweep.txt", "w") as table:
        table.write("edge word theta_true theta_decoded\n")
        for edge, (word, true, decoded) in enumerate(zip(words, theta_true, theta_decoded)):
            table.write(f"{edge} {word:05x} {true:.2f} {decoded}\n")

    print(f"tdc_bad_steps = {bad_steps(theta_true, theta_decoded, N)}")
    print(f"tdc_whole_cycle_errors = {whole_cycle_errors(theta_true, theta_decoded)}")
    print(f"tau_s_over_t = {np.mean(tau) / PERIOD:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"tdc_sweep: {failure}", file=sys.stderr)
        sys.exit(1)
