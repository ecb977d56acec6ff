#-----------------------------------------------------------------------------------------------
# tsura_res.py            drawn resonator devices: Cp, Ck, C3, Rn, Rd
#-----------------------------------------------------------------------------------------------
from kit import ROOT, db, png  # the kit's PCells registered

GDS = ROOT / "build" / "layout" / "tsura_res.gds"
PNG = ROOT / "doc" / "tsura_res.png"

# Frame: the macro's axis is x = 0. Resonator 1 (input side) lies at x < 0, resonator 2 is its
# mirror image, and Ck and both Rn sit on the axis. The lines' coils attach to TopMetal2 pads in
# the top row, the feed coils to pads at the bottom edge; the ports leave at the side edges.
# Places below are distances from the axis, drawn at x = s * d (s = -1 resonator 1, +1 resonator 2).

LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
          "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0),
          "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
          "M1L": (8, 25), "M2L": (10, 25), "TM2L": (134, 25)}

CPA, C3A, CKA = 12.855, 3.6, 5.72   # on the 5 nm grid: Cp 0.02 % under the cell's, C3 0.06 % over
PAD = 2.0                            # TopMetal2 pad, one TopVia2
PITCH = 4.1                          # a pin's p and n pads: TopMetal2 2 um apart

# top row: pads at YPAD; C3 centred under its p pad, Ck under np
YPAD = 18.85
NN = 5.15                            # nn pads, beside np at the axis
C3P = (22.6, 13.4)                   # p pads of the C3 at line f's mid tap, at line n's
YCK = YPAD - 1.06 - CKA / 2          # Ck's origin: its plate's top in line with C3's

# Cp columns, copy p outside copy n, 3 um apart; Rd under each, its feed pad at the bottom edge
CPO = (43.155 + CPA, 26.1 + CPA)     # Cp origins (outer MIM edges)
CPC = (49.58, 32.53)                 # Cp centres
EDGE = CPO[0] + 0.6                  # side edge: Cp's outer Metal5
YCP = 3.5                            # Cp's MIM from YCP
YF = 1.0                             # feed pads
YRD = YF + 0.28                      # Rd's body from YRD, its lower head on the feed pad
YPORT = (6.0, 12.0)                  # port straps of copies p and n

# Rn turned horizontal under Ck: vdd heads at -XRN, N heads at +XRN
XRN = 20.28
YRN = (11.5, 9.5)                    # Rnp and Rnn, bodies' top edges


