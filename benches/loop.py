#!/usr/bin/env python3
"""Closed-loop bench: presets from short DCO runs, then the loop from a half-cycle phase error."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
NSEL_OF_N = {12: 0, 14: 1, 16: 2}

# Acquisition at about 3 MHz and a tracking gear that pulls in a few trim counts within tens of cycles.
GAINS = dict(GAIN0=0x68AD, GAIN1=0x8810)
LOGIC_SOURCES = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))


class SimulationError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set; run through signoff") from None


# LOGIC

def build_logic(folder, name, top, sources, parameters):
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stderr}")
    return target


def bus(prefix, width):
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


# NGSPICE

def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text.replace("{name}", name))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    return check_spice(folder, name, result.returncode)


def check_spice(folder, name, returncode):
    deck = folder / f"{name}.sp"
    body = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in body.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {failed[:3] or returncode}")
    raw = folder / f"{name}.raw"
    if not raw.exists():
        raise SimulationError(f"ngspice wrote no waveform for {deck}")
    return measure.read_raw(raw)


def reference_source(vdd, first_edge, period_edges, stop, node="refsrc"):
    """A 50 ohm source with 100 ps edges: one early edge to load the presets, then the periodic reference."""
    points = [(0.0, 0.0)]
    times = [2e-9] + [t for t in np.arange(period_edges, stop, T_REF) if t > 12e-9]
    for rise in times:
        points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 100e-12, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vrefsrc {node} 0 pwl({text})\nrrefsrc {node} refin 50\n"


def digital_bridges(vdd):
    return (f".model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)\n"
            f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)\n")


# SCAFFOLD DECK
# The all-behavioural loop: the DCO in B-sources, and the divider, TDC and DAC word in Verilog.

def scaffold_deck(env, vvp, stop, first_edge, run_at, n, stage="behavioural"):
    """stage: behavioural, tdc (transistor TDC and phase buffers) or divider (and the transistor divider)."""
    vdd = env["vdd"]
    behavioural = stage == "behavioural"
    word = bus("w", 16)
    ring = [f"{'p' if behavioural else 'r'}{i}" for i in range(8)]
    q_nodes = bus("q", 17) if not behavioural else ["zero"] * 17
    divider_nodes = bus("s4", 4) + ["fb"] if stage == "divider" else ["zero"] * 5
    inputs = ["ref", "rst", "open"] + list(reversed(ring if behavioural else [f"p{i}" for i in range(8)]))
    inputs += q_nodes + divider_nodes
    digital_in = [f"din{index}" for index in range(len(inputs))]
    behavioural_state = bus("s", 4) + bus("s4", 4)
    if stage == "divider":
        behavioural_state = bus("sb", 4) + bus("s4b", 4)
    outputs = word + behavioural_state + ["tracking", "lock"] + bus("theta", 10)
    digital_out = [f"d{name}" for name in outputs]
    lines = [
        "plevane loop scaffold",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/benches/scaffold/dco_behav.sp",
        ".options method=trap klu" if not behavioural else ".options method=trap reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "vzero zero 0 0",
        reference_source(vdd, first_edge, first_edge, stop),
        "xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        f"vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
        f"vopen open 0 pulse({vdd} 0 {run_at:.6e} 100p 100p 1 2)",
        f"xdco vdd 0 {' '.join(word)} {' '.join(ring)} dco_behav f0=800e6 tau=10n",
        ".ic v(xdco.phase)=0",
    ]
    if not behavioural:
        lines += [f".include {ROOT}/cells/tdc.sp",
                  "* phase buffers and the loads of plevane_core"]
        for i in range(8):
            lines += [f"xbuf{i} vdd 0 r{i} p{i} phase_buf", f"cwire{i} p{i} 0 65f",
                      f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16"]
        lines += [
            "* starve bias standing for the ring's istarve and vbn at 0.5 mA, for the split delay's replica",
            "istarve vbp 0 0.5m",
            "xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10",
            "xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 nf=5",
            "xdioden vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3",
            "xtdc vdd 0 ref vbp vbn " + " ".join(f"p{i}" for i in range(8)) + " s3 s2 s1 s0 s43 s42 s41 s40 "
            + " ".join(bus("q", 17)) + " tdc",
        ]
        lines += [f"cq{i} q{i} 0 5f" for i in range(17)]
    if stage == "divider":
        lines += ["xdiv2 vdd 0 p0 d2 d2b div_tspc2",
                  f"vnsel1 nsel1 0 {vdd if NSEL_OF_N[n] & 2 else 0}",
                  f"vnsel0 nsel0 0 {vdd if NSEL_OF_N[n] & 1 else 0}",
                  "xdiv vdd 0 d2 p4 nsel1 nsel0 s3 s2 s1 s0 s43 s42 s41 s40 fb div_mod68"]
    lines += [
        digital_bridges(vdd),
        f"ain [{' '.join(inputs)}] [{' '.join(digital_in)}] adcb",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        f"aout [{' '.join(digital_out)}] [{' '.join(outputs)}] dacb",
        f".save v(ref) v(p0) v(p4) v(tracking) v(lock) {' '.join(f'v(theta{i})' for i in range(10))} "
        f"{' '.join(f'v(s4{i})' for i in range(4))}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        f"tran 25p {stop:.6e} 0 25p",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# DCO RUNS
# The presets come from short runs of the DCO alone: bias, ring and DACs, the phase buffers with their PHY
# loads and the divider that clocks the DAC latches and the PWM gate. The TDC is left out, since its inputs
# load the buffers' outputs and not the ring. The codes are static, from DC sources behind the output
# resistance of a kit buffer.

# Looser absolute tolerances than ngspice's defaults cut the run time by a fifth and moved the DCO's
# frequency by 0.03 %. The largest time step sets both run time and accuracy: at 50 ps the loop deck takes
# about 2 s of CPU a nanosecond against 3.2 s at 25 ps, the ring's frequency moves by about 1 % and its fine
# gain is about 12 % lower (doc/notes/ci_run_time.rst). The preset runs and the loop deck use the same step,
# so the presets land where the loop deck runs.
TOLERANCES = "abstol=1e-10 vntol=1e-4 chgtol=1e-13"
STEP = "50p"
DCO_STOP = 80e-9
DCO_WINDOW = 36e-9
BAND_A, BAND_B = 32, 96
BAND_TOP = 127
FINE_A, FINE_B = 64, 192
DRIVER_OHMS = 2e3


def fine_codes(fine, n):
    """The DAC codes that the logic puts out for fine word F with no fraction and no step."""
    units, k = fine >> 3, fine & 7
    m = (k * n + 4) >> 3
    return units, m, 8 + k * n - 8 * m, n // 2


def dco_levels(band, fine, n):
    units, m, j, u = fine_codes(fine, n)
    levels = {f"b_i{bit}": band >> bit & 1 for bit in range(7)}
    levels.update({f"th_i{index}": int(index < units) for index in range(31)})
    levels.update({f"m_i{bit}": m >> bit & 1 for bit in range(4)})
    levels.update({f"j_i{bit}": j >> bit & 1 for bit in range(5)})
    levels.update({f"u_i{bit}": u >> bit & 1 for bit in range(5)})
    levels.update(nsel1_i=NSEL_OF_N[n] >> 1 & 1, nsel0_i=NSEL_OF_N[n] & 1, dco_en_i=1, bias_en_i=1)
    return levels


def dco_deck(env, band, fine, n):
    vdd = env["vdd"]
    codes = " ".join(bus("b_i", 7) + bus("th_i", 31) + bus("m_i", 4) + bus("j_i", 5) + bus("u_i", 5))
    lines = [
        "plevane DCO preset run",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/cells/dco_core.sp",
        f".options method=trap klu {TOLERANCES}",
        f"vdd vdd 0 {vdd}",
    ]
    for node, level in dco_levels(band, fine, n).items():
        lines += [f"v{node} {node}_s 0 {vdd if level else 0}", f"r{node} {node}_s {node} {DRIVER_OHMS:g}"]
    lines += [
        "xbias vdd 0 bias_en_i nbias ready bias_bmult",
        f"xdco vdd 0 dco_en_i nbias fb k4 {codes} s43 s42 s41 s40 istarve vbn "
        + " ".join(f"r{i}" for i in range(8)) + " dco_core",
    ]
    for i in range(8):
        lines += [f"xbuf{i} vdd 0 r{i} p{i} phase_buf", f"cwire{i} p{i} 0 65f",
                  f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16"]
    lines += [
        "xdiv2 vdd 0 p0 d2 d2b div_tspc2",
        "xdiv vdd 0 d2 p4 nsel1_i nsel0_i s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68",
        f".ic v(r0)=0 v(r4)={vdd}",
        ".save v(p0)",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {DCO_STOP:.4e} 0 {STEP}",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dco_frequencies(env, folder, trials, n):
    """Runs the (band, fine) trials side by side and returns each one's frequency over whole divider cycles."""
    jobs = []
    for band, fine in trials:
        name = f"dco_b{band}_f{fine}"
        (folder / f"{name}.sp").write_text(dco_deck(env, band, fine, n).replace("{name}", name))
        log = open(folder / f"{name}.log", "w")
        jobs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    frequencies = []
    for name, log, job in jobs:
        job.wait()
        log.close()
        wave = check_spice(folder, name, job.returncode)
        p0 = measure.edges(wave["time"], wave["v(p0)"], env["vdd"] / 2)
        p0 = p0[p0 >= DCO_STOP - DCO_WINDOW]
        frequencies.append(measure.mean_frequency(p0, n))
    return frequencies


