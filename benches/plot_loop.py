#!/usr/bin/env python3
"""Plots the phase error of a closed-loop run, once a reference cycle, from its waveform file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import F_REF, unwrap_period  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="loop.raw of a closed-loop run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    wave = measure.read_raw(args.raw)
    t = wave["time"]
    p0_name = "v(xcore.p0)" if "v(xcore.p0)" in wave else "v(p0)"
    ref = measure.edges(t, wave["v(ref)"], args.vdd / 2)
    p0 = measure.edges(t, wave[p0_name], args.vdd / 2)
    ref = ref[(ref > p0[0]) & (ref < p0[-1])]
    period = 1 / (args.n * F_REF)
    errors = unwrap_period(measure.phase_error(ref, p0), period)
    tracking = wave["v(tracking)"][np.searchsorted(t, ref).clip(0, t.size - 1)] > args.vdd / 2

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.plot(ref * 1e6, errors * 1e12, ".-", lw=0.8, ms=3, label="p0 edge - reference edge")
    if tracking.any():
        axis.axvline(ref[np.argmax(tracking)] * 1e6, color="gray", ls="--", lw=0.8, label="tracking gear")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
