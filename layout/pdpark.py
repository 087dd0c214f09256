"""Draws pdpark from the kit's SG13_dev PCells: $PYTHON_EXE layout/pdpark.py OUT.gds"""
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
       "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25)}
CONT = 0.16
PAD = 0.31        # Metal1 over a poly contact, 0.075 endcap each side
Y_P = 1.72        # PMOS row; the band below holds two Metal1 levels and the poly contacts
Y_LO, Y_HI = 0.9, 1.38
LINE = 0.2        # band wires
RAIL = 0.36

ly = db.Layout()                 # 1 nm grid, the kit's
cell = ly.create_cell("pdpark")
ly.technology_name = "sg13g2"
LY = {name: ly.layer(*ld) for name, ld in GDS.items()}


def rect(layer, x1, y1, x2, y2):
    cell.shapes(LY[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(y, xa, xb, w=LINE):
    rect("Metal1", xa, y - w / 2, xb, y + w / 2)


def vline(x, ya, yb, w=CONT):
    rect("Metal1", x - w / 2, ya, x + w / 2, yb)


def poly_contact(x, y, pad_poly=False):
    """A contact on gate poly; a pad of poly only where the gate is narrower than the contact needs."""
    h = CONT / 2
    if pad_poly:
        rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - h, y - h, x + h, y + h)
    rect("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def mos(kind, w, l, x, y):
    """Places one ng=1 device; returns its Activ box and the centres of its left and right strips and gate."""
    pc = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
    cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(x, y)))
    act = pc.dbbox_per_layer(LY["Activ"]).moved(x, y)
    poly = pc.dbbox_per_layer(LY["GatPoly"]).moved(x, y)
    return dict(act=act, left=act.left + 0.15, right=act.right - 0.15, gate=poly.center().x,
                gl=poly.left, gr=poly.right)


def row(kind, w, l, x, y, n):
    """n devices in one Activ, each sharing a contact column with the next (PCells overlaid there)."""
    devs = []
    for _ in range(n):
        devs.append(mos(kind, w, l, x, y))
        x = devs[-1]["act"].right - 0.30
    return devs


def pin(net, x1, y1, x2, y2):
    rect("Metal1.pin", x1, y1, x2, y2)
    cell.shapes(LY["Metal1.text"]).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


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
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(x1, y)))
        yc = y + 0.30
    hline(yc, x1 + 0.08, x2 - 0.08, RAIL)
    return yc


