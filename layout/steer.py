"""Draws steer from the kit's SG13_dev PCells: $PYTHON_EXE layout/steer.py OUT.gds"""
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))

from draw import db, hline, instance, ly, pin, place, rect, report, start, tap_strip, via, vline  # noqa: E402
import gen_steer as gen  # noqa: E402

PITCH = 0.5       # channel tracks: a gate pad beside a via pad one track on keeps M1 and poly 0.2 apart
TRACK = 0.2       # Metal2 track
BUS = 0.26        # Metal3 bus
GAP = 0.3         # between devices in a row
Y_N = 0.85        # NMOS Activ above the VSS rail's centre: pSD.j 0.3 from the tie to the poly end cap
CLEAR = 0.35      # device Activ to the nearest track: the pads clear the strips by 0.18
DIODE_X = 1.8     # left edge of the diodes' Activ
SLICE_X = 13.8    # left edge of the slices' rails, 0.6 from the diodes' source spine

# Rows: NMOS instance names left to right, then PMOS with their places along the row, as a search
# over orders and places found them for the fewest channel tracks. "~" swaps a device's drain and
# source strips; ">" joins a park's drain under the row to the switch beside it: the park's gate and
# the switch PMOS's gate share a net and each must contact beyond its own drain's track, so the
# park's drain stays out of the channel.
BIT_ROW = (["~pkl#>", "~tgl#n", "nen#na", "~id#n", "ien#n", "~nen#nb", "~pkh#>", "~tgh#n"],
           [("tgl#p", -0.5), ("ien#p", 0.61), ("~nen#pa", 2.19), ("id#p", 4.07), ("~nen#pb", 6.45), ("tgh#p", 8.53)])
RANGE_ROW = (["ishn", "~nshnb", "~nshna", "~pkvch>", "~tgimhn", "irngn", "pkgl", "~pkvcl>", "~tgimln", "~pkgh", "~isln", "~nslnb", "~nslna"],
             [("nshpb", 0.9), ("tgimhp", 3.18), ("~nshpa", 4.29), ("irngp", 6.27), ("ishp", 7.75), ("tgimlp", 14.23),
              ("~nslpa", 15.34), ("~nslpb", 16.82), ("islp", 18.3)])
# Lines that leave a row to the left over its NMOS, from their switch's strip at these heights above
# the NMOS Activ, to a bus or to a pin on the left edge; the channel only joins their NMOS and PMOS.
BIT_EXITS = {"GL#": 0.25, "GH#": 0.75}
RANGE_EXITS = {"VCL": 0.25, "VCH": 0.75}