def find_presets(env, folder, n, target):
    """Band by interpolation between two bands, then the fine word by interpolation inside that band."""
    f_a, f_b = dco_frequencies(env, folder, [(BAND_A, 128), (BAND_B, 128)], n)
    per_band = (f_b - f_a) / (BAND_B - BAND_A)
    if per_band <= 0:
        raise SimulationError(f"the DCO does not speed up with the band code ({f_a:.4g} Hz, {f_b:.4g} Hz)")
    band = int(np.clip(np.floor(BAND_A + (target - f_a) / per_band + 0.5), 0, BAND_TOP))
    trials = [(band, 128)]
    for _ in range(3):
        f_low, f_high = dco_frequencies(env, folder, [(band, FINE_A), (band, FINE_B)], n)
        per_lsb = (f_high - f_low) / (FINE_B - FINE_A)
        if per_lsb <= 0:
            raise SimulationError(f"the DCO does not speed up with the fine word in band {band}")
        fine = int(np.floor(FINE_A + (target - f_low) / per_lsb + 0.5))
        trials.append((band, fine))
        if 16 <= fine <= 239:
            return dict(band=band, fine=fine, per_band=per_band, per_lsb=per_lsb, f_low=f_low, f_high=f_high)
        band = int(np.clip(band + (1 if fine > 239 else -1), 0, BAND_TOP))
    raise SimulationError(f"no band puts 800 MHz inside the fine range after the trials {trials}")


