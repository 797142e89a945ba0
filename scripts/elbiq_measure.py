#!/usr/bin/env python3
"""ELBIQ's own measurements: ring-down f0 and Q, THD from harmonics, and phase margin.

Each reads the columns that ngspice's `wrdata` writes (x, then one or two columns a vector) and prints
"name = value" lines in the unit of the specification's row. A missing file, an empty or garbled file,
a signal with too few swings, or a loop gain with no unity crossing is an error (exit status 1), never
a zero.

  ringdown FILE T0             band-pass step response after time T0 (s): f0_khz and q
  thd FILE FREQ PERIODS T_END NAME [T_END NAME...]
                               tone at FREQ (Hz) over the PERIODS whole periods that end at T_END (s):
                               NAME = THD in dB, one line a window, in the order given
  pm FILE NAME [FILE NAME...]  loop gain (complex, Middlebrook's returned ratio): NAME = phase margin,
                               each after a line naming its file; every file must give a margin
  decisions LOG [LOG...]       the cal deck's decision lines: each bit's held residue against cmp, and the
                               decisions wrong by more than 0.1 mV (a table, not a row)

Ring-down (design-review O4): a damped sine on a fitted final level gives the damped frequency w_d and
the decay rate sigma; f0 = sqrt(w_d^2 + sigma^2) / (2 pi), Q = 2 pi f0 / (2 sigma).
"""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """The input can't give the figure: the caller must fail, not print a value."""