def netlist():
    """The generator's devices as {name: (d, g, s, b, model, params)} and its port list."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        gen.main()
    devices, ports = {}, []
    for line in text.getvalue().splitlines():
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        elif line.startswith("X"):
            f = line.split("$")[0].split()
            devices[f[0][1:]] = (*f[1:6], dict(p.split("=") for p in f[6:]))
    return devices, ports


class Row:
    """One slice: NMOS above its VSS rail, PMOS below its VDD rail, a routed channel between."""

    def __init__(self, names, devices, ports, x0, buses, right_edge, exits=None):
        self.devices, self.ports, self.x0, self.buses, self.right_edge = devices, ports, x0, buses, right_edge
        self.exits = exits or {}
        self.names = [[n.strip("~<>") for n in names[0]], []]
        self.swapped = {n.strip("~<>") for n in names[0] if n.startswith("~")}
        self.joins = [(n.strip("~<>"), "right") for n in names[0] if n.endswith(">")] + \
                     [(n.strip("~<>"), "left") for n in names[0] if n.startswith("<")]
        self.pcells = {}
        x = 0.0
        for n in self.names[0]:
            x = self.add(n, 0, x) + GAP
        for n, x in names[1]:
            self.names[1].append(n.strip("~"))
            if n.startswith("~"):
                self.swapped.add(n.strip("~"))
            self.add(n.strip("~"), 1, x)
        self.h_n = max(self.act(n).height() for n in self.names[0])
        self.h_p = max((self.act(n).height() for n in self.names[1]), default=0)
        got = self.assign()
        assert got, f"the channel of {self.names[0][0]}'s row cannot be routed: its constraints form a cycle"
        self.levels, _, self.track, self.span, self.pin_list = got
        self.y_t0 = Y_N + self.h_n + CLEAR
        self.height = self.y_t0 + (self.levels - 1) * PITCH + CLEAR + self.h_p + 0.5   # pSD 0.3, 0.05 to the N+ tie

    def extent(self):
        return max(x + self.act(n).width() for n, (pc, x) in self.pcells.items())

    def add(self, n, side, x):
        d, g, s, b, model, p = self.devices[n]
        assert (model, b) in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")), n
        assert (model == "sg13_lv_pmos") == side, f"{n} in the wrong row"
        pc = ly.create_cell(model[-4:], "SG13_dev", {"w": p["w"], "l": p["l"], "ng": p["ng"]})
        self.pcells[n] = (pc, x)
        return x + pc.dbbox_per_layer(ly.layer(1, 0)).width()

    def terminals(self, n):
        d, g, s = self.devices[n][:3]
        return (s, g, d) if n in self.swapped else (d, g, s)

    def act(self, n):
        return self.pcells[n][0].dbbox_per_layer(ly.layer(1, 0))

    def pins(self):
        """Every terminal that enters the channel: (net, x, side, kind, half width of its poly)."""
        out = []
        for side in (0, 1):
            for n in self.names[side]:
                d, g, s = self.terminals(n)
                pc, x = self.pcells[n]
                act = self.act(n)
                poly = pc.dbbox_per_layer(ly.layer(5, 0))
                rail = "VDD" if side else "VSS"
                for net, xx, at in ((d, self.x0 + x + act.left + 0.15, "left"), (s, self.x0 + x + act.right - 0.15, "right")):
                    if net != rail and (n, at) not in self.joins:
                        out.append((net, xx, side, "sd", 0))
                out.append((g, self.x0 + x + poly.center().x, side, "gate", poly.width() / 2))
        return out

    @staticmethod
    def constraints(pins):
        """For each net, the nets whose track must lie below its own, so no drop crosses another's pad."""
        below = {p[0]: set() for p in pins}
        for a in pins:
            for b in pins:
                if a[0] == b[0]:
                    continue
                dx = abs(a[1] - b[1]) + 1e-6      # rounding must not add a constraint
                if a[3] == "sd" and b[3] == "sd" and a[2] == 0 and b[2] == 1 and dx < 0.39:
                    below[b[0]].add(a[0])
                if a[3] == "sd" and b[3] == "gate" and dx < 0.44:
                    (below[b[0]].add(a[0]) if a[2] == 0 else below[a[0]].add(b[0]))
                if a[3] == "gate" and b[3] == "gate" and a[2] == 0 and b[2] == 1 \
                        and dx < max(a[4], 0.15) + max(b[4], 0.15) + 0.18:
                    below[b[0]].add(a[0])
        return below

    def assign(self):
        """Left-edge track assignment under the vertical constraints: (tracks, total span, track of each
        net, span of each net, pins), or None where the constraints form a cycle."""
        pins = self.pins()
        nets = sorted({p[0] for p in pins})
        span = {}
        for net in nets:
            xs = [p[1] for p in pins if p[0] == net]
            if net in self.buses and net not in self.exits:
                xs.append(self.buses[net])
            elif net in self.ports and net not in self.exits:
                xs.append(self.right_edge)
            span[net] = (min(xs) - 0.155, max(xs) + 0.155)
        below = self.constraints(pins)
        track = {}
        level = 0
        while len(track) < len(nets):
            ready = [n for n in nets if n not in track and below[n] <= set(track)]
            if not ready:
                return None
            end = -1e9
            for n in sorted(ready, key=lambda n: span[n][0]):
                if span[n][0] > end + 0.215:
                    track[n] = level
                    end = span[n][1]
            level += 1
        return level, sum(b - a for a, b in span.values()), track, span, pins

    def y(self, net):
        return self.y_t0 + self.track[net] * PITCH

    def strip_x(self, n, at):
        pc, x = self.pcells[n]
        act = self.act(n)
        return self.x0 + x + (act.left + 0.15 if at == "left" else act.right - 0.15)

    def draw(self, y0, mirror, height, well):
        """Draws the row with its VSS rail at y0 (or at y0 + height, mirrored); rails are the caller's."""
        self.y_p = height - 0.5 - self.h_p
        place(db.DTrans(0, y0 + height) * db.DTrans(db.DTrans.M0) if mirror else db.DTrans(0, y0))
        top_rail = height
        for side in (0, 1):
            for n in self.names[side]:
                d, g, s = self.terminals(n)
                pc, x = self.pcells[n]
                act = self.act(n)
                yy = Y_N if side == 0 else self.y_p
                instance(pc, self.x0 + x, yy)
                rail, y_rail = ("VDD", top_rail) if side else ("VSS", 0.0)
                for net, xx in ((d, act.left + 0.15), (s, act.right - 0.15)):
                    if net == rail:
                        vline(self.x0 + x + xx, min(y_rail, yy + act.top - 0.01), max(y_rail, yy + 0.01))
        # drops, and on each track one contact and one via where a net's pads crowd together
        conts, vias = [], []
        last = {}
        for net, x, side, kind, half in sorted(self.pin_list, key=lambda p: (p[0], p[1])):
            y = self.y(net)
            if kind == "sd":
                edge = Y_N + self.nmos_height(x) - 0.01 if side == 0 else self.y_p + 0.01
                rect("Metal1", x - 0.105, min(edge, y - 0.145), x + 0.105, max(edge, y + 0.145))
            else:
                edge = Y_N + self.nmos_height(x) + 0.17 if side == 0 else self.y_p - 0.17
                rect("GatPoly", x - half, min(edge, y - 0.15), x + half, max(edge, y + 0.15))
                rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
                if not any(c[0] == net and abs(c[1] - x) < 0.36 for c in conts):
                    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                    conts.append((net, x))
            if not any(v[0] == net and abs(v[1] - x) < 0.42 for v in vias):
                via(1, x, y)
                vias.append((net, x))
            prev = last.get(net)
            if prev and x - prev[0] < 0.5:
                rect("Metal1", prev[0] - 0.105, y - 0.155, x + 0.105, y + 0.155)
                if kind == prev[1] == "gate":
                    rect("GatPoly", prev[0], y - 0.15, x, y + 0.15)
            last[net] = (x, kind)
        # one pSD over the PMOS, so no gap between them falls under pSD.b
        ends = [(self.x0 + self.pcells[n][1], self.x0 + self.pcells[n][1] + self.act(n).width()) for n in self.names[1]]
        rect("pSD", min(e[0] for e in ends) - 0.18, self.y_p - 0.3, max(e[1] for e in ends) + 0.18, self.y_p + self.h_p + 0.3)
        # tracks; M2.d wants 0.144 um2
        for net in self.track:
            lo, hi = self.span[net]
            if hi - lo < 0.8:
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            hline(self.y(net), lo + 0.01, hi - 0.01, TRACK, "Metal2")
            if net in self.exits:
                continue
            if net in self.buses:
                via(2, self.buses[net], self.y(net))
            elif net in self.ports:
                pin(net, self.right_edge - 0.4, self.y(net) - TRACK / 2, self.right_edge, self.y(net) + TRACK / 2, "Metal2")
        # exits to the left over the NMOS
        for net, dy in self.exits.items():
            x = min(p[1] for p in self.pin_list if p[0] == net and p[2] == 0 and p[3] == "sd")
            y = Y_N + dy
            rect("Metal1", x - 0.105, y - 0.145, x + 0.105, Y_N + self.nmos_height(x))
            via(1, x, y)
            end = self.buses.get(net, 0.0)
            hline(y, end - (0.145 if net in self.buses else 0.0), x + 0.145, TRACK, "Metal2")
            if net in self.buses:
                via(2, end, y)
            else:
                pin(net, 0.0, y - TRACK / 2, 0.4, y + TRACK / 2, "Metal2")
        # parks' drains joined under the row
        for n, at in self.joins:
            i = self.names[0].index(n)
            other = self.names[0][i + 1 if at == "right" else i - 1]
            xa, xb = self.strip_x(n, at), self.strip_x(other, "left" if at == "right" else "right")
            hline(Y_N - 0.4, xa - 0.08, xb + 0.08, 0.16)      # 0.19 over the rail
            for xx in (xa, xb):
                vline(xx, Y_N - 0.48, Y_N + 0.01)
        # NWell over the PMOS up to the rail's centre; the mirrored neighbour draws the other half
        rect("NWell", well[0], self.y_p - 0.31, well[1], top_rail)
        place(db.DTrans())

    def bands(self, y0, mirror, height):
        """Where the row's Metal2 lies in y across the left: its channel and its exits."""
        out = [(self.y_t0 - 0.4, self.y_t0 + (self.levels - 1) * PITCH + 0.4)]
        out += [(Y_N + dy - 0.15, Y_N + dy + 0.15) for dy in self.exits.values()]
        return [(y0 + height - hi, y0 + height - lo) if mirror else (y0 + lo, y0 + hi) for lo, hi in out]

    def nmos_height(self, x):
        """Activ height of the NMOS whose strip lies at x."""
        for n in self.names[0]:
            pc, xd = self.pcells[n]
            if self.x0 + xd - 0.01 <= x <= self.x0 + xd + self.act(n).width() + 0.01:
                return self.act(n).height()
        raise ValueError(x)