def draw(layout, cell):
    L = {n: layout.layer(*ld) for n, ld in LAYERS.items()}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(layer, name, x, y):
        cell.shapes(L[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def square(layer, x, y, a):
        box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def stack(x, y, lo, hi):
        """Metal<lo> to Metal<hi> (1 to 5) at (x, y): 0.5 um pads, 0.19 um vias."""
        for k in range(lo, hi + 1):
            square("M%d" % k, x, y, 0.5)
        for k in range(lo, hi):
            square("V%d" % k, x, y, 0.19)

    def top(x, y):
        """Metal5 up to a TopMetal2 pad at (x, y)."""
        square("M5", x, y, 0.7)
        square("TV1", x, y, 0.42)
        square("TM1", x, y, 1.9)
        square("TV2", x, y, 0.9)
        square("TM2", x, y, PAD)

    def place(child, x, y, mirror=False, rot=0):
        v = db.DVector(x, y)
        t = db.DTrans(db.DTrans.M90, v) if mirror else db.DTrans(rot, False, v)
        cell.insert(db.DCellInstArray(child.cell_index(), t))

    cp = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % CPA, "l": "%gu" % CPA})     # 250 fF
    c3 = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % C3A, "l": "%gu" % C3A})     # 20 fF
    ck = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % CKA, "l": "%gu" % CKA})     # 50 fF
    rd = layout.create_cell("rppd", "SG13_dev", {"w": "4u", "l": "1.1u", "b": 0})         # 90 ohm
    rn = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "40u", "b": 0})        # 20.5 kohm
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})                 # vss tie

    # ---- the two resonators: 1 at the left, 2 its mirror image ---------------------------------
    names = {-1: {"port": ("inp", "inn"), "a": ("a1p", "a1n"), "f": ("f1p", "f1n"),
                  "c3": (("ma1p", "ma1n"), ("mb1p", "mb1n"))},
             1: {"port": ("outp", "outn"), "a": ("b2p", "b2n"), "f": ("f2p", "f2n"),
                 "c3": (("mb2p", "mb2n"), ("ma2p", "ma2n"))}}
    for s in (-1, 1):
        def X(d):
            return s * d
        nm = names[s]

        # Cp and Rd, copies p and n alike: the port on the top plate, the feed on the bottom plate
        for k in (0, 1):
            xc = X(CPC[k])
            place(cp, X(CPO[k]), YCP, mirror=s > 0)
            place(rd, X(CPC[k] + 2.0), YRD, mirror=s > 0)
            stack(xc, YF, 1, 5)                                # f: Rd's lower head up to its pad
            top(xc, YF)
            stack(xc, YRD + 1.38, 1, 5)                        # a: Rd's upper head to the plate
            box("M5", xc - 0.25, YRD + 1.13, xc + 0.25, YCP)
            box("M5", xc - 0.35, YCP + CPA, xc + 0.35, YPAD)   # a: plate up to its pad
            top(xc, YPAD)
            xv = X(CPC[k] + 4.0)                               # port: TopVia2 on the top plate
            square("TV2", xv, YPORT[k], 0.9)
            box("TM2", xv - s * 0.95, YPORT[k] - 1.0, X(EDGE), YPORT[k] + 1.0)
            label("TM2L", nm["port"][k], X(EDGE - 0.5), YPORT[k])
            label("TM2L", nm["a"][k], xc, YPAD)
            label("TM2L", nm["f"][k], xc, YF)

        # mid-line C3: top plate under its p pin's pad, bottom plate out to the n pad PITCH nearer
        for (pp, pn), d in zip(nm["c3"], C3P):
            place(c3, X(d + C3A / 2), YPAD - C3A / 2, mirror=s > 0)
            square("TV2", X(d), YPAD, 0.9)
            square("TM2", X(d), YPAD, PAD)
            box("M5", X(d - C3A / 2 - 0.6), YPAD - 0.35, X(d - PITCH), YPAD + 0.35)
            top(X(d - PITCH), YPAD)
            label("TM2L", pp, X(d), YPAD)
            label("TM2L", pn, X(d - PITCH), YPAD)

    # ---- on the axis: Ck, np pad over it, an nn pad each side ----------------------------------
    place(ck, -CKA / 2, YCK)
    square("TV2", 0, YPAD, 0.9)
    square("TM2", 0, YPAD, PAD)
    label("TM2L", "np", 0, YPAD)
    for s in (-1, 1):
        box("M5", s * (CKA / 2 + 0.6), YPAD - 0.35, s * NN, YPAD + 0.35)
        top(s * NN, YPAD)
        label("TM2L", "nn", s * NN, YPAD)

    # ---- Rn under Ck, centred on the axis ------------------------------------------------------
    for y in YRN:
        place(rn, -20.0, y, rot=3)
    # np: TopMetal2 down from its pad past Ck, then a Metal5 wire to Rnp's head
    ydrop = YCK + 0.34 - 1.64 - 0.95                   # TopMetal1 1.64 um under Ck's top plate
    box("TM2", -PAD / 2, YPAD, PAD / 2, ydrop - PAD / 2)
    top(0, ydrop)
    box("M5", -0.15, ydrop - 0.15, XRN + 0.15, ydrop + 0.15)
    box("M5", XRN - 0.15, YRN[0] - 0.25, XRN + 0.15, ydrop + 0.15)
    stack(XRN, YRN[0] - 0.25, 1, 5)
    # nn: Ck's bottom plate down on Metal4, between the rows to Rnn's head
    ynn = (YRN[0] - 0.5 + YRN[1]) / 2
    square("V4", 2.6, YCK - 0.3, 0.19)
    square("M4", 2.6, YCK - 0.3, 0.3)
    box("M4", 2.45, ynn - 0.15, 2.75, YCK - 0.15)
    box("M4", 2.45, ynn - 0.15, XRN + 0.15, ynn + 0.15)
    box("M4", XRN - 0.15, YRN[1] - 0.25, XRN + 0.15, ynn + 0.15)
    stack(XRN, YRN[1] - 0.25, 1, 4)
    # vdd: both vdd heads down to the bottom edge
    for y in YRN:
        stack(-XRN, y - 0.25, 1, 2)
    box("M2", -XRN - 0.25, 0, -XRN + 0.25, YRN[0])
    label("M2L", "vdd", -XRN, 0.3)
    # vss: substrate tie at the bottom edge
    place(tap, -0.5, 0)
    label("M1L", "vss", 0, 0.5)


if __name__ == "__main__":
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("tsura_res")
    draw(ly, cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(GDS))
    b = cell.dbbox()
    print("tsura_res: %.2f x %.2f um, %s" % (b.width(), b.height(), GDS.relative_to(ROOT)))
    png(GDS, PNG, 960, 220)