# TRANSISTOR LOOP DECK
# Every analog block as transistors in plevane_core and the logic in d_cosim. One ngspice session starts
# from the presets, places the first closed-loop reference edge and runs the loop: the control script
# stops the transient, measures, alters the reference source and resumes.

CORE_PORTS_IN = ["ref", "rst", "open"] + bus("q", 17) + bus("bandp", 7) + bus("finep", 8)
CORE_PORTS_OUT = (bus("band", 7) + bus("th", 31) + bus("m", 4) + bus("j", 5) + bus("u", 5) + bus("nsel", 2)
                  + ["dco_en", "bias_en", "tracking", "lock"] + bus("theta", 10))
PROBES = ["ref", "xcore.xtdc.ck", "xcore.p0", "xcore.p4", "xcore.fb"] + [f"xcore.s4{bit}" for bit in range(4)]
# The sense-amplifier flops decide about 30 ps after their clock's mid-swing (sa_flop bench at tt).
SAMPLING_OFFSET = 30e-12

# The first stop waits for the DAC latches' first load and six starve-node time constants.
SETTLE = 80e-9
MEASURE = 1.02e-6


def transistor_deck(env, vvp, n, stop, presets):
    vdd = env["vdd"]
    digital_in = [f"d{name}" for name in CORE_PORTS_IN]
    digital_out = [f"d{name}" for name in CORE_PORTS_OUT]
    core = (["vdda", "0", "refin", "ref", "ready"] + bus("q", 17) + bus("band", 7) + bus("th", 31) + bus("m", 4)
            + bus("j", 5) + bus("u", 5) + ["nsel1", "nsel0", "dco_en", "bias_en"] + [f"pad{i}" for i in range(8)])
    probes = " ".join(f"v({name})" for name in PROBES + ["tracking", "lock"] + bus("theta", 10)) + " i(vdda)"
    # The logic's outputs reach the analog side only after the first time step, so the enables are preset
    # at the operating point as if the logic had been running, and one ring node pair is kicked.
    kick = " ".join(f"v(xcore.r{i})={0 if i < 4 else vdd}" for i in (0, 4))
    kick += f" v(xcore.bias_en_i)={vdd} v(xcore.dco_en_i)={vdd}"
    sources = [f"vbandp{bit} bandp{bit} 0 dc {vdd if presets['band'] >> bit & 1 else 0}" for bit in range(7)]
    sources += [f"vfinep{bit} finep{bit} 0 dc {vdd if presets['fine'] >> bit & 1 else 0}" for bit in range(8)]
    control = [
        "set num_threads=1",
        "set xtrtol=7",
        f"stop when time = {SETTLE:.4e}",
        f"tran {STEP} {stop:.6e} 0 {STEP}",
        # aim the sampling instant of the first closed-loop reference edge half a cycle after the lock point
        f"meas tran pa when v(xcore.p0)={vdd / 2} rise=1 td={SETTLE - 15e-9:.4e}",
        f"meas tran pb when v(xcore.p0)={vdd / 2} rise=9 td={SETTLE - 15e-9:.4e}",
        "let period = (pb - pa) / 8",
        f"meas tran tfb when v(xcore.fb)={vdd / 2} rise=1 td={SETTLE - 25e-9:.4e}",
        # fb rises a flop delay after the p4 edge that starts state N-1, so take that edge itself
        "let tsearch = tfb - 0.75 * period",
        f"meas tran tp4 when v(xcore.p4)={vdd / 2} rise=1 td=$&tsearch",
        f"let tclose = tp4 + ({n // 2} + 1) * period - period / 16 + 0.5 * period",
        f"let tclose = tclose + {n} * period * ceil(({SETTLE + 45e-9:.4e} - tclose) / ({n} * period))",
        "let tfirst = tclose - 40e-9",
        "let topen = tclose - 15e-9",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&tfirst 100p 100p 9.9n 20n ]",
        f"alter @vopen[pulse] = [ {vdd} 0 $&topen 100p 100p 1 2 ]",
        # the first edge, with the loop still open, gives the delay from the source's start to the TDC clock;
        # the source moves earlier by that delay and the flops' sampling offset, while it is high. No name
        # here may be d + a port name: ngspice reads that as the bridge's event vector.
        "delete all",
        "let tprobe = tfirst + 3e-9",
        "stop when time = $&tprobe",
        "resume",
        "let tlate = tfirst - 1e-9",
        f"meas tran tck when v(xcore.xtdc.ck)={vdd / 2} rise=1 td=$&tlate",
        "let refdelay = tck - tfirst",
        f"let tsource = tfirst - refdelay - {SAMPLING_OFFSET:.4e}",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&tsource 100p 100p 9.9n 20n ]",
        "echo closing_edge $&tclose",
        "echo dco_period $&period",
        "echo reference_delay $&refdelay",
        "delete all",
        # run until the tracking gear holds, then one microsecond more
        f"stop when v(tracking) > {vdd / 2}",
        "resume",
        "let last = length(time) - 1",
        "let tshift = time[last]",
        "let shifted = v(tracking)[last]",
        f"if shifted > {vdd / 2}",
        "echo tracking_from $&tshift",
        f"let tend = tshift + {MEASURE:.4e}",
        # the tracking condition would stop the run again at once
        "delete all",
        "stop when time = $&tend",
        "resume",
        "end",
        "write {name}.raw",
    ]
    lines = [
        "plevane closed loop",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/cells/tdc.sp",
        f".include {ROOT}/cells/dco_core.sp",
        f".include {ROOT}/cells/plevane_core.sp",
        f".options method=trap klu {TOLERANCES}",
        f"vdda vdda 0 {vdd}",
        "* 50 ohm reference source with 100 ps edges, silent until the loop is closed",
        f"vrefsrc refsrc 0 pulse(0 {vdd} 1 100p 100p 9.9n 20n)",
        "rrefsrc refsrc refin 50",
        f"vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
        f"vopen open 0 pulse({vdd} 0 1 100p 100p 1 2)",
        *sources,
        "xcore " + " ".join(core) + " plevane_core",
        f".ic {kick}",
        digital_bridges(vdd),
        f"ain [{' '.join(CORE_PORTS_IN)}] [{' '.join(digital_in)}] adcb",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        f"aout [{' '.join(digital_out)}] [{' '.join(CORE_PORTS_OUT)}] dacb",
        f".save {probes}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def logic_build(folder, name, n):
    parameters = dict(GAINS, NSEL=NSEL_OF_N[n])
    sources = LOGIC_SOURCES + ["benches/loop_top.sv"]
    return build_logic(folder, name, "loop_top", sources, parameters)


def control_results(folder, name):
    results = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] in ("closing_edge", "dco_period", "reference_delay", "tracking_from"):
            results[fields[0]] = [float(value) for value in fields[1:]]
    missing = {"closing_edge", "dco_period", "reference_delay"} - set(results)
    if missing:
        raise SimulationError(f"the control script did not report {sorted(missing)}")
    garbled = [key for key, values in results.items() if len(values) != 1]
    if garbled:
        raise SimulationError(f"the control script reported more than one value for {garbled}")
    return results


