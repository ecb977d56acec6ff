#-----------------------------------------------------------------------------------------------
# kit.py                  what the layout scripts share: the kit's PCells, metal, vias, the PNG
#-----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [PDK + "/libs.tech/klayout/python",
             PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import klayout.db as db                      # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]      # Metal1 to Metal5
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]                # Via1 to Via4


def rect(cell, layer, x1, y1, x2, y2):
    """A rectangle in um on a layer index."""
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def text(cell, layer, name, x, y):
    cell.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def via_stack(cell, x, y, lo, hi):
    """Metal<lo> to Metal<hi> at (x, y): 0.5 um pads, 0.19 um vias."""
    ly = cell.layout()
    for k in range(lo, hi + 1):
        rect(cell, ly.layer(*METALS[k - 1]), x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for k in range(lo, hi):
        rect(cell, ly.layer(*VIAS[k - 1]), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def png(gds, path, width, height):
    """The GDS rendered with the kit's layer colours, labels hidden, on white."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)
