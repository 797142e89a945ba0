import csv
import math
import os
import re
import sys

import numpy as np

F_TARGET = 20e3
# log lines that mark a code as failed; a transient operating point is no proof of equilibrium
OP_FAILED = ("Transient op", "simulation(s) aborted", "op failed", "ac failed", "Error")


def read_log(path):
    blocks, code = {}, None
    with open(path) as f:
        for line in f:
            m = re.search(r"f0_code: begin code = (\d+)", line)
            if m:
                code = int(m.group(1))
                blocks[code] = []
                continue
            if "f0_code: done" in line:
                code = None
            if code is not None:
                blocks[code].append(line.rstrip())
    return blocks


def read_wrdata(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1]


def peak(f, h):
    # parabola through the largest sample and its neighbours, in ln f and ln |H|
    k = int(np.argmax(h))
    if k == 0 or k == len(h) - 1:
        return None, None
    x, y = np.log(f[k - 1:k + 2]), np.log(h[k - 1:k + 2])
    a, b, c = np.polyfit(x, y, 2)
    xp = -b / (2 * a)
    return math.exp(xp), math.exp(c - b * b / (4 * a))


def crossing(f, h, level, k, step):
    # first crossing of |H| = level walking from sample k by step, interpolated in ln f
    j = k
    while 0 <= j + step < len(h):
        if h[j + step] < level <= h[j]:
            x0, x1 = math.log(f[j]), math.log(f[j + step])
            t = (h[j] - level) / (h[j] - h[j + step])
            return math.exp(x0 + t * (x1 - x0))
        j += step
    return None


def measure(run, code):
    fine = os.path.join(run, "f0_fine_%d.txt" % code)
    coarse = os.path.join(run, "f0_coarse_%d.txt" % code)
    if not os.path.exists(fine):
        return None
    f, h = read_wrdata(fine)
    f0, hpk = peak(f, h)
    if f0 is None:
        f, h = read_wrdata(coarse)
        f0, hpk = peak(f, h)
        if f0 is None:
            return None
    edges = []
    for step in (-1, 1):
        x = None
        for ff, hh in (read_wrdata(fine), read_wrdata(coarse)):
            x = crossing(ff, hh, hpk / math.sqrt(2), int(np.argmax(hh)), step)
            if x is not None:
                break
        edges.append(x)
    q = f0 / (edges[1] - edges[0]) if None not in edges else float("nan")
    return f0, q, hpk


def corner_rows(run):
    log = os.path.join(run, "f0_code.log")
    if not os.path.exists(log):
        return []
    blocks = read_log(log)
    rows = []
    for code in sorted(blocks):
        text = "\n".join(blocks[code])
        bad = [s for s in OP_FAILED if s in text]
        got = None if bad else measure(run, code)
        if bad or got is None:
            why = "failed: " + (", ".join(bad) if bad else "no peak in the sweep")
            rows.append(dict(code=code, status=why, f0=float("nan"), q=float("nan"), gain=float("nan")))
        else:
            f0, q, g = got
            rows.append(dict(code=code, status="ok", f0=f0, q=q, gain=g))
    return rows


def centre(rows):
    ok = [r for r in rows if r["status"] == "ok"]
    for a, b in zip(ok, ok[1:]):
        if (a["f0"] - F_TARGET) * (b["f0"] - F_TARGET) <= 0 and a["f0"] != b["f0"]:
            t = (math.log(F_TARGET) - math.log(a["f0"])) / (math.log(b["f0"]) - math.log(a["f0"]))
            step = 100 * ((b["f0"] / a["f0"]) ** (1.0 / (b["code"] - a["code"])) - 1)
            return a["code"] + t * (b["code"] - a["code"]), a["q"] + t * (b["q"] - a["q"]), step
    return None, None, None


def main():
    out, corners = sys.argv[1], sys.argv[2:]
    table, centres = {}, {}
    for c in corners:
        rows = corner_rows(os.path.join(out, c))
        table[c] = rows
        centres[c] = centre(rows)
        print("f0 against code at %s (ibp/iin by .ac, code forced, calibration parked)" % c)
        print("  code   f0_khz       q  peak_gain  status")
        for r in rows:
            print("  %4d %8.3f %7.3f %10.4f  %s" % (r["code"], r["f0"] / 1e3, r["q"], r["gain"], r["status"]))
        x, q, step = centres[c]
        if not rows:
            print("centre_code_%s = none (no ngspice log in %s)" % (c, os.path.join(out, c)))
        elif x is None:
            print("centre_code_%s = none (20 kHz not bracketed by two codes that ran)" % c)
        else:
            print("centre_code_%s = %.2f" % (c, x))
            print("q_at_centre_%s = %.3f" % (c, q))
            print("f0_step_per_code_pct_%s = %.3f" % (c, step))
    with open(os.path.join(out, "f0_code.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "code", "f0_khz", "q", "peak_gain", "status"])
        for c in corners:
            for r in table[c]:
                w.writerow([c, r["code"], "%.4f" % (r["f0"] / 1e3), "%.4f" % r["q"], "%.5f" % r["gain"],
                            r["status"]])
    plot(out, corners, table, centres)


def plot(out, corners, table, centres):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for c in corners:
        ok = [r for r in table[c] if r["status"] == "ok"]
        line, = ax.plot([r["code"] for r in ok], [r["f0"] / 1e3 for r in ok], "o-", ms=3, label=c)
        bad = [r["code"] for r in table[c] if r["status"] != "ok"]
        if bad:
            ax.plot(bad, [F_TARGET / 1e3] * len(bad), "x", color=line.get_color())
        x = centres[c][0]
        if x is not None:
            ax.axvline(x, color=line.get_color(), ls=":", lw=1)
            ax.annotate("%.1f" % x, (x, F_TARGET / 1e3), textcoords="offset points", xytext=(3, -12),
                        color=line.get_color(), fontsize=8)
    ax.axhline(F_TARGET / 1e3, color="grey", lw=0.8)
    ax.set_xlabel("code (b5..b0 forced)")
    ax.set_ylabel("f0 of ibp/iin (kHz)")
    ax.set_yscale("log")
    lo, hi = ax.get_ylim()
    ax.set_yticks([t for t in (5, 6, 8, 10, 12, 15, 20, 25, 30, 35, 40, 50, 60, 80) if lo <= t <= hi])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_title("f0 against the code by .ac; dotted: the code that centres 20 kHz", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "f0_code.png"), dpi=120)


if __name__ == "__main__":
    main()
