import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import f0_code  # noqa: E402

# a printed figure: a name at the start of the line, "=", a number; meas may add its own from= to= at=
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
MEAS_NOTE = re.compile(r"^(\s+[A-Za-z_][A-Za-z0-9_]*=\s*\S+)*\s*$")
# log lines that mean ngspice did not run the deck through
FAILED = ("simulation(s) aborted", "Timestep too small", "Transient op", "Error", "error:", "Segmentation")

# the figures each bench must print at every corner; the first lines of the table
KEYS = {
    "cdba_vi": ["vx0_v", "reff_ib100_kohm", "reff_kohm", "reff_ib200_kohm", "copy_gain", "hd2_pct",
                "hd2_half_pct", "power_uw", "ipark_na"],
    "cdba_ac": ["buffer_pm_deg", "loop_pm_deg", "lag_p_to_z_mhz", "lag_buffer_mhz", "lag_n_to_z_mhz",
                "z_loss_pct"],
    "idac_dc": ["ib1_c27_na", "ib4_c27_na", "ratio_err_c0_pct", "ratio_err_c27_pct", "ratio_err_c63_pct",
                "compl_ib1_c63_pct", "compl_ib4_c0_pct", "settle_0_27_us", "settle_27_63_us",
                "settle_63_0_us", "settle_en_us", "startup_us", "power_own_uw", "ib4_c27_off_na"],
    "nonovl_tran": ["gap_rise_ns", "gap_fall_ns", "strobe_start_ns", "strobe_width_ns", "strobe_end_ns",
                    "power_uw"],
    "tune_step": ["rep_step_mv_c0", "sc_step_mv_c0", "rep_step_mv_c32", "sc_step_mv_c32", "rep_step_mv_c63",
                  "sc_step_mv_c63", "eq_code"],
    "comp_tran": ["azd_delay_ns", "t_strobe_ns", "x_uv_0", "x_uv_1", "x_uv_2", "x_uv_3", "errors"],
    "f0_code": ["f0_c0_khz", "q_c0", "f0_c63_khz", "q_c63"],
}
# printed when the run has them; f0_code's centre is absent where no two codes bracket 20 kHz
SHOWN = {"f0_code": ["centre_code", "q_at_centre", "f0_step_per_code_pct"]}


class RunError(Exception):
    """A run that can't count as run; figures it printed all the same are kept beside the reason."""

    def __init__(self, why, run=None):
        super().__init__(why)
        self.run = run


def read_figures(path):
    """Every `name = number` line of a log, in order, exact repeats once; a garbled one raises."""
    figs, seen = [], set()
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            m = FIGURE.match(line)
            if not m:
                continue
            name, rest = m.group(1), m.group(2)
            tok = rest.split(None, 1)
            try:
                value = float(tok[0])
            except (IndexError, ValueError):
                raise RunError("garbled figure at line %d: %s" % (n, line.strip()))
            if not math.isfinite(value) or not MEAS_NOTE.match(rest[rest.index(tok[0]) + len(tok[0]):]):
                raise RunError("garbled figure at line %d: %s" % (n, line.strip()))
            if (name, value) not in seen:
                seen.add((name, value))
                k = sum(1 for f_, _ in figs if f_ == name or f_.startswith(name + "#"))
                figs.append((name if k == 0 else "%s#%d" % (name, k + 1), value))
    return figs


def failures(path):
    with open(path, errors="replace") as f:
        return sorted({s for line in f for s in FAILED if s in line})


def f0_figures(run):
    """f0_code.sp: f0 and Q at codes 0 and 63, the code that centres 20 kHz (scripts/f0_code.py)."""
    rows = f0_code.corner_rows(run)
    bad = ["code %d %s" % (r["code"], r["status"]) for r in rows if r["status"] != "ok"]
    if bad:
        raise RunError("; ".join(bad))
    figs = []
    for r in rows:
        if r["code"] in (0, 63):
            figs += [("f0_c%d_khz" % r["code"], r["f0"] / 1e3), ("q_c%d" % r["code"], r["q"])]
    x, q, step = f0_code.centre(rows)
    if x is not None:
        figs += [("centre_code", x), ("q_at_centre", q), ("f0_step_per_code_pct", step)]
    return [(k, v) for k, v in figs if math.isfinite(v)]


