import csv
import math
import os
import re
import sys

import numpy as np

# the range the final code must keep (architecture, Budgets: DAC range)
CODE_MIN, CODE_MAX = 4, 59
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(
    r"^dac_range: code = (\d+) vzr_lo = (%s) dv = (%s) di_rep = (%s) di_sc = (%s) dv_hold = (%s) "
    r"ib4 = (%s) ib_rep = (%s) reff = (%s)\s*$" % ((NUM,) * 8))
HEAD_LINE = re.compile(r"^dac_range: (vdd|csc|fclk|rsc) = (%s)\s*$" % NUM)
FAIL_LINE = re.compile(r"^dac_range: op failed at code = (\d+)\s*$")
OTHER_LINES = ("dac_range: no coarse pair brackets rsc", "dac_range: done")
NAMED = {"tt": ("tt", "typ", 27), "ss_cold": ("ss", "wcs", 0), "ff_hot": ("ff", "bcs", 70)}


class RunError(Exception):
    pass


def read_log(path):
    """The printed lines of one dac_range.sp run: header values, per-code rows, failed codes."""
    if not os.path.exists(path):
        raise RunError("no run output %s" % path)
    head, rows, failed, done = {}, {}, [], False
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\n")
            if not line.startswith("dac_range:"):
                continue
            m = CODE_LINE.match(line)
            if m:
                code = int(m.group(1))
                v = [float(x) for x in m.groups()[1:]]
                rows[code] = dict(code=code, vzr_lo=v[0], dv=v[1], di_rep=v[2], di_sc=v[3], dv_hold=v[4],
                                  ib4=v[5], ib_rep=v[6], reff=v[7])
                continue
            m = HEAD_LINE.match(line)
            if m:
                head[m.group(1)] = float(m.group(2))
                continue
            m = FAIL_LINE.match(line)
            if m:
                failed.append(int(m.group(1)))
                continue
            if line.strip() in OTHER_LINES:
                done = done or line.strip() == "dac_range: done"
                continue
            raise RunError("%s:%d: garbled line: %s" % (path, n, line))
    for k in ("vdd", "csc", "fclk", "rsc"):
        if k not in head:
            raise RunError("%s: no %s line" % (path, k))
    if not done:
        raise RunError("%s: the run did not finish (no done line)" % path)
    if failed:
        raise RunError("%s: operating point failed at code %s" % (path, ", ".join(map(str, failed))))
    if len(rows) < 2:
        raise RunError("%s: fewer than two codes ran" % path)
    rsc = 1.0 / (head["fclk"] * head["csc"])
    if abs(rsc / head["rsc"] - 1) > 1e-4:
        raise RunError("%s: rsc %g does not match 1/(fclk csc) = %g" % (path, head["rsc"], rsc))
    for r in rows.values():
        if not (r["dv"] > 0 and r["di_rep"] > 0 and r["di_sc"] > 0):
            raise RunError("%s: code %d: step or current not positive" % (path, r["code"]))
        if abs(r["dv"] / r["di_rep"] / r["reff"] - 1) > 1e-4:
            raise RunError("%s: code %d: reff does not match dv/di_rep" % (path, r["code"]))
    return head, [rows[c] for c in sorted(rows)]


def balance(codes, res, rsc):
    """The code where the resistance falls through rsc, as a real number.

    Inside the run's codes: ln R interpolated linearly between the bracketing pair. Outside: ln R fitted
    against ln(1 + code/64) over every code and extrapolated; status says which."""
    codes = np.asarray(codes, float)
    lr = np.log(np.asarray(res, float))
    lt = math.log(rsc)
    for i in range(len(codes) - 1):
        if lr[i] >= lt > lr[i + 1]:
            x = codes[i] + (lr[i] - lt) / (lr[i] - lr[i + 1]) * (codes[i + 1] - codes[i])
            return float(x), "ok"
    b, a = np.polyfit(np.log1p(codes / 64.0), lr, 1)
    x = 64.0 * (math.exp((lt - a) / b) - 1.0)
    if np.all(lr < lt):
        return float(x), "below code 0 (extrapolated)"
    if np.all(lr >= lt):
        return float(x), "above code 63 (extrapolated)"
    raise RunError("resistance against code is not monotonic about rsc")


def final_code(x):
    """The SAR keeps a bit while the replica's resistance is above Rsc: the largest code below the crossing."""
    return int(min(63, max(0, math.floor(x))))