def free_y(lo, hi, taken, after=None):
    """The lowest y in lo..hi at least 0.4 um clear of every band in taken (and 0.8 above after)."""
    y = lo if after is None else max(lo, after + 0.8)
    while any(a - 0.4 < y < b + 0.4 for a, b in taken):
        y += 0.05
    assert y <= hi, "no free height for a diode's line"
    return round(y, 3)


def diode(d, x, y, ng):
    """A rotated diode: gate fingers joined on the drain side; drain spine left, source spine right."""
    pc = ly.create_cell("nmos", "SG13_dev", {"w": d[5]["w"], "l": d[5]["l"], "ng": d[5]["ng"]})
    instance(pc, x + 10.0, y, db.DTrans(db.DTrans.R90))
    # in the PCell's own frame: strips along v, drains (odd strips) up, sources down
    place(db.DTrans(x + 10.0, y) * db.DTrans(db.DTrans.R90))
    last = 0.15 + 0.88 * ng
    for i in range(ng + 1):
        u = 0.15 + 0.88 * i
        vline(u, 9.99, 10.6) if i % 2 else vline(u, -0.6, 0.01)
    rect("GatPoly", 0.34, 10.1, 0.84 + 0.88 * (ng - 1), 10.55)
    for j in range(ng):
        u = 0.59 + 0.88 * j
        rect("Cont", u - 0.08, 10.25, u + 0.08, 10.41)
    rect("Metal1", 0.07, 10.2, last + 0.08, 11.6)
    rect("Metal1", 0.07, -1.4, last + 0.08, -0.2)
    place(db.DTrans())
    return y + last + 0.15