def measure(out, run):
    """One run folder OUT/BENCH/CORNER: its figures, or RunError when it can't count as run."""
    bench, corner = run.split("/")
    d = os.path.join(out, bench, corner)
    log = os.path.join(d, bench + ".log")
    r = dict(bench=bench, corner=corner, wall_s=None, cpu_s=None, figures=[])
    if os.path.exists(os.path.join(d, "seconds")):
        t = [float(v) for v in open(os.path.join(d, "seconds")).read().split()]
        r["wall_s"], r["cpu_s"] = t[0], sum(t[1:3])
    if not os.path.exists(log):
        raise RunError("no log %s" % log)
    status = os.path.join(d, "exit_status")
    if not os.path.exists(status):
        raise RunError("no exit status: the run did not finish")
    rc = open(status).read().strip()
    if rc != "0":
        raise RunError("ngspice exited %s, see %s" % (rc, log))
    bad = []
    if bench == "f0_code":
        if "f0_code: done" not in open(log, errors="replace").read():
            raise RunError("unfinished: no 'f0_code: done' in %s" % log)
        r["figures"] = f0_figures(d)
    else:
        bad = failures(log)
        r["figures"] = read_figures(log)
    if not r["figures"]:
        raise RunError("no figure in %s" % log)
    have = {k for k, _ in r["figures"]}
    missing = [k for k in KEYS.get(bench, []) if k not in have]
    if missing:
        raise RunError("no %s in %s" % (" ".join(missing), log), r)
    if bad:
        raise RunError("%s in %s" % (", ".join(bad), log), r)
    return r


def table(results, runs):
    """Per bench: its key figures down, its corners across; * marks the figures of a failed run."""
    lines = []
    benches = []
    for run in runs:
        b = run.split("/")[0]
        if b not in benches:
            benches.append(b)
    got = {(r["bench"], r["corner"]): dict(r["figures"]) for r in results}
    secs = {(r["bench"], r["corner"]): r["cpu_s"] for r in results}
    flag = {(r["bench"], r["corner"]): "*" if r.get("failed") else "" for r in results}
    for b in benches:
        corners = [run.split("/")[1] for run in runs if run.split("/")[0] == b]
        names = KEYS.get(b, []) + SHOWN.get(b, [])
        if not names:
            names = sorted({k for c in corners for k in got.get((b, c), {})})
        lines.append("%s" % b)
        lines.append("  %-22s" % "figure" + "".join("%16s" % c for c in corners))
        for k in names:
            cells = []
            for c in corners:
                v = got.get((b, c), {}).get(k) if (b, c) in got else None
                cells.append("%16s" % ("failed" if (b, c) not in got else "-" if v is None
                                       else "%.4g%s" % (v, flag[(b, c)])))
            lines.append("  %-22s" % k + "".join(cells))
        lines.append("  %-22s" % "ngspice cpu (s)" + "".join(
            "%16s" % ("" if secs.get((b, c)) is None else "%.0f" % secs[(b, c)]) for c in corners))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: crossings.py OUTDIR BENCH/CORNER...", file=sys.stderr)
        return 2
    out, runs = argv[1], argv[2:]
    os.makedirs(out, exist_ok=True)
    results, errors = [], []
    for run in runs:
        try:
            results.append(measure(out, run))
        except RunError as e:
            errors.append((run, str(e)))
            if e.run is not None:
                e.run["failed"] = str(e)
                results.append(e.run)
    with open(os.path.join(out, "crossings.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["bench", "corner", "figure", "value", "status", "wall_s", "cpu_s"])
        for r in results:
            status = "failed: " + r["failed"] if r.get("failed") else "ok"
            for k, v in r["figures"]:
                w.writerow([r["bench"], r["corner"], k, "%.10g" % v, status, r["wall_s"], r["cpu_s"]])
        kept = {(r["bench"], r["corner"]) for r in results}
        for run, e in errors:
            if tuple(run.split("/")) not in kept:
                w.writerow(run.split("/") + ["", "", "failed: " + e, "", ""])
    text = table(results, runs)
    with open(os.path.join(out, "crossings.txt"), "w") as f:
        f.write(text + "\n")
    print(text)
    for run, e in errors:
        print("crossings: failed run %s: %s" % (run, e), file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
