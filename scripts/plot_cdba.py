import sys
import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
u = ly.dbu
fig, ax = plt.subplots(figsize=(6.4, 6.4), dpi=100)


def draw(n, d, **kw):
    li = ly.find_layer(n, d)
    if li is None:
        return
    polys = [[(p.x * u, p.y * u) for p in q.each_point_hull()]
             for q in db.Region(top.begin_shapes_rec(li)).merged().each()]
    ax.add_collection(PolyCollection(polys, **kw))


draw(31, 0, facecolor="#fff2b3", edgecolor="#c9a800", lw=0.3)      # NWell, one a bulk net
draw(1, 0, facecolor="#8fcf8f", edgecolor="none")                   # Activ
draw(5, 0, facecolor="#d9534f", edgecolor="none", alpha=0.8)        # GatPoly
draw(30, 0, facecolor="#5b8fd6", edgecolor="none", alpha=0.45)      # Metal3 tracks
draw(50, 0, facecolor="#7b4fa8", edgecolor="none", alpha=0.8)       # Metal4 spines
draw(36, 0, facecolor="#999999", edgecolor="k", lw=0.4, alpha=0.6)  # MIM
li = ly.find_layer(50, 25)
texts = sorted((s.text for s in top.shapes(li).each() if s.is_text()), key=lambda t: t.x)
for i, t in enumerate(texts):     # port labels at the spines' top ends, staggered where spines sit close
    ax.text(t.x * u, t.y * u + 1.0 + 3.0 * (i % 2), t.string, fontsize=6, ha="center", va="bottom")
b = top.bbox()
ax.set_xlim(b.left * u - 2, b.right * u + 2)
ax.set_ylim(b.bottom * u - 2, b.top * u + 8)
ax.set_aspect("equal")
ax.set_xlabel("um")
ax.set_ylabel("um")
ax.set_title("cdba: %.1f x %.1f um, 136 MOSFETs and 3 cap_cmim" % (b.width() * u, b.height() * u), fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[2])
