#-----------------------------------------------------------------------------------------------
# floorplan.py            the macro's floorplan: three drawn blocks and where the coils attach
#-----------------------------------------------------------------------------------------------
"""Places build/layout/tsura_res.gds, tsura_core.gds and tsura_bias.gds as the macro's blocks and
draws each coil of cells/tsura_coils.sp as an outline on TopMetal2 (an octagon a coil, not drawn
to any inductance: the coils are the specification's lumped model) with a line from each of its
terminals to the pin where it attaches. Writes doc/floorplan.png (make floorplan)."""
import math
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "floorplan.png"
TM2, TM2L = (134, 0), (134, 25)

# block origins in the macro (um): the resonator block on the axis x = 0, the core under it (its
# x pins under the lines' open ends), the reference under the core's iin, its pins at its top edge
PLACE = {"tsura_res": (0.0, 0.0), "tsura_core": (0.0, -25.0), "tsura_bias": (-99.8, -337.0)}

# coils: (name, centre, [(pin, its block)]): L1p is resonator 1, copy p; feed 1 feeds resonator 1
R_COIL = 34.0
COILS = [
    ("L1p", (-130.0, 110.0), [("a1p", "tsura_res"), ("ma1p", "tsura_res"), ("x1p", "tsura_core"),
                                          ("np", "tsura_res"), ("mb1p", "tsura_res")]),
    ("L1n", (-55.0, 110.0), [("a1n", "tsura_res"), ("ma1n", "tsura_res"), ("x1n", "tsura_core"),
                                         ("nn", "tsura_res"), ("mb1n", "tsura_res")]),
    ("L2n", (55.0, 110.0), [("b2n", "tsura_res"), ("mb2n", "tsura_res"), ("x2n", "tsura_core"),
                                        ("nn", "tsura_res"), ("ma2n", "tsura_res")]),
    ("L2p", (130.0, 110.0), [("b2p", "tsura_res"), ("mb2p", "tsura_res"), ("x2p", "tsura_core"),
                                         ("np", "tsura_res"), ("ma2p", "tsura_res")]),
    ("feed 1", (-130.0, -60.0), [("f1p", "tsura_res"), ("f1n", "tsura_res")]),
    ("feed 2", (130.0, -60.0), [("f2p", "tsura_res"), ("f2n", "tsura_res")]),
]


def pins(layout, cell):
    """Each label of the top cell: name -> [(x, y)] in um."""
    out = {}
    for li in layout.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text():
                t = sh.text
                out.setdefault(t.string, []).append((t.x * layout.dbu, t.y * layout.dbu))
    return out


def label(name, x, y):
    t = db.DText(name, db.DTrans(db.DVector(x, y)))
    t.size = 7.0
    return t


def main():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tsura_floorplan")
    tm2, tm2l = ly.layer(*TM2), ly.layer(*TM2L)
    where = {}
    for name, (x, y) in PLACE.items():
        src = db.Layout()
        src.read(str(ROOT / "build" / "layout" / f"{name}.gds"))
        cell = ly.create_cell(name)
        cell.copy_tree(src.top_cell())
        for c in [cell.cell_index(), *cell.called_cells()]:     # the blocks' own labels left out
            for li in ly.layer_indexes():
                shapes = ly.cell(c).shapes(li)
                for sh in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(sh)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        where[name] = {k: [(px + x, py + y) for px, py in v] for k, v in pins(src, src.top_cell()).items()}
        b = src.top_cell().dbbox()
        top.shapes(tm2l).insert(label(name, b.right + x + 4, b.top + y - 10))
    for name, (cx, cy), terms in COILS:
        octagon = [db.DPoint(cx + R_COIL * math.cos(math.pi / 8 + k * math.pi / 4),
                             cy + R_COIL * math.sin(math.pi / 8 + k * math.pi / 4)) for k in range(9)]
        top.shapes(tm2).insert(db.DPath(octagon, 3.0))
        top.shapes(tm2l).insert(label(name, cx - R_COIL, cy + R_COIL + 4))
        for k, (pin, block) in enumerate(terms):
            px, py = min(where[block][pin], key=lambda p: math.hypot(p[0] - cx, p[1] - cy))
            a = -math.pi / 2 + (k - (len(terms) - 1) / 2) * 0.35 if py < cy else math.pi / 2
            sx, sy = cx + R_COIL * math.cos(a), cy + R_COIL * math.sin(a)
            top.shapes(tm2).insert(db.DPath([db.DPoint(sx, sy), db.DPoint(px, py)], 0.8))
    gds = ROOT / "build" / "layout" / "tsura_floorplan.gds"
    ly.write(str(gds))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 700, 800)
    b = top.dbbox()
    print("floorplan: %.0f x %.0f um with the coils' outlines, %s" % (b.width(), b.height(), PNG.relative_to(ROOT)))


if __name__ == "__main__":
    main()
