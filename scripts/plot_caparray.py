import sys
import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
PLAN = ["DDDDDD", "DAAAAD", "DABBAD", "DASDAD", "DADHAD", "DABBAD", "DAAAAD", "DDDDDD"]
COL = {"A": "#4c72b0", "B": "#dd8452", "S": "#55a868", "H": "#c44e52", "D": "#bbbbbb"}
NAME = {"A": "C1", "B": "C2", "S": "Csc", "H": "hold", "D": "dum"}
fig, ax = plt.subplots(figsize=(6.2, 8.6), dpi=110)

def draw(n, d, **kw):
    li = ly.find_layer(n, d)
    if li is None:
        return
    for p in db.Region(top.begin_shapes_rec(li)).each():
        b = p.bbox()
        ax.add_patch(Rectangle((b.left * ly.dbu, b.bottom * ly.dbu), b.width() * ly.dbu, b.height() * ly.dbu, **kw))

draw(1, 0, facecolor="#f2d0f0", edgecolor="none")              # ptap Activ
draw(67, 0, facecolor="#f4f4f4", edgecolor="#999999", lw=0.5)   # Metal5 sheet
li = ly.find_layer(36, 0)
mims = sorted((b.bottom, b.left) for b in (p.bbox() for p in db.Region(top.begin_shapes_rec(li)).each()))
ys = sorted(set(m[0] for m in mims)); xs = sorted(set(m[1] for m in mims))
for (y, x) in mims:
    k = PLAN[ys.index(y)][xs.index(x)]
    ax.add_patch(Rectangle((x * ly.dbu, y * ly.dbu), 40.8, 40.8, facecolor=COL[k], alpha=0.55, edgecolor="k", lw=0.4))
    ax.text(x * ly.dbu + 20.4, y * ly.dbu + 20.4, NAME[k], ha="center", va="center", fontsize=7)
draw(126, 0, facecolor="none", edgecolor="#8a6d00", lw=0.3)     # TopMetal1 plates, tabs, c2 spine
draw(134, 0, facecolor="#e6a700", alpha=0.8, edgecolor="none")  # TopMetal2 buses and c1 spine
draw(133, 0, facecolor="k", edgecolor="none")                   # TopVia2
draw(125, 0, facecolor="#7a0000", edgecolor="none")             # TopVia1 (dummies to vss)
for n, d in ((134, 25), (67, 25)):
    li = ly.find_layer(n, d)
    for s in top.shapes(li).each():
        if s.is_text():
            t = s.text
            ax.text(t.x * ly.dbu + 3, t.y * ly.dbu, t.string, fontsize=8, weight="bold", va="center")
b = top.bbox()
ax.set_xlim(b.left * ly.dbu - 5, b.right * ly.dbu + 25); ax.set_ylim(b.bottom * ly.dbu - 5, b.top * ly.dbu + 5)
ax.set_aspect("equal"); ax.set_xlabel("um"); ax.set_ylabel("um")
ax.set_title("caparray: %.0f x %.0f um, 48 cap_cmim units of 40.8 um" % (b.width() * ly.dbu, b.height() * ly.dbu), fontsize=9)
fig.tight_layout(); fig.savefig(sys.argv[2])
