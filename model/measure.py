"""Figures and model constants from the characterisation runs, and the model's agreement."""

import math
import re

CODES = 32
LN10 = math.log(10.0)


class MeasureError(Exception):
    pass


# ---- reading ----

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: {e.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    head = lines[0]
    cols = {}
    for name in names:
        if name not in head:
            raise MeasureError(f"{path}: no column {name}")
        cols[name] = head.index(name)
    out = {name: [] for name in names}
    out["scale"] = []
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            raise MeasureError(f"{path}:{k}: {len(row)} fields, header has {len(head)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number")
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf")
        out["scale"].append(vals[0])
        for name, c in cols.items():
            out[name].append(vals[c])
    return out


def codes_in_order(drivers, currents, vsup):
    """Currents indexed by code, the code read back from the five driver voltages (D4 first)."""
    n = len(currents)
    if n != CODES or any(len(d) != n for d in drivers):
        raise MeasureError(f"the code sweep has {n} points, not {CODES}")
    out = [None] * CODES
    for j in range(n):
        code = 0
        for d in drivers:
            v = d[j] / vsup
            if 0.1 < v < 0.9:
                raise MeasureError(f"point {j}: a code driver at {d[j]:.3f} V is neither 0 nor 1")
            code = 2 * code + (1 if v >= 0.5 else 0)
        if out[code] is not None:
            raise MeasureError(f"code {code} appears twice in the sweep")
        out[code] = currents[j]
    return out


CHANNELS = ("A", "B")


def parse_model_run(text):
    """The model sweep's printout, keyed by channel and range.

    Lines: "pd CH R I", "sleep CH R I", "wake CH R cold|warm NS", "code CH R C I". Each channel needs
    pd and every code in both ranges; channel A a cold wake and B a warm wake and its sleep current
    in each range, as the transistor runs have them."""
    pd, sleep, wake = {}, {}, {}
    code = {ch: {0: {}, 1: {}} for ch in CHANNELS}
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0] not in ("pd", "sleep", "wake", "code"):
            continue
        try:
            if len(f) < 4 or f[1] not in CHANNELS or f[2] not in ("0", "1"):
                raise ValueError
            ch, r = f[1], int(f[2])
            if f[0] == "code" and len(f) == 5:
                code[ch][r][int(f[3])] = float(f[4])
            elif f[0] == "wake" and len(f) == 5 and f[3] in ("cold", "warm"):
                wake[(ch, r, f[3])] = float(f[4])
            elif f[0] in ("pd", "sleep") and len(f) == 4:
                (pd if f[0] == "pd" else sleep)[(ch, r)] = float(f[3])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"model run: unreadable line '{ln}'")
    for ch in CHANNELS:
        for r in (0, 1):
            if (ch, r) not in pd or sorted(code[ch][r]) != list(range(CODES)):
                raise MeasureError(f"model run: channel {ch}, range {r} is incomplete")
    for r in (0, 1):
        if ("A", r, "cold") not in wake or ("B", r, "warm") not in wake or ("B", r) not in sleep:
            raise MeasureError(f"model run: a wake of range {r} is missing")
    values = (list(pd.values()) + list(sleep.values()) + list(wake.values())
              + [v for ch in CHANNELS for r in (0, 1) for v in code[ch][r].values()])
    if any(math.isnan(v) for v in values):
        raise MeasureError("model run: the model gave nan")
    return {"pd": pd, "sleep": sleep, "wake_ns": wake,
            "code": {ch: [[code[ch][r][c] for c in range(CODES)] for r in (0, 1)] for ch in CHANNELS}}


# ---- waveform figures ----

def falling_edge(t, v, level, after=0.0):
    """First time after `after` at which v falls through `level`, interpolated."""
    for k in range(1, len(t)):
        if t[k] > after and v[k - 1] >= level > v[k]:
            return t[k - 1] + (t[k] - t[k - 1]) * (v[k - 1] - level) / (v[k - 1] - v[k])
    raise MeasureError("no falling edge through %.3g" % level)


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids over the samples inside)."""
    pts = [(a, b) for a, b in zip(t, y) if t0 <= a <= t1]
    if len(pts) < 2:
        raise MeasureError(f"fewer than two samples in {t0:.3g}..{t1:.3g} s")
    area = sum((pts[k][0] - pts[k - 1][0]) * (pts[k][1] + pts[k - 1][1]) / 2 for k in range(1, len(pts)))
    return area / (pts[-1][0] - pts[0][0])


def last_exit(t, y, final, frac, after, until=None):
    """Time after which y stays within frac of final up to `until`, interpolated into the band's edge."""
    band = frac * abs(final)
    ko = None
    last = None
    for k in range(len(t)):
        if t[k] < after:
            continue
        if until is not None and t[k] > until:
            break
        last = k
        if abs(y[k] - final) > band:
            ko = k
    if ko is None:
        raise MeasureError(f"the output never left {frac:.0%} of final after the edge")
    if ko == last:
        raise MeasureError(f"the output is outside {frac:.0%} of final at the end of its window")
    e1 = abs(y[ko] - final) - band
    e2 = abs(y[ko + 1] - final) - band
    return t[ko] + (t[ko + 1] - t[ko]) * e1 / (e1 - e2)


