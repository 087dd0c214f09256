"""Drawing helpers shared by the hand-drawn blocks: boxes, contacts, PCell devices, ties, pins, design figures."""
import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
for sub in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.append(str(KIT / sub))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
       "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Via1": (19, 0),
       "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
       "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}
CONT = 0.16
PAD = 0.31        # Metal1 over a poly contact, 0.075 endcap each side
LINE = 0.2        # band wires
RAIL = 0.36

ly = db.Layout()                 # 1 nm grid, the kit's
ly.technology_name = "sg13g2"
LY = {name: ly.layer(*ld) for name, ld in GDS.items()}
cell = None
frame = db.DTrans()              # where the shapes drawn next land in the cell


def start(name):
    global cell
    cell = ly.create_cell(name)
    return cell


def place(trans):
    global frame
    frame = trans


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(LY[layer]).insert(box.transformed(frame))


def hline(y, xa, xb, w=LINE, layer="Metal1"):
    rect(layer, xa, y - w / 2, xb, y + w / 2)


def vline(x, ya, yb, w=CONT, layer="Metal1"):
    rect(layer, x - w / 2, ya, x + w / 2, yb)


def poly_contact(x, y, pad_poly=False):
    """A contact on gate poly; a pad of poly only where the gate is narrower than the contact needs."""
    h = CONT / 2
    if pad_poly:
        rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - h, y - h, x + h, y + h)
    rect("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via(n, x, y):
    """A Via1 (n=1) or Via2 (n=2) of 0.19 um at x, y."""
    rect(f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def instance(pc, x, y, trans=db.DTrans()):
    cell.insert(db.DCellInstArray(pc.cell_index(), frame * db.DTrans(x, y) * trans))


def mos(kind, w, l, x, y, ng="1"):
    """Places one device; returns its Activ box and the centres of its left and right strips and gate."""
    pc = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    instance(pc, x, y)
    act = pc.dbbox_per_layer(LY["Activ"]).moved(x, y)
    poly = pc.dbbox_per_layer(LY["GatPoly"]).moved(x, y)
    return dict(act=act, left=act.left + 0.15, right=act.right - 0.15, gate=poly.center().x,
                gl=poly.left, gr=poly.right)


def pin(net, x1, y1, x2, y2, metal="Metal1"):
    rect(metal + ".pin", x1, y1, x2, y2)
    at = frame * db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(LY[metal + ".text"]).insert(db.DText(net, db.DTrans(at.x, at.y)))


def tap_strip(x1, x2, y, n_type):
    """A tie strip from x1 to x2 at y under a Metal1 rail; returns the rail's centre."""
    if n_type:
        # bare N+ in the well: the kit's ntap1 also draws nBuLay, which NBL.a wants 1 um wide
        rect("Activ", x1, y, x2, y + 0.30)
        k = int((x2 - x1 - 0.14 - CONT) // 0.36)
        x0 = (x1 + x2) / 2 - k * 0.36 / 2
        for i in range(k + 1):
            rect("Cont", x0 + i * 0.36 - CONT / 2, y + 0.07, x0 + i * 0.36 + CONT / 2, y + 0.23)
        yc = y + 0.15
    else:
        tie = ly.create_cell("ptap1", "SG13_dev", {"w": f"{round(x2 - x1, 2)}u", "l": "0.6u"})
        instance(tie, x1, y)
        yc = y + 0.30
    hline(yc, x1 + 0.08, x2 - 0.08, RAIL)
    return yc


def merged(name):
    return db.Region(cell.begin_shapes_rec(LY[name])).merged()


def farthest(points_of, targets):
    """Largest distance from any sampled point to the nearest target box, in um."""
    worst = 0.0
    for x, y in points_of:
        near = min(math.hypot(max(b.left - x, 0, x - b.right), max(b.bottom - y, 0, y - b.top)) for b in targets)
        worst = max(worst, near)
    return worst * ly.dbu


def grid_points(region, step=50):
    for poly in region.each():
        b = poly.bbox()
        xs = list(range(b.left, b.right, step)) + [b.right]
        ys = list(range(b.bottom, b.top, step)) + [b.top]
        yield from ((x, y) for x in xs for y in ys if poly.inside(db.Point(x, y)))


def report(metals=("Metal1",), step=50):
    """Design figures from the drawn shapes; the kit's DRC deck judges."""
    bb = cell.dbbox()
    print(f"{cell.name}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.1f} um2")
    act, psd, well = merged("Activ"), merged("pSD"), merged("NWell")
    sub_ties = [p.bbox() for p in ((act & psd) - well).each()]
    well_ties = [p.bbox() for p in ((act - psd) & well).each()]
    n_plus = (act - psd) - well
    p_plus = (act & psd) & well
    lu_b = farthest(grid_points(n_plus, step), sub_ties)
    lu_a = farthest(grid_points(p_plus, step), well_ties)
    print(f"LU.b: farthest N+ point from a substrate tie {lu_b:.2f} um (limit 20)")
    print(f"LU.a: farthest P+ point in the NWell from a well tie {lu_a:.2f} um (limit 20)")
    for name in metals:
        m = merged(name)
        for width, run in ((0.3 if name == "Metal1" else 0.39, 1.0), (10.0, 10.0)):    # Mn.e, Mn.f
            what = wide_line_space(m, width, run)
            print(f"spacing {name} beside lines wider than {width} um over a run above {run} um: {what}")


def wide_line_space(metal, width, run):
    """Least space from a line wider than width to another shape, facing it over more than run."""
    half = round(width / 2 / ly.dbu)
    opened = metal.sized(-half).sized(half)
    shapes = list(metal.each())
    gaps = []
    for i, shape in enumerate(shapes):
        own = opened & db.Region(shape)
        if own.is_empty():
            continue
        rest = db.Region(shapes[:i] + shapes[i + 1:])
        pairs = own.separation_check(rest, 2000, False, db.Metrics.Projection, None, round(run / ly.dbu) + 1)
        gaps += [ep.distance() * ly.dbu for ep in pairs.each()]
    if opened.is_empty():
        return "no such line"
    return f"least {min(gaps):.3f} um" if gaps else "none within 2 um"
