#!/usr/bin/env python3
"""ELBIQ's own measurements: ring-down f0 and Q, THD from harmonics, and phase margin.

Each reads the columns that ngspice's `wrdata` writes (x, then one or two columns a vector) and prints
"name = value" lines in the unit of the specification's row. A missing file, an empty or garbled file,
a signal with too few swings, or a loop gain with no unity crossing is an error (exit status 1), never
a zero.

  ringdown FILE T0 [TB]       band-pass step response after time T0 (s): f0_khz and q; the baseline is
                              the mean from TB (s) to T0, or of all samples before T0
  thd FILE FREQ PERIODS        tone at FREQ (Hz) over the last PERIODS whole periods: thd_db
  pm FILE NAME [FILE NAME...]  loop gain (complex, Middlebrook's returned ratio): NAME = phase margin,
                               each after a line naming its file; every file must give a margin

Ring-down (design-review O4): zero crossings give the damped frequency f_d; the extremes between them
give the logarithmic decrement per half period delta; zeta = delta / sqrt(pi^2 + delta^2),
f0 = f_d / sqrt(1 - zeta^2), Q = 1 / (2 zeta).
"""

import math
import os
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


def _extreme(t, y, t_a, t_b):
    """Largest |y| between two crossings, refined by a parabola through its neighbours."""
    sel = np.nonzero((t > t_a) & (t < t_b))[0]
    if len(sel) < 3:
        raise MeasureError("too few points between two zero crossings")
    i = sel[np.argmax(np.abs(y[sel]))]
    if 0 < i < len(t) - 1:
        x0, x1, x2 = t[i - 1], t[i], t[i + 1]
        y0, y1, y2 = y[i - 1], y[i], y[i + 1]
        den = (x0 - x1) * (x0 - x2) * (x1 - x2)
        if den != 0:
            a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
            b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
            if a != 0:
                xv = -b / (2 * a)
                if x0 <= xv <= x2:
                    c = y1 - a * x1 * x1 - b * x1
                    return abs(a * xv * xv + b * xv + c)
    return abs(y[i])


def ringdown(t, y, t0, swings=4, t_base=None):
    """f0 (Hz) and Q of a band-pass step response that starts at t0.

    The baseline is the mean of y from t_base (default: the first sample) to t0 (a band-pass settles
    back to it). Uses the first `swings` half periods after t0: crossings for f_d, extremes for the
    decrement.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t_base is not None and not t_base < t0:
        raise MeasureError(f"baseline window {t_base:.4g} s does not end before the step at {t0:.4g} s")
    before = (t < t0) if t_base is None else ((t >= t_base) & (t < t0))
    if np.count_nonzero(before) < 2:
        raise MeasureError("no samples before the step to take the baseline from")
    y = y - np.mean(y[before])
    after = t >= t0
    ta, ya = t[after], y[after]
    if len(ta) < 16:
        raise MeasureError("too few samples after the step")
    amp = np.max(np.abs(ya))
    if amp == 0:
        raise MeasureError("no response after the step")
    # Ignore sign changes of the first few per cent of the first swing (the step's own edge).
    keep = np.nonzero(np.abs(ya) > 0.02 * amp)[0]
    start = ta[keep[0]]
    zc = _crossings(ta, ya)
    zc = zc[zc > start]
    if len(zc) < swings:
        raise MeasureError(f"{len(zc)} zero crossings after the step, need {swings}")
    zc = zc[:swings]
    half_period = np.mean(np.diff(zc))
    f_d = 1.0 / (2.0 * half_period)
    # Extremes: the first swing (from the step to the first crossing) and each half period after.
    bounds = np.concatenate(([start], zc))
    ext = np.array([_extreme(ta, ya, bounds[k], bounds[k + 1]) for k in range(len(bounds) - 1)])
    if np.any(ext <= 0):
        raise MeasureError("an extreme of zero")
    # Decrement per half period: slope of ln|extreme| against the half-period index.
    k = np.arange(len(ext))
    delta = -np.polyfit(k, np.log(ext), 1)[0]
    if not delta > 0:
        raise MeasureError("the swings do not decay: no damping to measure")
    zeta = delta / math.sqrt(math.pi**2 + delta**2)
    f0 = f_d / math.sqrt(1.0 - zeta**2)
    q = 1.0 / (2.0 * zeta)
    return f0, q


def thd(t, y, freq, periods, harmonics=9):
    """THD (dB) of a tone at freq over the last `periods` whole periods of y(t)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    span = periods / freq
    t_end = t[-1]
    t_start = t_end - span
    if t_start < t[0]:
        raise MeasureError(f"record of {t_end - t[0]:.3g} s is shorter than {periods} periods")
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


def _main(argv):
    if len(argv) < 2:
        raise MeasureError(__doc__)
    cmd = argv[0]
    if cmd == "ringdown" and len(argv) in (3, 4):
        t, vecs = read_columns(argv[1])
        t_base = float(argv[3]) if len(argv) == 4 else None
        f0, q = ringdown(t, vecs[0], float(argv[2]), t_base=t_base)
        print(f"f0_khz = {f0 / 1e3:.5g}")
        print(f"q = {q:.5g}")
    elif cmd == "thd" and len(argv) == 4:
        t, vecs = read_columns(argv[1])
        print(f"thd_db = {thd(t, vecs[0], float(argv[2]), int(argv[3])):.4g}")
    elif cmd == "pm" and len(argv) >= 3 and len(argv) % 2 == 1:
        results = []
        for path, name in zip(argv[1::2], argv[2::2]):
            f, vecs = read_columns(path, complex_data=True)
            results.append((path, name, phase_margin(f, vecs[0])))
        for path, name, pm in results:
            print(f"loop {path}:")
            print(f"{name} = {pm:.4g}")
    else:
        raise MeasureError(f"unknown call: {' '.join(argv)}\n{__doc__}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, ValueError) as exc:
        print(f"elbiq_measure: error: {exc}", file=sys.stderr)
        sys.exit(1)
