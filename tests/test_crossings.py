import csv
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings as x  # noqa: E402

NONOVL = """Circuit: nonovl_tran: phase gaps, strobe position and power of the phase generator at 1 MHz
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
vsup                =  8.500000e-01
t_p1f               =  3.507296e-06
iavg                =  -3.453605e-07 from=  2.500000e-06 to=  4.500100e-06
gap_rise_ns = 2.361000e+00
gap_fall_ns = 1.074700e+01
strobe_start_ns = 1.846000e+00
strobe_width_ns = 1.015000e+01
strobe_end_ns = -9.690000e-01
power_uw = 3.108244e-01
power_uw = 3.108244e-01
vdd#branch                        -4.58102e-07
"""


def write_run(out, bench, corner, log, rc="0", seconds="12.5 11.25 0.5"):
    d = os.path.join(out, bench, corner)
    os.makedirs(d)
    if log is not None:
        with open(os.path.join(d, bench + ".log"), "w") as f:
            f.write(log)
    if rc is not None:
        with open(os.path.join(d, "exit_status"), "w") as f:
            f.write(rc + "\n")
    with open(os.path.join(d, "seconds"), "w") as f:
        f.write(seconds + "\n")


def rows(out):
    with open(os.path.join(out, "crossings.csv")) as f:
        return list(csv.DictReader(f))


def test_known_figures(tmp_path):
    out = str(tmp_path)
    write_run(out, "nonovl_tran", "ff_bcs_70_0.85", NONOVL)
    assert x.main(["crossings.py", out, "nonovl_tran/ff_bcs_70_0.85"]) == 0
    got = {r["figure"]: float(r["value"]) for r in rows(out)}
    assert got["gap_rise_ns"] == 2.361 and got["gap_fall_ns"] == 10.747
    assert got["strobe_end_ns"] == -0.969
    assert got["iavg"] == -3.453605e-07 and got["vsup"] == 0.85
    # a repeat of the same value is one figure; the op table and the analysis banner are none
    assert [r["figure"] for r in rows(out)].count("power_uw") == 1
    assert "TEMP" not in got and "vdd" not in got
    assert {r["status"] for r in rows(out)} == {"ok"} and rows(out)[0]["cpu_s"] == "11.75"


def test_repeated_name_keeps_both_values(tmp_path):
    out = str(tmp_path)
    write_run(out, "cdba_ac", "tt", "loop_pm_deg = 58.6\nloop_pm_deg = 64.0\n")
    figs = x.read_figures(os.path.join(out, "cdba_ac", "tt", "cdba_ac.log"))
    assert figs == [("loop_pm_deg", 58.6), ("loop_pm_deg#2", 64.0)]


def test_missing_log_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "nonovl_tran", "tt", NONOVL)
    write_run(out, "nonovl_tran", "ss_cold", None)
    assert x.main(["crossings.py", out, "nonovl_tran/tt", "nonovl_tran/ss_cold", "idac_dc/tt"]) == 1
    failed = [(r["corner"], r["status"]) for r in rows(out) if r["status"] != "ok"]
    assert [c for c, _ in failed] == ["ss_cold", "tt"]
    assert all(s.startswith("failed: no log") for _, s in failed)


def test_garbled_line_fails(tmp_path):
    out = str(tmp_path)
    for corner, bad in (("a", "strobe_end_ns = $&strobe_end_ns"), ("b", "power_uw = nan"),
                        ("c", "power_uw = 0.31 uW"), ("d", "power_uw =")):
        write_run(out, "nonovl_tran", corner, NONOVL + bad + "\n")
        assert x.main(["crossings.py", out, "nonovl_tran/" + corner]) == 1
        assert rows(out)[0]["status"].startswith("failed: garbled figure")


def test_ngspice_failure_or_missing_figure_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "nonovl_tran", "rc", NONOVL, rc="1")
    write_run(out, "nonovl_tran", "unfinished", NONOVL, rc=None)
    write_run(out, "nonovl_tran", "abort", NONOVL + "doAnalyses: TRAN:  Timestep too small\n")
    write_run(out, "nonovl_tran", "key", NONOVL.replace("gap_fall_ns", "gap_fall"))
    write_run(out, "nonovl_tran", "none", "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
    for c, why in (("rc", "ngspice exited 1"), ("unfinished", "no exit status"), ("abort", "Timestep too small"),
                   ("key", "no gap_fall_ns"), ("none", "no figure")):
        assert x.main(["crossings.py", out, "nonovl_tran/" + c]) == 1
        assert why in rows(out)[0]["status"], c
    # a run that printed its figures from a transient operating point keeps them, marked failed
    write_run(out, "nonovl_tran", "top", "Note: Transient op started\n" + NONOVL)
    assert x.main(["crossings.py", out, "nonovl_tran/top"]) == 1
    got = {r["figure"]: (float(r["value"]), r["status"]) for r in rows(out)}
    assert got["gap_rise_ns"][0] == 2.361 and got["gap_rise_ns"][1].startswith("failed: Transient op")


def bandpass(f, f0, q):
    return 1 / np.sqrt(1 + q * q * (f / f0 - f0 / f) ** 2)


def test_f0_code_centre(tmp_path):
    # f0 = 15 kHz (1 + code/64), Q = 2: 20 kHz at code 21.33
    out = str(tmp_path)
    d = os.path.join(out, "f0_code", "ss_bcs_0_0.85")
    os.makedirs(d)
    log = ["Circuit: f0_code", "f0_code: vdd = 0.85"]
    for code in [0, 8, 16, 24, 32, 40, 48, 56, 63] + list(range(14, 27)):
        f0 = 15e3 * (1 + code / 64)
        log += ["f0_code: begin code = %d" % code, "f0_code: ac code = %d fpk = %g" % (code, f0)]
        for kind, f in (("coarse", np.logspace(math.log10(5e3), math.log10(80e3), 49)),
                        ("fine", np.linspace(0.6 * f0, 1.6 * f0, 401))):
            np.savetxt(os.path.join(d, "f0_%s_%d.txt" % (kind, code)), np.column_stack([f, bandpass(f, f0, 2.0)]),
                       header="frequency h", comments="")
    log.append("f0_code: done")
    with open(os.path.join(d, "f0_code.log"), "w") as f:
        f.write("\n".join(log) + "\n")
    with open(os.path.join(d, "exit_status"), "w") as f:
        f.write("0\n")
    r = dict(x.measure(out, "f0_code/ss_bcs_0_0.85")["figures"])
    assert abs(r["centre_code"] - 64 / 3) < 0.02
    assert abs(r["f0_c0_khz"] - 15.0) < 0.01 and abs(r["f0_c63_khz"] - 15 * 127 / 64) < 0.02
    assert abs(r["q_c0"] - 2.0) < 0.02 and abs(r["q_at_centre"] - 2.0) < 0.02
    # a code whose operating point failed makes the run a failure, not a gap
    text = open(os.path.join(d, "f0_code.log")).read().replace(
        "f0_code: ac code = 24 fpk", "f0_code: op failed at code = 24\nf0_code: x")
    with open(os.path.join(d, "f0_code.log"), "w") as f:
        f.write(text)
    assert x.main(["crossings.py", out, "f0_code/ss_bcs_0_0.85"]) == 1
    assert "code 24 failed" in rows(out)[0]["status"]
