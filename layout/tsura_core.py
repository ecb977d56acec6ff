#-----------------------------------------------------------------------------------------------
# tsura_core.py           drawn core: DAC array, tail cascodes, pair quad
#-----------------------------------------------------------------------------------------------
from functools import partial

from kit import PDK, ROOT, db, png, rect, text, via_stack  # the kit's PCells registered

GDS = ROOT / "build" / "layout" / "tsura_core.gds"
PNG = ROOT / "doc" / "tsura_core.png"

# Frame: the core's axis of symmetry is x = 0. The DAC lies below y = 0 and the pair quad above;
# the two common tails and vss cross y = 0 on Metal3 at fixed x.

# ---- common-centroid map of the 9 x 17 unit array (inner rows ri, columns ci) ----------------
ROWS, COLS = 9, 17
RC, CC = 4, 8                                   # array centre
TAILS = ["ap", "an", "bp", "bn"]
# group of each of a tail's 18 point-symmetric pairs, in the order its places come
PAIR_GROUPS = ["b4", "b3", "b4", "z", "b4", "b2", "b4", "b3", "b4",
               "z", "b4", "b3", "b4", "b2", "b4", "b3", "z", "b1"]


def unit_map():
    """(ri, ci) -> (instance name, group, drain net, gate net); None for a filler dummy."""
    m = {(RC, CC): ("XMI_0", "in", "xin", "vg"),
         (RC, CC - 2): ("XMI_1", "in", "xin", "vg"),
         (RC, CC + 2): ("XMI_2", "in", "xin", "vg"),
         (RC - 1, CC): ("XU_ap_b0_0", "ap_b0", "xap", "g0"),
         (RC + 1, CC): ("XU_an_b0_0", "an_b0", "xan", "g0"),
         (RC, CC - 1): ("XU_bp_b0_0", "bp_b0", "xbp", "g0"),
         (RC, CC + 1): ("XU_bn_b0_0", "bn_b0", "xbn", "g0")}
    half = [(r, c) for r in range(ROWS) for c in range(COLS) if (r, c) < (RC, CC) and (r, c) not in m]
    fill = half.pop(0)                          # filler pair: two opposite corners
    m[fill] = m[(2 * RC - fill[0], 2 * CC - fill[1])] = None
    count = {}
    for i, (r, c) in enumerate(half):           # tails cycle along the rows: every 4th place
        t = TAILS[i % 4]
        g = PAIR_GROUPS[i // 4]
        for pos in [(r, c), (2 * RC - r, 2 * CC - c)]:
            n = count.get((t, g), 0)
            count[(t, g)] = n + 1
            name = "XU_%s_z%d" % (t, n) if g == "z" else "XU_%s_%s_%d" % (t, g, n)
            m[pos] = (name, t + "_" + g, "x" + t, "vg" if g == "z" else "g" + g[1])
    return m


def draw_dac(layout, cell):
    def L(n, d=0):
        return layout.layer(n, d)
    POLY, CONT, M1, V1, M2, V2, M3, NW = (L(5), L(6), L(8), L(19), L(10), L(29), L(30), L(31))

    box, label, via = partial(rect, cell), partial(text, cell), partial(via_stack, cell)

    def dev(name, prm, x, y, rot=0):
        c = layout.create_cell(name, "SG13_dev", prm)
        cell.insert(db.DCellInstArray(c.cell_index(), db.DTrans(rot, False, db.DVector(x, y))))

    def vbar(ly, x, y1, y2, w=0.6):             # vertical wire
        box(ly, x - w / 2, y1, x + w / 2, y2)

    def hbar(ly, y, x1, x2, w=0.6):             # horizontal wire
        box(ly, x1, y - w / 2, x2, y + w / 2)

    def ptap(x, y):
        dev("ptap1", {"w": "1u", "l": "1u"}, x, y)

    # ---- frame --------------------------------------------------------------------------------
    PX, PY = 4.6, 16.6                          # unit pitch
    NC, NR = COLS + 2, ROWS + 2                 # with the dummy ring
    YTOP = -36.62                               # origin of the top dummy row
    Y0 = YTOP - (NR - 1) * PY                   # origin of the bottom dummy row
    XA = NC // 2 * PX + 1.84                    # array half width
    DTRK = ["xap", "xan", "xbp", "xbn", "xin"]  # drain tracks over each row, Metal2
    GTRK = ["vg", "g0", "g1", "g2", "g3", "g4"]  # gate tracks over each row, Metal2
    TRK_Y = {n: 1.0 + 1.2 * i for i, n in enumerate(DTRK + GTRK)}
    LBUS = {n: -45.2 - 1.2 * i for i, n in enumerate(GTRK + ["iin"])}   # Metal3 buses, left
    RBUS = {n: 45.2 + 1.2 * i for i, n in enumerate(DTRK)}              # Metal3 buses, right
    BUS = dict(LBUS, **RBUS)
    BOT_Y = {n: Y0 - 3.4 - 1.2 * i for i, n in enumerate(GTRK + ["iin", "xin"])}
    CAS_Y = {n: -15.6 - 1.2 * i for i, n in enumerate(["xap", "xan", "xbp", "xbn", "iin"])}
    YD = -225.0                                 # driver row origin
    YR = -229.0                                 # XRB row
    YBOT = -232.0                               # bottom edge, pins
    span = {}                                   # bus net -> [ymin, ymax] of its taps

    def tap_bus(net, y):
        s = span.setdefault(net, [y, y])
        s[0], s[1] = min(s[0], y), max(s[1], y)
        via(BUS[net], y, 2, 3)

    # ---- unit array -----------------------------------------------------------------------------
    m = unit_map()
    for r in range(NR):
        y = Y0 + r * PY
        hbar(M1, y - 1.1, -XA - 0.3, XA + 0.3, 1.0)       # vss rail
        for k in (-0.5, 0, 0.5):
            via(k, y - 1.1, 1, 3)
        used = {}
        for c in range(NC):
            x = (c - NC // 2) * PX - 1.84                  # unit origin; centre column at x = 0
            u = m.get((r - 1, c - 1)) if 0 < r < NR - 1 and 0 < c < NC - 1 else None
            dev("nmos", {"w": "14u", "l": "3u", "ng": 1}, x, y)
            ptap(x + 2.4, y - 1.6)
            box(M1, x + 0.07, y - 0.7, x + 0.23, y + 0.1)   # source to rail
            box(POLY, x + 1.59, y + 14.0, x + 2.09, y + 14.6)
            box(CONT, x + 1.76, y + 14.3, x + 1.92, y + 14.46)
            if u is None:                                   # dummy: gate and drain to vss
                box(M1, x + 1.6, y - 0.7, x + 2.08, y + 14.62)
                box(M1, x + 3.45, y - 0.7, x + 3.61, y + 0.1)
                continue
            name, grp, dn, gn = u
            box(M1, x + 1.6, y + 0.6, x + 2.08, y + 14.62)  # gate strip over the channel
            ty = y + TRK_Y[gn]
            box(V1, x + 1.745, ty - 0.095, x + 1.935, ty + 0.095)
            ty = y + TRK_Y[dn]
            box(M1, x + 3.30, ty - 0.25, x + 3.61, ty + 0.25)
            box(V1, x + 3.36, ty - 0.095, x + 3.55, ty + 0.095)
            for n, xv in ((gn, x + 1.84), (dn, x + 3.455)):
                used.setdefault(n, []).append(xv)
        for n, xs in used.items():
            ty = y + TRK_Y[n]
            if n in LBUS:
                hbar(M2, ty, LBUS[n] - 0.3, max(xs) + 0.3, 0.5)
            else:
                hbar(M2, ty, min(xs) - 0.3, RBUS[n] + 0.3, 0.5)
            tap_bus(n, ty)

    # ---- tail cascodes: 12 fingers, drains (odd strips) up to one strap a pair -------------------
    CY = -11.0
    box(M1, -23.5, CY - 3.0, 23.5, CY - 2.0)               # vss rail with ties
    for k in (-0.5, 0, 0.5):
        via(k, CY - 2.5, 1, 3)
    cas = [("ap", -23.0, -17.0, -14.5), ("an", -11.5, -8.5, -6.0),
           ("bn", 0.64, 8.5, 6.0), ("bp", 12.14, 17.0, 14.5)]
    for t, cx, xs, xg in cas:
        dev("nmos", {"w": "96u", "l": "0.5u", "ng": 12}, cx, CY)
        ptap(cx + 2.0, CY - 3.0)
        ptap(cx + 8.0, CY - 3.0)
        for i in range(13):
            sx = cx + 0.15 + 0.88 * i                      # strip centre
            for vy in ((0.8, 1.6) if i % 2 == 0 else (6.6, 7.4)):
                box(M1, sx - 0.155, CY + vy - 0.25, sx + 0.155, CY + vy + 0.25)
                box(V1, sx - 0.095, CY + vy - 0.095, sx + 0.095, CY + vy + 0.095)
        box(M2, cx, CY + 0.4, cx + 10.86, CY + 2.0)        # source strap
        box(POLY, cx + 0.34, CY - 0.9, cx + 10.52, CY - 0.18)
        for i in range(12):
            px = cx + 0.59 + 0.88 * i
            box(CONT, px - 0.08, CY - 0.62, px + 0.08, CY - 0.46)
        box(M1, cx + 0.3, CY - 0.85, cx + 10.56, CY - 0.3)  # gate bar
        via(xs, CY + 1.2, 2, 3)                            # source -> its track
        vbar(M3, xs, CAS_Y["x" + t] - 0.3, CY + 1.2)
        via(xs, CAS_Y["x" + t], 2, 3)
        hbar(M2, CAS_Y["x" + t], xs - 0.3, RBUS["x" + t] + 0.3)
        tap_bus("x" + t, CAS_Y["x" + t])
        via(xg, CY - 0.575, 1, 3)                          # gate -> iin track
        vbar(M3, xg, CAS_Y["iin"] - 0.3, CY - 0.575)
        via(xg, CAS_Y["iin"], 2, 3)
    hbar(M2, CAS_Y["iin"], LBUS["iin"] - 0.3, 14.8)
    tap_bus("iin", CAS_Y["iin"])

    # common tails: ap and an share one drain strap (ta), bn and bp another (tb); one wire each
    # from the strap's middle to y = 0
    for s, t in ((-1, "ta"), (1, "tb")):
        box(M2, s * 22.2, CY + 6.2, s * 1.44, CY + 7.8)
        for vy in (6.6, 7.4):
            box(V2, s * 6 - 0.095, CY + vy - 0.095, s * 6 + 0.095, CY + vy + 0.095)
        vbar(M3, s * 6, CY + 6.2, 0.0, 1.0)
        label(L(30, 25), t, s * 6, -0.5)

    # ---- bottom: stubs up to the bottom tracks ------------------------------------------------
    stubs = []                                              # (net, x, y of its lower end)

    def stub(net, x, y):
        stubs.append((net, x, y))
        via(x, y, 2, 3)

    # switch drivers: inverter (DN, DP), pull-down PD, pass SW
    for k, ox in enumerate([-17.5, -9.5, 2.0, 10.0, 22.0]):
        y = YD
        dev("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, ox, y)          # XDN
        dev("pmos", {"w": "1u", "l": "0.13u", "ng": 1}, ox, y + 2.6)      # XDP
        dev("nmos", {"w": "1u", "l": "0.5u", "ng": 1}, ox + 2.0, y)       # XPD
        dev("nmos", {"w": "1u", "l": "0.5u", "ng": 1}, ox + 4.0, y)       # XSW
        dev("ntap1", {"w": "1u", "l": "1u"}, ox + 1.3, y + 4.6)
        ptap(ox + 3.0, y - 1.6)
        box(NW, ox - 0.4, y + 2.2, ox + 2.54, y + 6.0)
        box(M1, ox + 0.07, y - 0.7, ox + 0.23, y + 0.1)                   # DN source
        box(M1, ox + 2.07, y - 0.7, ox + 2.23, y + 0.1)                   # PD source
        box(M1, ox + 0.07, y + 3.5, ox + 0.23, y + 4.7)                   # DP source
        box(M1, ox + 0.58, y + 0.0, ox + 0.74, y + 3.6)                   # cb
        box(POLY, ox + 0.34, y + 0.6, ox + 0.47, y + 2.5)                 # code gate
        box(POLY, ox - 0.5, y + 1.3, ox + 0.47, y + 1.74)
        box(CONT, ox - 0.35, y + 1.44, ox - 0.19, y + 1.6)
        box(M1, ox - 0.48, y + 1.3, ox - 0.06, y + 1.8)
        box(V1, ox - 0.365, y + 1.455, ox - 0.175, y + 1.645)
        box(POLY, ox + 2.34, y + 1.0, ox + 2.84, y + 1.9)                 # PD gate on cb
        box(CONT, ox + 2.51, y + 1.55, ox + 2.67, y + 1.71)
        box(M1, ox + 0.58, y + 1.45, ox + 2.9, y + 1.85)
        box(POLY, ox + 4.34, y + 1.0, ox + 4.84, y + 2.0)                 # SW gate on code
        box(CONT, ox + 4.51, y + 1.62, ox + 4.67, y + 1.78)
        box(M1, ox + 4.34, y + 1.45, ox + 4.84, y + 2.0)
        box(V1, ox + 4.495, y + 1.605, ox + 4.685, y + 1.795)
        box(M2, ox - 0.5, y + 1.3, ox + 4.9, y + 1.95)                    # code line
        box(M1, ox + 2.95, y + 0.0, ox + 4.23, y + 1.0)                   # g<k>: PD drain, SW drain
        box(M1, ox + 4.95, y + 0.0, ox + 5.6, y + 1.0)                    # vg: SW source
        via(ox + 3.6, y + 0.5, 1, 2)
        stub("g%d" % k, ox + 3.6, y + 0.5)
        via(ox + 5.35, y + 0.5, 1, 2)
        stub("vg", ox + 5.35, y + 0.5)
        via(ox + 1.5, y + 1.62, 2, 3)                                     # code pin
        vbar(M3, ox + 1.5, YBOT, y + 1.62)
        label(L(30, 25), "code%d" % k, ox + 1.5, YBOT + 0.3)
    box(M1, -21.0, YD + 4.6, 29.5, YD + 5.6)                              # vdd rail
    box(M1, -45.0, YD - 1.6, 30.0, YD - 0.6)                              # vss rail
    for k in (-0.5, 0, 0.5):
        via(-20.0 + k, YD + 5.1, 1, 3)
    for k in (-0.5, 0, 0.5):
        via(k, YD - 1.1, 1, 3)

    # replica cascode XMCI: xin (left strip), vg (right strip), gate iin on top
    xm = -38.0
    dev("nmos", {"w": "8u", "l": "0.5u", "ng": 1}, xm, YD)
    ptap(xm - 3.0, YD - 1.6)
    ptap(xm + 3.0, YD - 1.6)
    box(M1, xm - 1.3, YD + 3.7, xm + 0.23, YD + 4.3)
    box(M1, xm + 0.95, YD + 3.7, xm + 2.5, YD + 4.3)
    box(POLY, xm + 0.34, YD + 8.0, xm + 0.84, YD + 8.95)
    box(CONT, xm + 0.51, YD + 8.55, xm + 0.67, YD + 8.71)
    box(M1, xm + 0.3, YD + 8.4, xm + 0.88, YD + 9.0)
    for n, xv, yv in (("xin", xm - 1.0, YD + 4.0), ("vg", xm + 2.2, YD + 4.0), ("iin", xm + 0.59, YD + 8.7)):
        via(xv, yv, 1, 2)
        stub(n, xv, yv)

    # RB: rppd turned horizontal, iin end on the iin bus, vg end up to the vg track
    xr = LBUS["iin"] + 42.88
    dev("rppd", {"w": "0.5u", "l": "42.6u", "b": 0}, xr, YR, 1)
    via(LBUS["iin"], YR + 0.25, 1, 3)
    via(xr + 0.28, YR + 0.25, 1, 2)
    stub("vg", xr + 0.28, YR + 0.25)

    for n, xv, yv in stubs:
        vbar(M3, xv, yv, BOT_Y[n] + 0.3)
        via(xv, BOT_Y[n], 2, 3)
    for n in GTRK + ["iin", "xin"]:
        xs = [xv for nn, xv, yv in stubs if nn == n] + [BUS[n]]
        hbar(M2, BOT_Y[n], min(xs) - 0.3, max(xs) + 0.3)
        tap_bus(n, BOT_Y[n])

    # ---- buses and power verticals ------------------------------------------------------------
    span["iin"][0] = YBOT + 0.3                             # iin pin at the bottom edge
    for n, (y1, y2) in span.items():
        vbar(M3, BUS[n], y1 - 0.3, y2 + 0.3)
    vbar(M3, 0.0, YBOT, 0.0, 2.0)                            # vss
    vbar(M3, -20.0, YBOT, YD + 5.6, 2.0)                     # vdd, pin to the drivers' rail
    label(L(30, 25), "vss", 0.0, -0.5)
    for t, xv in (("vss", 0.0), ("vdd", -20.0), ("iin", LBUS["iin"])):
        label(L(30, 25), t, xv, YBOT + 0.3)


def centroids():
    """Each group's centroid offset from the array centre, in unit pitches (x, y)."""
    g = {}
    for (r, c), u in unit_map().items():
        key = "filler" if u is None else ("XMI" if u[1] == "in" else u[1])
        g.setdefault(key, []).append((c - CC, r - RC))
    for t in TAILS:                             # whole tail: z and b0 to b4
        g["tail " + t] = sum((v for k, v in g.items() if k.startswith(t + "_")), [])
    return {k: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v), len(v))
            for k, v in sorted(g.items())}


# ---- pair quad ---------------------------------------------------------------------------------
# quad: columns at x = -A, +A; rows at YB (bottom) and YT (top); the Re row under it from YRE
A, YB, YT = 6.0, 7.4, 18.6
YRE = 1.0
# x tracks on Metal5, top to bottom: x1p x1n vss x2n x2p; partners 1.8 um apart
TRK = {"x1p": YB + 8.8, "x1n": YB + 6.6, "vss": YB + 5.6, "x2n": YB + 4.6, "x2p": YB + 2.4}
TW = 0.4                       # track width
EDGE = 11.5                    # piece edge, outside the top row's emitter risers
# terminal risers (Metal4) beside each column, offset from the column centre
OFS = {"C_top": -1.7, "B_top": -0.9, "C_bot": 0.9, "B_bot": 1.7}


def draw_quad(layout, cell):
    L = {n: layout.layer(*ld) for n, ld in {
        "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "V2": (29, 0),
        "M3L": (30, 25), "M5L": (67, 25)}.items()}

    def box(layer, x1, y1, x2, y2):
        rect(cell, L[layer], x1, y1, x2, y2)

    def label(layer, name, x, y):
        text(cell, L[layer], name, x, y)

    def place(child, x, y):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    stack = partial(via_stack, cell)

    # devices
    kit = db.Layout()
    kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    re = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "1.4u"})
    rb = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "2.5u"})      # Rbp, Rbn
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})

    # quad: (x, y, collector net, base net); QA1 and QB1 on top, QB2 and QA2 below
    quad = [(-A, YT, "x1p", "x1n"), (A, YT, "x2p", "x2n"),
            (-A, YB, "x2n", "x2p"), (A, YB, "x1n", "x1p")]
    for x, y, nc, nb in quad:
        place(npn, x, y)
        s = 1 if x > 0 else -1
        top = y == YT
        for term, net in (("C", nc), ("B", nb)):
            vx = x + s * OFS[term + ("_top" if top else "_bot")]
            vy = y + (1.6 if term == "C" else -1.6)
            # collector strip y+1.01..1.25, base strip y-1.26..-1.02, both 1.85 wide
            ys = (y + 1.01, vy + 0.25) if term == "C" else (vy - 0.25, y - 1.02)
            box("M1", min(x - 0.925, vx - 0.25), ys[0], max(x + 0.925, vx + 0.25), ys[1])
            stack(vx, vy, 1, 4)
            ty = TRK[net]
            box("M4", vx - 0.25, vy, vx + 0.25, ty)
            stack(vx, ty, 4, 5)

    # Rbp and Rbn across the axis in the top row's gap, alike, on Metal1 to their row's pads
    for vy, pad in ((YT + 1.6, A - 1.7), (YT - 1.6, A - 0.9)):     # Rbp at the collectors, Rbn at the bases
        cell.insert(db.DCellInstArray(rb.cell_index(), db.DTrans(1, False, db.DVector(1.25, vy - 0.5))))
        for s in (-1, 1):
            box("M1", s * 1.38, vy - 0.25, s * pad, vy + 0.25)     # head at |x| 1.53 to pad

    # x tracks: x1 from the left edge, x2 from the right edge, vss shield between
    reach = A + 1.7 + 0.25
    for net in ("x1p", "x1n"):
        end = A + (1.7 if net == "x1p" else 0.9) + 0.25
        box("M5", -EDGE, TRK[net] - TW / 2, end, TRK[net] + TW / 2)
        label("M5L", net, -EDGE + 0.3, TRK[net])
    for net in ("x2p", "x2n"):
        end = A + (1.7 if net == "x2p" else 0.9) + 0.25
        box("M5", -end, TRK[net] - TW / 2, EDGE, TRK[net] + TW / 2)
        label("M5L", net, EDGE - 0.3, TRK[net])
    box("M5", -reach, TRK["vss"] - TW / 2, reach, TRK["vss"] + TW / 2)

    # vss: Metal3 spine on the axis, substrate tie under the quad
    box("M3", -1, 0, 1, TRK["vss"] + 0.25)
    stack(0, TRK["vss"], 3, 5)
    place(tap, -0.5, YB + 1.5)
    stack(0, YB + 2.0, 1, 3)
    label("M3L", "vss", 0, 0.5)

    # Re row under the quad: each pair's Re1 (outer) and Re2 (inner) side by side, 3 um apart, tail
    # heads down; pair A on the left, pair B mirrored on the right
    ye = YRE + 1.68                                                # emitter heads
    for s, tail in ((-1, "ta"), (1, "tb")):
        def X(x):
            return s * x
        for xc in (7.5, 4.5):
            place(re, X(xc) - 1.0, YRE)
        # tail heads joined on Metal1, down to the tail wire from the DAC at |x| = 6
        box("M1", X(8.48), YRE - 0.43, X(3.52), YRE - 0.13)
        stack(X(6), YRE - 0.28, 1, 3)
        box("M3", X(6) - 0.5, 0, X(6) + 0.5, YRE - 0.03)
        label("M3L", tail, X(6), 0.5)
        # Re1 to the top row's emitter: out on Metal1, up outside the quad at |x| = 10, across at YT
        box("M1", X(10.25), ye - 0.15, X(8.48), ye + 0.15)
        stack(X(10), ye, 1, 3)
        box("M3", X(10) - 0.5, ye, X(10) + 0.5, YT + 0.25)
        box("M3", X(10), YT - 0.25, X(A - 0.3), YT + 0.25)
        box("V2", X(A) - 0.095, YT - 0.095, X(A) + 0.095, YT + 0.095)

    # Re2 to the bottom row's emitter across the axis: pair A up at x = -4 to QA2, pair B at +4 to QB2
    for s, dy in ((-1, 0.5), (1, -0.5)):
        stack(s * 4, ye, 1, 3)
        box("M3", s * 4 - 0.5, ye, s * 4 + 0.5, YB + dy + 0.25)
        box("V2", s * 4 - 0.095, YB + dy - 0.095, s * 4 + 0.095, YB + dy + 0.095)
        box("M2", s * 4.25, YB + dy - 0.25, s * 3.5, YB + dy + 0.25)
        box("M2", s * 3.5, YB + dy - 0.15, -s * A, YB + dy + 0.15)     # 0.3 um: 0.76 fF between the pairs


if __name__ == "__main__":
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tsura_core")
    draw_dac(ly, top)
    draw_quad(ly, top)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(GDS))
    b = top.dbbox()
    print("tsura_core: %.1f x %.1f um, %s" % (b.width(), b.height(), GDS.relative_to(ROOT)))
    print("DAC group    units  centroid offset (x, y) in unit pitches")
    for k, (x, y, n) in centroids().items():
        print("%-12s %5d  (%+.3f, %+.3f)" % (k, n, x, y))
    png(GDS, PNG, 480, 900)