def main(out):
    # NMOS: NAND stack and inverter in one Activ, the park beside it
    ndc, ndd, inn = row("nmos", "0.3u", "0.13u", 0.0, 0.0, 3)
    pkbn = mos("nmos", "0.5u", "0.13u", inn["act"].right + 0.21, 0.0)          # Act.b
    # PMOS: PD_B gates in line, the two outer columns jog; the pmos gate is 0.59 into its
    # Activ and a shared contact column puts the next one 0.88 on
    x_p = ndd["gate"] - (0.59 + 0.88)
    nda, ndb, inp = row("pmos", "0.5u", "0.5u", x_p, Y_P, 3)
    pkbp = mos("pmos", "1u", "0.5u", inp["act"].right + 0.21, Y_P)
    p_foot = Y_P - 0.18            # pmos poly end cap
    n_head = ndc["act"].top + 0.18

    # gate columns
    jog = (0.6, 0.85)            # Gat.d: 0.1 over the NMOS park beside the inverter column
    for p, n in ((nda, ndc), (inp, inn)):
        rect("GatPoly", min(p["gl"], n["gl"]), jog[0], max(p["gr"], n["gr"]), jog[1])
        rect("GatPoly", p["gl"], jog[0], p["gr"], p_foot)
        rect("GatPoly", n["gl"], n_head - 0.01, n["gr"], jog[1])
    rect("GatPoly", ndb["gl"], 0.65, ndb["gr"], p_foot)
    rect("GatPoly", ndd["gl"], n_head - 0.01, ndd["gr"], 0.66)
    # PDN reaches the VBP park's gate in poly, under the PD drop
    rect("GatPoly", inp["gl"], p_foot - 0.30, pkbp["gr"], p_foot)
    # VBN park gate, high enough to clear its drain strip's corner
    rect("GatPoly", pkbn["gl"], pkbn["act"].top + 0.17, pkbn["gr"], Y_LO)
    poly_contact(pkbn["gate"], Y_LO, pad_poly=True)

    # PD_A and PD_B contacts on the wide PMOS gate poly
    xa = nda["gate"] - 0.10        # clear of the PDN drop at the right
    poly_contact(xa, Y_HI)
    pin("PD_A", xa - 0.15, Y_HI - 0.15, xa + 0.15, Y_HI + 0.15)
    poly_contact(ndb["gate"], Y_LO)
    pin("PD_B", ndb["gate"] - 0.15, Y_LO - 0.15, ndb["gate"] + 0.15, Y_LO + 0.15)

    # PDN: NAND drains, inverter and VBP park gates
    xc = inp["gate"] - 0.10        # clear of the PD drop at the right
    poly_contact(xc, Y_HI)
    vline(ndc["left"], ndc["act"].top - 0.01, Y_LO + LINE / 2)
    hline(Y_LO, ndc["left"] - CONT / 2, nda["right"] + CONT / 2)
    vline(nda["right"], Y_LO - LINE / 2, Y_P + 0.01)
    hline(Y_HI, nda["right"] - CONT / 2, xc)
    pin("PDN", nda["right"] + 0.3, Y_HI - 0.1, nda["right"] + 0.7, Y_HI + 0.1)

    # PD: inverter drains, NMOS park gate
    vline(inn["right"], inn["act"].top - 0.01, Y_LO + LINE / 2)
    hline(Y_LO, inn["right"] - CONT / 2, pkbn["gate"])
    vline(inp["right"], Y_LO - LINE / 2, Y_P + 0.01)
    pin("PD", inn["right"], Y_LO - 0.1, inn["right"] + 0.4, Y_LO + 0.1)

    # ndm alone must reach M1.d's 0.09 um2
    rect("Metal1", ndc["right"] - 0.16, 0.0, ndc["right"] + 0.16, ndc["act"].top)
    # park drains; VBN's strip lengthened downward for M1.d
    vline(pkbn["right"], -0.15, pkbn["act"].top)
    pin("VBN", pkbn["right"] - 0.08, -0.15, pkbn["right"] + 0.08, 0.15)
    pin("VBP", pkbp["right"] - 0.08, Y_P + 0.3, pkbp["right"] + 0.08, Y_P + 0.7)

    # rails and ties
    x1 = nda["act"].left - 0.31
    x2 = pkbp["act"].right + 0.31
    top_psd = pkbp["act"].top + 0.30
    y_vdd = tap_strip(x1 + 0.24, x2 - 0.24, top_psd + 0.05, True)     # pSD.d1 0.03 to the N+ tie
    rect("NWell", x1, Y_P - 0.31, x2, y_vdd + 0.15 + 0.24)                 # NW.c, NW.e
    y_vss = tap_strip(ndc["act"].left - 0.2, pkbn["act"].right + 0.2, -0.93, False)  # pSD.j 0.3 to the gates
    for d, x in ((nda, "left"), (ndb, "right"), (pkbp, "left")):
        vline(d[x], d["act"].top - 0.01, y_vdd)
    for d, x in ((ndd, "right"), (pkbn, "left")):
        vline(d[x], y_vss, 0.01)
    pin("VDD", x1 + 0.5, y_vdd - 0.15, x1 + 1.0, y_vdd + 0.15)
    pin("VSS", ndc["act"].left, y_vss - 0.15, ndc["act"].left + 0.5, y_vss + 0.15)
    ly.write(out)
    report()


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


def report():
    """Design figures from the drawn shapes; the kit's DRC deck judges."""
    bb = cell.dbbox()
    print(f"pdpark: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.1f} um2")
    act, psd, well = merged("Activ"), merged("pSD"), merged("NWell")
    sub_ties = [p.bbox() for p in ((act & psd) - well).each()]
    well_ties = [p.bbox() for p in ((act - psd) & well).each()]
    n_plus = (act - psd) - well
    p_plus = (act & psd) & well
    lu_b = farthest(grid_points(n_plus), sub_ties)
    lu_a = farthest(grid_points(p_plus), well_ties)
    print(f"LU.b: farthest N+ point from a substrate tie {lu_b:.2f} um (limit 20)")
    print(f"LU.a: farthest P+ point in the NWell from a well tie {lu_a:.2f} um (limit 20)")
    m1 = merged("Metal1")
    for width, run in ((0.3, 1.0), (10.0, 10.0)):          # M1.e, M1.f
        what = wide_line_space(m1, width, run)
        print(f"spacing Metal1 beside lines wider than {width} um over a run above {run} um: {what}")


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


if __name__ == "__main__":
    main(sys.argv[1])
