#!/usr/bin/env python3
import argparse
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import plevane  # noqa: E402

FOLDER = Path(__file__).resolve().parent


def tuning(parameters, label, path):
    bands = np.arange(plevane.BANDS)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.vlines(bands, np.array(parameters.band_low) / 1e6, np.array(parameters.band_high) / 1e6, lw=1.2)
    for target in (600, 700, 800):
        axis.axhline(target, color="0.6", lw=0.6, ls="--")
    axis.set_xlabel("band code")
    axis.set_ylabel("MHz, F = 0 to 255")
    axis.set_title(f"Band table, {label}\nDAC currents at every band, ring frequency by the power law through its runs "
                   "at 600 to 800 MHz", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def lock(parameters, label, path, n=16, seed=11):
    loop = plevane.Loop(parameters, n, seed)
    record = loop.run(plevane.LOCK_LIMIT + 200)
    time_us = np.arange(record.lock.size) * plevane.T_REF * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True)
    axes[0].plot(time_us, record.band, lw=1)
    axes[0].set_ylabel("band")
    axes[1].plot(time_us, record.fine, lw=1)
    axes[1].set_ylabel("integrator, LSB")
    axes[2].plot(time_us, record.theta, lw=0.8)
    axes[2].set_ylim(-40, 40)
    axes[2].set_ylabel("theta, T/32")
    axes[2].set_xlabel("us from reset")
    for axis in axes:
        for flag, color in ((record.lock, "tab:green"), (record.cal_fail, "tab:red"), (record.lol, "tab:orange")):
            first = record.first(flag)
            if first is not None:
                axis.axvline(time_us[first], color=color, lw=0.8)
    axes[0].set_title(f"Lock from reset at N = {n}, {label}\ngreen: lock, red: cal_fail, orange: loss of lock", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def noise(parameters, label, path, n=16):
    """Each source's share of the output's phase noise behind the linear tracking loop at 1 MHz."""
    parameters = parameters.for_ratio(n)
    frequencies = np.geomspace(1e4, 25e6, 400)
    carrier = n * plevane.F_REF
    linear = plevane.linear_jitter(parameters, n, 1e6)
    sigma = linear.sigma
    p = logic.P_MAX
    integral = plevane.tracking_integral(p, n)
    transfer = plevane.linear_tracking(parameters, n, p, integral, sigma, frequencies)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    total = np.zeros_like(frequencies)
    groups = sorted({source.group for source in parameters.sources})
    for group in groups:
        psd = sum(source(frequencies) for source in parameters.sources if source.group == group)
        phase = (carrier / frequencies) ** 2 * psd * np.abs(1 - transfer) ** 2
        total += phase
        axis.semilogx(frequencies, 10 * np.log10(phase / 2), lw=1, label=group)
    axis.semilogx(frequencies, 10 * np.log10(total / 2), "k", lw=1.4, label="sum")
    axis.set_xlabel("offset, Hz")
    axis.set_ylabel("L(f), dBc/Hz")
    axis.set_title(f"Phase noise by source at {carrier / 1e6:.0f} MHz, {label}\n"
                   f"linear loop at 1 MHz (p = {p}, sigma = {sigma * 1e12:.1f} ps), {linear.jitter * 1e12:.1f} ps "
                   "from 10 kHz to 25 MHz\nestimated from simulated sensitivities and device noise", fontsize=7)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


BIAS_CORNER = {"tt": 14.0e3, "ss": 11.5e3, "ff": 17.5e3}    # bias_noise bench at the 4.5 pF load
CHANGES = (
    ("as drawn", 1, 1),
    ("bias filter corner / 4", 4, 1),
    ("vbn branch x4", 1, 4),
    ("both", 4, 4),
)


def changed(parameters, corner_divisor, vbn_factor):
    """The sources with the bias filter's corner divided and the vbn diode's noise divided in power, the
    latter as a vbn diode and mirror of vbn_factor times the width at vbn_factor times the current."""
    corner = BIAS_CORNER[parameters.corner]
    frequency = np.geomspace(1e2, 1e9, 141)
    sources = []
    for source in parameters.sources:
        if source.group == "bias" and corner_divisor != 1:
            shaping = np.abs(1 + 1j * frequency / corner) ** 2 / np.abs(1 + 1j * frequency * corner_divisor / corner) ** 2
            source = replace(source, frequency=list(frequency), psd=list(source(frequency) * shaping))
        elif source.group == "vbn diode":
            source = source.scaled(1 / np.sqrt(vbn_factor))
        sources.append(source)
    return replace(parameters, sources=sources)


def proposal(parameters, label, path, targets=(0.7e6, 1.0e6, 1.4e6)):
    """Linear jitter against the loop's bandwidth for the circuit changes of CHANGES, and the p that the
    sources' own phase error asks of the tracking gear for each."""
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, corner_divisor, vbn_factor in CHANGES:
        trial = changed(parameters, corner_divisor, vbn_factor)
        worst = []
        for target in targets:
            rows = [plevane.linear_jitter(trial, n, target) for n in (12, 14, 16)]
            worst.append(max(row.jitter for row in rows))
            for row in rows:
                print(f"{name}, {target / 1e6:.1f} MHz, N = {row.n}: jitter {row.jitter * 1e12:.2f} ps, "
                      f"p needed {logic.P_MAX * row.error / row.sigma:.1f}; "
                      + ", ".join(f"{group} {value * 1e12:.2f}" for group, value in row.groups.items()))
        axis.plot(np.array(targets) / 1e6, np.array(worst) * 1e12, marker="o", label=name)
    axis.axhline(15, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("loop bandwidth, MHz")
    axis.set_ylabel("jitter, worst N, ps rms")
    axis.set_title(f"Linear jitter 10 kHz to 25 MHz against circuit changes, {label}\n"
                   "estimated from simulated sensitivities and device noise", fontsize=7)
    axis.legend(fontsize=7)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a model bench run folder holding parameters.toml")
    parser.add_argument("--label", required=True, help="the run's name as the plots cite it")
    parser.add_argument("--proposal", action="store_true", help="also the jitter of the proposed circuit changes")
    args = parser.parse_args()
    parameters = plevane.Parameters.load(args.run / "parameters.toml")
    corner = parameters.corner
    tuning(parameters, f"schematic block runs fitted by the model bench, {args.label}",
           FOLDER / f"model_tuning_{corner}.png")
    for n in (12, 16):
        lock(parameters, f"model, {args.label}", FOLDER / f"model_lock_{corner}_n{n}.png", n=n)
    noise(parameters, f"model, {args.label}", FOLDER / f"model_noise_{corner}.png")
    if args.proposal:
        proposal(parameters, f"model, {args.label}", FOLDER / f"model_proposal_{corner}.png")


if __name__ == "__main__":
    main()
