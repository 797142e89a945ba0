import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, new_cell, um  # noqa: E402

out = globals().get("out") or sys.argv[-1]

CX = 7.3                    # follower terminal MIM side, XCX in cdba_fol
CC = 6.2                    # buffer Miller MIM side, XCC in cdba_buf

ly, top = new_cell("cdba")


def layer(n, d):
    return ly.layer(n, d)


POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5 = (layer(5, 0), layer(6, 0), layer(8, 0), layer(19, 0),
                                                 layer(10, 0), layer(29, 0), layer(30, 0), layer(49, 0),
                                                 layer(50, 0), layer(66, 0), layer(67, 0))
TV1, TM1, NW = layer(125, 0), layer(126, 0), layer(31, 0)


def rect(li, x, y, hw, hh):
    top.shapes(li).insert(box(x - hw, y - hh, x + hw, y + hh))


def place(name, params, x, y):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(um(x), um(y))))


# ITEMS
# each item is drawn from its lower left corner and hands back its terminals (x, y, net): a Via1 on Metal1
# there (or a stack already on Metal2), from which a Metal2 drop runs to the net's Metal3 track over the row;
# floor is the lowest track it allows
class Item:
    def __init__(self, name, w, h, well, draw, floor=0.3):
        self.name, self.w, self.h, self.well, self.draw, self.floor = name, w, h, well, draw, floor


def mos(kind, name, w, l, d, g, s, b, ng=1):
    wf = w / ng                             # finger width, on the 10 nm grid
    p = l + 0.38                            # finger pitch of the PCell
    aw = 0.30 + ng * p
    side = l < 0.6                          # short gates take their contact beside the device
    gx = aw + 0.45 if side else 0.34 + l / 2

    def draw(x, y):
        place(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}, x, y)
        terms = []
        for i in range(ng + 1):             # source and drain stripes alternate, source first
            xc = x + 0.15 + i * p
            rect(M1, xc, y + wf - 0.16, 0.145, 0.145)
            terms.append((xc, y + wf - 0.16, s if i % 2 == 0 else d))
        # gate strap above the fingers, one contact
        x2 = x + gx + 0.15 if side else x + aw - 0.34
        top.shapes(POLY).insert(box(x + 0.34, y + wf + 0.18, x2, y + wf + 0.66))
        rect(CONT, x + gx, y + wf + 0.44, 0.08, 0.08)
        rect(M1, x + gx, y + wf + 0.44, 0.145, 0.165)
        terms.append((x + gx, y + wf + 0.44, g))
        return terms
    return Item(name, aw + (0.75 if side else 0.0), wf + 0.66, b if kind == "pmos" else None, draw)


def nmos(name, w, l, d, g, s, ng=1):
    return mos("nmos", name, w, l, d, g, s, "vss", ng)


def pmos(name, w, l, d, g, s, b, ng=1):
    return mos("pmos", name, w, l, d, g, s, b, ng)


def ntap(net, h=2.0):
    # Activ in the well with a column of contacts; the kit's ntap1 adds nBuLay, which notches the
    # nBuLay that the deck derives from wide wells (NBL.b)
    def draw(x, y):
        top.shapes(layer(1, 0)).insert(box(x, y, x + 0.5, y + h))
        top.shapes(M1).insert(box(x + 0.1, y + 0.05, x + 0.4, y + h - 0.05))
        k = int((h - 0.3) / 0.36) + 1
        y1 = y + (h - (k - 1) * 0.36) / 2
        for i in range(k):
            rect(CONT, x + 0.25, y1 + i * 0.36, 0.08, 0.08)
        return [(x + 0.25, y + h / 2, net)]
    return Item("tap", 0.5, h, net, draw)


def ptap_strip(width):
    def draw(x, y):
        place("ptap1", {"w": "%gu" % width, "l": "0.8u"}, x, y)
        return [(x + width - 0.5, y + 0.4, "vss")]
    return Item("ptap", width, 0.8, None, draw, 0.15)


