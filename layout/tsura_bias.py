#-----------------------------------------------------------------------------------------------
# tsura_bias.py           drawn reference: K = 8 pair, mirror, R, start-up
#-----------------------------------------------------------------------------------------------
from functools import partial

from kit import ROOT, db, png, rect, via_stack  # the kit's PCells registered

GDS = ROOT / "build" / "layout" / "tsura_bias.gds"
PNG = ROOT / "doc" / "tsura_bias.png"

# Frame: the pair array's bottom-left unit at the origin. Every pin ends on Metal3 at the top edge,
# which faces the core's bottom edge, where iin, vdd and vss enter.

# ---- common-centroid map of the 4 x 18 pair array (inner rows ri, columns ci) -----------------
ROWS, COLS = 4, 18
RC, CC = 1.5, 8.5                               # array centre, between places
XM1 = [(1, 5), (1, 7), (1, 10), (1, 12)]         # xm1 in the lower centre row; the upper by point symmetry


def unit_map():
    """(ri, ci) -> "xm1" or "xm2"; every place of the inner array is one or the other."""
    m = {(r, c): "xm2" for r in range(ROWS) for c in range(COLS)}
    for r, c in XM1:
        m[(r, c)] = m[(int(2 * RC) - r, int(2 * CC) - c)] = "xm1"
    return m


# mirror drain strips, left to right: one strip is two fingers of one device
MIRROR = ["xm3", "xm4", "xm5", "xm5", "xm4", "xm3"]
MIRROR_NET = {"xm3": "nb", "xm4": "pb", "xm5": "iout"}


def centroids():
    """Offsets from the centres: the pair in unit pitches (x, y), the mirror in finger pitches."""
    g = {}
    for (r, c), d in unit_map().items():
        g.setdefault(d, []).append((c - CC, r - RC))
    out = {k: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v), len(v)) for k, v in g.items()}
    f = {}
    for i, d in enumerate(MIRROR):              # drain strip 2i + 2: fingers 2i + 1 and 2i + 2 of 1 to 12
        f.setdefault(d, []).extend([2 * i + 1, 2 * i + 2])
    for k, v in f.items():
        out[k] = (sum(v) / len(v) - 6.5, 0.0, len(v))
    return out


