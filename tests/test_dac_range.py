import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import dac_range as d  # noqa: E402

CSC, FCLK = 2.5e-12, 1e6
RSC = 1 / (FCLK * CSC)


def write_run(out, run, reff_of_code, codes, extra=(), done=True, dv_scale=1.0):
    """A dac_range.sp log whose replica has resistance reff_of_code(code) for a step of 60 nA."""
    os.makedirs(os.path.join(out, run))
    lines = ["Circuit: dac_range: with the code forced, ...",
             "dac_range: vdd = 0.9", "dac_range: csc = %g" % CSC, "dac_range: fclk = %g" % FCLK,
             "dac_range: rsc = %.6g" % RSC]
    for c in codes:
        di = 60e-9 * (1 + c / 64)
        r = reff_of_code(c)
        dv = dv_scale * r * di
        lines.append("dac_range: code = %d vzr_lo = 0.34 dv = %.9g di_rep = %.9g di_sc = %.9g dv_hold = 0.0026 "
                     "ib4 = %.6g ib_rep = %.6g reff = %.9g" % (c, dv, di, di, 2 * di, 2 * di, dv / di))
    lines.extend(extra)
    if done:
        lines.append("dac_range: done")
    with open(os.path.join(out, run, "dac_range.log"), "w") as f:
        f.write("\n".join(lines) + "\n")


def inverse_law(xc):
    """R = Rsc (1 + xc/64) / (1 + code/64): crosses Rsc at code xc exactly."""
    return lambda c: RSC * (1 + xc / 64) / (1 + c / 64)


SWEEP = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def test_known_crossing(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP + list(range(25, 32)))
    r = d.measure(out, "tt")
    assert r["status"] == "ok"
    assert abs(r["balance_code"] - 30.5) < 0.02
    assert r["final_code"] == 30 and r["in_range"] == "yes"
    assert abs(r["rsc_kohm"] - 400.0) < 1e-6


def test_crossing_below_range_is_extrapolated(tmp_path):
    # a corner whose replica is already below Rsc at code 0: the final code is 0, out of range
    out = str(tmp_path)
    write_run(out, "ff_bcs_70", inverse_law(-6.0), SWEEP)
    r = d.measure(out, "ff_bcs_70")
    assert r["status"].startswith("below code 0")
    assert abs(r["balance_code"] + 6.0) < 0.05
    assert r["final_code"] == 0 and r["in_range"] == "no"


def test_crossing_near_floor_is_out_of_range(tmp_path):
    out = str(tmp_path)
    write_run(out, "ss_cold_seed3", inverse_law(3.6), SWEEP + list(range(1, 8)))
    r = d.measure(out, "ss_cold_seed3")
    assert r["kind"] == "mismatch" and r["seed"] == 3
    assert r["final_code"] == 3 and r["in_range"] == "no"


def test_doubled_step_is_caught(tmp_path):
    # twice the resistance at every code moves the crossing far up; a read that halves it would not
    out = str(tmp_path)
    write_run(out, "tt", lambda c: 2 * inverse_law(30.5)(c), SWEEP)
    r = d.measure(out, "tt")
    assert r["balance_code"] > 63 and r["status"].startswith("above code 63")
    assert abs(r["balance_code"] - (64 * (2 * (1 + 30.5 / 64)) - 64)) < 0.5


def test_swapped_sign_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP, dv_scale=-1.0)
    with pytest.raises(d.RunError):
        d.measure(out, "tt")


def test_missing_run_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP)
    assert d.main(["dac_range.py", out, "tt", "ss_cold"]) == 1
    assert os.path.exists(os.path.join(out, "dac_range.csv"))


def test_unfinished_run_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP, done=False)
    with pytest.raises(d.RunError):
        d.measure(out, "tt")


def test_garbled_line_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP, extra=["dac_range: code = 12 vzr_lo = 0.34 dv = nan"])
    with pytest.raises(d.RunError):
        d.measure(out, "tt")
    assert d.main(["dac_range.py", out, "tt"]) == 1


def test_failed_operating_point_fails(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(30.5), SWEEP, extra=["dac_range: op failed at code = 31"])
    with pytest.raises(d.RunError):
        d.measure(out, "tt")


def test_all_good_runs_pass(tmp_path):
    out = str(tmp_path)
    write_run(out, "tt", inverse_law(27.2), SWEEP + list(range(25, 32)))
    write_run(out, "ss_wcs_0", inverse_law(50.4), SWEEP + list(range(49, 56)))
    assert d.main(["dac_range.py", out, "tt", "ss_wcs_0"]) == 0
    with open(os.path.join(out, "dac_range.csv")) as f:
        rows = f.read().splitlines()
    assert len(rows) == 3 and rows[0].startswith("run,kind,corner")
    assert math.isclose(float(rows[2].split(",")[12]), 50.4, abs_tol=0.02)