def cap(name, side, top_net, bot_net):
    # MIM above a 2.4 um band that holds both plates' stacks down to Metal2; the tracks run under the plate
    def draw(x, y):
        xm, ym = x + 0.6, y + 3.4
        place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, xm, ym)
        # bottom plate: a Metal5 tab down to a stack
        top.shapes(M5).insert(box(x + 0.4, y + 0.7, x + 1.4, ym - 0.5))
        bx, by = x + 0.9, y + 1.2
        # top plate: a TopMetal1 tab to a Metal5 island beside the plate, then the same stack
        tx = xm + side
        top.shapes(TM1).insert(box(tx - 2.2, y + 0.2, tx + 0.6, ym + 1.2))
        top.shapes(M5).insert(box(tx - 2.2, y + 0.2, tx + 0.6, y + 2.2))
        rect(TV1, tx - 0.1, y + 1.2, 0.21, 0.21)
        ux = tx - 1.5
        for sx in (bx, ux):
            for li in (M5, M4, M3):
                rect(li, sx, by, 0.25, 0.25)
            for li in (V4, V3, V2):
                rect(li, sx, by, 0.095, 0.095)
        return [(bx, by, bot_net, "m2"), (ux, by, top_net, "m2")]
    return Item(name, side + 3.0, side + 4.6, None, draw, 2.0)


# SUB-BLOCKS
# nets by the blocks' port names at the top; a block's own nets are prefixed by its instance
def fol_n(P, x, da, db, pd):
    u = lambda n, dr, g: nmos(P + n, 2.8, 1.4, dr, g, "vss")
    dm = lambda: nmos(P + "dum", 2.8, 1.4, "vss", "vss", "vss")
    # the diodes among the shunt units, one dummy each end: each copy sees its diode's neighbours
    return [dm(), u("XM4A", P + "s4", db), u("XMNA", da, da), u("XM4B", P + "s4", db), u("XMNB", db, db),
            u("XM4C", P + "s4", db), u("XMNA2", P + "s2", da), dm(),
            nmos(P + "XMC4", 4.5, 0.5, x, "nc", P + "s4", ng=2), nmos(P + "XMC2", 1.5, 0.5, pd, "nc", P + "s2")]


def fol_p(P, x, pd):
    u = lambda n, dr: pmos(P + n, 5.6, 1.4, dr, pd, "vddi", "vddi", ng=2)
    # the pd diode among its three shunt units
    return [u("XM3A", P + "s3"), u("XMPD", pd), u("XM3B", P + "s3"), u("XM3C", P + "s3"),
            pmos(P + "XMC3", 9, 0.5, x, "pc", P + "s3", "vddi", ng=3)]


def sinks(P, mid):
    # fold sinks A B A B, the nf diode or the vgc sink, B A B A: common centroid on nf, dummies at the ends
    a = lambda k: nmos(P + "XSA%d" % k, 4, 8, P + "fa", "nf", "vss")
    b = lambda k: nmos(P + "XSB%d" % k, 4, 8, P + "fb", "nf", "vss")
    dm = lambda: nmos(P + "dum", 4, 8, "vss", "vss", "vss")
    return [dm(), a(1), b(1), a(2), b(2), mid, b(3), a(3), b(4), a(4), dm()]


def tail(P, k):
    return pmos(P + "XT%d" % k, 2.19, 20, P + "t", "pt", "vddi", "vddi")


def pair_wells(P):
    # XMA1..3 on p and XMB1..3 on n in two wells side by side, mirrored about the gap, taps outside
    a = [pmos(P + "XMA%d" % k, 4, 1, P + "fa", "vgc", P + "t", "p") for k in (1, 2, 3)]
    b = [pmos(P + "XMB%d" % k, 4, 1, P + "fb", "vgc", P + "t", "n") for k in (3, 2, 1)]
    return [ntap("p", 4.0)] + a + b + [ntap("n", 4.0)]


pbu = lambda n, d, s="vddi": pmos(n, 2, 4, d, "pb", s, "vddi")
TAP = lambda: ntap("vddi")