# INITIAL PHASE ERROR

def state_after(t, wave, prefix, times, vdd):
    index = np.searchsorted(t, times).clip(0, t.size - 1)
    return sum((wave[f"v({prefix}{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(4))


def place_reference(wave, n, vdd, t_target, error_cycles=0.5, hierarchy=""):
    """The reference edge nearest t_target that lands error_cycles after the lock point.

    The lock point is tau_s (taken as T/16) before the rising edge of p4 in state N/2, and s4 takes the
    state's value at that edge.
    """
    t = wave["time"]
    p4 = measure.edges(t, wave[f"v({hierarchy}p4)"], vdd / 2)
    period = np.median(np.diff(p4[-20:]))
    states = state_after(t, wave, f"{hierarchy}s4", p4 + 0.4 * period, vdd)
    candidates = p4[(states == n // 2) & (p4 > t_target - T_REF) & (p4 < t_target + T_REF)]
    if candidates.size == 0:
        raise SimulationError("no p4 edge in state N/2 near the closing time")
    lock_point = candidates[np.argmin(np.abs(candidates - t_target))] - period / 16
    return lock_point + error_cycles * period, period


# MEASUREMENTS

def unwrap_period(errors, period):
    """Folds phase errors that jumped by whole DCO periods back onto the run's median."""
    errors = np.asarray(errors, dtype=float)
    centre = np.median(errors)
    return errors - period * np.round((errors - centre) / period)


def loop_figures(wave, n, vdd, t_stop, supply=None, hierarchy=""):
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    p0 = measure.edges(t, wave[f"v({hierarchy}p0)"], vdd / 2)
    window = (t_stop - 1e-6, t_stop)
    ref_window = ref[(ref >= window[0]) & (ref <= window[1] - 2e-9)]
    period = 1 / (n * F_REF)
    errors = unwrap_period(measure.phase_error(ref_window, p0), period)
    figures = dict(
        lock_ratio_ppm=measure.lock_ratio_ppm(p0, ref, n, *window),
        lock_wander_ps=measure.wander(errors) * 1e12,
    )
    if supply is not None:
        figures["power_mw"] = measure.supply_power(t, np.full_like(t, vdd), wave[supply], *window) * 1e3
    return figures


def theta_trace(wave, vdd):
    """The logic's own phase error once a reference cycle, for the notes only."""
    t = wave["time"]
    bits = [(wave[f"v(theta{i})"] > vdd / 2).astype(int) for i in range(10)]
    value = sum(bit << i for i, bit in enumerate(bits))
    value = np.where(value >= 512, value - 1024, value)
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    index = np.searchsorted(t, ref + 5e-9).clip(0, t.size - 1)
    return ref, value[index], (wave["v(tracking)"] > vdd / 2)[index]


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scaffold", choices=["behavioural", "tdc", "divider"],
                        help="bring-up loop with a behavioural DCO; tdc and divider put those blocks on transistors")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--stop", type=float, default=2.6e-6, help="longest run, in seconds")
    args = parser.parse_args()
    env = corner()
    folder = env["folder"]
    n = args.n

    if args.scaffold:
        behavioural_tdc = int(args.scaffold == "behavioural")
        behavioural_divider = int(args.scaffold != "divider")
        parameters = dict(GAINS, NSEL=NSEL_OF_N[n], BAND=36, FINE=145,
                          BEHAV_TDC=behavioural_tdc, BEHAV_DIV=behavioural_divider)
        vvp = build_logic(folder, "scaffold", "scaffold_top",
                          LOGIC_SOURCES + ["benches/loop_top.sv", "benches/scaffold/scaffold_blocks.sv",
                           "benches/scaffold/scaffold_top.sv"], parameters)
        closing = 110e-9
        pre = run_spice(folder, "prerun", scaffold_deck(env, vvp, 150e-9, 20e-9, 1.0, n, args.scaffold))
        t_ref, period = place_reference(pre, n, env["vdd"], closing)
        first = t_ref - T_REF * np.floor((t_ref - 12e-9) / T_REF)
        wave = run_spice(folder, "loop", scaffold_deck(env, vvp, args.stop, first, t_ref - 15e-9, n, args.scaffold))
        figures = loop_figures(wave, n, env["vdd"], args.stop)
        ref, theta, tracking = theta_trace(wave, env["vdd"])
        np.savetxt(folder / "theta.txt", np.column_stack([ref, theta, tracking]), fmt="%.6e %d %d")

    else:
        if env["name"] != "tt":
            raise SimulationError(f"the transistor loop runs at tt alone; at {env['name']} it would take over "
                                  "30 minutes and its two-run form is not built")
        presets = find_presets(env, folder, n, n * F_REF)
        print(f"presets: band {presets['band']}, fine {presets['fine']} "
              f"({presets['per_band'] / 1e6:.2f} MHz a band, {presets['per_lsb'] / 1e3:.0f} kHz a fine LSB)",
              file=sys.stderr)
        vvp = logic_build(folder, "loop", n)
        wave = run_spice(folder, "loop", transistor_deck(env, vvp, n, args.stop, presets))
        results = control_results(folder, "loop")
        if "tracking_from" not in results:
            raise SimulationError(f"the loop did not reach the tracking gear by {args.stop * 1e6:.2f} us")
        t_end = wave["time"][-1]
        if t_end < results["tracking_from"][0] + MEASURE - 1e-9:
            raise SimulationError(f"the run stopped at {t_end * 1e6:.3f} us, before a microsecond in tracking")
        figures = loop_figures(wave, n, env["vdd"], t_end, supply="i(vdda)", hierarchy="xcore.")
        ref, theta, tracking = theta_trace(wave, env["vdd"])
        np.savetxt(folder / "theta.txt", np.column_stack([ref, theta, tracking]), fmt="%.6e %d %d")
        print(f"reference path {results['reference_delay'][0] * 1e12:.0f} ps from source to TDC clock", file=sys.stderr)
        print(f"closing edge at {results['closing_edge'][0] * 1e9:.2f} ns, tracking from "
              f"{results['tracking_from'][0] * 1e6:.3f} us", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
