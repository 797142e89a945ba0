import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, new_cell, um  # noqa: E402

out = globals().get("out") or sys.argv[-1]

ly, top = new_cell("caparray")


def layer(n, d):
    return ly.layer(n, d)


M1, M5, TM1, TM2 = layer(8, 0), layer(67, 0), layer(126, 0), layer(134, 0)
TV1, TV2 = layer(125, 0), layer(133, 0)

# PLAN
U = 40.8                    # unit side: 2.5 pF at 1.5 fF/um2
GX = 2.0                    # column gap: top plates 2.48 um apart (TM1.b 1.64)
CH = 11.0                   # channel under each row: two TM2 buses and the tabs
PX, PY = U + GX, U + CH
PLAN = [                    # bottom row first; D dummy, A C1, B C2, S Csc, H hold
    "DDDDDD",
    "DAAAAD",
    "DABBAD",
    "DASDAD",
    "DADHAD",
    "DABBAD",
    "DAAAAD",
    "DDDDDD",
]
NET = {"A": "c1", "B": "c2", "S": "csc", "H": "chold", "D": "vss"}
NR, NC = len(PLAN), len(PLAN[0])
X1 = (NC - 1) * PX + U      # east edge of the last column's MIM

# UNITS
unit = ly.create_cell("cmim", "SG13_dev", {"w": "40.8u", "l": "40.8u"})
far = {}                    # row -> the net on the far track (c1 is always on the near one)
for j, row in enumerate(PLAN):
    y0 = CH + j * PY
    for i, k in enumerate(row):
        x0 = i * PX
        cx = x0 + U / 2
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(um(x0), um(y0))))
        # tab from the top plate into the channel below, the same on every unit
        top.shapes(TM1).insert(box(cx - 4, y0 - 9.0, cx + 4, y0 + 2.0))
        if k == "D":
            # dummy top plate to the vss sheet
            for dx in (-1.68, -0.84, 0.0, 0.84, 1.68):
                for yv in (y0 - 5.9, y0 - 5.06):
                    top.shapes(TV1).insert(box(cx + dx - 0.21, yv - 0.21, cx + dx + 0.21, yv + 0.21))
            continue
        yv = y0 - 2.0 if k == "A" else y0 - 8.0
        if k != "A":
            far[j] = NET[k]
        for dx in (-1.96, 0.0, 1.96):
            top.shapes(TV2).insert(box(cx + dx - 0.45, yv - 0.45, cx + dx + 0.45, yv + 0.45))

# BOTTOM PLATES
# one Metal5 sheet on vss under every unit, reaching the ties above and below
top.shapes(M5).insert(box(-0.6, -6.5, X1 + 0.6, CH + (NR - 1) * PY + U + 8.1))

# BUSES
core = range(1, NR - 1)
# each from its first tab to its spine or port, 4 um apart: c1 to c2 about 0.1% of C2
for j in core:
    y0 = CH + j * PY
    xs = [i * PX + U / 2 for i, k in enumerate(PLAN[j]) if k == "A"]
    top.shapes(TM2).insert(box(-8.0, y0 - 3.0, xs[-1] + 4.5, y0 - 1.0))
    if j in far:
        xs = [i * PX + U / 2 for i, k in enumerate(PLAN[j]) if NET[k] == far[j]]
        top.shapes(TM2).insert(box(xs[0] - 4.5, y0 - 9.0, X1 + 15.2, y0 - 7.0))
# c1 spine on TM2, west
c1_lo, c1_hi = CH + core[0] * PY - 3.0, CH + core[-1] * PY - 1.0
top.shapes(TM2).insert(box(-8.0, c1_lo, -4.0, c1_hi))
# c2 spine on TM1, east, under the csc and hold buses
c2 = sorted(j for j in far if far[j] == "c2")
sx = X1 + 4.2               # 4.2 um off the last MIM (MIM.e 0.6) and its top plate
top.shapes(TM1).insert(box(sx, CH + c2[0] * PY - 9.0, sx + 4.0, CH + c2[-1] * PY - 7.0))
for j in c2:
    yv = CH + j * PY - 8.0
    for xv in (sx + 1.0, sx + 2.96):
        top.shapes(TV2).insert(box(xv - 0.45, yv - 0.45, xv + 0.45, yv + 0.45))

# SUBSTRATE TIES
# ptap strips around the array, one Metal1 frame, via stacks up to the vss sheet
ytop = CH + (NR - 1) * PY + U + 5.6
xl, xr = -20.0, X1 + 21.0
strips = [
    (xl, -6.0, xr - xl, 2.0), (xl, ytop, xr - xl, 2.0),
    (xl, -2.0, 2.0, ytop - 2.0), (xr - 2.0, -2.0, 2.0, ytop - 2.0),
]
for x, y, w, l in strips:
    tap = ly.create_cell("ptap1", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(um(x), um(y))))
for x1, y1, x2, y2 in [(xl, -6.0, xr, -4.0), (xl, ytop, xr, ytop + 2.0),
                       (xl, -6.0, xl + 2.0, ytop + 2.0), (xr - 2.0, -6.0, xr, ytop + 2.0)]:
    top.shapes(M1).insert(box(x1 + 0.12, y1 + 0.15, x2 - 0.12, y2 - 0.15))
stack = ly.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                  "vn_columns": 3, "vn_rows": 3})
for i in range(NC):
    for y in (-5.0, ytop + 1.0):
        top.insert(pya.CellInstArray(stack.cell_index(), pya.Trans(um(i * PX + U / 2), um(y))))

# PORTS
def port(name, n, x1, y1, x2, y2):
    r = box(x1, y1, x2, y2)
    top.shapes(layer(n, 2)).insert(r)
    for d in (2, 25):
        top.shapes(layer(n, d)).insert(pya.Text(name, pya.Trans(r.center())))


port("c1", 134, -8.0, (c1_lo + c1_hi) / 2 - 2.0, -4.0, (c1_lo + c1_hi) / 2 + 2.0)
for j, n in far.items():
    if n != "c2" or j == c2[0]:
        y0 = CH + j * PY
        port(n, 134, X1 + 11.2, y0 - 9.0, X1 + 15.2, y0 - 7.0)
port("vss", 67, X1 / 2 - 2.0, -6.5, X1 / 2 + 2.0, -2.5)

ly.write(out)