def read_columns(path, complex_data=False):
    """Read a wrdata file. Returns x and a list of vectors (complex where complex_data).

    A relative path is taken in $SIGNOFF_DIR where that is set (a bench's run folder), else here.
    """
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        path = os.path.join(run_dir, path)
    try:
        with open(path, encoding="ascii") as f:
            rows = [line.split() for line in f if line.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"can't read {path}: {exc}") from exc
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    width = len(rows[0])
    step = 3 if complex_data else 2
    if width < step or width % step != 0 or any(len(r) != width for r in rows):
        raise MeasureError(f"{path}: ragged or unexpected columns ({width} in the first row)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{path}: a field is not a number: {exc}") from exc
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    x = data[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: x is not monotonic")
    vectors = []
    for k in range(0, width, step):
        if complex_data:
            vectors.append(data[:, k + 1] + 1j * data[:, k + 2])
        else:
            vectors.append(data[:, k + 1])
    return x, vectors


def _crossings(t, y):
    """Times where y changes sign, by linear interpolation."""
    s = np.signbit(y)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out = []
    for i in idx:
        if y[i + 1] == y[i]:
            continue
        out.append(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
    return np.array(out)


def _fit_damped(tu, yu, sigma0, wd0):
    """Least-squares fit of y = c + e^(-sigma t) (a cos(wd t) + b sin(wd t)) on a uniform grid.

    c, a and b enter linearly and are solved at each (sigma, wd); those two are found by a grid that
    zooms on the best point. Returns sigma, wd and the rms residual as a share of the swing's rms.
    """
    x = tu - tu[0]

    def resid(sigma, wd):
        env = np.exp(-sigma * x)
        basis = np.column_stack((np.ones_like(x), env * np.cos(wd * x), env * np.sin(wd * x)))
        coef = np.linalg.solve(basis.T @ basis, basis.T @ yu)
        r = yu - basis @ coef
        return float(np.dot(r, r)), coef

    s_lo, s_hi = 0.0, 4.0 * sigma0 + 0.5 * wd0
    w_lo, w_hi = 0.5 * wd0, 1.5 * wd0
    best = None
    for _ in range(12):
        for sigma in np.linspace(s_lo, s_hi, 17):
            for wd in np.linspace(w_lo, w_hi, 17):
                err, coef = resid(sigma, wd)
                if best is None or err < best[0]:
                    best = (err, sigma, wd, coef)
        _, sb, wb, _ = best
        ds, dw = (s_hi - s_lo) / 5, (w_hi - w_lo) / 5
        s_lo, s_hi = max(0.0, sb - ds), sb + ds
        w_lo, w_hi = max(0.1 * wd0, wb - dw), wb + dw
    err, sigma, wd, coef = best
    swing = yu - coef[0]
    rel = math.sqrt(err / len(yu)) / max(math.sqrt(np.mean(swing**2)), 1e-300)
    return sigma, wd, rel


def ringdown(t, y, t0, swings=3):
    """f0 (Hz) and Q of a band-pass step response that starts at t0.

    The response is taken from its first extreme after t0 (where the faster poles have died out) to the
    end of the record, resampled evenly, and fitted by c + e^(-sigma t)(a cos(w_d t) + b sin(w_d t)).
    The level c is fitted, not taken from before the step: a band-pass with a small DC gain settles a
    little away from its pre-step level. f0 = sqrt(w_d^2 + sigma^2) / (2 pi) and Q = 2 pi f0 / (2 sigma)
    (design-review O4: the damped frequency alone reads 3.2% low at Q = 2). The record must hold at
    least `swings` half periods after the extreme, the swings must decay, and the fit must leave less
    than 5% of the swing's rms.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t >= t0
    ta, ya = t[after], y[after]
    if len(ta) < 16:
        raise MeasureError("too few samples after the step")
    # First guess of the final level: the mean of the last quarter of the record.
    level = np.mean(ya[ta >= ta[0] + 0.75 * (ta[-1] - ta[0])])
    dev = ya - level
    amp = np.max(np.abs(dev))
    if not amp > 0:
        raise MeasureError("no response after the step")
    # Ignore sign changes of the first few per cent of the first swing (the step's own edge).
    keep = np.nonzero(np.abs(dev) > 0.02 * amp)[0]
    start = ta[keep[0]]
    zc = _crossings(ta, dev)
    zc = zc[zc > start]
    if len(zc) < 2:
        raise MeasureError(f"{len(zc)} crossings of the final level after the step, need 2 or more")
    wd0 = math.pi / np.mean(np.diff(zc[: swings + 1]))
    # Fit from the first extreme, between the step and the first crossing.
    first = np.nonzero((ta > start) & (ta < zc[0]))[0]
    if len(first) < 3:
        raise MeasureError("too few points in the first swing")
    t_fit = ta[first[np.argmax(np.abs(dev[first]))]]
    halves = (ta[-1] - t_fit) * wd0 / math.pi
    if halves < swings:
        raise MeasureError(f"{halves:.2f} half periods after the first extreme, need {swings}")
    n = 2000
    tu = t_fit + np.arange(n) * ((ta[-1] - t_fit) / (n - 1))
    yu = np.interp(tu, ta, ya)
    # First guess of the decay: the extremes of the first two half periods.
    e1 = np.max(np.abs(dev[(ta >= t_fit) & (ta < zc[0])]))
    e2 = np.max(np.abs(dev[(ta > zc[0]) & (ta < zc[1])]))
    sigma0 = max(math.log(max(e1, 1e-300) / max(e2, 1e-300)), 0.1) * wd0 / math.pi
    sigma, wd, rel = _fit_damped(tu, yu, sigma0, wd0)
    if rel > 0.05:
        raise MeasureError(f"the ring-down is not a damped sine: the fit leaves {100 * rel:.1f}% of the swing")
    if not sigma > 0:
        raise MeasureError("the swings do not decay: no damping to measure")
    w0 = math.hypot(wd, sigma)
    return w0 / (2 * math.pi), w0 / (2 * sigma)


def thd(t, y, freq, periods, t_end=None, harmonics=9):
    """THD (dB) of a tone at freq over the `periods` whole periods of y(t) that end at t_end (default: the
    record's end)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    span = periods / freq
    if t_end is None:
        t_end = t[-1]
    if t_end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window end {t_end:.4g} s lies past the record's end {t[-1]:.4g} s")
    t_start = t_end - span
    if t_start < t[0]:
        raise MeasureError(f"{periods} periods before {t_end:.4g} s start before the record ({t[0]:.4g} s)")
    n = max(64 * periods * harmonics, 4096)
    tu = t_start + np.arange(n) * (span / n)
    yu = np.interp(tu, t, y)
    yu = yu - np.mean(yu)
    w = 2 * math.pi * freq
    amps = []
    for h in range(1, harmonics + 1):
        c = np.mean(yu * np.cos(h * w * tu)) * 2
        s = np.mean(yu * np.sin(h * w * tu)) * 2
        amps.append(math.hypot(c, s))
    if amps[0] == 0:
        raise MeasureError("no fundamental")
    dist = math.sqrt(sum(a * a for a in amps[1:]))
    if dist == 0:
        return -300.0
    return 20 * math.log10(dist / amps[0])


def phase_margin(f, loop):
    """Phase margin (deg) of a loop gain T(f) (returned ratio: closed loop 1/(1+T)).

    Where |T| starts above 1, its phase there must be near 0 degrees (negative feedback). At every
    crossing of |T| through 1 (a nested loop may cross upward first and downward later) the margin is
    180 degrees less the magnitude of the phase, unwrapped from the lowest frequency (so a lag beyond
    180 degrees gives a negative margin); the smallest is returned.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    mag = np.abs(loop)
    ph = np.unwrap(np.angle(loop))
    if mag[0] > 1 and abs(ph[0]) > math.pi / 2:
        raise MeasureError(f"loop phase {math.degrees(ph[0]):.1f} deg at {f[0]:.3g} Hz: not negative feedback")
    above = mag > 1
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if len(idx) == 0:
        raise MeasureError(f"|T| never crosses 1 in the sweep (from {mag[0]:.3g}): no unity crossing to judge")
    margins = []
    for i in idx:
        # Interpolate in log|T| against the index.
        l0, l1 = math.log(mag[i]), math.log(mag[i + 1])
        x = l0 / (l0 - l1)
        phase = ph[i] + x * (ph[i + 1] - ph[i])
        margins.append(180.0 - abs(math.degrees(phase)))
    return min(margins)


_DECISION = re.compile(r"^decision bit (\d) held x_uv (\S+) cmp ([01])\s*$")


def decisions(text, bits=6, band_uv=100.0):
    """The cal deck's decision lines: (bit, held residue in uV, cmp) from the MSB down, and the wrong ones.

    A decision is wrong when cmp disagrees with the sign of the held residue by more than band_uv (cmp = 1
    means the replica's step is the larger: residue above zero)."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("decision"):
            continue
        hit = _DECISION.match(line.strip())
        if not hit:
            raise MeasureError(f"unparsed decision line: {line.strip()!r}")
        x = float(hit.group(2))
        if not math.isfinite(x):
            raise MeasureError(f"decision with no residue: {line.strip()!r}")
        rows.append((int(hit.group(1)), x, int(hit.group(3))))
    if [r[0] for r in rows] != list(range(bits - 1, -1, -1)):
        raise MeasureError(f"want decisions of bits {bits - 1} down to 0, found {[r[0] for r in rows]}")
    wrong = [r for r in rows if (r[1] > band_uv and r[2] == 0) or (r[1] < -band_uv and r[2] == 1)]
    return rows, wrong


def _main(argv):
    if len(argv) < 2:
        raise MeasureError(__doc__)
    cmd = argv[0]
    if cmd == "ringdown" and len(argv) == 3:
        t, vecs = read_columns(argv[1])
        f0, q = ringdown(t, vecs[0], float(argv[2]))
        print(f"f0_khz = {f0 / 1e3:.5g}")
        print(f"q = {q:.5g}")
    elif cmd == "thd" and len(argv) >= 6 and len(argv) % 2 == 0:
        t, vecs = read_columns(argv[1])
        freq, periods = float(argv[2]), int(argv[3])
        results = [(name, thd(t, vecs[0], freq, periods, float(t_end)))
                   for t_end, name in zip(argv[4::2], argv[5::2])]
        for name, value in results:
            print(f"{name} = {value:.4g}")
    elif cmd == "pm" and len(argv) >= 3 and len(argv) % 2 == 1:
        results = []
        for path, name in zip(argv[1::2], argv[2::2]):
            f, vecs = read_columns(path, complex_data=True)
            results.append((path, name, phase_margin(f, vecs[0])))
        for path, name, pm in results:
            print(f"loop {path}:")
            print(f"{name} = {pm:.4g}")
    elif cmd == "decisions" and len(argv) >= 2:
        for path in argv[1:]:
            with open(path, errors="replace") as fh:
                rows, wrong = decisions(fh.read())
            print(f"decisions {path}:")
            for bit, x, c in rows:
                print(f"  bit {bit}: held residue {x / 1e3:+.4f} mV, cmp {c}")
            print(f"  wrong beyond 0.1 mV: {len(wrong)}")
    else:
        raise MeasureError(f"unknown call: {' '.join(argv)}\n{__doc__}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, ValueError, OSError) as exc:
        print(f"elbiq_measure: error: {exc}", file=sys.stderr)
        sys.exit(1)