# ROWS, bottom first: (gap below, items); None is a substrate strip across the cell
ROWS = [
    (0.0, None),
    # the ib diode's column: XMD1, XMD0, XMB1 one above the other, same orientation, the diode in the middle
    (0.6, [nmos("XMD1", 4, 100, "pt", "bi.ni", "vss"),
           nmos("XMSW", 1, 0.13, "ib", "en", "bi.ni"), nmos("XMEN", 0.5, 0.13, "bi.enb", "en", "vss"),
           nmos("XMOFN", 0.5, 0.13, "nb", "bi.enb", "vss"), nmos("XMOFI", 0.5, 0.13, "bi.ni", "bi.enb", "vss"),
           nmos("XMOFF", 0.5, 0.13, "nf", "bi.enb", "vss"), nmos("XMOFNC", 0.5, 0.13, "nc", "bi.enb", "vss")]),
    (0.6, None),
    (0.6, [nmos("XMD0", 4, 100, "bi.ni", "bi.ni", "vss"),
           nmos("XMB0", 1, 4, "nb", "nb", "vss"), nmos("XMPS", 1, 4, "pc", "nb", "vss")]),
    (0.6, None),
    (0.6, [nmos("XMB1", 4, 100, "pb", "bi.ni", "vss"),
           nmos("XMQ", 1.4, 0.7, "vddi", "nx", "vg"), nmos("XMN1", 1.4, 0.7, "nx", "nx", "vss"),
           nmos("XMN2", 1.5, 0.5, "nc", "nc", "nx")]),
    (0.6, None),
    # the 18 nf units in two rows: each copy pair's sinks about the diode or the vgc sink
    (0.6, sinks("pz.", nmos("XMF0", 4, 8, "nf", "nf", "vss"))),
    (0.6, None),
    (0.6, sinks("pc.", nmos("XMGS", 4, 8, "vgc", "nf", "vss"))),
    (0.6, None),
    # each follower's NMOS units with their cascodes, the vgc follower, the folding cascodes, the buffer's NMOS
    (0.6, fol_n("fp.", "p", "dap", "dbp", "pdp") + fol_n("fn.", "n", "dan", "dbn", "pdn")
     + [nmos("XMGF", 12, 2, "vddi", "n", "vgc", ng=3), nmos("XMQS", 0.5, 8, "vg", "nb", "vss"),
        nmos("pz.XKA", 2.5, 0.5, "z", "nc", "pz.fa"), nmos("pz.XKB", 2.5, 0.5, "pz.m", "nc", "pz.fb"),
        nmos("pc.XKA", 2.5, 0.5, "zc", "nc", "pc.fa"), nmos("pc.XKB", 2.5, 0.5, "pc.m", "nc", "pc.fb"),
        # buffer sinks interdigitated a b b a
        nmos("b.XMSA1", 1, 4, "b.a", "nb", "vss"), nmos("b.XMSB1", 1, 4, "b.b", "nb", "vss"),
        nmos("b.XMSB2", 1, 4, "b.b", "nb", "vss"), nmos("b.XMSA2", 1, 4, "b.a", "nb", "vss"),
        nmos("b.XMS", 1, 1, "b.tb", "b.a", "vss"), nmos("b.XM16", 5, 1, "w", "b.b", "vss", ng=2)]),
    (0.6, None),
    # the 15 pt units, common centroid over three rows: z tails, zc tails, the pt diode and its copies central
    (1.2, [TAP(), tail("pz.", 1), TAP(), tail("pc.", 1), TAP(),
           pmos("XMT1", 2, 20, "nb", "pt", "vddi", "vddi"), TAP(), tail("pc.", 2), TAP(), tail("pz.", 2), TAP()]),
    (1.0, [TAP(), tail("pc.", 3), TAP(), tail("pz.", 3), TAP(),
           pmos("XMT0", 2, 20, "pt", "pt", "vddi", "vddi"), TAP(), tail("pz.", 4), TAP(), tail("pc.", 4), TAP()]),
    (1.0, [TAP(), tail("pz.", 5), TAP(), tail("pc.", 5), TAP(),
           pmos("XMT2", 2.19, 20, "nf", "pt", "vddi", "vddi"), TAP(), tail("pc.", 6), TAP(), tail("pz.", 6), TAP()]),
    # every pb unit in one row, the follower tails side by side: the buffer's and the followers' currents
    # share the gradient of the pb diode
    (1.0, [TAP()] + [pbu("b.XMT%d" % k, "b.tb") for k in (1, 2, 3)] + [pbu("b.XMO%d" % k, "w") for k in (1, 2, 3)]
     + [TAP()] + [pbu("b.XMT%d" % k, "b.tb") for k in (4, 5)] + [pbu("b.XMO%d" % k, "w") for k in (4, 5, 6)]
     + [TAP(), pmos("fp.XMT1", 2.1, 4, "fp.t", "pb", "vddi", "vddi"),
        pmos("fn.XMT1", 2.1, 4, "fn.t", "pb", "vddi", "vddi"),
        pmos("fp.XMT2", 2.1, 4, "fp.t", "pb", "vddi", "vddi"),
        pmos("fn.XMT2", 2.1, 4, "fn.t", "pb", "vddi", "vddi"), TAP(),
        pbu("XMP0", "pb"), pmos("XMRS", 2.1, 4, "vref", "pb", "vddi", "vddi"), pbu("XMNS", "nc"), TAP()]),
    # each pair's XMM beside its XMU (the one ratio on Reff's path), then the followers' PMOS units
    (3.0, [TAP(), pmos("pz.XMM", 4, 4, "pz.m", "pz.m", "vddi", "vddi"),
           pmos("pz.XMU", 4, 4, "pz.s", "pz.m", "vddi", "vddi"),
           pmos("pz.XKP", 1, 0.7, "z", "pc", "pz.s", "vddi"),
           pmos("pc.XMM", 4, 4, "pc.m", "pc.m", "vddi", "vddi"),
           pmos("pc.XMU", 4, 4, "pc.s", "pc.m", "vddi", "vddi"),
           pmos("pc.XKP", 1, 0.7, "zc", "pc", "pc.s", "vddi"), TAP()]
     + fol_p("fp.", "p", "pdp") + [TAP()] + fol_p("fn.", "n", "pdn")
     + [TAP(), pmos("XMOFP", 0.5, 0.13, "pb", "en", "vddi", "vddi"),
        pmos("XMOFT", 0.5, 0.13, "pt", "en", "vddi", "vddi"),
        pmos("XMOFPC", 0.5, 0.13, "pc", "en", "vddi", "vddi"),
        pmos("XMP2", 3, 0.5, "pc", "pc", "bi.px", "vddi"), pmos("XMP1", 2.8, 0.7, "bi.px", "bi.px", "vddi", "vddi")]),
    # the followers' bulk-driven pairs and the vref replica: one well for each bulk net, each with its own tap;
    # the header and EN inverter in the vdd well, apart from vddi
    (3.0, [ntap("vref", 4.0), pmos("fp.XMB", 8, 1, "dbp", "vg", "fp.t", "vref", ng=2),
           pmos("XMR", 8, 1, "vss", "vg", "vref", "vref", ng=2),
           pmos("fn.XMB", 8, 1, "dbn", "vg", "fn.t", "vref", ng=2),
           ntap("p", 4.0), pmos("fp.XMA", 8, 1, "dap", "vg", "fp.t", "p", ng=2),
           pmos("fn.XMA", 8, 1, "dan", "vg", "fn.t", "n", ng=2), ntap("n", 4.0),
           ntap("vdd"), pmos("XMEP", 0.5, 0.13, "bi.enb", "en", "vdd", "vdd"),
           pmos("XMH1", 10, 0.5, "vddi", "bi.enb", "vdd", "vdd", ng=4),
           pmos("XMH2", 10, 0.5, "vddi", "bi.enb", "vdd", "vdd", ng=4)]),
    # the three MIMs on top, out of the device rows; the buffer's pair beside its Miller capacitor, and the
    # copy pairs' wells
    (3.0, [cap("fp.XCX", CX, "p", "vss"), cap("fn.XCX", CX, "n", "vss"), cap("b.XCC", CC, "w", "b.b"),
           ntap("w", 4.0), pmos("b.XMC", 16, 2, "b.a", "nx", "b.tb", "w", ng=4),
           pmos("b.XMD", 16, 2, "b.b", "nx", "b.tb", "z", ng=4), ntap("z", 4.0)]
     + pair_wells("pz.") + pair_wells("pc.")),
]

