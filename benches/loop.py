#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dco_cells  # noqa: E402
import dco_deck  # noqa: E402
import dco_waves  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import plevane  # noqa: E402
import ring_supplies  # noqa: E402
import simulation  # noqa: E402

SimulationError = simulation.SimulationError
F_REF = plevane.F_REF
T_REF = 1 / F_REF
NSEL_OF_N = dco_deck.NSEL_OF_N
LOGIC_SOURCES = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
CORNER_FOLDER = ROOT / "model" / "corners"

# TIME STEPS
# The transistor run and its presets take 50 steps a DCO cycle (25 ps at 800 MHz). The whole loop keeps 25
# (50 ps), which moves the ring's frequency by about 1 % and its fine gain by 12 % (doc/notes/ci_run_time.rst),
# because it runs for microseconds. The settling run's DCO is exact at any step, and at 25 steps its TDC
# read the same phase errors as at 50 (doc/notes/loop_settling_run_time.rst).
STEPS = 50
SETTLE_STEPS = 25
WHOLE_STEPS = 25


def time_step(n, steps):
    return f"{1e12 / (steps * n * F_REF):.4g}p"


def tran(n, steps, stop):
    step = time_step(n, steps)
    return f"tran {step} {stop:.6e} 0 {step}"


# GAINS
# The acquisition gear's Kp as DCO frequency for each T/32 of phase error, with Ki = Kp/16 as the logic's
# own gain design sets it. At 170 kHz the model corrects about two thirds of a T/4 step in the eight
# reference cycles of the transistor run that follow it. The settling run and the whole loop take 500 kHz,
# which in the model locked from half a cycle within 60 to 77 cycles at tt and ss against 80 to 129 at the
# first loop's 370 kHz (doc/notes/loop_tracking_handover.rst). The tracking gear's proportional and integral
# steps are set in Hz as well, and take up a handover of 0.8 LSB from the acquisition gear within some 30
# cycles in the model. p stays within 31, because the model reads it from five bits of GAIN1 where the logic
# has six.
STEP_ACQUIRE_HZ = 170e3
SETTLE_ACQUIRE_HZ = 500e3
KI_SHIFT = 4
TRACK_INTEGRAL_HZ = 7e3
TRACK_STEP_HZ = 75e3
P_LIMIT = 31


def mantissa_exponent(value):
    """(m, e) with m of 8 to 15 and m 2^e nearest value, for value of 8 or more."""
    if not value >= 8:
        raise SimulationError(f"a gain of {value} is below the register's range")
    exponent = math.floor(math.log2(value / 8))
    mantissa = round(value / 2 ** exponent)
    if mantissa == 16:
        mantissa, exponent = 8, exponent + 1
    return mantissa, exponent


def design_gains(per_lsb, n, quarter_lsb, acquire_hz=STEP_ACQUIRE_HZ):
    """GAIN0 and GAIN1 for a DCO of per_lsb Hz a fine LSB, and Kp in LSB per T/32 as set."""
    if not (per_lsb > 0 and math.isfinite(per_lsb)):
        raise SimulationError(f"fine LSB of {per_lsb} Hz")
    # Kp is m 2^(e + 4) in 2^-16 LSB per T/32
    kp_m, kp_e = mantissa_exponent(acquire_hz / per_lsb * 2 ** 12)
    if not 4 <= kp_e <= 11:
        raise SimulationError(f"Kp exponent {kp_e} is outside the register's range")
    gain0 = kp_m | kp_e << 4 | kp_m << 8 | (kp_e - KI_SHIFT) << 12
    kit_m, kit_e = mantissa_exponent(TRACK_INTEGRAL_HZ / per_lsb * 2 ** 16)
    p = int(np.clip(round(TRACK_STEP_HZ * n / (quarter_lsb * per_lsb)), 1, P_LIMIT))
    gain1 = p | kit_m << 8 | kit_e << 12
    return gain0, gain1, kp_m * 2.0 ** (kp_e - 12)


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


def digital_bridges(vdd):
    return (f".model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)\n"
            f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)\n")


def cosim(inputs, outputs, vvp):
    digital_in = [f"d{name}" for name in inputs]
    digital_out = [f"d{name}" for name in outputs]
    return [f"ain [{' '.join(inputs)}] [{' '.join(digital_in)}] adcb",
            f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
            f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
            f"aout [{' '.join(digital_out)}] [{' '.join(outputs)}] dacb"]


# NGSPICE

def run_spice(folder, name, text):
    return simulation.finish(folder, simulation.start(folder, name, text))


def elapsed_minutes(folder, name):
    """Run time that an ngspice session reported with rusage."""
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        if line.strip().startswith("Total elapsed time"):
            return float(line.split("=")[1]) / 60
    return math.nan


# PRESETS
# Two runs of the DCO alone (bias, dco_core with an ammeter on its DACs, phase buffers with their loads, and
# the divider) at a band from the corner's model table, with fine words 64 apart and k = 0, at the run's
# time step. The codes reach the DAC latches at the operating point, and the stage supplies start near their
# running levels (ring_supplies), so the frequency settles with the starve node's pole alone.
PRESET_SETTLE = 20e-9
PRESET_CURRENT = 0.5e-3            # guess for the first run's start
PRESET_SPAN = 64
FINE_LOW, FINE_HIGH = 16, 239


def preset_pair(word):
    low = int(np.clip(8 * math.floor((word - PRESET_SPAN / 2) / 8), 0, 255 - PRESET_SPAN))
    return low, low + PRESET_SPAN


def fine_value(parameters, fine, n):
    return plevane.Dco(parameters).value_of_word(fine, n)


