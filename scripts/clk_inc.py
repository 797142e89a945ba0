"""Writes bench/clk_1mhz.inc, the benches' 1 MHz clock (make clk-inc).

Edges of 10 ns rise at 1 us + k us and fall at 1.5 us + k us, as one PWL source. While the calibration
runs, each edge has a corner every 1 ns, so that ngspice crosses the first gate's threshold in small steps
(design review R4). From PARK on, after done (165 us: reset release at 5.5 us plus the SAR's 159.5 us),
nothing in the macro switches on the clock but nonovl's first gate, and each edge has only its two ends
(doc/profile.md: 86% of the parked points fell on the corners). The waveform is the same; only ngspice's
breakpoints differ. One source, as before, so that the operating point sees the same circuit.
"""
import sys

FINE_CYCLES = 170          # rising edges at 1 .. 170 us carry a corner every 1 ns
PARK_US = FINE_CYCLES + 1  # the first edge with two corners
END_US = 1000              # the last rising edge: the longest deck (thd) ends at 990 us
EDGE_NS = 10
PER_LINE = 6


def points(fine_cycles=FINE_CYCLES, end_us=END_US):
    """(time, value) corners; values as fractions of vdd."""
    pts = [(0, 0.0)]
    for k in range(1, end_us + 1):
        steps = range(EDGE_NS + 1) if k <= fine_cycles else (0, EDGE_NS)
        for start, up in ((k * 1000, True), (k * 1000 + 500, False)):
            for j in steps:
                frac = j / EDGE_NS if up else 1 - j / EDGE_NS
                pts.append(((start + j) / 1000, round(frac, 1)))
    return pts


def text(fine_cycles=FINE_CYCLES, end_us=END_US):
    items = ["0 0"] + [f"{t:.3f}u {{vdd*{v:.1f}}}" for t, v in points(fine_cycles, end_us)[1:]]
    out = [
        "* written by scripts/clk_inc.py (make clk-inc); edit the generator, not this file",
        f"* 1 MHz, rising at 1 us + k us up to {end_us} us; 10 ns edges, up to {fine_cycles} us with a corner"
        " every 1 ns",
        f"* (design review R4), from {fine_cycles + 1} us, after done, with their two ends; 1 kOhm source",
    ]
    out.append("VCLK clks 0 pwl(" + " ".join(items[:PER_LINE]))
    for i in range(PER_LINE, len(items), PER_LINE):
        out.append("+ " + " ".join(items[i:i + PER_LINE]))
    out[-1] += ")"
    out.append("RCLK clks clk 1k")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.stdout.write(text())