# PLACEMENT
PORTS = "p n z zc w ib en vdd vss".split()
QUIET = set("vss vddi vdd en bi.enb ib bi.ni pt nf nb pb nc pc nx vg vref bi.px".split())
GAP, WELL_GAP = 1.0, 3.0    # between items; between wells of different nets (NW.b1 1.8, NBL.d 2.2 from a tap)
PITCH = 0.5                 # Metal3 tracks, 0.24 wide
placed = []                 # (bottom, lowest track, height, nets in track order, terminals) a row
wells = {}                  # well net -> boxes


def xs_of(items):
    x, prev, xs = 0.0, "start", []
    for it in items:
        if prev != "start":
            x += WELL_GAP if it.well != prev and (it.well or prev) else GAP
        xs.append(x)
        x += it.w
        prev = it.well
    return xs


width = max(xs_of(items)[-1] + items[-1].w for _, items in ROWS if items)
y = 0.0
for gap, items in ROWS:
    y += gap
    if items is None:
        items = [ptap_strip(width)]
    nets, terms = [], []
    for it, x in zip(items, xs_of(items)):
        terms += it.draw(x, y)
        if it.well:
            wells.setdefault(it.well, []).append(box(x - 0.5, y - 0.5, x + it.w + 0.5, y + it.h + 0.5))
    for t in terms:
        if t[2] not in nets:
            nets.append(t[2])
    # signal tracks between supply and bias tracks, which shield them from one another, the ports first
    sig = sorted((n for n in nets if n not in QUIET), key=lambda n: n not in PORTS)
    qui = [n for n in nets if n in QUIET]
    nets = [n for pair in zip(sig, qui) for n in pair] + sig[len(qui):] + qui[len(sig):]
    xs = sorted(t[0] for t in terms)
    assert all(b - a > 0.449 for a, b in zip(xs, xs[1:])), "drops too close in row at y %g" % y
    lo = max(it.floor for it in items)
    h = max(max(it.h for it in items), lo + len(nets) * PITCH + 0.2)
    placed.append((y, lo, h, nets, terms))
    y += h

