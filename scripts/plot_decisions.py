import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import elbiq_measure as m  # noqa: E402

# usage: plot_decisions.py OUT.png LABEL LOG [LABEL LOG ...]
out, pairs = sys.argv[1], list(zip(sys.argv[2::2], sys.argv[3::2]))
fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=110)
for n, (label, path) in enumerate(pairs):
    with open(path, errors="replace") as fh:
        rows, wrong = m.decisions(fh.read())
    xs = [5 - r[0] + 0.12 * (n - 1) for r in rows]
    ys = [r[1] / 1e3 for r in rows]
    ax.plot(xs, ys, "-", lw=0.6, color=f"C{n}")
    ax.scatter([x for x, r in zip(xs, rows) if r[2]], [y for y, r in zip(ys, rows) if r[2]],
               marker="^", color=f"C{n}", label=f"{label}: cmp 1 (keep)")
    ax.scatter([x for x, r in zip(xs, rows) if not r[2]], [y for y, r in zip(ys, rows) if not r[2]],
               marker="v", facecolors="none", edgecolors=f"C{n}", label=f"{label}: cmp 0 ({len(wrong)} wrong)")
ax.axhspan(-0.1, 0.1, color="0.85")
ax.set_yscale("symlog", linthresh=0.1)
ax.set_xticks(range(6), [f"bit {5 - i}" for i in range(6)])
ax.set_ylabel("held residue vrep - vsc (mV)")
ax.set_title("calibration decisions, whole circuit (schematic; make decisions)", fontsize=8)
ax.legend(fontsize=6, ncol=2)
fig.tight_layout()
fig.savefig(out)