def preset_runs(env, band, fines, n, step, shift):
    """Frequency and DAC current of each fine word. Each run's running shift of the stage supplies goes
    into shift, for the start of the runs that follow."""
    cores = dco_cells.write_support(env["folder"])
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    stop = PRESET_SETTLE + 1.12 * T_REF
    runs = [dco_deck.Run(f"preset_b{band}_f{fine}", band, fine, n, step,
                         [f"tran {step} {stop:.4e} 0 {step}"]) for fine in fines]
    start = ring_supplies.supply_start(supplies, shift(PRESET_CURRENT), env["vdd"])
    # one session a run, side by side
    sessions = {}
    for run in runs:
        text = dco_deck.ring_session(env, cores, [run], variant="sensed",
                                     saves=["v(p0)", "i(vsense)"] + ring_supplies.supply_saves(supplies), start=start,
                                     title=f"plevane DCO presets, band {band}, F = {run.fine}")
        sessions[f"presets_b{band}_f{run.fine}"] = (text, [run.name])
    waves = simulation.run_sessions(env["folder"], sessions, parallel=2)
    found = []
    for run in runs:
        wave = waves[run.name]
        frequency, window = dco_waves.whole_cycle_frequency(wave, env["vdd"], PRESET_SETTLE, 1, n=n)
        current = dco_waves.window_mean(wave, "i(vsense)", window)
        if not current > 0:
            raise SimulationError(f"run {run.name} reads {current * 1e6:.1f} uA of DAC current")
        shift.add(current, *ring_supplies.running_shift(wave, supplies, window, env["vdd"]))
        found.append((frequency, current))
    return found


def find_presets(env, parameters, n, target, step, runs=preset_runs):
    """Band from the model's table, then the fine word by interpolation between two runs in that band. A
    word outside 16..239 or far outside the pair moves the band or the pair and runs again."""
    dco = plevane.Dco(parameters)
    band, word = dco.word_for(target, n)
    shift = ring_supplies.SupplyShift()
    tried = []
    for _ in range(3):
        low, high = preset_pair(word)
        (f_low, i_low), (f_high, i_high) = runs(env, band, (low, high), n, step, shift)
        tried.append((band, low, f_low, high, f_high))
        v_low, v_high = fine_value(parameters, low, n), fine_value(parameters, high, n)
        per_value = (f_high - f_low) / (v_high - v_low)
        if not per_value > 0:
            raise SimulationError(f"the DCO does not speed up with the fine word in band {band}: {tried}")
        values = np.array([fine_value(parameters, fine, n) for fine in range(256)])
        frequencies = f_low + per_value * (values - v_low)
        fine = int(np.argmin(np.abs(frequencies - target)))
        inside = low - PRESET_SPAN // 2 <= fine <= high + PRESET_SPAN // 2
        if FINE_LOW <= fine <= FINE_HIGH and inside:
            share = (values[fine] - v_low) / (v_high - v_low)
            per_band = np.mean(np.diff(parameters.band_low[max(band - 1, 0):band + 2]))
            current = float(i_low + share * (i_high - i_low))
            return dict(band=band, fine=fine, value=float(values[fine]), frequency=float(frequencies[fine]),
                        per_lsb=float(per_value), current=current, per_band=float(per_band), pair=(low, high),
                        tried=tried, shift=shift(current))
        if FINE_LOW <= fine <= FINE_HIGH:
            word = fine
            continue
        per_band = np.mean(np.diff(parameters.band_low[max(band - 1, 0):band + 2]))
        steps = round((target - frequencies[128]) / per_band)
        band = int(np.clip(band + (steps or (1 if fine > FINE_HIGH else -1)), 0, plevane.BANDS - 1))
        word = 128
    raise SimulationError(f"no preset within fine words {FINE_LOW}..{FINE_HIGH} after the runs {tried}")


# CLOSING THE LOOP
# One ngspice session settles the DCO at the presets with the loop open, places the closing reference edge
# and runs on. Two probe edges of the reference, while the loop is open, give the two clocks of the logic's
# reset and ready synchronizers and the delay from the source to the TDC's clock. The source then falls
# silent, and at the settling stop it is started again so that the TDC samples at the lock point plus
# error_cycles of a DCO cycle. The lock point lies T/16 before the rise of p4 in state N/2, and fb rises a
# flop delay after the p4 edge that starts state N - 1. No control variable may be named d + a port name,
# because ngspice takes that for the bridge's event vector (doc/notes/loop_initial_phase_error.rst).
PROBE_EDGES = (2e-9, 6e-9)
PROBE_STOP = 9e-9
# The sense-amplifier flops decide about 30 ps after their clock's mid-swing (sa_flop bench at tt).
SAMPLING_OFFSET = 30e-12
CLOSE_MARGIN = 2e-9


def probe_source(vdd):
    first, second = PROBE_EDGES
    return f"vrefsrc refsrc 0 pulse(0 {vdd} {first:.4e} 100p 100p {(second - first) / 2:.4e} {second - first:.4e})"