def main(out):
    devices, ports = netlist()
    start("steer")
    x0 = SLICE_X + 0.5
    bits = [(([n.replace("#", str(k)) for n in BIT_ROW[0]], [(n.replace("#", str(k)), x) for n, x in BIT_ROW[1]]),
             {n.replace("#", str(k)): dy for n, dy in BIT_EXITS.items()}) for k in reversed(range(gen.BITS))]
    # GL and GH buses over the bit rows' switch strips, so their tracks stay short
    probe = Row((bits[0][0][0], []), devices, ports, x0, {}, 0)
    strip = {probe.terminals(n)[i]: probe.strip_x(n, at) for n in probe.names[0] for i, at in ((0, "left"), (2, "right"))}
    # PD, VSS and VDD at the right, beside the longest row
    x_r = x0 + 0.6 + max(Row(spec, devices, ports, x0, {}, 0).extent() for spec in [RANGE_ROW] + [b[0] for b in bits])
    x_pd, x_vss, x_vdd = x_r, x_r + 0.7, x_r + 1.4
    right = x_r + 2.0
    x_end = x_vdd + 0.4
    x_vcl, x_vch = DIODE_X - 0.55, DIODE_X - 1.35
    buses = {"GL": strip["GL"], "GH": strip["GH"], "PD": x_pd, "VCL": x_vcl, "VCH": x_vch}
    rows = [Row(RANGE_ROW, devices, ports, x0, buses, right, RANGE_EXITS)] + \
        [Row(b, devices, ports, x0, buses, right, e) for b, e in bits]
    drawn = {n for r in rows for side in r.names for n in side}
    assert drawn | {"dcl", "dch"} == set(devices), sorted(set(devices) - drawn)
    hs = [round(r.height, 2) for r in rows]
    ys = [round(sum(hs[:i]), 2) for i in range(len(rows) + 1)]
    for i, r in enumerate(rows):
        r.draw(ys[i], i % 2 == 1, hs[i], (SLICE_X - 0.4, x_end + 0.1))
        print(f"row {i}: {r.levels} tracks, {r.height:.2f} um")
    top = ys[-1]
    # rails: VSS on the ptap strips at even boundaries, VDD on N+ in the wells at odd ones
    for k, y in enumerate(ys):
        if k % 2:
            tap_strip(SLICE_X + 0.2, x_end - 0.2, y - 0.15, True)
        else:
            tap_strip(SLICE_X, x_end, y - 0.3, False)
        x = x_vdd if k % 2 else x_vss
        via(1, x, y)
        rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via(2, x, y)
    for net, x in (("VSS", x_vss), ("VDD", x_vdd)):
        vline(x, -0.2, top + 0.2, 0.4, "Metal3")
        pin(net, x - 0.2, top - 0.6, x + 0.2, top, "Metal3")
    vline(x_pd, ys[1], top, BUS, "Metal3")
    pin("PD", x_pd - BUS / 2, top - 0.6, x_pd + BUS / 2, top, "Metal3")
    for net in ("GL", "GH"):
        vline(buses[net], rows[0].bands(0, False, hs[0])[0][0], top, BUS, "Metal3")
    # diodes, their lines clear of every channel's tracks
    bands = [b for i, r in enumerate(rows) for b in r.bands(ys[i], i % 2 == 1, hs[i])]
    y = 0.6
    for name, vc, g in (("dcl", "VCL", "GL"), ("dch", "VCH", "GH")):
        d = devices[name]
        assert (d[0], d[1], d[2]) == (vc, vc, g), f"{name} is not a diode from {vc} to {g}"
        y_end = diode(d, DIODE_X, y, int(d[5]["ng"]))
        y_d = free_y(y + 0.5, y_end - 0.5, bands)
        y_s = free_y(y + 0.5, y_end - 0.5, bands, y_d)
        # drain: up to its bus, out to the pin
        via(1, buses[vc], y_d)
        via(2, buses[vc], y_d)
        rect("Metal2", 0.0, y_d - 0.15, buses[vc] + 0.15, y_d + 0.15)
        pin(vc, 0.0, y_d - 0.15, 0.4, y_d + 0.15, "Metal2")
        vline(buses[vc], Y_N, y_d + 0.15, BUS, "Metal3")
        # source: across to the bit rows' bus, out to the pin
        xs = DIODE_X + 10.8
        via(1, xs, y_s)
        via(2, buses[g], y_s)
        rect("Metal2", 0.0, y_s - 0.15, buses[g] + 0.15, y_s + 0.15)
        pin(g, 0.0, y_s - 0.15, 0.4, y_s + 0.15, "Metal2")
        y = y_end + 0.6
    assert y - 0.6 <= top, "diodes taller than the rows"
    ly.write(out)
    report(("Metal1", "Metal2", "Metal3"), step=200)


if __name__ == "__main__":
    main(sys.argv[1])