# TRACKS AND SPINES
rows_of = {}
for r, (_, _, _, nets, _) in enumerate(placed):
    for n in nets:
        rows_of.setdefault(n, []).append(r)
ytop = y
track_y = {}
for r, (y0, lo, h, nets, terms) in enumerate(placed):
    # spread over what the devices leave, up to 1 um apart
    pitch = min(1.0, max(PITCH, round((h - lo - 0.45) / max(1, len(nets) - 1), 2)))
    for k, n in enumerate(nets):
        track_y[r, n] = y0 + lo + 0.25 + k * pitch
# each net that spans rows gets a Metal4 spine at the median of its terminals, so its tracks stay short;
# ports run theirs up to the cell's top edge
spine_y = {}
for (r, n), yt in track_y.items():
    if len(rows_of[n]) > 1 or n in PORTS:
        spine_y.setdefault(n, []).append(yt)
for n in PORTS:
    spine_y[n].append(ytop - 0.15)
pads = [(t[0], t[1]) for *_, terms in placed for t in terms if len(t) > 3]
spine_x = {}
for n in sorted(spine_y, key=lambda n: (len(spine_y[n]), n)):
    xs = sorted(t[0] for *_, terms in placed for t in terms if t[2] == n)
    want, lo_, hi_ = round(xs[len(xs) // 2], 2), min(spine_y[n]) - 0.8, max(spine_y[n]) + 0.8
    for k in range(400):
        x = want + (k + 1) // 2 * 0.5 * (1 if k % 2 else -1)
        # two signal spines never neighbours
        if all(abs(x - o) > (0.999 if n not in QUIET and m not in QUIET else 0.499) for m, o in spine_x.items()) and \
                all(abs(x - px) > 0.58 or not lo_ < py < hi_ for px, py in pads):
            spine_x[n] = x
            break
for (r, n), yt in track_y.items():
    terms = placed[r][4]
    xs = [t[0] for t in terms if t[2] == n]
    assert len(xs) > 1 or n in spine_x, "net %s has one terminal" % n
    if n in spine_x:
        xs.append(spine_x[n])
        rect(V3, spine_x[n], yt, 0.095, 0.095)
    a, b = min(xs) - 0.15, max(xs) + 0.15
    if b - a < 0.7:                 # Metal3 area
        a, b = (a + b) / 2 - 0.35, (a + b) / 2 + 0.35
    top.shapes(M3).insert(box(a, yt - 0.12, b, yt + 0.12))
    for (xt, yv, tn, *m2) in terms:
        if tn != n:
            continue
        a, b = min(yv, yt) - 0.145, max(yv, yt) + 0.145
        if b - a < 0.66:            # Metal2 area
            a, b = (a + b) / 2 - 0.33, (a + b) / 2 + 0.33
        top.shapes(M2).insert(box(xt - 0.11, a, xt + 0.11, b))
        if not m2:
            rect(V1, xt, yv, 0.095, 0.095)
        rect(V2, xt, yt, 0.095, 0.095)
for n, ys in spine_y.items():
    r = box(spine_x[n] - 0.12, min(ys) - 0.15, spine_x[n] + 0.12, max(ys) + 0.15)
    top.shapes(M4).insert(r)
    if n in PORTS:
        r = box(spine_x[n] - 0.12, ytop - 1.0, spine_x[n] + 0.12, ytop)
        top.shapes(layer(50, 2)).insert(r)
        for d in (2, 25):
            top.shapes(layer(50, d)).insert(pya.Text(n, pya.Trans(r.center())))

# WELLS
# one NWell for each bulk net, gaps under 1.4 um closed
for n, bs in wells.items():
    reg = pya.Region()
    for b in bs:
        reg.insert(b)
    top.shapes(NW).insert(reg.merged().sized(um(0.7)).sized(-um(0.7)))

ly.write(out)