def closing_control(vdd, n, settle, error_cycles, period_guess, nodes, tran, margin=CLOSE_MARGIN, window=None):
    """Control lines from the start of the transient to the closed loop. nodes names p0, p4, fb and the
    TDC's clock ck. window (lead, width) starts the source vwin's windows around the reference edges."""
    half = vdd / 2
    span = 6 * period_guess
    return [
        f"stop when time = {PROBE_STOP:.4e}",
        tran,
        f"meas tran tck when v({nodes['ck']})={half} rise=1 td={PROBE_EDGES[0] - 1e-9:.4e}",
        f"let refdelay = tck - {PROBE_EDGES[0]:.4e}",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} 1 100p 100p 9.9n 20n ]",
        "delete all",
        f"stop when time = {settle:.4e}",
        "resume",
        f"meas tran pa when v({nodes['p0']})={half} rise=1 td={settle - span:.4e}",
        f"meas tran pb when v({nodes['p0']})={half} rise=5 td={settle - span:.4e}",
        "let period = (pb - pa) / 4",
        f"meas tran tfb when v({nodes['fb']})={half} rise=1 td={settle - T_REF - 1e-9:.4e}",
        "let tsearch = tfb - 0.75 * period",
        f"meas tran tp4 when v({nodes['p4']})={half} rise=1 td=$&tsearch",
        f"let tclose = tp4 + ({n // 2} + 1) * period - period / 16 + {error_cycles} * period",
        f"let tearly = {settle + margin:.4e} + refdelay + {SAMPLING_OFFSET:.4e}",
        f"let tclose = tclose + {n} * period * ceil((tearly - tclose) / ({n} * period))",
        f"let tsource = tclose - refdelay - {SAMPLING_OFFSET:.4e}",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&tsource 100p 100p 9.9n 20n ]",
        f"alter @vopen[pulse] = [ {vdd} 0 {settle + 0.2e-9:.4e} 100p 100p 1 2 ]",
        *([] if window is None else [
            f"let twindow = tsource - {window[0]:.4e}",
            f"alter @vwin[pulse] = [ 0 {vdd} $&twindow 100p 100p {window[1] + window[0]:.4e} 20n ]"]),
        "echo closing_edge $&tclose",
        "echo dco_period $&period",
        "echo reference_delay $&refdelay",
        "echo source_start $&tsource",
    ]


def tracking_control(vdd, measure_time, flag="tracking"):
    """Control lines that run until the logic raises flag (tracking or lock), then measure_time more."""
    return [
        "delete all",
        f"stop when v({flag}) > {vdd / 2}",
        "resume",
        "let last = length(time) - 1",
        "let tshift = time[last]",
        f"let shifted = v({flag})[last]",
        f"if shifted > {vdd / 2}",
        f"echo {flag}_from $&tshift",
        f"let tend = tshift + {measure_time:.4e}",
        # the flag's condition would stop the run again at once
        "delete all",
        "stop when time = $&tend",
        "resume",
        "end",
    ]


def step_control(vdd, cycles, share):
    """Control lines that delay the reference by share of a DCO cycle from the third closed-loop edge on
    and stop cycles reference cycles after the closing edge. The source moves while it is low."""
    return [
        "delete all",
        "let tmove = tsource + 32n",
        "stop when time = $&tmove",
        "resume",
        f"let tstepped = tsource + {share} * period",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&tstepped 100p 100p 9.9n 20n ]",
        "echo step_source $&tstepped",
        "delete all",
        f"let tend = tclose + {cycles * T_REF + 1.5e-9:.4e}",
        "stop when time = $&tend",
        "resume",
    ]


CONTROL_REPORTS = ("closing_edge", "dco_period", "reference_delay", "source_start", "tracking_from", "lock_from",
                   "step_source")


def control_results(folder, name, required=("closing_edge", "dco_period", "reference_delay")):
    results = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] in CONTROL_REPORTS:
            try:
                results.setdefault(fields[0], []).extend(float(value) for value in fields[1:])
            except ValueError:
                raise SimulationError(f"the control script reported {line.strip()!r}") from None
    missing = set(required) - set(results)
    if missing:
        raise SimulationError(f"the control script did not report {sorted(missing)}")
    garbled = [key for key, values in results.items() if len(values) != 1 or not math.isfinite(values[0])]
    if garbled:
        raise SimulationError(f"the control script reported other than one number for {garbled}")
    return {key: values[0] for key, values in results.items()}


# TRANSISTOR DECK
# Every analog block as transistors in plevane_core and the logic in d_cosim.

CORE_PORTS_IN = ["ref", "rst", "open"] + bus("q", 17) + bus("bandp", 7) + bus("finep", 8)
CORE_PORTS_OUT = (bus("band", 7) + bus("th", 31) + bus("m", 4) + bus("j", 5) + bus("u", 5) + bus("nsel", 2)
                  + ["dco_en", "bias_en", "tracking", "lock"] + bus("theta", 10))
CORE_NODES = dict(p0="xcore.p0", p4="xcore.p4", fb="xcore.fb", ck="xcore.xtdc.ck")
PROBES = ["ref", "xcore.xtdc.ck", "xcore.p0", "xcore.p4", "xcore.fb"] + [f"xcore.s4{bit}" for bit in range(4)]


def code_initial(presets, n, vdd):
    """Node voltages that put the preset codes and the enables on the blocks' inputs at the operating
    point, with the DAC latches open (fb high), as if the logic had driven them before time zero."""
    levels = dco_deck.code_levels(presets["band"], presets["fine"], n)
    names = {f"b{bit}": f"b_i{bit}" for bit in range(7)}
    names.update(nsel1="nsel1_i", nsel0="nsel0_i")
    initial = {}
    for node, level in levels.items():
        inner = names.get(node, node.rstrip("0123456789") + "_i" + node[len(node.rstrip("0123456789")):])
        initial[f"v(xcore.{inner})"] = vdd if level else 0
    initial.update({"v(xcore.bias_en_i)": vdd, "v(xcore.dco_en_i)": vdd, "v(xcore.fb)": vdd,
                    "v(xcore.r0)": 0, "v(xcore.r4)": vdd})
    return initial


def core_supplies():
    """The ring's stage supplies as plevane_core names them, and their running start."""
    supplies = ring_supplies.stage_supplies(dco_cells.read_cell("dco_core"), dco_cells.read_cell("dco_ring"))
    return [(f"xcore.{vp}", f"xcore.{vn}") for vp, vn in supplies]