def draw(layout, cell):
    def L(n, d=0):
        return layout.layer(n, d)
    POLY, CONT, M1, V1, M2, M3, NW = L(5), L(6), L(8), L(19), L(10), L(30), L(31)
    M3L = L(30, 25)

    box, via = partial(rect, cell), partial(via_stack, cell)

    def label(ly, name, x, y):
        cell.shapes(ly).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def dev(name, prm, x, y, rot=0):
        c = layout.create_cell(name, "SG13_dev", prm)
        cell.insert(db.DCellInstArray(c.cell_index(), db.DTrans(rot, False, db.DVector(x, y))))

    def vbar(ly, x, y1, y2, w=0.6):             # vertical wire
        box(ly, x - w / 2, y1, x + w / 2, y2)

    def hbar(ly, y, x1, x2, w=0.5):             # horizontal wire
        box(ly, x1, y - w / 2, x2, y + w / 2)

    def gate_head(x, y, wg):                     # poly head, contact and Metal1 over a gate's top end
        box(POLY, x - wg / 2, y - 0.05, x + wg / 2, y + 0.54)
        box(CONT, x - 0.08, y + 0.19, x + 0.08, y + 0.35)
        box(M1, x - 0.24, y + 0.07, x + 0.24, y + 0.47)

    def strip_via(x, y):                         # Via1 on a 0.16 um source or drain strip
        box(M1, x - 0.155, y - 0.25, x + 0.155, y + 0.25)
        box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # ---- frame --------------------------------------------------------------------------------
    PX, PY = 2.2, 7.6                           # pair unit pitch
    NC, NR = COLS + 2, ROWS + 2                 # with the dummy ring
    XR = (NC - 1) * PX + 1.68                   # array's right edge
    BUS = {"nb": -1.2, "pb": -2.4, "r": -3.6, "vss": -4.8, "pd": XR + 2.7, "iout": XR + 3.9}
    Y1 = NR * PY                                # start-up and power-down NMOS row
    TRK1 = {"nb": Y1 + 6.6, "pb": Y1 + 7.6, "x": Y1 + 8.6, "pd": Y1 + 9.6, "iout": Y1 + 10.6}
    YM = Y1 + 13.4                              # PMOS row: mirror and header
    TRKM = {"vb": YM + 0.7, "nb": YM + 1.9, "pb": YM + 3.1, "iout": YM + 4.3, "vdd": YM + 1.9}
    YS = YM + 7.0                               # lowest start-up row (xs4)
    YV = YS + 4 * 1.6 + 0.8                     # vdd rail
    YTOP = YV + 1.8                             # top edge, pins
    span = {}                                   # bus net -> [ymin, ymax] of its taps

    def tap_bus(net, y, lo=2):
        s = span.setdefault(net, [y, y])
        s[0], s[1] = min(s[0], y), max(s[1], y)
        via(BUS[net], y, lo, 3)

    def rail(y, x1, x2):                         # vss rail on Metal1 with ptaps, to the vss bus
        hbar(M1, y, BUS["vss"] - 0.3, x2, 1.0)
        tap_bus("vss", y, 1)
        x = x1
        while x < x2 - 1.0:
            dev("ptap1", {"w": "1u", "l": "1u"}, x, y - 0.5)
            x += 2 * PX

    # ---- pair array: xm1 (nb, nb, vss) and xm2 (pb, nb, r), 5u/1u units ------------------------
    m = unit_map()
    for r in range(NR):
        y = r * PY
        rail(y - 1.1, 0.31, XR)
        used = []
        for c in range(NC):
            x = c * PX
            d = m.get((r - 1, c - 1)) if 0 < r < NR - 1 and 0 < c < NC - 1 else None
            dev("nmos", {"w": "5u", "l": "1u", "ng": 1}, x, y)
            gate_head(x + 0.84, y + 5.18, 1.0)
            if d != "xm2":                                  # source to the rail
                box(M1, x + 0.07, y - 0.7, x + 0.23, y + 0.1)
            if d is None:                                   # dummy: gate and drain to vss too
                box(M1, x + 0.07, y + 4.9, x + 1.61, y + 5.65)
                continue
            used.append(x)
            if d == "xm1":                                  # diode: drain up to the gate line
                box(M1, x + 1.45, y + 4.9, x + 1.61, y + 5.3)
            else:
                strip_via(x + 0.15, y + 1.3)                # source to r
                strip_via(x + 1.53, y + 3.7)                # drain to pb
        if used:
            box(M1, used[0] + 0.6, y + 5.25, used[-1] + 1.08, y + 5.65)    # gate line, nb
            via(used[0] + 0.84, y + 5.45, 1, 2)
            hbar(M2, y + 5.45, BUS["nb"], used[0] + 0.84)
            tap_bus("nb", y + 5.45)
            hbar(M2, y + 1.3, BUS["r"], used[-1] + 0.5)
            tap_bus("r", y + 1.3)
            hbar(M2, y + 3.7, BUS["pb"], used[-1] + 1.8)
            tap_bus("pb", y + 3.7)

    # ---- R: one rppd strip between two dummies, turned horizontal ------------------------------
    xr = XR / 2 + 15.0                          # right end; centred under the array
    for k, yr in enumerate([-4.6, -6.6, -8.6]):
        dev("rppd", {"w": "1u", "l": "30u", "b": 0}, xr, yr, 1)
        net = "r" if k == 1 else "vss"          # left end: R to r, the dummies to vss
        hbar(M1, yr + 0.5, BUS[net], xr - 30.13, 0.6)
        tap_bus(net, yr + 0.5, 1)
    vbar(M1, xr + 0.28, -8.6, -0.6, 0.5)        # right ends to the bottom rail, vss

    # ---- start-up and power-down NMOS row ------------------------------------------------------
    rail(Y1 - 1.1, 0.31, 38.0)
    stubs = []                                   # (net, x, y): Metal3 up to the row's tracks

    def stub(net, x, y):
        via(x, y, 1, 3)
        stubs.append((net, x, y))

    def small(x, w, l, d, g, s):                 # one NMOS; source strip left, drain strip right
        dev("nmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": 1}, x, Y1)
        xd = x + l + 0.53                       # drain strip centre
        gate_head(x + 0.34 + l / 2, Y1 + w + 0.18, l)
        stub(g, x + 0.34 + l / 2, Y1 + w + 0.45)
        box(M1, xd - 0.08, Y1 + w / 2 - 0.25, xd + 0.7, Y1 + w / 2 + 0.25)
        stub(d, xd + 0.5, Y1 + w / 2)
        if s == "vss":
            box(M1, x + 0.07, Y1 - 0.7, x + 0.23, Y1 + 0.1)
        else:
            box(M1, x - 0.6, Y1 + w / 2 - 0.25, x + 0.23, Y1 + w / 2 + 0.25)
            stub(s, x - 0.4, Y1 + w / 2)

    small(3.0, 1, 1, "pb", "x", "nb")           # xstart
    small(8.0, 5, 1, "x", "nb", "vss")          # xs5
    small(28.0, 1, 0.5, "nb", "pd", "vss")      # xpn
    small(33.0, 1, 0.5, "iout", "pd", "vss")    # xpo

    # ---- PMOS row: mirror (14 fingers, dummies at both ends) and header ------------------------
    XMIR, XH = 0.5, 35.6
    dev("pmos", {"w": "70u", "l": "2u", "ng": 14}, XMIR, YM)
    for k in range(15):                          # strips: sources and the dummies' ends vb
        sx = XMIR + 0.15 + 2.38 * k
        net = MIRROR_NET[MIRROR[k // 2 - 1]] if k % 2 == 0 and 0 < k < 14 else "vb"
        strip_via(sx, TRKM[net])
    for x0 in (XMIR, XMIR + 2.38 * 13):         # dummy gates to their outer strip, vb
        gate_head(x0 + 1.34, YM + 5.18, 2.0)
        xs = x0 + (0.15 if x0 == XMIR else 2.53)
        box(M1, min(xs, x0 + 1.1) - 0.08, YM + 5.25, max(xs, x0 + 1.58) + 0.08, YM + 5.65)
        box(M1, xs - 0.08, YM + 4.9, xs + 0.08, YM + 5.65)
    box(POLY, XMIR + 2.72, YM - 0.9, XMIR + 30.9, YM - 0.18)      # gate bar, fingers 1 to 12
    for j in range(1, 13):
        px = XMIR + 1.34 + 2.38 * j
        box(CONT, px - 0.08, YM - 0.62, px + 0.08, YM - 0.46)
    box(M1, XMIR + 2.72, YM - 0.85, XMIR + 30.9, YM - 0.3)
    via(XMIR + 3.72, YM - 0.575, 1, 2)
    hbar(M2, YM - 0.575, BUS["pb"], XMIR + 3.72)
    tap_bus("pb", YM - 0.575)
    for n in ("nb", "pb"):
        hbar(M2, TRKM[n], BUS[n], XMIR + 0.15 + 2.38 * (12 if n == "nb" else 10) + 0.3)
        tap_bus(n, TRKM[n])
    hbar(M2, TRKM["iout"], XMIR + 0.15 + 2.38 * 6 - 0.3, BUS["iout"])
    tap_bus("iout", TRKM["iout"])

    dev("pmos", {"w": "40u", "l": "0.5u", "ng": 8}, XH, YM)         # header: source vdd, drain vb
    for k in range(9):
        strip_via(XH + 0.15 + 0.88 * k, TRKM["vdd" if k % 2 == 0 else "vb"])
    hbar(M2, TRKM["vb"], XMIR, XH + 0.15 + 0.88 * 7 + 0.3)
    hbar(M2, TRKM["vdd"], XH - 0.2, XH + 7.4)
    box(POLY, XH + 0.34, YM - 0.9, XH + 7.0, YM - 0.18)
    for j in range(8):
        px = XH + 0.59 + 0.88 * j
        box(CONT, px - 0.08, YM - 0.62, px + 0.08, YM - 0.46)
    box(M1, XH + 0.34, YM - 0.85, XH + 7.0, YM - 0.3)
    via(XH + 6.75, YM - 0.575, 1, 2)
    hbar(M2, YM - 0.575, XH + 6.75, BUS["pd"])
    tap_bus("pd", YM - 0.575)

    # ---- start-up pull-up stack: four 0.15u/40u rows, xs1 on top, in series -------------------
    XS = 1.0
    ends = []                                    # (left, right) pad centres of each row
    for k in range(4):                           # k = 0: xs4, the lowest
        y = YS + 1.6 * k
        dev("pmos", {"w": "0.15u", "l": "40u", "ng": 1}, XS, y)
        gate_head(XS + 2.3, y + 0.405, 0.6)
        via(XS + 2.3, y + 0.68, 1, 2)
        ends.append(((XS + 0.15, y + 0.15), (XS + 40.59, y + 0.15)))
    vbar(M2, XS + 2.3, YS + 0.43, YS + 4.8 + 0.93, 0.5)            # gates to vss
    hbar(M2, YS + 4.8 + 0.68, BUS["vss"], XS + 2.3)
    tap_bus("vss", YS + 4.8 + 0.68)
    for k, side, n in ((0, 0, "s3"), (1, 1, "s2"), (2, 0, "s1")):    # between rows k and k + 1
        (xa, ya), (xb, yb) = ends[k][side], ends[k + 1][side]
        box(M1, xa - 0.08, ya - 0.13, xa + 0.08, yb + 0.13)
        label(L(8, 25), n, xa, ya + 0.8)
    xx, yx = ends[0][1]                          # xs4's drain: x, down to the NMOS row
    stub("x", xx + 0.5, yx)
    box(M1, xx - 0.08, yx - 0.13, xx + 0.7, yx + 0.13)
    xv, yv = ends[3][1]                          # xs1's source up to the vdd rail
    box(M1, xv - 0.08, yv - 0.13, xv + 0.08, YV)

    # ---- n-well, vdd rail and taps ---------------------------------------------------------------
    box(NW, XMIR - 0.6, YM - 1.3, XH + 7.95, YV + 0.9)
    hbar(M1, YV, XMIR, XH + 7.3, 1.0)
    for x in range(2, 44, 5):
        dev("ntap1", {"w": "1u", "l": "1u"}, x, YV - 0.5)
    XVDD = XH + 3.6
    via(XVDD, TRKM["vdd"], 2, 3)
    via(XVDD, YV, 1, 3)
    vbar(M3, XVDD, TRKM["vdd"] - 0.3, YTOP)

    # ---- stubs, row tracks, buses and pins ---------------------------------------------------
    for n, xv, yv in stubs:
        ty = TRK1[n]
        vbar(M3, xv, min(yv, ty) - 0.25, max(yv, ty) + 0.25, 0.3)
        via(xv, ty, 2, 3)
    for n, ty in TRK1.items():
        xs = [xv for nn, xv, yv in stubs if nn == n]
        if n in BUS:
            xs.append(BUS[n])
            tap_bus(n, ty)
        hbar(M2, ty, min(xs) - 0.25, max(xs) + 0.25)
    for n in ("vss", "pd", "iout"):
        span[n][1] = YTOP
    for n, (y1, y2) in span.items():
        vbar(M3, BUS[n], y1 - 0.3, min(y2 + 0.3, YTOP))
    for n, xv in (("vss", BUS["vss"]), ("vdd", XVDD), ("pd", BUS["pd"]), ("iout", BUS["iout"])):
        label(M3L, n, xv, YTOP - 0.3)

    # inner nets named, so that a bench's probes and nodesets find them in a faulty copy too
    for n in ("nb", "pb", "r"):
        label(M3L, n, BUS[n], span[n][0])
    label(M3L, "x", xx + 0.5, TRK1["x"])
    label(L(10, 25), "vb", XH - 0.5, TRKM["vb"])


if __name__ == "__main__":
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tsura_bias")
    draw(ly, top)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(GDS))
    b = top.dbbox()
    print("tsura_bias: %.1f x %.1f um, %s" % (b.width(), b.height(), GDS.relative_to(ROOT)))
    print("group  units  centroid offset (x, y): pair in unit pitches, mirror in finger pitches")
    for k, (x, y, n) in sorted(centroids().items()):
        print("%-6s %5d  (%+.3f, %+.3f)" % (k, n, x, y))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    png(GDS, PNG, 400, 600)