def wake_constants(t10, t1, start=0.0):
    """Dead time and time constant of an exponential from start (a share of final) that leaves 10%
    at t10 and 1% at t1.

    Error (1 - start) exp(-(t - td)/tau): t10 = td + tau ln(10 (1 - start)), t1 = td + tau
    ln(100 (1 - start)). A negative dead time becomes zero with the tau that keeps the time to 1%."""
    if not 0 < t10 < t1:
        raise MeasureError(f"times to 10% ({t10:.3g}) and 1% ({t1:.3g}) are out of order")
    if not 0 <= start < 0.9:
        raise MeasureError(f"a wake from {start:.3g} of its final value")
    tau = (t1 - t10) / LN10
    td = t10 - tau * math.log(10 * (1 - start))
    if td < 0:
        td, tau = 0.0, t1 / math.log(100 * (1 - start))
    return td, tau


def warm_tau(t1, start, final):
    """Time constant of an exponential with no dead time from start that leaves 1% of final at t1."""
    if not t1 > 0:
        raise MeasureError(f"time to 1% ({t1:.3g} s) is not positive")
    if not final > 0 or not 0.01 * final < final - start:
        raise MeasureError(f"a wake from {start:.3g} A to {final:.3g} A does not rise beyond 1%")
    return t1 / math.log(100 * (final - start) / final)


# ---- static figures ----

def endpoint_line(currents):
    """Offset (code 0) and LSB through the end points."""
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} codes, not {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("full scale is not above code 0")
    return currents[0], lsb


def dnl_inl(currents):
    """Per-code DNL (codes 1-31) and INL (codes 0-31), endpoint LSB."""
    off, lsb = endpoint_line(currents)
    dnl = [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, CODES)]
    inl = [(currents[k] - off) / lsb - k for k in range(CODES)]
    return dnl, inl


def _worst_difference(a, b, full_scale, what):
    """Largest |a - b| over codes and ranges, in % of full_scale(a_range, b_range).
    Returns (percent, range, code)."""
    best = None
    for r, (x, y) in enumerate(zip(a, b)):
        if len(x) != CODES or len(y) != CODES:
            raise MeasureError(f"range {r}: {len(x)} {what[0]} and {len(y)} {what[1]} codes")
        fs = full_scale(x, y)
        if not fs > 0:
            raise MeasureError(f"range {r}: full scale {fs:.3g} A is not positive")
        for c in range(CODES):
            e = abs(x[c] - y[c]) / fs * 100
            if best is None or e > best[0]:
                best = (e, r, c)
    if best is None:
        raise MeasureError("no ranges to compare")
    return best


def worst_error(model, trans):
    """Largest |model - transistors| over codes and ranges, in % of that range's full scale.

    model, trans: per range, currents indexed by code. Returns (percent, range, code)."""
    return _worst_difference(model, trans, lambda m, s: s[-1], ("model", "transistor"))


def split_pct(a, b):
    """Largest |a - b| over codes and ranges, in % of that range's mean full scale.

    a, b: two channels' currents per range, indexed by code. Returns (percent, range, code)."""
    return _worst_difference(a, b, lambda x, y: (x[-1] + y[-1]) / 2, ("A", "B"))


def shared_constants(fits, cold, warm):
    """The model's constants per range: the mean of both channels' static fits and the wakes' timing.

    fits: {channel: [range 0, range 1]}, each with lsb, off, ipd; cold: per range, td_ns and tau_ns;
    warm: per range, tau_ns."""
    out = []
    for r in (0, 1):
        c = {k: sum(fits[ch][r][k] for ch in CHANNELS) / len(CHANNELS) for k in ("lsb", "off", "ipd")}
        c["td_ns"] = cold[r]["td_ns"]
        c["tau_ns"] = cold[r]["tau_ns"]
        c["tauw_ns"] = warm[r]["tau_ns"]
        out.append(c)
    return out


# ---- constants file ----

SVH_KEYS = ("lsb", "off", "ipd", "td_ns", "tau_ns", "tauw_ns")


def svh_items(corner, consts):
    """The case item of one corner: consts[r] holds lsb, off, ipd (A), td_ns, tau_ns, tauw_ns (ns)."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", corner):
        raise MeasureError(f"corner name '{corner}'")
    lines = [f'      "{corner}": begin']
    for r in (0, 1):
        c = consts[r]
        lines.append("        " + " ".join(f"{k}[{r}] = {c[k]:.6e};" for k in SVH_KEYS))
    lines.append("      end")
    return "\n".join(lines) + "\n"


def svh_file(blocks, source):
    """The committed constants file: a header naming its generator and source, then the corners."""
    head = ("// Generated by model/bench.py (the model bench) and gathered by model/gather.py\n"
            f"// from {source}. Do not edit: rerun the model bench.\n"
            "// Case items of the model's corner selection; index = RANGE, both channels. A, ns.\n")
    return head + "".join(blocks)
