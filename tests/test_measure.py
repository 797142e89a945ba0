"""Known-answer tests of ELBIQ's own measurements (scripts/elbiq_measure.py).

Each signal is made here with a known answer: a damped sine of known f0 and Q (the ring-down), a tone with
a known second harmonic (THD), a one-pole and a two-pole loop of known phase margin. The tolerances are
tight enough to catch the 3% of design-review O4 (the damped frequency taken for f0) and a factor of 2.
A missing, empty or garbled input must fail.
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import elbiq_measure as m  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "elbiq_measure.py")


def damped_sine(f0, q, t0=100e-6, t_end=300e-6, n=6000, baseline=3e-9, amp=2e-9):
    """Band-pass step response: amp e^(-zeta w0 (t-t0)) sin(w_d (t-t0)) after t0, on a baseline."""
    zeta = 1 / (2 * q)
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - zeta**2)
    t = np.linspace(0, t_end, n)
    tau = np.clip(t - t0, 0, None)
    y = baseline + np.where(t >= t0, amp * np.exp(-zeta * w0 * tau) * np.sin(wd * tau), 0.0)
    return t, y


def write(path, cols):
    np.savetxt(path, np.column_stack(cols))
    return str(path)


@pytest.mark.parametrize("f0,q", [(20e3, 2.0), (19e3, 1.7), (21.5e3, 2.6)])
def test_ringdown_known_answer(f0, q):
    t, y = damped_sine(f0, q)
    f, qq = m.ringdown(t, y, 100e-6)
    assert f == pytest.approx(f0, rel=0.003)  # the damped frequency is 3.2% low at Q = 2
    assert qq == pytest.approx(q, rel=0.01)


def test_ringdown_is_not_the_damped_frequency():
    t, y = damped_sine(20e3, 2.0)
    f, _ = m.ringdown(t, y, 100e-6)
    f_d = 20e3 * math.sqrt(1 - 1 / 16)
    assert abs(f - f_d) / f_d > 0.025


def test_ringdown_sign_of_response_does_not_matter():
    t, y = damped_sine(20e3, 2.0)
    f1, q1 = m.ringdown(t, y, 100e-6)
    f2, q2 = m.ringdown(t, -y, 100e-6)
    assert f1 == pytest.approx(f2, rel=1e-6) and q1 == pytest.approx(q2, rel=1e-6)


def test_ringdown_q_factor_two_apart():
    t, y1 = damped_sine(20e3, 1.0)
    _, y2 = damped_sine(20e3, 2.0)
    _, q1 = m.ringdown(t, y1, 100e-6)
    _, q2 = m.ringdown(t, y2, 100e-6)
    assert q2 / q1 == pytest.approx(2.0, rel=0.02)


def test_ringdown_low_f0_in_the_cal_window():
    # The cal bench records 110 us after the step: a filter calibrated far too low (14 kHz) must still
    # give its figure, so that the row reads a miss rather than no value.
    t, y = damped_sine(14e3, 1.9, t_end=210e-6)
    f, q = m.ringdown(t, y, 100e-6)
    assert f == pytest.approx(14e3, rel=0.003) and q == pytest.approx(1.9, rel=0.01)


def test_ringdown_too_short_fails():
    t, y = damped_sine(20e3, 2.0, t_end=130e-6)
    with pytest.raises(m.MeasureError):
        m.ringdown(t, y, 100e-6)


def test_ringdown_flat_fails():
    t = np.linspace(0, 300e-6, 3000)
    with pytest.raises(m.MeasureError):
        m.ringdown(t, np.full_like(t, 1e-9), 100e-6)


def test_ringdown_level_before_the_step_does_not_matter():
    # Calibration leaves the output elsewhere before the step; only the response after t0 is read.
    t, y = damped_sine(20e3, 2.0)
    y = y + np.where(t < 100e-6, 5e-9, 0.0)
    f, q = m.ringdown(t, y, 100e-6)
    assert f == pytest.approx(20e3, rel=0.003) and q == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("shift", [0.5e-9, -0.5e-9])
def test_ringdown_settles_off_its_pre_step_level(shift):
    # A band-pass with a small DC gain ends away from where it started: here by a third of its first
    # swing (about 1.4 nA), so crossings of the pre-step level run out after two. The fitted level
    # takes it in either direction.
    t, y = damped_sine(20e3, 2.0)
    q0, f0 = 2.0, 20e3
    tau = np.clip(t - 100e-6, 0, None)
    y = y + np.where(t >= 100e-6, shift * (1 - np.exp(-2 * math.pi * f0 / (2 * q0) * tau)
                                           * np.cos(2 * math.pi * f0 * math.sqrt(1 - 1 / 16) * tau)), 0.0)
    f, q = m.ringdown(t, y, 100e-6)
    assert f == pytest.approx(f0, rel=0.003) and q == pytest.approx(q0, rel=0.01)


def test_ringdown_noise_like_response_fails():
    rng = np.random.default_rng(7)
    t = np.linspace(0, 300e-6, 6000)
    y = np.where(t >= 100e-6, 1e-9 * rng.standard_normal(len(t)), 0.0)
    with pytest.raises(m.MeasureError):
        m.ringdown(t, y, 100e-6)


def tone(h2_rel, h3_rel=0.0, freq=20e3, periods=10, phase2=0.7):
    t = np.linspace(0, periods / freq, 20000)
    w = 2 * math.pi * freq
    y = 5e-9 + 1e-8 * (np.sin(w * t) + h2_rel * np.sin(2 * w * t + phase2) + h3_rel * np.sin(3 * w * t))
    return t, y


def test_thd_known_second_harmonic():
    t, y = tone(0.01)  # 1% second harmonic: -40 dB
    assert m.thd(t, y, 20e3, 8) == pytest.approx(-40.0, abs=0.1)


def test_thd_two_harmonics_add_in_power():
    t, y = tone(0.03, 0.04)  # sqrt(0.03^2 + 0.04^2) = 5%: -26.02 dB
    assert m.thd(t, y, 20e3, 8) == pytest.approx(20 * math.log10(0.05), abs=0.1)


def test_thd_factor_two():
    t, y1 = tone(0.01)
    _, y2 = tone(0.02)
    assert m.thd(t, y2, 20e3, 8) - m.thd(t, y1, 20e3, 8) == pytest.approx(6.02, abs=0.1)


def test_thd_record_too_short_fails():
    t, y = tone(0.01, periods=3)
    with pytest.raises(m.MeasureError):
        m.thd(t, y, 20e3, 8)


def two_tones(h2_first, h2_second, freq=20e3, periods=10):
    """A record whose first `periods` periods carry h2_first of second harmonic, the next h2_second, at
    twice the amplitude (a quarter, then a half of a bias)."""
    t1, y1 = tone(h2_first, freq=freq, periods=periods)
    t2, y2 = tone(h2_second, freq=freq, periods=periods)
    t = np.concatenate([t1, t2[1:] + t1[-1]])
    y = np.concatenate([y1, 2 * y2[1:]])
    return t, y


def test_thd_window_ending_inside_the_record():
    t, y = two_tones(0.01, 0.1)             # -40 dB over 0..500 us, -20 dB over 500..1000 us
    assert m.thd(t, y, 20e3, 4, 500e-6) == pytest.approx(-40.0, abs=0.1)
    assert m.thd(t, y, 20e3, 4, 1000e-6) == pytest.approx(-20.0, abs=0.1)
    assert m.thd(t, y, 20e3, 4) == pytest.approx(-20.0, abs=0.1)


def test_thd_windows_follow_the_record_in_both_orders():
    t, y = two_tones(0.1, 0.01)             # the distorted part first
    assert m.thd(t, y, 20e3, 4, 500e-6) == pytest.approx(-20.0, abs=0.1)
    assert m.thd(t, y, 20e3, 4, 1000e-6) == pytest.approx(-40.0, abs=0.1)


def test_thd_window_past_the_record_fails():
    t, y = tone(0.01, periods=10)
    with pytest.raises(m.MeasureError):
        m.thd(t, y, 20e3, 4, 600e-6)
    with pytest.raises(m.MeasureError):
        m.thd(t, y, 20e3, 4, 150e-6)        # starts 50 us before the record


def loop_two_pole(f, a0, p1, p2, sign=1.0):
    s = 2j * math.pi * np.asarray(f)
    return sign * a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def expected_pm(a0, p1, p2):
    f = np.logspace(0, 10, 200001)
    mag = np.abs(loop_two_pole(f, a0, p1, p2))
    fc = f[np.nonzero(mag < 1)[0][0]]
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


@pytest.mark.parametrize("a0,p1,p2", [(1000, 1e3, 10e6), (1000, 1e3, 1e6), (100, 1e4, 2e5)])
def test_phase_margin_known_answer(a0, p1, p2):
    f = np.logspace(1, 9, 801)
    pm = m.phase_margin(f, loop_two_pole(f, a0, p1, p2))
    assert pm == pytest.approx(expected_pm(a0, p1, p2), abs=0.5)


def test_phase_margin_one_pole_is_ninety():
    f = np.logspace(1, 9, 801)
    s = 2j * math.pi * f
    assert m.phase_margin(f, 1000 / (1 + s / (2 * math.pi * 1e3))) == pytest.approx(90.0, abs=0.5)


def test_phase_margin_positive_feedback_fails():
    f = np.logspace(1, 9, 801)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, loop_two_pole(f, 1000, 1e3, 1e6, sign=-1.0))


def test_phase_margin_no_crossing_fails():
    f = np.logspace(1, 9, 801)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, loop_two_pole(f, 0.5, 1e3, 1e6))


def test_cli_ringdown_and_thd(tmp_path):
    t, y = damped_sine(20e3, 2.0)
    path = write(tmp_path / "ring.txt", [t, y])
    out = subprocess.run([sys.executable, SCRIPT, "ringdown", path, "100e-6"],
                         capture_output=True, text=True, check=True).stdout
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(vals["f0_khz"]) == pytest.approx(20.0, rel=0.003)
    assert float(vals["q"]) == pytest.approx(2.0, rel=0.01)
    t, y = two_tones(0.01, 0.1)
    path = write(tmp_path / "tone.txt", [t, y])
    out = subprocess.run([sys.executable, SCRIPT, "thd", path, "20e3", "4", "1000e-6", "thd_half_db",
                          "500e-6", "thd_db"], capture_output=True, text=True, check=True).stdout
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(vals["thd_db"]) == pytest.approx(-40.0, abs=0.1)
    assert float(vals["thd_half_db"]) == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("args", [["20e3", "4"], ["20e3", "4", "500e-6"], ["20e3", "4", "1e-3", "a", "5e-4"],
                                  ["20e3", "4", "late", "thd_db"], ["20e3", "4", "2e-3", "thd_db"]])
def test_cli_thd_bad_windows_fail(tmp_path, args):
    t, y = two_tones(0.01, 0.1)
    path = write(tmp_path / "tone.txt", [t, y])
    run = subprocess.run([sys.executable, SCRIPT, "thd", path] + args, capture_output=True, text=True)
    assert run.returncode == 1
    assert "thd_db =" not in run.stdout


def test_cli_pm_reads_complex_columns(tmp_path):
    f = np.logspace(1, 9, 801)
    loop = loop_two_pole(f, 1000, 1e3, 1e6)
    path = write(tmp_path / "loop.txt", [f, loop.real, loop.imag])
    out = subprocess.run([sys.executable, SCRIPT, "pm", path, "loop_pm_deg"],
                         capture_output=True, text=True, check=True).stdout
    line = [x for x in out.splitlines() if x.startswith("loop_pm_deg = ")][0]
    assert float(line.split(" = ")[1]) == pytest.approx(expected_pm(1000, 1e3, 1e6), abs=0.5)


@pytest.mark.parametrize("content", [None, "", "1 2 3\n" * 20, "0 1\n1 x\n" * 10, "0 nan\n" * 20])
def test_cli_missing_or_garbled_input_fails(tmp_path, content):
    path = tmp_path / "in.txt"
    if content is not None:
        path.write_text(content)
    r = subprocess.run([sys.executable, SCRIPT, "ringdown", str(path), "1e-6"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "error" in r.stderr
    assert "f0_khz" not in r.stdout


def test_ideal_biquad_deck(tmp_path):
    """tests/cases/ideal_biquad.sp: R = 398 kOhm, C1 = 40 pF, C2 = 10 pF: f0 = 19.995 kHz, Q = 2."""
    deck = os.path.join(HERE, "cases", "ideal_biquad.sp")
    r = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    t, vecs = m.read_columns(str(tmp_path / "ideal_biquad.txt"))
    f0, q = m.ringdown(t, vecs[0], 100.05e-6)
    assert f0 == pytest.approx(1 / (2 * math.pi * 398e3 * 20e-12), rel=0.003)
    assert q == pytest.approx(2.0, rel=0.01)


def test_tian_loop_deck(tmp_path):
    """tests/cases/tian_loop.sp: the stab bench's double injection on a loop of known gain.

    T = A(s)/2 with A(s) = 1000 / ((1 + s/2pi 1k)(1 + s/2pi 1M)): phase margin 65.65 deg by hand. The
    voltage injection alone (Tv = A + Ro/RL) would read the loading wrongly; the combination must not.
    """
    deck = os.path.join(HERE, "cases", "tian_loop.sp")
    r = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    f, vecs = m.read_columns(str(tmp_path / "tian_loop.txt"), complex_data=True)
    loop = vecs[0]
    a = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    assert np.allclose(loop, a / 2, rtol=2e-3)
    assert m.phase_margin(f, loop) == pytest.approx(65.65, abs=0.3)


def test_cli_pm_several_loops_and_one_bad(tmp_path):
    f = np.logspace(1, 8, 400)
    good = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    a = write(tmp_path / "a.txt", [f, good.real, good.imag])
    b = write(tmp_path / "b.txt", [f, (good / 10).real, (good / 10).imag])
    r = subprocess.run([sys.executable, SCRIPT, "pm", a, "x_deg", b, "x_deg"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    vals = [float(line.split("=")[1]) for line in r.stdout.splitlines() if line.startswith("x_deg")]
    assert len(vals) == 2 and vals[1] > vals[0]
    flat = write(tmp_path / "c.txt", [f, np.full_like(f, 0.5), np.zeros_like(f)])
    r = subprocess.run([sys.executable, SCRIPT, "pm", a, "x_deg", flat, "x_deg"], capture_output=True, text=True)
    assert r.returncode != 0 and "x_deg" not in r.stdout


def test_phase_margin_nested_loop_takes_the_worst_crossing():
    # A loop that is small at low frequency (an outer loop cancels it), rises through 1 and falls again:
    # T = A s/(s + w1) / ((1 + s/w2)(1 + s/w3)); the downward crossing has the smaller margin.
    f = np.logspace(1, 9, 4001)
    s = 1j * f
    t = 100 * (s / (s + 1e4)) / ((1 + s / 1e5) * (1 + s / 2e7))
    assert abs(t[0]) < 1  # starts below 1: crosses upward near 100 Hz (margin near 90)
    pm = m.phase_margin(f, t)
    fd = f[np.nonzero(np.abs(t) > 1)[0][-1]]
    expected = 180 + math.degrees(np.angle(t[np.nonzero(np.abs(t) > 1)[0][-1]]))
    assert 1e6 < fd < 1e8
    assert pm == pytest.approx(expected, abs=0.5)
    assert pm < 75  # the downward crossing, not the upward one


def test_phase_margin_lag_beyond_180_is_negative():
    # Three poles: the phase passes -180 degrees before |T| falls through 1, an unstable loop.
    f = np.logspace(1, 9, 4001)
    s = 1j * f
    t = 1000 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    i = np.nonzero(np.abs(t) < 1)[0][0]
    assert np.degrees(np.unwrap(np.angle(t)))[i] < -180
    assert m.phase_margin(f, t) < 0


def decision_log(rows):
    return "\n".join(f"decision bit {b} held x_uv {x} cmp {c}" for b, x, c in rows) + "\n"


def test_decisions_known_answer():
    rows = [(5, 2000.0, 1), (4, -1500.0, 0), (3, 40.0, 0), (2, -30.0, 1), (1, 800.0, 1), (0, -250.0, 0)]
    got, wrong = m.decisions("noise line\n" + decision_log(rows))
    assert got == rows
    assert wrong == []


def test_decisions_wrong_either_sign():
    rows = [(5, 2000.0, 1), (4, -1500.0, 0), (3, 400.0, 0), (2, -300.0, 1), (1, 80.0, 0), (0, -90.0, 1)]
    got, wrong = m.decisions(decision_log(rows))
    assert [w[0] for w in wrong] == [3, 2]
    # the same residues with the wrong decisions the other way round
    rows2 = [(5, -2000.0, 1), (4, 1500.0, 0), (3, 400.0, 1), (2, -300.0, 0), (1, 80.0, 0), (0, -90.0, 1)]
    got, wrong = m.decisions(decision_log(rows2))
    assert [w[0] for w in wrong] == [5, 4]


def test_decisions_bad_input_fails():
    good = [(5, 1.0, 1), (4, 1.0, 1), (3, 1.0, 1), (2, 1.0, 1), (1, 1.0, 1), (0, 1.0, 1)]
    with pytest.raises(m.MeasureError):
        m.decisions(decision_log(good[:5]))
    with pytest.raises(m.MeasureError):
        m.decisions(decision_log(good).replace("cmp 1\n", "cmp x\n", 1))
    with pytest.raises(m.MeasureError):
        m.decisions(decision_log(good).replace("x_uv 1.0", "x_uv nan", 1))
    with pytest.raises(m.MeasureError):
        m.decisions("")


def test_decisions_cli_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, "decisions", str(tmp_path / "none.log")],
                       capture_output=True, text=True)
    assert r.returncode != 0
