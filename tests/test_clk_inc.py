import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clk_inc  # noqa: E402


def test_committed_include_is_the_generators():
    assert (ROOT / "bench" / "clk_1mhz.inc").read_text() == clk_inc.text()


def _wave(fine, end):
    t, v = zip(*clk_inc.points(fine, end))
    return np.array(t), np.array(v)


def test_edges_rise_at_whole_us_and_fall_at_half():
    t, v = _wave(3, 5)
    at = lambda x: float(np.interp(x, t, v))
    assert at(0.9) == 0.0
    assert abs(at(1.005) - 0.5) < 1e-9      # mid-rise, 5 ns into the rising edge
    assert at(1.2) == 1.0
    assert abs(at(1.503) - 0.7) < 1e-9      # falling: 30% down after 3 ns
    assert at(1.8) == 0.0


def test_parked_edges_are_the_same_waveform_with_two_corners():
    t, v = _wave(3, 6)
    fine_t, fine_v = _wave(6, 6)
    probe = np.linspace(0, 6.6, 66001)
    assert np.max(np.abs(np.interp(probe, t, v) - np.interp(probe, fine_t, fine_v))) < 1e-9
    assert len(t) < len(fine_t)
    assert sum(1 for x in t if 5.0 <= x < 6.0) == 4     # a parked cycle: two corners an edge
    assert sum(1 for x in t if 2.0 <= x < 3.0) == 22    # a calibration cycle: eleven an edge


def test_the_clock_lasts_past_the_longest_deck():
    ends = []
    for deck in ("cal.sp", "thd.sp"):
        m = re.search(r"^\.tran \S+ (\d+)u", (ROOT / "bench" / deck).read_text(), re.M)
        ends.append(int(m.group(1)))
    assert clk_inc.END_US > max(ends)
    assert clk_inc.FINE_CYCLES + 1 == clk_inc.PARK_US
    assert clk_inc.PARK_US * 1.0 > 165.01     # done at 165.01 us: every calibration edge is fine