def transistor_deck(env, vvp, n, presets, control, saves=()):
    vdd = env["vdd"]
    core = (["vdda", "0", "refin", "ref", "ready"] + bus("q", 17) + bus("band", 7) + bus("th", 31) + bus("m", 4)
            + bus("j", 5) + bus("u", 5) + ["nsel1", "nsel0", "dco_en", "bias_en"] + [f"pad{i}" for i in range(8)])
    probes = " ".join(f"v({name})" for name in PROBES + ["tracking", "lock"] + bus("theta", 10))
    sources = [f"vbandp{bit} bandp{bit} 0 dc {vdd if presets['band'] >> bit & 1 else 0}" for bit in range(7)]
    sources += [f"vfinep{bit} finep{bit} 0 dc {vdd if presets['fine'] >> bit & 1 else 0}" for bit in range(8)]
    initial = code_initial(presets, n, vdd)
    initial.update(ring_supplies.supply_start(core_supplies(), presets["shift"], vdd))
    lines = [
        "plevane closed loop",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/cells/tdc.sp",
        f".include {ROOT}/cells/dco_core.sp",
        f".include {ROOT}/cells/plevane_core.sp",
        f".options method=trap klu {dco_deck.TOLERANCES}",
        f"vdda vdda 0 {vdd}",
        "* 50 ohm reference source with 100 ps edges: two probe edges, then silent until the loop is closed",
        probe_source(vdd),
        "rrefsrc refsrc refin 50",
        f"vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
        f"vopen open 0 pulse({vdd} 0 1 100p 100p 1 2)",
        *sources,
        "xcore " + " ".join(core) + " plevane_core",
        ".ic " + " ".join(f"{node}={value:.6g}" for node, value in initial.items()),
        digital_bridges(vdd),
        *cosim(CORE_PORTS_IN, CORE_PORTS_OUT, vvp),
        f".save {probes} i(vdda) {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        *control,
        "rusage all",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def logic_build(folder, name, n, gain0, gain1):
    parameters = dict(GAIN0=gain0, GAIN1=gain1, NSEL=NSEL_OF_N[n])
    return build_logic(folder, name, "loop_top", LOGIC_SOURCES + ["benches/loop_top.sv"], parameters)


# SETTLING DECK
# The behavioural DCO of benches/scaffold/dco_fitted.sp with the divider and the DAC word of
# benches/loop_settle.sv, around the transistor TDC. The TDC's split delay takes its bias from the ring's
# own starve diode and vbn branch, cut from dco_ring, carrying the DAC current of the preset runs.
SETTLE_INPUTS = ["ref", "rst", "open", "c0", "c4", "win"] + bus("q", 17)
SETTLE_OUTPUTS = bus("w", 20) + bus("s", 4) + bus("s4", 4) + ["fb", "tracking", "lock"] + bus("theta", 10)
# The behavioural phases and the divider's state reach the TDC only in a window from WINDOW_LEAD before each
# reference edge of the source to WINDOW_WIDTH after that, and are low or held outside it. The flops look at
# them only at their clock, and without the 16 phase edges of every DCO cycle on the TDC's gates the run
# takes a third fewer time points (doc/notes/loop_settling_run_time.rst).
WINDOW_LEAD = 2.5e-9
WINDOW_WIDTH = 1.5e-9
SETTLE_NODES = dict(p0="c0", p4="c4", fb="fb", ck="xtdc.ck")
WORD_RESOLUTION = 250.0            # Hz a step of the behavioural DCO's word, under 1/400 of a fine LSB
Q12 = 4096


def settle_parameters(presets, parameters, n, gain0, gain1):
    """Verilog parameters of settle_top: cell weights in 2^-12 LSB and the word steps of an LSB."""
    if parameters.trim_loss_lsb != 0:
        raise SimulationError("the settling run's DCO word has no trim loss term, and the corner's model has one")
    return dict(NSEL=NSEL_OF_N[n], BAND=presets["band"], FINE=presets["fine"], GAIN0=gain0, GAIN1=gain1,
                PRESET=round(Q12 * presets["value"]), PWM=round(Q12 * parameters.pwm_lsb),
                TRIM=round(Q12 * parameters.trim_lsb), QUARTER=round(Q12 * parameters.quarter_lsb),
                LSB_WORDS=round(Q12 * presets["per_lsb"] / WORD_RESOLUTION),
                BAND_WORDS=round(presets["per_band"] / WORD_RESOLUTION))


def settle_build(folder, parameters):
    sources = LOGIC_SOURCES + ["benches/loop_top.sv", "benches/scaffold/scaffold_blocks.sv", "benches/loop_settle.sv"]
    return build_logic(folder, "settle", "settle_top", sources, parameters)


def write_starve(folder):
    path = folder / "plevane_starve.sp"
    path.write_text(model_bench.starve_network(dco_cells.read_cell("dco_ring")))
    return path


def settle_deck(env, vvp, presets, tau, control):
    vdd = env["vdd"]
    word = bus("w", 20)
    phases = [f"p{i}" for i in range(8)]
    lines = [
        "plevane settling run",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/cells/tdc.sp",
        f".include {ROOT}/benches/scaffold/dco_fitted.sp",
        f".include {write_starve(env['folder'])}",
        f".options method=trap klu {dco_deck.TOLERANCES}",
        f"vdd vdd 0 {vdd}",
        probe_source(vdd),
        "rrefsrc refsrc refin 50",
        "xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        f"vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
        f"vopen open 0 pulse({vdd} 0 1 100p 100p 1 2)",
        f"xdco vdd 0 {' '.join(word)} {' '.join(phases)} c0 c4 dco_fitted f0={presets['frequency']:.9e} "
        f"res={WORD_RESOLUTION:g} tau={tau:.4e}",
        "* starve bias of the split delay at the preset's DAC current",
        "xstarve vdd 0 vdd istarve vbn plevane_starve",
        f"idac istarve 0 {presets['current']:.6e}",
        f"vwin win 0 pulse(0 {vdd} 0 1p 1p 1 2)",
        *[f"bt{i} t{i} 0 v = v(p{i}) * v(win) / {vdd}" for i in range(8)],
        "xtdc vdd 0 ref istarve vbn " + " ".join(f"t{i}" for i in range(8)) + " s3 s2 s1 s0 s43 s42 s41 s40 "
        + " ".join(bus("q", 17)) + " tdc",
        *[f"cq{i} q{i} 0 5f" for i in range(17)],
        ".ic v(xdco.phase)=0 v(xdco.fdev)=0",
        digital_bridges(vdd),
        *cosim(SETTLE_INPUTS, SETTLE_OUTPUTS, vvp),
        f".save v(ref) v(xtdc.ck) v(c0) v(c4) v(fb) v(xdco.phase) v(tracking) v(lock) "
        f"{' '.join(f'v(theta{i})' for i in range(10))}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        *control,
        "rusage all",
        "write {name}.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENTS

def unwrap_period(errors, period):
    """Folds phase errors that jumped by whole DCO periods back onto the run's median."""
    errors = np.asarray(errors, dtype=float)
    centre = np.median(errors)
    return errors - period * np.round((errors - centre) / period)


def phase_edges(t, cycles):
    """Times at which a monotonic phase in cycles crosses each whole number."""
    t = np.asarray(t, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if t.shape != cycles.shape or t.size < 2 or np.isnan(t).any() or np.isnan(cycles).any():
        raise ValueError("phase edges need two or more finite samples of equal length")
    if np.any(np.diff(cycles) <= 0) or np.any(np.diff(t) < 0):
        raise ValueError("the phase does not advance with time")
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, t)


def lock_figures(ref, p0, n, t_stop):
    """lock_ratio_ppm and lock_wander_ps over the last microsecond before t_stop."""
    ref = np.asarray(ref, dtype=float)
    window = (t_stop - 1e-6, t_stop)
    ref_window = ref[(ref >= window[0]) & (ref <= window[1] - 2e-9)]
    if ref_window.size < 40:
        raise ValueError(f"{ref_window.size} reference edges in the last microsecond")
    period = 1 / (n * F_REF)
    errors = unwrap_period(measure.phase_error(ref_window, p0), period)
    return dict(lock_ratio_ppm=measure.lock_ratio_ppm(p0, ref, n, *window),
                lock_wander_ps=measure.wander(errors) * 1e12)


def loop_figures(wave, n, vdd, t_stop, supply=None, hierarchy=""):
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    p0 = measure.edges(t, wave[f"v({hierarchy}p0)"], vdd / 2)
    figures = lock_figures(ref, p0, n, t_stop)
    if supply is not None:
        figures["power_mw"] = measure.supply_power(t, np.full_like(t, vdd), wave[supply], t_stop - 1e-6,
                                                   t_stop) * 1e3
    return figures


def settle_figures(wave, presets, n, vdd, t_stop):
    """The settling run's lock figures, with p0's edges from the behavioural DCO's own phase."""
    t = wave["time"]
    ref = measure.edges(t, wave["v(ref)"], vdd / 2)
    p0 = phase_edges(t, presets["frequency"] * t + wave["v(xdco.phase)"])
    return lock_figures(ref, p0, n, t_stop)


def sample_times(ck_edges, offset=SAMPLING_OFFSET):
    return np.asarray(ck_edges, dtype=float) + offset


def dco_phase(samples, p0):
    """The DCO's phase at each sampling instant as a fraction of its cycle after the last rise of p0, and
    that cycle's period."""
    p0 = np.asarray(p0, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if np.isnan(p0).any() or np.isnan(samples).any() or p0.size < 2:
        raise ValueError("the DCO's phase needs finite edges")
    index = np.searchsorted(p0, samples) - 1
    if np.any(index < 0) or np.any(index + 1 >= p0.size):
        raise ValueError("a sampling instant lies outside the p0 edges")
    period = p0[index + 1] - p0[index]
    return (samples - p0[index]) / period, period


def lateness(fraction, period):
    """How late the lock point lies against each sample, folded into half a cycle either side."""
    offset = (np.asarray(fraction) - plevane.LOCK_POINT + 0.5) % 1.0 - 0.5
    return -offset * np.asarray(period)


def cycle_counts(samples, p0):
    """Rises of p0 in each reference cycle, from one sampling instant to the next."""
    samples = np.asarray(samples, dtype=float)
    p0 = np.asarray(p0, dtype=float)
    if samples.size < 2 or np.isnan(samples).any() or np.isnan(p0).any():
        raise ValueError("cycle counts need two or more finite sampling instants")
    return np.diff(np.searchsorted(p0, samples))


def count_errors(counts, n):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no reference cycles to count")
    return int(np.count_nonzero(counts != n))


def correction(errors, step_index, step):
    """Share of a reference step that the loop took back by the end of the run: positive when the phase
    error moved back towards its value before the step."""
    errors = np.asarray(errors, dtype=float)
    if np.isnan(errors).any() or not 0 < step_index < errors.size - 1 or step == 0:
        raise ValueError("a correction needs finite errors on both sides of the step")
    return float((errors[-1] - errors[step_index]) / -step)


def model_error_pct(tran, model, step_index, step):
    """Largest gap between the two phase-error trajectories from the step on, as a share of the step."""
    tran = np.asarray(tran, dtype=float)
    model = np.asarray(model, dtype=float)
    if tran.shape != model.shape or np.isnan(tran).any() or np.isnan(model).any():
        raise ValueError("the trajectories must be finite and of equal length")
    if not 0 <= step_index < tran.size or step == 0:
        raise ValueError("the step lies outside the trajectories")
    return float(np.max(np.abs(tran[step_index:] - model[step_index:])) / abs(step) * 100)


def last_cycle_frequency(p0, n, t_stop):
    """Mean frequency of p0 over the last whole divider cycle, N periods, that ends before t_stop."""
    p0 = np.asarray(p0, dtype=float)
    if np.isnan(p0).any():
        raise ValueError("p0's edges hold NaN")
    before = p0[p0 <= t_stop]
    if before.size < n + 1:
        raise ValueError(f"{before.size} edges of p0 before {t_stop * 1e9:.1f} ns, {n + 1} needed")
    return n / (before[-1] - before[-1 - n])


# MODEL RUN
# plevane's plant and the logic's cycle model from the same codes, gains and phase as the transistor run,
# without noise. The band is fitted so that the preset lies at the frequency of the transistor run's last
# divider cycle before the first acquisition code, with the fine gain of the preset runs.

def fit_band(parameters, band, value, frequency, per_lsb):
    """Parameters whose band has frequency and df/dx = per_lsb at fine value, in the model's law."""
    dco = plevane.Dco(parameters)
    exponent = parameters.exponent
    x = value - dco.origin
    span = dco.value_of_word(255, plevane.N_TABLE) - dco.origin
    ratio = per_lsb / frequency
    gain = ratio / (exponent - ratio * x)
    if not gain > 0:
        raise SimulationError(f"no law of the model gives {per_lsb:.4g} Hz a LSB at {frequency:.6g} Hz")
    low = frequency / (1 + gain * x) ** exponent
    lows, highs = list(parameters.band_low), list(parameters.band_high)
    lows[band], highs[band] = low, low * (1 + gain * span) ** exponent
    return replace(parameters, band_low=lows, band_high=highs)


class ReferenceStep:
    """A delay of the reference by cycles of the DCO from edge on, through the plant's noise input: the
    DCO's phase moves ahead by as much at the sample of that edge."""

    def __init__(self, plant, edge, cycles):
        self.plant, self.edge, self.cycles = plant, edge, cycles

    def next(self):
        if self.plant.edge != self.edge:
            return 0.0
        return self.cycles / (self.plant.frequency * T_REF)


def model_run(parameters, n, presets, frequency, gain0, gain1, fraction, cycles, step_edge, share):
    """Lateness of the model's lock point at the closing edge and the cycles edges after it."""
    value = presets["value"]
    fitted = fit_band(parameters, presets["band"], value, frequency, presets["per_lsb"])
    plant = plevane.Plant(fitted.for_ratio(n), noise=False, start_phase=n // 2 + fraction)
    plant.running = True
    plant.latched = plant.pending = (presets["band"], value)
    plant.frequency = plant.target = plant.dco.frequency(presets["band"], value)
    plant.n_divider = plant.n_next = n
    plant.noise = ReferenceStep(plant, step_edge, share)
    plant.captured = plant.tdc.word(plant.psi % n, n)
    held = (("en", 1), ("overrides", 1), ("nsel", NSEL_OF_N[n]), ("band_override", presets["band"]),
            ("fine_override", presets["fine"]), ("gain0_override", gain0), ("gain1_override", gain1))
    controller = logic.Controller()
    for _ in PROBE_EDGES:
        controller.clock(logic.Inputs(q=0, force=held + (("open_loop", 1),)))
    q = 0
    errors, thetas = [plant.error_seconds()], []
    for _ in range(cycles):
        outputs = controller.clock(logic.Inputs(q=q, force=held + (("open_loop", 0),)))
        thetas.append(outputs.theta)
        q, _ = plant.step(outputs)
        errors.append(plant.error_seconds())
    return np.array(errors), thetas


def logic_flag_rise(wave, vdd, flag):
    """First time at which a flag of the logic is high, or NaN."""
    high = np.flatnonzero(wave[f"v({flag})"] > vdd / 2)
    return wave["time"][high[0]] if high.size else math.nan


def logic_theta(wave, vdd, times, prefix="v(theta"):
    """The logic's theta output, as a signed value, at each time."""
    t = wave["time"]
    index = np.searchsorted(t, times).clip(0, t.size - 1)
    value = sum((wave[f"{prefix}{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(10))
    return np.where(value >= 512, value - 1024, value)


# RUNS

TRANSISTOR_SETTLE = 24e-9
STEP_CYCLES = 10
STEP_EDGE = 2
STEP_SHARE = 0.25
SETTLE_SETTLE = 24e-9
SETTLE_CAP = 3.6e-6
WHOLE_CAP = 4.0e-6
MEASURE = 1.0e-6


def log(text):
    print(text, file=sys.stderr, flush=True)


def start_transistor(env, n, presets, gain0, gain1):
    folder = env["folder"]
    vvp = logic_build(folder, "transistor", n, gain0, gain1)
    period = 1 / presets["frequency"]
    stop = TRANSISTOR_SETTLE + CLOSE_MARGIN + 2e-9 + n * period + (STEP_CYCLES + 1) * T_REF
    control = (closing_control(env["vdd"], n, TRANSISTOR_SETTLE, 0.0, period, CORE_NODES, tran(n, STEPS, stop))
               + step_control(env["vdd"], STEP_CYCLES, STEP_SHARE))
    text = transistor_deck(env, vvp, n, presets, control)
    return simulation.start(folder, "transistor", text)


def start_settling(env, n, presets, parameters, gain0, gain1):
    folder = env["folder"]
    vvp = settle_build(folder, settle_parameters(presets, parameters, n, gain0, gain1))
    control = (closing_control(env["vdd"], n, SETTLE_SETTLE, 0.5, 1 / presets["frequency"], SETTLE_NODES,
                               tran(n, SETTLE_STEPS, SETTLE_CAP), margin=WINDOW_LEAD + 1e-9,
                               window=(WINDOW_LEAD, WINDOW_WIDTH))
               + tracking_control(env["vdd"], MEASURE, "lock"))
    text = settle_deck(env, vvp, presets, parameters.tau, control)
    return simulation.start(folder, "settle", text)


def flag_end(results, wave, run, flag="tracking"):
    """End of a run that must hold flag for MEASURE before it."""
    if f"{flag}_from" not in results:
        raise SimulationError(f"the {run} did not raise {flag} by {wave['time'][-1] * 1e6:.2f} us")
    t_end = wave["time"][-1]
    if t_end < results[f"{flag}_from"] + MEASURE - 1e-9:
        raise SimulationError(f"the {run} stopped at {t_end * 1e6:.3f} us, before a microsecond after {flag}")
    return t_end


def transistor_figures(env, wave, results, n, presets, parameters, gain0, gain1):
    vdd = env["vdd"]
    t = wave["time"]
    ck = measure.edges(t, wave["v(xcore.xtdc.ck)"], vdd / 2)
    p0 = measure.edges(t, wave["v(xcore.p0)"], vdd / 2)
    closing = results["closing_edge"]
    samples = sample_times(ck[ck > closing - 1e-9])
    if samples.size < STEP_CYCLES + 1:
        raise SimulationError(f"{samples.size} closed-loop reference edges, {STEP_CYCLES + 1} expected")
    samples = samples[:STEP_CYCLES + 1]
    if abs(samples[0] - closing) > 5e-12:
        log(f"closing sample {(samples[0] - closing) * 1e12:.1f} ps from the aimed lock point")
    fraction, period = dco_phase(samples, p0)
    errors = lateness(fraction, period)

    # the frequency at the presets, over the last whole divider cycle before the first acquisition code
    frequency = last_cycle_frequency(p0, n, samples[1])
    offset_lsb = (frequency - presets["frequency"]) / presets["per_lsb"]
    step = STEP_SHARE / frequency
    modelled, thetas = model_run(parameters, n, presets, frequency, gain0, gain1, fraction[0], STEP_CYCLES,
                                 STEP_EDGE, STEP_SHARE)
    counts = cycle_counts(samples, p0)
    power = measure.supply_power(t, np.full_like(t, vdd), wave["i(vdda)"], samples[0], samples[-1]) * 1e3
    figures = dict(power_mw=power, model_err_pct=model_error_pct(errors, modelled, STEP_EDGE, step),
                   count_errors=count_errors(counts, n),
                   correction_sign=int(correction(errors, STEP_EDGE, -step) > 0.25))
    transistor_theta = logic_theta(wave, vdd, samples + 5e-9)
    log(f"transistor run: DCO at the presets {frequency / 1e6:.4f} MHz, {offset_lsb:+.2f} LSB from the preset "
        f"runs' interpolation; step {step * 1e12:.1f} ps; took back {correction(errors, STEP_EDGE, -step) * 100:.1f} %")
    log("edge  lateness_tran_ps  lateness_model_ps  count  theta_tran  theta_model")
    for index in range(samples.size):
        count = counts[index] if index < counts.size else ""
        model_theta = thetas[index] if index < len(thetas) else ""
        log(f"{index:4d}  {errors[index] * 1e12:16.1f}  {modelled[index] * 1e12:17.1f}  {count!s:>5}  "
            f"{transistor_theta[index]:10d}  {model_theta!s:>11}")
    np.savetxt(env["folder"] / "transistor_trajectory.txt",
               np.column_stack([samples, errors, modelled, np.append(counts, n)]), fmt="%.6e")
    return figures, dict(frequency=frequency, offset_lsb=offset_lsb,
                         correction_pct=correction(errors, STEP_EDGE, -step) * 100)


def two_runs(env, n):
    parameters = plevane.Parameters.load(CORNER_FOLDER / f"{env['name']}.toml")
    started = time.time()
    presets = find_presets(env, parameters, n, n * F_REF, time_step(n, STEPS))
    log(f"presets: band {presets['band']}, fine {presets['fine']}, {presets['frequency'] / 1e6:.4f} MHz by "
        f"interpolation, {presets['per_lsb'] / 1e3:.1f} kHz a fine LSB, DAC current {presets['current'] * 1e6:.1f} uA "
        f"({(time.time() - started) / 60:.1f} minutes)")
    gain0, gain1, kp = design_gains(presets["per_lsb"], n, parameters.quarter_lsb)
    settle_gain0, _, settle_kp = design_gains(presets["per_lsb"], n, parameters.quarter_lsb, SETTLE_ACQUIRE_HZ)
    log(f"gains: GAIN0 0x{gain0:04X} (Kp {kp:.3f} LSB per T/32) in the transistor run, 0x{settle_gain0:04X} "
        f"(Kp {settle_kp:.3f}) in the settling run, GAIN1 0x{gain1:04X}")

    folder = env["folder"]
    started = [start_transistor(env, n, presets, gain0, gain1),
               start_settling(env, n, presets, parameters, settle_gain0, gain1)]
    try:
        settle_wave = simulation.finish(folder, started[1])
        settle_results = control_results(folder, "settle")
        t_end = flag_end(settle_results, settle_wave, "settling run", "lock")
        figures = settle_figures(settle_wave, presets, n, env["vdd"], t_end)
        shift = logic_flag_rise(settle_wave, env["vdd"], "tracking")
        log(f"settling run: closed at {settle_results['closing_edge'] * 1e9:.2f} ns, tracking from "
            f"{shift * 1e6:.3f} us, lock from {settle_results['lock_from'] * 1e6:.3f} us, "
            f"{elapsed_minutes(folder, 'settle'):.1f} minutes")

        wave = simulation.finish(folder, started[0])
    finally:
        for _, log_file, job in started:
            if job.poll() is None:
                job.kill()
                job.wait()
            log_file.close()
    results = control_results(folder, "transistor", required=("closing_edge", "dco_period", "reference_delay",
                                                              "source_start", "step_source"))
    log(f"transistor run: closed at {results['closing_edge'] * 1e9:.2f} ns, reference path "
        f"{results['reference_delay'] * 1e12:.0f} ps, {elapsed_minutes(folder, 'transistor'):.1f} minutes")
    own, _ = transistor_figures(env, wave, results, n, presets, parameters, gain0, gain1)
    figures.update(own)
    return figures


def whole_loop(env, n, cap):
    """Every block on transistors from half a DCO cycle of phase error, to a microsecond in tracking."""
    parameters = plevane.Parameters.load(CORNER_FOLDER / f"{env['name']}.toml")
    step = time_step(n, WHOLE_STEPS)
    presets = find_presets(env, parameters, n, n * F_REF, step)
    gain0, gain1, kp = design_gains(presets["per_lsb"], n, parameters.quarter_lsb, SETTLE_ACQUIRE_HZ)
    log(f"presets: band {presets['band']}, fine {presets['fine']}, {presets['per_lsb'] / 1e3:.1f} kHz a fine LSB; "
        f"GAIN0 0x{gain0:04X}, GAIN1 0x{gain1:04X}")
    folder = env["folder"]
    vvp = logic_build(folder, "loop", n, gain0, gain1)
    control = (closing_control(env["vdd"], n, TRANSISTOR_SETTLE, 0.5, 1 / presets["frequency"], CORE_NODES,
                               tran(n, WHOLE_STEPS, cap))
               + tracking_control(env["vdd"], MEASURE))
    wave = run_spice(folder, "loop", transistor_deck(env, vvp, n, presets, control))
    results = control_results(folder, "loop")
    t_end = flag_end(results, wave, "whole loop")
    figures = loop_figures(wave, n, env["vdd"], t_end, supply="i(vdda)", hierarchy="xcore.")
    log(f"closing edge at {results['closing_edge'] * 1e9:.2f} ns, tracking from {results['tracking_from'] * 1e6:.3f} us")
    return figures


# SCAFFOLD DECK
# The all-behavioural loop of the first bring-up: the DCO in B-sources, and the divider, TDC and DAC word in
# Verilog, with stages that put the TDC and the divider on transistors.

GAINS = dict(GAIN0=0x68AD, GAIN1=0x8810)


def scaffold_reference(vdd, first_edge, stop, node="refsrc"):
    """A 50 ohm source with 100 ps edges: one early edge to load the presets, then the periodic reference."""
    points = [(0.0, 0.0)]
    times = [2e-9] + [t for t in np.arange(first_edge, stop, T_REF) if t > 12e-9]
    for rise in times:
        points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 100e-12, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vrefsrc {node} 0 pwl({text})\nrrefsrc {node} refin 50\n"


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
    behavioural_state = bus("s", 4) + bus("s4", 4)
    if stage == "divider":
        behavioural_state = bus("sb", 4) + bus("s4b", 4)
    outputs = word + behavioural_state + ["tracking", "lock"] + bus("theta", 10)
    lines = [
        "plevane loop scaffold",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/benches/scaffold/dco_behav.sp",
        ".options method=trap klu" if not behavioural else ".options method=trap reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "vzero zero 0 0",
        scaffold_reference(vdd, first_edge, stop),
        "xrefbuf refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
        f"vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})",
        f"vopen open 0 pulse({vdd} 0 {run_at:.6e} 100p 100p 1 2)",
        f"xdco vdd 0 {' '.join(word)} {' '.join(ring)} dco_behav f0=800e6 tau=10n",
        ".ic v(xdco.phase)=0",
    ]
    if not behavioural:
        lines += [f".include {ROOT}/cells/tdc.sp", f".include {write_starve(env['folder'])}",
                  "* phase buffers and the loads of plevane_core"]
        for i in range(8):
            lines += [f"xbuf{i} vdd 0 r{i} p{i} phase_buf", f"cwire{i} p{i} 0 65f",
                      f"xphy{i} p{i} 0 0 vdd vdd pad{i} sky130_fd_sc_hd__clkbuf_16"]
        lines += [
            "* the ring's starve bias at 0.5 mA, for the split delay's replica",
            "xstarve vdd 0 vdd istarve vbn plevane_starve",
            "idac istarve 0 0.5m",
            "xtdc vdd 0 ref istarve vbn " + " ".join(f"p{i}" for i in range(8)) + " s3 s2 s1 s0 s43 s42 s41 s40 "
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
        *cosim(inputs, outputs, vvp),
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


def scaffold(env, n, stage, stop):
    folder = env["folder"]
    parameters = dict(GAINS, NSEL=NSEL_OF_N[n], BAND=36, FINE=145, BEHAV_TDC=int(stage == "behavioural"),
                      BEHAV_DIV=int(stage != "divider"))
    vvp = build_logic(folder, "scaffold", "scaffold_top",
                      LOGIC_SOURCES + ["benches/loop_top.sv", "benches/scaffold/scaffold_blocks.sv",
                                       "benches/scaffold/scaffold_top.sv"], parameters)
    closing = 110e-9
    pre = run_spice(folder, "prerun", scaffold_deck(env, vvp, 150e-9, 20e-9, 1.0, n, stage))
    t_ref, period = place_reference(pre, n, env["vdd"], closing)
    first = t_ref - T_REF * np.floor((t_ref - 12e-9) / T_REF)
    wave = run_spice(folder, "loop", scaffold_deck(env, vvp, stop, first, t_ref - 15e-9, n, stage))
    return loop_figures(wave, n, env["vdd"], stop)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--whole", action="store_true", help="the whole transistor loop to a microsecond in tracking")
    mode.add_argument("--scaffold", choices=["behavioural", "tdc", "divider"],
                      help="bring-up loop with a behavioural DCO; tdc and divider put those blocks on transistors")
    parser.add_argument("--n", type=int, default=16, choices=sorted(NSEL_OF_N))
    parser.add_argument("--stop", type=float, default=None, help="longest run, in seconds")
    args = parser.parse_args()
    env = simulation.corner()

    if args.scaffold:
        figures = scaffold(env, args.n, args.scaffold, args.stop or 2.6e-6)
    elif args.whole:
        figures = whole_loop(env, args.n, args.stop or WHOLE_CAP)
    else:
        figures = two_runs(env, args.n)
    log(f"child CPU {simulation.children_cpu_minutes():.1f} minutes")
    simulation.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
