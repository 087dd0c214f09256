"""Draws dac_core from the kit's SG13_dev PCells: $PYTHON_EXE layout/dac_core.py OUT.gds"""
import math
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import gen_dac_core as gen  # noqa: E402

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal1.text": (8, 25), "Via1": (19, 0),
         "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0)}
NETS = ["VSS", "G", "G0", "G1", "G2", "G3", "G4", "VC", "IOUT"]

# Per array: slot pitch, interior grid (columns, rows) inside a ring of dummies, and the M3 tracks
# over each column in the order of NETS. Low slots stack at the poly space (1.86 um); high slots
# interlock, the stack bar below one cell beside the gate pad of the one under it (3.95 um).
ARRAY = {
    "L": dict(px=11.9, py=1.86, grid=(3, 16), track0=1.0, tpitch=0.6),
    "H": dict(px=7.45, py=3.95, grid=(6, 6), track0=0.6, tpitch=0.55),
}
# Top band levels are shared by both arrays (tops aligned); bottom bands are each array's own.
TOP_INNER, TOP_OUTER = ["IOUT", "G4", "G3"], ["G2"]
BOT_INNER, BOT_OUTER = ["VC", "G", "G0"], ["G1"]
STUB = 0.22      # M2 stub width
TRACK = 0.26     # M3 track and M2 bus width
VSS_BUS = 0.5    # wide M2 over each substrate tie strip
Y_A = 0.25       # source and drain stubs

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("dac_core")
L = {k: ly.layer(*v) for k, v in LAYER.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def shapes_of(cell, layer):
    return sorted((s.dbox for s in cell.shapes(L[layer]).each() if s.is_box()), key=lambda b: (b.left, b.bottom))


class Unit:
    """One array's unit cell: its two PCells and where their terminals are, origin at the source's Activ."""

    def __init__(self, array, cas="cas"):
        a = gen.ARRAYS[array]
        (ws, ls), (wc, lc) = a["src"], a[cas]
        self.src = ly.create_cell("nmos", "SG13_dev", {"w": ws, "l": ls, "ng": "1"})
        self.cas = ly.create_cell("nmos", "SG13_dev", {"w": wc, "l": lc, "ng": str(a["ng_cas"])})
        act = [b for b in shapes_of(self.src, "Activ") if b.height() > 0.3 or b.width() > 0.3][0]
        cact = [b for b in shapes_of(self.cas, "Activ") if b.height() > 0.3 or b.width() > 0.3][0]
        self.xc = act.right + 0.30
        self.src_strips = shapes_of(self.src, "Metal1")
        self.cas_strips = [b.moved(self.xc, 0) for b in shapes_of(self.cas, "Metal1")]
        self.fingers = [b.moved(self.xc, 0) for b in shapes_of(self.cas, "GatPoly")]
        poly = shapes_of(self.src, "GatPoly")[0]
        self.gx, self.gy = poly.center().x, act.top + 0.22          # Cnt.e 0.14 to Activ
        self.ng = a["ng_cas"]
        self.cx = self.fingers[0].center().x
        self.cy = cact.top + (0.22 if self.ng == 1 else 0.34)
        self.s = self.src_strips[0]
        self.d = self.cas_strips[1]
        self.right = self.xc + cact.width()
        self.bottom = -0.45 if self.ng > 1 else poly.bottom
        self.top = self.gy + 0.155
        # a dummy's tie line: through the source gate pad, or for the wide cascode on its gate pad,
        # clear of the stack bar of the slot above
        self.yl = self.gy if self.ng == 1 else self.cy + 0.15

    def place(self, x, y):
        top.insert(db.DCellInstArray(self.src.cell_index(), db.DTrans(x, y)))
        top.insert(db.DCellInstArray(self.cas.cell_index(), db.DTrans(x + self.xc, y)))
        gate_contact(x + self.gx, y + self.gy)
        if self.ng == 1:
            sd, cs = self.src_strips[1], self.cas_strips[0]
            box("Metal1", x + sd.left, y + sd.bottom, x + cs.right, y + cs.top)
        else:
            # the cascode's outer fingers' sources meet the source device's drain under the cell
            f0, f1 = self.fingers[0], self.fingers[-1]
            box("GatPoly", x + f0.left, y + f0.top - 0.08, x + f1.right, y + self.cy + 0.15)
            sd, cs = self.src_strips[1], self.cas_strips[-1]
            box("Metal1", x + sd.left, y - 0.45, x + cs.right, y - 0.24)
            for b in (sd, self.cas_strips[0], cs):
                box("Metal1", x + b.left, y - 0.45, x + b.right, y + b.bottom + 0.01)
        gate_contact(x + self.cx, y + self.cy)

    def name_stack(self, x, y, net):
        """Labels the stack node with the schematic's name, so benches can probe it when extracted."""
        sd, cs = self.src_strips[1], self.cas_strips[0]
        yy = y + (sd.bottom + cs.top) / 2 if self.ng == 1 else y - 0.345
        top.shapes(L["Metal1.text"]).insert(db.DText(net, db.DTrans(x + (sd.left + cs.right) / 2, yy)))

    def tie(self, x, y):
        """A dummy: every terminal to one Metal1 line across the cell at yl."""
        yl = self.yl
        box("Metal1", x + self.s.left, y + yl - 0.14, x + self.cas_strips[-1].right, y + yl + 0.14)
        for b in self.src_strips + self.cas_strips:
            if b.top < yl:
                box("Metal1", x + b.left, y + b.top - 0.01, x + b.right, y + yl)
        box("Metal1", x + self.gx - 0.08, y + min(yl, self.gy), x + self.gx + 0.08, y + max(yl, self.gy))
        box("Metal1", x + self.cx - 0.08, y + min(yl, self.cy), x + self.cx + 0.08, y + max(yl, self.cy))


def stub(y, xa, xb):
    """M2 from a via1 at xa to a via2 at xb, at least the kit's least M2 area."""
    lo, hi = min(xa, xb) - 0.145, max(xa, xb) + 0.145
    if hi - lo < 0.7:
        mid = (lo + hi) / 2
        lo, hi = mid - 0.35, mid + 0.35
    box("Metal2", lo, y - STUB / 2, hi, y + STUB / 2)
    via1(xa, y)
    via2(xb, y)


def pad_m1(x, y):
    box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def centroid_plan(nc, nr, px, py, master, bits):
    """Common centroid: slot pairs point-symmetric about the centre, the nearest pair to bit 0 (with a
    dummy opposite), the next to the master, the rest dealt in turn to whichever group is furthest
    behind its share, so every group spans the array's radii alike."""
    pairs = []
    for c in range(nc):
        for r in range(nr):
            o = (nc - 1 - c, nr - 1 - r)
            if (c, r) < o:
                d = math.hypot((c - (nc - 1) / 2) * px, (r - (nr - 1) / 2) * py)
                pairs.append((round(d, 6), (c, r), o))
    pairs.sort()
    spare = nc * nr - master - sum(2 ** k for k in range(bits))
    quota = {"m": master // 2, **{k: 2 ** k // 2 for k in range(1, bits)}, "dummy": (spare - 1) // 2}
    plan = {pairs[0][1]: 0, pairs[0][2]: "dummy", pairs[1][1]: "m", pairs[1][2]: "m"}
    quota["m"] -= 1
    rest = pairs[2:]
    total = sum(quota.values())
    dealt = {g: 0 for g in quota}
    for i, (_, p, o) in enumerate(rest):
        g = max(quota, key=lambda g: (quota[g] * (i + 1) / total - dealt[g], str(g)))
        dealt[g] += 1
        plan[p] = plan[o] = g
    assert dealt == quota
    return plan


def draw_array(array, x0, y_top):
    """Places one array with its ring, stubs and bottom tie strip, its top content edge at y_top.
    Returns what the tracks and buses need: each column's via heights per net, the bottom strip's
    height, the array's extent and its groups' centroid offsets."""
    cfg, unit = ARRAY[array], UNITS[array]
    master = MASTERS[array]
    a = gen.ARRAYS[array]
    px, py = cfg["px"], cfg["py"]
    nc, nr = cfg["grid"]
    y0 = y_top - unit.top - (nr + 1) * py
    cells = [c for c in gen.cells() if c[0] == array]
    groups = {}
    for _, group, name, gate, drain in cells:
        groups.setdefault(group, []).append((name, gate, drain))
    plan = centroid_plan(nc, nr, px, py, len(groups["m"]), gen.BITS)
    net_of = {"G": a["gate"], "VC": a["casc"], "IOUT": "IOUT", "VSS": "VSS",
              **{f"G{k}": f"{a['gate']}{k}" for k in range(gen.BITS)}}
    track_x = {n: cfg["track0"] + i * cfg["tpitch"] for i, n in enumerate(NETS)}
    local = {v: k for k, v in net_of.items()}
    taken = {g: 0 for g in groups}
    tracks = {}                  # (column x, local net) -> [y, ...] of its vias
    centres = {}
    for c in range(nc + 2):
        for r in range(nr + 2):
            x, y = x0 + c * px, y0 + r * py
            ring = c in (0, nc + 1) or r in (0, nr + 1)
            g = None if ring else plan[(c - 1, r - 1)]
            u = master if g == "m" else unit
            u.place(x, y)
            if g in (None, "dummy"):
                unit.tie(x, y)
                if g == "dummy":
                    pad_m1(x + unit.s.center().x, y + Y_A)
                    stub(y + Y_A, x + unit.s.center().x, x + track_x["VSS"])
                    tracks.setdefault((x, "VSS"), []).append(y + Y_A)
                continue
            name, gate, drain = groups[g][taken[g]]
            u.name_stack(x, y, f"x{name}")
            taken[g] += 1
            centres.setdefault(g, []).append((x + unit.right / 2, y + (unit.top + unit.bottom) / 2))
            for term_x, yy, net in ((u.s.center().x, y + Y_A, "VSS"), (u.d.center().x, y + Y_A, local[drain]),
                                    (u.cx, y + u.cy, "VC"), (u.gx, y + u.gy, local[gate])):
                if yy == y + Y_A:
                    pad_m1(x + term_x, yy)
                stub(yy, x + term_x, x + track_x[net])
                tracks.setdefault((x, net), []).append(yy)
    assert all(taken[g] == len(groups[g]) for g in groups)
    # ring: rows and columns joined on Metal1
    s = unit.s
    for r in (0, nr + 1):
        y = y0 + r * py
        box("Metal1", x0 + s.left, y + unit.yl - 0.14, x0 + (nc + 1) * px + unit.cas_strips[-1].right, y + unit.yl + 0.14)
    for c in (0, nc + 1):
        x = x0 + c * px
        box("Metal1", x + s.left, y0 + unit.yl, x + s.right, y0 + (nr + 1) * py + unit.yl)
    # substrate ties under the top and bottom bands, joined to the ring at every ring slot
    right = x0 + (nc + 1) * px + unit.right
    y_bot = y0 + unit.bottom - 0.3 - 0.6
    tie_strip(x0 - 0.3, right + 0.3, y_bot)
    for c in range(nc + 2):
        x = x0 + c * px
        box("Metal1", x + s.left, y_bot + 0.17, x + s.right, y0 + s.bottom + 0.01)
        y = y0 + (nr + 1) * py
        box("Metal1", x + s.left, y + unit.yl, x + s.right, y_top + 0.3 + 0.43)
    centre = (x0 + (nc + 1) * px / 2 + unit.right / 2, y0 + (nr + 1) * py / 2 + (unit.top + unit.bottom) / 2)
    offsets = {}
    for g, pts in centres.items():
        cx = sum(p[0] for p in pts) / len(pts) - centre[0]
        cy = sum(p[1] for p in pts) / len(pts) - centre[1]
        offsets[g] = (cx, cy)
    return dict(tracks=tracks, track_x=track_x, net_of=net_of, y_bot=y_bot, x0=x0, right=right, offsets=offsets,
                inner_top=y0 + nr * py + unit.gy + STUB / 2, inner_bot=y0 + py + Y_A - STUB / 2)


def tie_strip(x1, x2, y):
    """A ptap1 strip 0.6 um tall from x1 to x2 at y, with a wide M2 VSS bus over it."""
    w = round(x2 - x1, 2)
    cell = ly.create_cell("ptap1", "SG13_dev", {"w": f"{w}u", "l": "0.6u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x1, y)))
    box("Metal2", x1 + 0.23, y + 0.05, x1 + w - 0.23, y + 0.05 + VSS_BUS)
    n = int((w - 0.8) // 2.0)
    for i in range(n + 1):
        via1(round(x1 + 0.4 + i * (w - 0.8) / n, 2), y + 0.30)
    VSS_STRIPS.append((x1 + 0.23, x1 + w - 0.23, y + 0.05, y + 0.05 + VSS_BUS))


def bus(net, y, xs, x_label=None):
    """M2 bus at y through the via2s at xs, to x_label where it is a port."""
    # a port with no cell on it (a slip planted in the generator) still gets its labelled piece
    lo, hi = (min(xs) - 0.145, max(xs) + 0.145) if xs else (x_label - 0.5, x_label + 0.5)
    if x_label is not None:
        lo, hi = min(lo, x_label), max(hi, x_label)
    box("Metal2", lo, y - TRACK / 2, hi, y + TRACK / 2)
    for x in xs:
        via2(x, y)
    if x_label is not None:
        label(net, x_label + (0.2 if x_label <= lo else -0.2), y)


def label(net, x, y):
    box("Metal2.pin", x - 0.2, y - 0.1, x + 0.2, y + 0.1)
    top.shapes(L["Metal2.text"]).insert(db.DText(net, db.DTrans(x, y)))


def track(x, ys):
    box("Metal3", x - TRACK / 2, min(ys) - 0.145, x + TRACK / 2, max(ys) + 0.145)


VSS_STRIPS = []
UNITS = {k: Unit(k) for k in ARRAY}
MASTERS = {k: Unit(k, "mcas") for k in ARRAY}   # the master's wider cascode in the same slot


def main(out):
    lo_cfg, lo_unit = ARRAY["L"], UNITS["L"]
    x_hi = (lo_cfg["grid"][0] + 1) * lo_cfg["px"] + lo_unit.right + 1.2
    y_top = 0.0
    arrays = {"L": draw_array("L", 0.0, y_top), "H": draw_array("H", x_hi, y_top)}
    left = -0.3
    right = arrays["H"]["right"] + 0.3
    tie_strip(left, right, y_top + 0.3)
    vss_top = VSS_STRIPS[-1]
    # band levels
    lo_limit = max(arrays[k]["inner_top"] for k in arrays) + 0.24 + TRACK / 2
    top_levels = {n: lo_limit + i * (TRACK + 0.24) for i, n in enumerate(TOP_INNER)}
    assert top_levels[TOP_INNER[-1]] + TRACK / 2 + 0.3 <= vss_top[2], "top band overfull"
    top_levels.update({n: vss_top[3] + 0.3 + TRACK / 2 + i * (TRACK + 0.24) for i, n in enumerate(TOP_OUTER)})
    iout_x = []
    for k, arr in arrays.items():
        strip = [s for s in VSS_STRIPS if abs(s[2] - (arr["y_bot"] + 0.05)) < 1e-6][0]
        bot_levels = {n: strip[3] + 0.3 + TRACK / 2 + i * (TRACK + 0.24) for i, n in enumerate(BOT_INNER)}
        assert bot_levels[BOT_INNER[-1]] + TRACK / 2 + 0.24 <= arr["inner_bot"], "bottom band overfull"
        bot_levels.update({n: strip[2] - 0.3 - TRACK / 2 - i * (TRACK + 0.24) for i, n in enumerate(BOT_OUTER)})
        edge = left if k == "L" else right
        by_net = {}
        for (x, net), ys in arr["tracks"].items():
            tx = x + arr["track_x"][net]
            if net == "VSS":
                yb, yt = (strip[2] + strip[3]) / 2, (vss_top[2] + vss_top[3]) / 2
                track(tx, ys + [yb, yt])
                via2(tx, yb)
                via2(tx, yt)
                continue
            yb = top_levels.get(net, bot_levels.get(net))
            track(tx, ys + [yb])
            by_net.setdefault(net, []).append(tx)
        iout_x += by_net.get("IOUT", [])
        for net in TOP_INNER + TOP_OUTER + BOT_INNER + BOT_OUTER:
            if net != "IOUT":
                bus(arr["net_of"][net], top_levels.get(net, bot_levels.get(net)), by_net.get(net, []), edge)
    bus("IOUT", top_levels["IOUT"], iout_x, left)
    label("VSS", left + 0.6, (vss_top[2] + vss_top[3]) / 2)
    ly.write(out)
    report(arrays)


def report(arrays):
    """Design figures from the drawn shapes; the kit's DRC deck judges."""
    bb = top.dbbox()
    print(f"dac_core: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2")
    for k, arr in arrays.items():
        for g, (dx, dy) in sorted(arr["offsets"].items(), key=lambda t: str(t[0])):
            dx, dy = round(dx, 3) + 0.0, round(dy, 3) + 0.0
            what = "master" if g == "m" else f"bit {g}"
            print(f"centroid {k} {what}: offset {math.hypot(dx, dy):.3f} um (dx {dx:+.3f}, dy {dy:+.3f})")
    reg = {n: db.Region(top.begin_shapes_rec(ly.layer(*LAYER[n]))).merged() for n in ("Activ", "pSD", "Metal1",
                                                                                  "Metal2", "Metal3")}
    nplus = reg["Activ"] - reg["pSD"]
    ties = [p.bbox() for p in (reg["Activ"] & reg["pSD"]).each()]
    worst = 0.0
    step = 250
    for p in nplus.each():
        b = p.bbox()
        for ix in range(b.left, b.right + 1, step):
            for iy in range(b.bottom, b.top + 1, step):
                pt = db.Point(min(ix, b.right), min(iy, b.top))
                if not p.inside(pt):
                    continue
                d = min(math.hypot(max(t.left - pt.x, 0, pt.x - t.right), max(t.bottom - pt.y, 0, pt.y - t.top))
                        for t in ties)
                worst = max(worst, d)
    print(f"LU.b: farthest N+ point from a substrate tie {worst * ly.dbu:.2f} um")
    for name, width, run in (("Metal1", 0.3, 1.0), ("Metal2", 0.39, 1.0), ("Metal3", 0.39, 1.0),
                             ("Metal1", 10.0, 10.0), ("Metal2", 10.0, 10.0), ("Metal3", 10.0, 10.0)):
        m = reg[name]
        h = int(round(width / 2 / ly.dbu))
        wide = m.sized(-h).sized(h) & m
        least = None
        for poly in m.each():
            part = wide & db.Region(poly)
            if part.is_empty():
                continue
            others = m - db.Region(poly)
            near = others & db.Region(poly.bbox().enlarged(2000, 2000))
            eps = part.separation_check(near, 2000, False, db.Metrics.Euclidian, None, int(round(run / ly.dbu)) + 1)
            for ep in eps.each():
                d = ep.distance() * ly.dbu
                least = d if least is None else min(least, d)
        what = f"{name} beside lines wider than {width} um over a run above {run} um"
        print(f"spacing {what}: " + ("no such line" if least is None and wide.is_empty() else
                                     "none within 2 um" if least is None else f"least {least:.3f} um"))


if __name__ == "__main__":
    main(sys.argv[1])