def classify(run):
    m = re.match(r"^(tt|ss_cold|ff_hot)_seed(\d+)$", run)
    if m:
        mos, cap, temp = NAMED[m.group(1)]
        return "mismatch", m.group(1), mos, cap, temp, int(m.group(2))
    if run in NAMED:
        mos, cap, temp = NAMED[run]
        return "named", run, mos, cap, temp, None
    m = re.match(r"^(tt|ss|ff)_(typ|wcs|bcs)_(-?\d+)$", run)
    if m:
        return "grid", run, m.group(1), m.group(2), int(m.group(3)), None
    raise RunError("unknown run name %s" % run)


def measure(out, run):
    kind, corner, mos, cap, temp, seed = classify(run)
    head, rows = read_log(os.path.join(out, run, "dac_range.log"))
    rsc = 1.0 / (head["fclk"] * head["csc"])
    codes = [r["code"] for r in rows]
    x, status = balance(codes, [r["reff"] for r in rows], rsc)
    # the same, with the replica's step set against the SC pair's current (what the comparator weighs)
    xs, _ = balance(codes, [r["dv"] / r["di_sc"] for r in rows], rsc)
    fc = final_code(x)
    by = {r["code"]: r for r in rows}
    return dict(run=run, kind=kind, corner=corner, mos=mos, cap=cap, temp=temp, vdd=head["vdd"],
                seed=seed if seed is not None else "", csc_pf=head["csc"] * 1e12, rsc_kohm=rsc / 1e3,
                reff0_kohm=by[0]["reff"] / 1e3 if 0 in by else float("nan"),
                reff63_kohm=by[63]["reff"] / 1e3 if 63 in by else float("nan"),
                balance_code=x, balance_code_sc=xs, final_code=fc,
                in_range="yes" if CODE_MIN <= fc <= CODE_MAX else "no", status=status)


COLS = ["run", "kind", "corner", "mos", "cap", "temp", "vdd", "seed", "csc_pf", "rsc_kohm", "reff0_kohm",
        "reff63_kohm", "balance_code", "balance_code_sc", "final_code", "in_range", "status"]


def fmt(v):
    return "%.4f" % v if isinstance(v, float) else str(v)


def table(results):
    lines = ["%-16s %4s %4s %5s %5s %8s %8s %8s %8s %8s %5s %3s  %s" % (
        "run", "mos", "cap", "temp", "vdd", "rsc_k", "r0_k", "r63_k", "balance", "bal_sc", "final", "in",
        "status")]
    for r in results:
        if r["kind"] == "mismatch":
            continue
        lines.append("%-16s %4s %4s %5d %5.2f %8.1f %8.1f %8.1f %8.2f %8.2f %5d %3s  %s" % (
            r["run"], r["mos"], r["cap"], r["temp"], r["vdd"], r["rsc_kohm"], r["reff0_kohm"],
            r["reff63_kohm"], r["balance_code"], r["balance_code_sc"], r["final_code"], r["in_range"],
            r["status"]))
    for c in NAMED:
        mc = [r for r in results if r["kind"] == "mismatch" and r["corner"] == c]
        if not mc:
            continue
        x = np.array([r["balance_code"] for r in mc])
        out = sum(r["in_range"] == "no" for r in mc)
        lines.append("mismatch %s: %d seeds, balance code mean %.2f sigma %.2f min %.2f max %.2f, "
                     "mean - 3 sigma %.2f, mean + 3 sigma %.2f, %d of %d outside %d..%d" % (
                         c, len(x), x.mean(), x.std(ddof=1) if len(x) > 1 else float("nan"), x.min(),
                         x.max(), x.mean() - 3 * x.std(ddof=1) if len(x) > 1 else float("nan"),
                         x.mean() + 3 * x.std(ddof=1) if len(x) > 1 else float("nan"), out, len(x),
                         CODE_MIN, CODE_MAX))
    nom = [r for r in results if r["kind"] != "mismatch"]
    bad = [r["run"] for r in nom if r["in_range"] == "no"]
    lines.append("dac_range_corners_in_range = %s" % ("yes" if not bad else "no"))
    if bad:
        lines.append("dac_range_corners_outside = %s" % " ".join(bad))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: dac_range.py OUTDIR RUN...", file=sys.stderr)
        return 2
    out, runs = argv[1], argv[2:]
    results, errors = [], []
    for run in runs:
        try:
            results.append(measure(out, run))
        except RunError as e:
            errors.append("%s: %s" % (run, e))
    with open(os.path.join(out, "dac_range.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLS)
        for r in results:
            w.writerow([fmt(r[k]) for k in COLS])
    text = table(results)
    with open(os.path.join(out, "dac_range.txt"), "w") as f:
        f.write(text + "\n")
    print(text)
    for e in errors:
        print("dac_range: failed run %s" % e, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
