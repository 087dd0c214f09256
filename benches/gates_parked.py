"""Gate nets at rest with both channels asleep: the pd bench's operating point, every MOS gate in the IP."""

import os
import re
import sys

TOP = "viobiasdac"
LIMIT = 0.02
OP_FILE = "gates_op.txt"
DECK = "run.sp"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")


class ParkError(Exception):
    pass


def logical_lines(path, seen=None):
    """The deck's lines after its title, lower case, without comments, continuations joined, .include followed."""
    top = seen is None
    seen = set() if top else seen
    path = os.path.abspath(path)
    if path in seen:
        raise ParkError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise ParkError(f"cannot read {path}: {e.strerror}")
    out, in_control = [], False
    for line in raw[1:] if top else raw:
        line = re.split(r"\s[$;]", line)[0].rstrip()
        s = line.strip().lower()
        if not s or s.startswith("*"):
            continue
        if s.startswith(".control"):
            in_control = True
        if in_control:
            if s.startswith(".endc"):
                in_control = False
            continue
        if s.startswith("+"):
            if not out:
                raise ParkError(f"{path}: a continuation with no line before it")
            out[-1] += " " + s[1:].strip()
            continue
        if s.startswith(".include") or s.startswith(".inc "):
            name = s.split(None, 1)[1].strip().strip("'\"")
            out.extend(logical_lines(os.path.join(os.path.dirname(path), name), seen))
            continue
        out.append(s)
    return out


def subcircuits(lines):
    """{name: (ports, body)} and the top level's own lines."""
    subs, top, cur = {}, [], None
    for s in lines:
        t = s.split()
        if t[0] == ".subckt":
            if cur is not None:
                raise ParkError(f"subcircuit {t[1]} opens inside {cur}")
            cur = t[1]
            ports = [x for x in t[2:] if "=" not in x and x != "params:"]
            subs[cur] = (ports, [])
        elif t[0] == ".ends":
            if cur is None:
                raise ParkError(".ends with no subcircuit open")
            cur = None
        elif cur is not None:
            subs[cur][1].append(s)
        else:
            top.append(s)
    if cur is not None:
        raise ParkError(f"subcircuit {cur} never ends")
    return subs, top


def instance(s):
    """An X line's instance name, nodes and subcircuit name."""
    t = s.split()
    names = []
    for x in t[1:]:
        if "=" in x or x == "params:":
            break
        names.append(x)
    if len(names) < 1:
        raise ParkError(f"an instance with no subcircuit: {s}")
    return t[0], names[:-1], names[-1]


def gate_nets(lines):
    """Every MOS gate inside each instance of the IP: (flat net, flat VDD, flat VSS, IP instance)."""
    subs, top = subcircuits(lines)
    if TOP not in subs:
        raise ParkError(f"no subcircuit {TOP}")
    gates = []

    def walk(cell, prefix, nodes, rails, ip):
        ports, body = subs[cell]
        if len(ports) != len(nodes):
            raise ParkError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        netmap = dict(zip(ports, nodes))

        def flat(n):
            if n in ("0", "gnd"):
                return "0"
            return netmap.get(n, f"{prefix}.{n}")

        for s in body:
            if not s.startswith("x"):
                continue
            name, inodes, sub = instance(s)
            fnodes = [flat(n) for n in inodes]
            if sub in subs:
                walk(sub, f"{prefix}.{name}", fnodes, rails, ip)
            elif MOS.match(sub):
                if len(fnodes) != 4:
                    raise ParkError(f"{prefix}.{name}: a MOS with {len(fnodes)} nodes")
                gates.append((fnodes[1], rails[0], rails[1], ip))

    for s in top:
        if not s.startswith("x"):
            continue
        name, inodes, sub = instance(s)
        if sub == TOP:
            nodes = ["0" if n in ("0", "gnd") else n for n in inodes]
            walk(TOP, name, nodes, (nodes[0], nodes[1]), name)
    if not gates:
        raise ParkError(f"no instance of {TOP} with a MOS in it")
    return gates


def read_op(path):
    """Node voltages of ngspice's 'print all' after an operating point."""
    try:
        with open(path) as f:
            text = f.read().splitlines()
    except OSError as e:
        raise ParkError(f"cannot read {path}: {e.strerror}")
    v = {"0": 0.0}
    for line in text:
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise ParkError(f"{path}: an unparsed line: {line.strip()}")
        try:
            v[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise ParkError(f"{path}: {m.group(1)} is not a number: {m.group(2)}")
    if len(v) == 1:
        raise ParkError(f"{path} holds no voltage")
    return v


def rail_gaps(gates, volts):
    """{net in the IP: (distance from the nearer rail over VDD - VSS, its place over VDD, IP instance)}, worst copy."""
    def volt(n):
        if n not in volts:
            raise ParkError(f"no voltage for net {n}")
        return volts[n]

    out = {}
    for net, vdd, vss, ip in gates:
        v, hi, lo = volt(net), volt(vdd), volt(vss)
        if hi - lo <= 0:
            raise ParkError(f"supply of {ip} is {hi - lo} V")
        rel = (v - lo) / (hi - lo)
        gap = min(rel, 1 - rel)
        key = net[len(ip) + 1:] if net.startswith(ip + ".") else net
        if key not in out or gap > out[key][0]:
            out[key] = (gap, rel, ip)
    return out


def report(folder):
    lines = logical_lines(os.path.join(folder, DECK))
    gaps = rail_gaps(gate_nets(lines), read_op(os.path.join(folder, OP_FILE)))
    off = sorted((k for k, g in gaps.items() if g[0] > LIMIT), key=lambda k: -gaps[k][0])
    worst = max(gaps, key=lambda k: gaps[k][0])
    print(f"gates_parked: {len(gaps)} gate nets, {len(off)} more than {LIMIT:.0%} of VDD from a rail")
    for k in off:
        g, rel, ip = gaps[k]
        print(f"gates_parked: off rail: {k} at {rel:.3f} x VDD ({ip})")
    print(f"gates_parked: farthest from a rail: {worst} at {gaps[worst][1]:.4f} x VDD ({gaps[worst][2]})")
    print(f"gates_off_rail = {len(off)}")
    print(f"gate_gap_pct = {100 * gaps[worst][0]:.4g}")
    return len(off), gaps[worst][0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gates_parked: $SIGNOFF_DIR is not set; no figure")
        return 1
    try:
        report(folder)
    except ParkError as e:
        print(f"gates_parked: {e}; no figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
