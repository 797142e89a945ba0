#!/usr/bin/env python3
"""Plots the band-pass ring-down that the cal bench writes (cal_bp.txt) for the datasheet.

Usage: plot_ringdown.py CAL_BP_TXT T0 TITLE OUT_PNG
CAL_BP_TXT is the wrdata file of a cal run (time, band-pass current); T0 the step's time (s). The figure
shows the response from 10 us before the step, about its mean over those 10 us, with f0 and Q from
scripts/elbiq_measure.py's ring-down fit.
Needs matplotlib (Debian: python3-matplotlib); not part of the tests.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import elbiq_measure as m  # noqa: E402


def main(path, t0, title, out):
    t, vecs = m.read_columns(path)
    y = vecs[0]
    f0, q = m.ringdown(t, y, t0)
    sel = t >= t0 - 10e-6
    base = np.mean(y[(t >= t0 - 10e-6) & (t < t0)])
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot((t[sel] - t0) * 1e6, (y[sel] - base) * 1e9, lw=1.2)
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("time after the input step (us)")
    ax.set_ylabel("band-pass current (nA)")
    ax.set_title(f"{title}: f0 = {f0 / 1e3:.2f} kHz, Q = {q:.2f}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4])
