"""Tables and plots of docs/datasheet.md from the characterisation runs and the CI run."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure as ms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMP = {"tt": 27, "ss_cold": -40, "ff_hot": 105}
RANGES = ((0, "lo", "low"), (1, "hi", "high"))
CHANNELS = ("A", "B")
KINDS = ("schematic", "extracted")
TEMPS = (-40, 27, 105)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# a run folder's NAME_VALUE pair: the name's parts start with a letter, the value with a digit
PARAM = re.compile(r"_([a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*)_(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)([fpnumk]?)(?=_|$)")
# a value's SPICE scale letter, as signoff writes it in a folder name (cvbps_1p)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
# the start deck's point with no extra load (`make characterise` sets it; its own rows carry the load)
UNLOADED = {"cvbn": 0.0, "cvbps": 0.0}
# the blocks that are not drawn yet
DRAWN = ("dac_core", "steer", "pdpark")
UNDRAWN = ("bmref", "startup", "biasgen")


class DataError(Exception):
    pass


# ngspice's words for a transient it gave up; such a run prints no figure and is reported as stopped
STOPPED = "tran simulation(s) aborted"
# a deck's own line for a run that it gives no figure: "dnl: <reason>; no figure"
REFUSED = re.compile(r"^([a-z_]+): (.+); no figure\s*$", re.M)


class Hole:
    """A table cell for a run whose deck printed no figure and said why."""

    def __init__(self, why, where):
        self.why = why
        self.where = where


# ---- reading runs ----

def parse_point(folder):
    """signoff's run folder name: corner, then NAME_VALUE pairs, then sample_N."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            break
    else:
        raise DataError(f"run folder '{folder}' names no known corner")
    rest = folder[len(corner):]
    params, sample = {}, None
    for m in PARAM.finditer(rest):
        if m.group(1) == "sample":
            if not m.group(2).isdigit() or m.group(3):
                raise DataError(f"run folder '{folder}': sample '{m.group(2)}{m.group(3)}'")
            sample = int(m.group(2))
        else:
            params[m.group(1)] = float(m.group(2)) * SCALE[m.group(3)]
    if PARAM.sub("", rest):
        raise DataError(f"run folder '{folder}': unread part")
    return corner, params, sample


def parse_figures(text):
    """Every 'name = number' line of a run's log, as lists in printed order."""
    figs = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs


def load_runs(root, kind):
    """Records of every bench run under root (folders .../spec/BENCH/POINT)."""
    out = []
    for dirpath, _, files in os.walk(root):
        parts = dirpath.split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        log = "run.log" if "run.log" in files else "command.log" if "command.log" in files else None
        if log is None:
            continue
        corner, params, sample = parse_point(parts[-1])
        with open(os.path.join(dirpath, log), errors="replace") as f:
            text = f.read()
        refused = [m.group(2) for m in REFUSED.finditer(text) if m.group(1) == parts[-2]]
        out.append({"kind": kind, "bench": parts[-2], "corner": corner, "params": params,
                    "sample": sample, "figs": parse_figures(text), "dir": dirpath,
                    "stopped": STOPPED in text, "refused": refused[0] if refused else None})
    return out


class Runs:
    def __init__(self, records):
        self.records = records

    def find(self, kind, bench, corner, sample=None, **params):
        want = {k: float(v) for k, v in params.items()}
        return [r for r in self.records
                if r["kind"] == kind and r["bench"] == bench and r["corner"] == corner and r["sample"] == sample
                and r["params"] == want]

    def run(self, kind, bench, corner, **params):
        """The one run at a point; none or two is an error."""
        hits = self.find(kind, bench, corner, **params)
        if len(hits) != 1:
            what = "no run" if not hits else f"{len(hits)} runs"
            raise DataError(f"{what} of {bench} at {corner} {params} on the {kind} core")
        return hits[0]

    def one(self, kind, bench, corner, name, index=0, **params):
        """One printed figure, or None where the run or the figure is missing."""
        hits = self.find(kind, bench, corner, **params)
        if len(hits) > 1:
            raise DataError(f"{kind} {bench} {corner} {params}: {len(hits)} runs")
        if not hits or name not in hits[0]["figs"]:
            return None
        return hits[0]["figs"][name][index]

    def all(self, kind, bench, corner, name, count, **params):
        """Every value printed under a name in one run, which must print it count times."""
        rec = self.run(kind, bench, corner, **params)
        vals = rec["figs"].get(name, [])
        if len(vals) != count:
            raise DataError(f"{bench}.{name} at {corner} {params} on the {kind} core: printed {len(vals)}"
                            f" times, not {count}")
        return vals

    def refused(self, kind, bench, corner, name, **params):
        """The deck's reason where the one run at a point did not print a figure and said why, else None."""
        rec = self.run(kind, bench, corner, **params)
        return None if rec["figs"].get(name) else rec["refused"]

    def need(self, kind, bench, corner, name, index=0, count=1, **params):
        """One printed figure of a run that prints it count times; anything else is an error."""
        return self.all(kind, bench, corner, name, count, **params)[index]

    def samples(self, kind, bench, corner, name, index=0, count=1, stopped=None, **params):
        """The figure of every mismatch sample at a point, in sample order. Every sample run must
        print it count times; where a list is given for stopped, a run that ngspice aborted and
        that printed nothing is left out and its sample number added to that list."""
        want = {k: float(v) for k, v in params.items()}
        recs = sorted((r for r in self.records
                       if r["kind"] == kind and r["bench"] == bench and r["corner"] == corner
                       and r["sample"] is not None and r["params"] == want), key=lambda r: r["sample"])
        if not recs:
            raise DataError(f"no mismatch samples of {bench} at {corner} {params} in the {kind} run")
        out = []
        for r in recs:
            vals = r["figs"].get(name, [])
            if stopped is not None and r.get("stopped") and not vals:
                if r["sample"] not in stopped:
                    stopped.append(r["sample"])
                continue
            if len(vals) != count:
                raise DataError(f"{bench}.{name} at {corner} {params}, sample {r['sample']}: printed"
                                f" {len(vals)} times, not {count}")
            out.append(vals[index])
        return out


def chan(runs, kind, bench, corner, name, ch, r, **params):
    """A channel's figure in range r from a bench that puts A in range_hi and B in the other and
    prints each figure for A, then B."""
    if ch == "A":
        return runs.need(kind, bench, corner, name, index=0, count=2, range_hi=r, **params)
    return runs.need(kind, bench, corner, name, index=1, count=2, range_hi=1 - r, **params)


def chan_or_hole(runs, kind, bench, corner, name, ch, r, **params):
    """As chan; where that run printed no figure and its deck said why, a Hole."""
    try:
        return chan(runs, kind, bench, corner, name, ch, r, **params)
    except DataError:
        point = {"range_hi": r if ch == "A" else 1 - r, **params}
        why = runs.refused(kind, bench, corner, name, **point)
        if why is None:
            raise
        where = " ".join([corner] + [f"{n}={v:g}" for n, v in point.items()])
        return Hole(why, where)


def chan_samples(runs, bench, corner, name, ch, r, **params):
    """As chan, over the CI run's mismatch samples."""
    if ch == "A":
        return runs.samples("ci", bench, corner, name, index=0, count=2, range_hi=r, **params)
    return runs.samples("ci", bench, corner, name, index=1, count=2, range_hi=1 - r, **params)


# ---- statistics ----

def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise DataError("no values")
    return max(values, key=abs)


def mean(values):
    if not values:
        raise DataError("no values")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise DataError(f"{len(values)} samples")
    m = mean(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def sigma_over_mean(values):
    """Sample standard deviation over the mean."""
    s = sigma(values)
    m = mean(values)
    if m == 0:
        raise DataError("mean is zero")
    return s / m


def least_greatest(points):
    """(value, where) pairs: the least and the greatest, by value."""
    if not points:
        raise DataError("no values")
    return min(points, key=lambda p: p[0]), max(points, key=lambda p: p[0])


# ---- tables ----

def fmt(v, digits=3):
    if isinstance(v, Hole):
        return "no figure"
    if v is None:
        raise DataError("a figure is missing")
    if v == 0:
        return "0"
    return f"{v:.{digits}g}" if abs(v) < 10 ** digits else f"{v:.0f}"


def pair(a, b, form=fmt):
    """A and B in one cell."""
    return f"{form(a)} / {form(b)}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def same_or_pair(v, form=fmt):
    """One value, or A and B: one number where both read the same as shown, else 'A / B'."""
    if not isinstance(v, tuple):
        return form(v)
    a, b = form(v[0]), form(v[1])
    return a if a == b else f"{a} / {b}"


def per_corner_rows():
    """(label, get(runs, kind, corner) -> value or (A, B), form) for the per-corner table."""
    def fig(bench, name, scale=1.0, index=0, count=1, **params):
        return lambda runs, k, c: runs.need(k, bench, c, name, index=index, count=count, **params) * scale

    def figs(bench, names, scale=1.0):
        """A and B from two named figures, each printed once."""
        return lambda runs, k, c: tuple(runs.need(k, bench, c, n) * scale for n in names)

    def twice(bench, name):
        """A and B from one figure printed twice."""
        return lambda runs, k, c: tuple(runs.all(k, bench, c, name, 2))

    def by_chan(bench, name, r, temp=False):
        def get(runs, k, c):
            extra = {"temp": CORNER_TEMP[c]} if temp else {}
            return tuple(chan_or_hole(runs, k, bench, c, name, ch, r, **extra) for ch in CHANNELS)
        return get

    rows = []
    for r, key, word in RANGES:
        rows.append((f"full scale, {word} range (uA)", figs("dc", [f"ifs_{key}_a_ua", f"ifs_{key}_b_ua"]), fmt))
    for r, key, word in RANGES:
        rows.append((f"LSB, {word} range (nA, end points)", twice("model", f"lsb_{key}_na"), fmt))
    rows.append(("range ratio", twice("dc", "range_ratio"), fmt))
    for unit, scale, tail in (("nA", 1e3, "ua"), ("LSB", 1.0, "lsb")):
        for r, key, word in RANGES:
            rows.append((f"code-0 current, {word} range ({unit})",
                         figs("dc", [f"i0_{key}_a_{tail}", f"i0_{key}_b_{tail}"], scale), fmt))
    for what, name in (("DNL", "dnl_lsb"), ("INL", "inl_lsb")):
        for r, key, word in RANGES:
            rows.append((f"worst abs {what}, {word} range, no mismatch (LSB)", by_chan("dnl", name, r), fmt))
    rows += [
        ("compliance, high range, 0.7 V to 0.35 V (%)", twice("compliance", "err_pct"), fmt),
        ("I_REF (uA)", fig("loopgain", "iref_ua"), fmt),
        ("reference loop gain, peak", fig("loopgain", "lg_peak"), fmt),
        ("full-scale change 1.08-1.32 V, low range, A (%)", fig("supply_sens", "fs_delta_pct", index=0, count=2), fmt),
        ("full-scale change 1.08-1.32 V, high range, B (%)", fig("supply_sens", "fs_delta_pct", index=1, count=2), fmt),
        ("I_REF change 1.08-1.32 V (%)", fig("supply_sens", "iref_delta_pct"), fmt),
        ("model agreement, worst of codes and ranges (% of full scale)", twice("model", "err_pct_fs"), fmt),
        ("A - B with no mismatch, worst of codes and ranges (% of full scale, model bench)",
         fig("model", "ch_split_pct"), fmt),
    ]
    for r, key, word in RANGES:
        rows.append((f"A in the {word} range moved by B's warm wake, peak (% of A, model bench)",
                     fig("model", "warm_moves_other_pct", index=r, count=2), fmt))
    for r, key, word in RANGES:
        rows.append((f"gm tracking at the corner's temperature, {word} range", by_chan("gmr", "gmr_rel", r, temp=True),
                     lambda v: f"{v:.3f}"))
    rows += [
        ("injector pulses, 10 ns supply ramp", fig("start", "inj_pulses", index=0, count=2, **UNLOADED), fmt),
        ("injector pulses, PD release after a run and a sleep", fig("start", "inj_pulses", index=1, count=2, **UNLOADED),
         fmt),
        ("landing, 10 ns supply ramp (I_REF when the pulse ends, x final)",
         fig("start", "landing", index=0, count=2, **UNLOADED), fmt),
        ("landing, PD release (x final)", fig("start", "landing", index=1, count=2, **UNLOADED), fmt),
        ("fall-back after the pulse, ramp / release (% of I_REF)",
         lambda runs, k, c: tuple(runs.all(k, "start", c, "fallback_pct", 2, **UNLOADED)), fmt),
        ("10 ns supply ramp to 1%, A low, B high (us)",
         lambda runs, k, c: tuple(runs.all(k, "start", c, "t_1pct_us", 4, **UNLOADED)[:2]), fmt),
        ("PD release after a run and a sleep to 1%, A low, B high (us)",
         lambda runs, k, c: tuple(runs.all(k, "start", c, "t_1pct_us", 4, **UNLOADED)[2:]), fmt),
        ("overshoot after a run and a sleep, high range (x final)", twice("overshoot", "overshoot"),
         lambda v: f"{v:.3f}"),
        ("legs' drains while both sleep, highest (x VDD)", twice("overshoot", "im_sleep_rel"), fmt),
    ]
    for r, key, word in RANGES:
        for name, what in (("ratio_fast", "10 ns"), ("ratio_slow", "100 us")):
            rows.append((f"start-up, {what} supply ramp, {word} range: I(IOUT) over the steady value",
                         by_chan("startup", name, r), lambda v: f"{v:.4f}"))
    return rows


def per_corner_table(runs):
    head = ["figure"] + [f"{c} {k}" for c in CORNERS for k in KINDS]
    rows, holes = [], []
    for label, get, form in per_corner_rows():
        cells = []
        for c in CORNERS:
            for k in KINDS:
                v = get(runs, k, c)
                for i, x in enumerate(v if isinstance(v, tuple) else (v,)):
                    if isinstance(x, Hole):
                        holes.append(f"- {label}, {c}, {k} core, {CHANNELS[i]}: no figure; the deck's run at"
                                     f" {x.where} said: {x.why}")
                cells.append(same_or_pair(v, form))
        rows.append([label] + cells)
    text = table(head, rows)
    if holes:
        text += "\n\nRuns that gave no figure (A / B in a cell):\n\n" + "\n".join(dict.fromkeys(holes))
    return text


def core_gain_table(runs):
    """The CI run's dac_core configuration: full scale over the master's current, per channel."""
    head = ["range"] + [f"{c} (A / B)" for c in CORNERS]
    rows = []
    for r, _, word in RANGES:
        rows.append([word] + [pair(*[chan(runs, "ci_core", "core_gain", c, "gain_rel", ch, r) for ch in CHANNELS],
                                   form=lambda x: f"{x:.4f}") for c in CORNERS])
    return table(head, rows)


def supply_table(runs):
    """Supply-pin current apart from the delivered outputs: both awake, one asleep, both asleep."""
    head = ["corner", "netlist", "both at code 31, ranges A/B low/low, low/high, high/low, high/high (uA)",
            "both at code 0 (uA)", "A at code 31 (high range), B asleep (uA)", "both asleep, code 0 / 31 (nA)"]
    rows = []
    for c in CORNERS:
        for k in KINDS:
            idd = runs.all(k, "supply", c, "idd_ua", 5)
            named = [runs.need(k, "supply", c, f"idd_{n}_ua") for n in ("ll", "lh", "hl", "hh", "code0")]
            if named != idd:
                raise DataError(f"supply at {c} on the {k} core: idd_ua and its named copies differ")
            ipd = runs.all(k, "pd", c, "ipd_na", 2)
            rows.append([c, k, ", ".join(fmt(v) for v in idd[:4]), fmt(idd[4]),
                         fmt(runs.need(k, "supply", c, "idd_one_asleep_ua")), pair(*ipd)])
    return table(head, rows)


def wake_table(runs):
    """Cold wake: both channels released together from both asleep, at the corner's temperature."""
    head = ["corner", "range", "netlist", "to 1% (us)", "output 10% (us)", "VBP within 10% (us)",
            "cascode line 99% (us)", "gate line 99% (us)", "overshoot (x final)"]
    names = ("t_settle_us", "t_start_us", "t_vc_us", "t_gl_us", "overshoot")
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            for k in KINDS:
                t = CORNER_TEMP[c]
                v = {n: [chan(runs, k, "wakeup", c, n, ch, r, temp=t) for ch in CHANNELS] for n in names}
                tref = runs.need(k, "wakeup", c, "t_ref_us", range_hi=r, temp=t)
                rows.append([c, word, k, pair(*v["t_settle_us"]), pair(*v["t_start_us"]), fmt(tref),
                             pair(*v["t_vc_us"]), pair(*v["t_gl_us"]),
                             pair(*v["overshoot"], form=lambda x: f"{x:.3f}")])
    return table(head, rows)


def wake_temp_table(runs):
    head = ["corner", "range"] + [f"{t} C (us)" for t in TEMPS]
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            rows.append([c, word] + [pair(*[chan(runs, "extracted", "wakeup", c, "t_settle_us", ch, r, temp=t)
                                            for ch in CHANNELS]) for t in TEMPS])
    return table(head, rows)


def warm_table(runs):
    """Warm wake: B released while A runs at full scale in the other range."""
    head = ["corner", "netlist", "B to 1%, low range (us)", "B to 1%, high range (us)",
            "B overshoot, low / high (x final)", "A moved, B low / B high (% of A)"]
    rows = []
    for c in CORNERS:
        for k in KINDS:
            t = runs.all(k, "wake_warm", c, "t_warm_us", 2)
            o = runs.all(k, "wake_warm", c, "b_overshoot", 2)
            d = runs.all(k, "wake_warm", c, "a_dev_pct", 2)
            rows.append([c, k, fmt(t[0]), fmt(t[1]), pair(*o, form=lambda x: f"{x:.3f}"), pair(*d)])
    return table(head, rows)


def xtalk_table(runs):
    """One channel at full scale (range_hi) while the other wakes, changes range, steps and sleeps."""
    head = ["corner", "running channel's range", "netlist", "peak deviation, A / B victim (%)",
            "back within 1%, A / B (us)", "VBP moved (mV)", "running leg's drain moved (mV)",
            "other leg's drain moved (mV)"]
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            for k in KINDS:
                g = {n: runs.all(k, "xtalk", c, n, 2, range_hi=r)
                     for n in ("xtalk_pct", "xtalk_settle_us", "vbp_dev_mv", "leg_run_dev_mv", "leg_other_dev_mv")}
                rows.append([c, word, k, pair(*g["xtalk_pct"]), pair(*g["xtalk_settle_us"]),
                             fmt(max(g["vbp_dev_mv"])), fmt(max(g["leg_run_dev_mv"])),
                             fmt(max(g["leg_other_dev_mv"]))])
    return table(head, rows)


def fs_spread_table(runs):
    head = ["range", "least (uA)", "where", "greatest (uA)", "where", "tt, 27 C (uA), A / B", "spread about tt, 27 C"]
    rows = []
    for r, _, word in RANGES:
        pts = [(chan(runs, "extracted", "wakeup", c, "ifin_ua", ch, r, temp=t), f"{c}, {t} C, {ch}")
               for c in CORNERS for t in TEMPS for ch in CHANNELS]
        typ = [chan(runs, "extracted", "wakeup", "tt", "ifin_ua", ch, r, temp=27) for ch in CHANNELS]
        lo, hi = least_greatest(pts)
        ref = mean(typ)
        rows.append([word, fmt(lo[0], 4), lo[1], fmt(hi[0], 4), hi[1], pair(*typ, form=lambda x: fmt(x, 4)),
                     f"{(lo[0] / ref - 1) * 100:+.0f}% / {(hi[0] / ref - 1) * 100:+.0f}%"])
    return table(head, rows)


def mismatch_table(runs):
    head = ["corner", "range", "channel", "samples", "worst abs DNL (LSB)", "worst abs INL (LSB)",
            "full scale, mean (uA)", "full scale, sigma/mean", "I_REF, sigma/mean"]
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            for ch in CHANNELS:
                dnl = chan_samples(runs, "dnl", c, "dnl_lsb", ch, r)
                inl = chan_samples(runs, "dnl", c, "inl_lsb", ch, r)
                fs = chan_samples(runs, "dnl", c, "i31_ua", ch, r)
                iref = runs.samples("ci", "dnl", c, "iref_ua", range_hi=r if ch == "A" else 1 - r)
                rows.append([c, word, ch, str(len(fs)), fmt(worst_abs(dnl)), fmt(worst_abs(inl)),
                             fmt(mean(fs), 4), f"{sigma_over_mean(fs) * 100:.2f}%",
                             f"{sigma_over_mean(iref) * 100:.2f}%"])
    return table(head, rows)


def match_table(runs):
    """The CI run's match bench: both channels in one range, at full scale, typical corner."""
    head = ["range", "samples", "sigma of (I_A - I_B)/mean", "mean of (I_A - I_B)/mean", "worst abs",
            "I_A / I_B, mean (uA)", "A's gain over I_REF, sigma/mean", "B's gain over I_REF, sigma/mean",
            "I_REF, sigma/mean"]
    rows = []
    for r, _, word in RANGES:
        s = {n: runs.samples("ci", "match", "tt", n, range_hi=r)
             for n in ("ch_match_pct", "gain_a", "gain_b", "ia_ua", "ib_ua", "iref_ua")}
        d = s["ch_match_pct"]
        rows.append([word, str(len(d)), f"{sigma(d):.2f}%", f"{mean(d):+.2f}%", f"{worst_abs(d):+.2f}%",
                     pair(mean(s["ia_ua"]), mean(s["ib_ua"]), form=lambda x: fmt(x, 4)),
                     f"{sigma_over_mean(s['gain_a']) * 100:.2f}%", f"{sigma_over_mean(s['gain_b']) * 100:.2f}%",
                     f"{sigma_over_mean(s['iref_ua']) * 100:.2f}%"])
    return table(head, rows)


def start_samples_table(runs):
    """The CI run's start-up and overshoot rows with mismatch samples."""
    head = ["corner", "samples with figures", "runs stopped by ngspice (sample)",
            "injector pulses, 10 ns ramp, least-most", "injector pulses, PD release, least-most",
            "landing, least, ramp / release (x final)", "fall-back, worst (% of I_REF)",
            "injector once landed, worst (% of I_REF)", "10 ns ramp to 1%, worst (us)", "PD release to 1%, worst (us)"]
    rows = []
    for c in ("ss_cold", "ff_hot"):
        stopped = []

        def each(name, count):
            return [runs.samples("ci", "start", c, name, index=i, count=count, stopped=stopped) for i in range(count)]
        pulses = each("inj_pulses", 2)
        landing = each("landing", 2)
        fallback = each("fallback_pct", 2)
        inj_off = each("inj_off_pct", 2)
        t1 = each("t_1pct_us", 4)
        if not pulses[0]:
            raise DataError(f"start at {c}: every sample run stopped")
        rows.append([c, str(len(pulses[0])), ", ".join(str(n) for n in sorted(stopped)) or "none",
                     f"{fmt(min(pulses[0]))}-{fmt(max(pulses[0]))}",
                     f"{fmt(min(pulses[1]))}-{fmt(max(pulses[1]))}",
                     pair(min(landing[0]), min(landing[1])), fmt(max(fallback[0] + fallback[1])),
                     fmt(max(inj_off[0] + inj_off[1])), fmt(max(t1[0] + t1[1])), fmt(max(t1[2] + t1[3]))])
    head2 = ["corner", "samples", "overshoot, A / B, worst (x final)", "legs' drains while both sleep, worst (x VDD)"]
    over = [runs.samples("ci", "overshoot", "ff_hot", "overshoot", index=i, count=2, temp=-40) for i in (0, 1)]
    leg = [runs.samples("ci", "overshoot", "ff_hot", "im_sleep_rel", index=i, count=2, temp=-40) for i in (0, 1)]
    rows2 = [["ff_hot, -40 C", str(len(over[0])), pair(max(over[0]), max(over[1]), form=lambda x: f"{x:.3f}"),
              fmt(max(leg[0] + leg[1]))]]
    return table(head, rows) + "\n\n" + table(head2, rows2)


def cold_t1(k):
    """The model's cold wake at code 31: time to 1% of final, us (its equation)."""
    fin = k["off"] + 31 * k["lsb"]
    start = k["ipd"] / fin
    return (k["td_ns"] + k["tau_ns"] * math.log(100.0 * (1 - start))) * 1e-3


def warm_t1(k):
    """The model's warm wake at code 31 (from a sleeping channel's current, the offset): time to 1%, us."""
    fin = k["off"] + 31 * k["lsb"]
    return k["tauw_ns"] * math.log(100.0 * (1 - k["off"] / fin)) * 1e-3


def model_table(runs, svh):
    consts = read_svh(svh)
    head = ["corner", "range", "LSB (nA)", "offset (nA)", "power-down (nA)", "dead time (ns)",
            "time constant, cold (ns)", "time constant, warm (ns)", "cold wake to 1%, model / transistors (us)",
            "warm wake to 1%, model / transistors (us)", "agreement, A / B, worse range (% FS)"]
    rows = []
    for c in CORNERS:
        if c not in consts:
            raise DataError(f"{svh} has no constants for {c}")
        agree = runs.all("extracted", "model", c, "shipped_err_pct_fs", 2)
        for r, key, word in RANGES:
            k = consts[c][r]
            rows.append([c, word, fmt(k["lsb"] * 1e9, 4), fmt(k["off"] * 1e9), fmt(k["ipd"] * 1e9),
                         fmt(k["td_ns"]), fmt(k["tau_ns"]), fmt(k["tauw_ns"]),
                         pair(cold_t1(k), runs.need("extracted", "model", c, f"t_wake_{key}_us")),
                         pair(warm_t1(k), runs.need("extracted", "model", c, f"t_warm_{key}_us")),
                         pair(*agree)])
    return table(head, rows)


def read_svh(path):
    """Constants of model/viobiasdac_corners.svh: {corner: [range0 dict, range1 dict]}."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    out = {}
    for m in re.finditer(r'"(\w+)": begin(.*?)\n\s*end', text, re.S):
        vals = [{}, {}]
        for k, r, v in re.findall(r"(\w+)\[(\d)\] = ([-+0-9.eE]+);", m.group(2)):
            vals[int(r)][k] = float(v)
        if any(set(v) != set(ms.SVH_KEYS) for v in vals):
            raise DataError(f"{path}: incomplete constants for {m.group(1)}")
        out[m.group(1)] = vals
    if not out:
        raise DataError(f"{path}: no corners")
    return out


def area_table(ci_root):
    """Each drawn block's bounding-box area from the CI run's report of its own configuration."""
    areas = {}
    for b in DRAWN:
        path = os.path.join(ci_root, b, "report.json")
        try:
            with open(path) as f:
                rep = json.load(f)
        except (OSError, ValueError) as e:
            raise DataError(f"{path}: {e}")
        area = rep.get("figures", {}).get(f"{b}.area_um2")
        if not isinstance(area, (int, float)):
            raise DataError(f"{path}: no figure {b}.area_um2")
        areas[b] = area
    return areas


def instances(text, top="viobiasdac_taps"):
    """How many times each subcircuit is instanced in the top level's subcircuit."""
    m = re.search(rf"^\.subckt {top}\b.*?^\.ends\b", text, re.S | re.M | re.I)
    if not m:
        raise DataError(f"no subcircuit {top}")
    # join continuation lines, drop comments
    body = re.sub(r"\n\+", " ", m.group(0))
    count = {}
    for ln in body.splitlines()[1:]:
        f = ln.split()
        if f and f[0][:1].lower() == "x" and "=" not in f[-1]:
            count[f[-1]] = count.get(f[-1], 0) + 1
    return count


def device_area(paths):
    """Gate area (W x L, W over all fingers) and resistor area (w x l) of the blocks, um^2."""
    gate = res = 0.0
    for p in paths:
        with open(p) as f:
            for ln in f:
                ln = ln.split("$")[0]
                if not ln[:1].lower() == "x":
                    continue
                w = re.search(r"\bw=([\d.]+)u", ln)
                l = re.search(r"\bl=([\d.]+)u", ln)
                if not (w and l):
                    continue
                a = float(w.group(1)) * float(l.group(1))
                if "rppd" in ln:
                    res += a
                elif "sg13_lv_" in ln:
                    gate += a
    return gate, res


def area_rows(areas):
    with open(os.path.join(ROOT, "spice", "viobiasdac.sp")) as f:
        count = instances(f.read())
    for b in DRAWN + UNDRAWN:
        if count.get(b, 0) < 1:
            raise DataError(f"spice/viobiasdac.sp instances no {b}")
    rows = []
    for b in DRAWN:
        n = count[b]
        rows.append([f"{b}, drawn (bounding box), x {n}", f"{fmt(areas[b], 4)} each, {fmt(n * areas[b], 4)} in all",
                     f"lvs figure {b}.area_um2, CI run"])
    drawn = sum(count[b] * areas[b] for b in DRAWN)
    rows.append(["drawn blocks together", f"{fmt(drawn, 4)}", "the rows above"])
    gate = res = 0.0
    for b in UNDRAWN:
        g, r = device_area([os.path.join(ROOT, "spice", b + ".sp")])
        gate += count[b] * g
        res += count[b] * r
    undrawn = ", ".join(f"{b}{' x ' + str(count[b]) if count[b] > 1 else ''}" for b in UNDRAWN)
    rows.append([f"{undrawn}: not drawn", f"{gate:.0f} gate + {res:.0f} resistor",
                 "sum of W x L of their devices in spice/, times their instances (a lower bound, no layout)"])
    return table(["part", "area (um²)", "source"], rows)


# ---- plots ----

def model_wake(k, t_us):
    """The model's cold wake-up at code 31 over its final value, t_us after PD falls (its equation)."""
    fin = k["off"] + 31 * k["lsb"]
    x = t_us * 1e3 - k["td_ns"]
    if x <= 0:
        return k["ipd"] / fin
    return 1 - (1 - k["ipd"] / fin) * math.exp(-x / k["tau_ns"])


def model_warm(k, t_us):
    """The model's warm wake at code 31 over its final value: from the offset, no dead time."""
    fin = k["off"] + 31 * k["lsb"]
    if t_us <= 0:
        return k["off"] / fin
    return 1 - (1 - k["off"] / fin) * math.exp(-t_us * 1e3 / k["tauw_ns"])


# the model bench's deck: PD_A falls at 1 us, PD_B at 5 us (model/bench.py)
WAKES = (("cold", "i(v.xa.vim)", "v(pdas)", 0.9e-6, (4.5e-6, 4.95e-6)),
         ("warm", "i(v.xb.vim)", "v(pdbs)", 4.9e-6, (8.5e-6, 9e-6)))


def wake_curve(folder, which):
    """A's cold wake or B's warm wake from a model bench run: (us after the PD edge, over final)."""
    name, col, pd, after, final = next(w for w in WAKES if w[0] == which)
    w = ms.read_wrdata(os.path.join(folder, "wake.txt"), [col, pd])
    t = w["scale"]
    vdd = max(w[pd])
    tpd = ms.falling_edge(t, w[pd], 0.5 * vdd, after)
    fin = ms.mean_over(t, w[col], *final)
    if not fin > 0:
        raise DataError(f"{folder}: {which} wake's final current is {fin:.3g} A")
    return [(a - tpd) * 1e6 for a in t], [v / fin for v in w[col]]


def model_codes(folder, col):
    """Currents by code of one channel from a model bench run's code sweep."""
    d = ms.read_wrdata(os.path.join(folder, "codes.txt"), [col, "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"])
    vdd = max(d["v(d4s)"])
    return ms.codes_in_order([d[f"v(d{k}s)"] for k in (4, 3, 2, 1, 0)], d[col], vdd)


def plots(runs, svh, outdir):
    try:
        import matplotlib
    except ImportError:
        subprocess.run([sys.executable, "-m", "pip", "install", "-q", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    consts = read_svh(svh)
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    process = {"tt": "tt, 1.2 V", "ss_cold": "ss, 1.08 V, wcs", "ff_hot": "ff, 1.32 V, bcs"}
    model_dir = {c: runs.run("extracted", "model", c)["dir"] for c in CORNERS}

    # wake-up: A's cold wake in range r is run r's; B's warm wake in range r is run 1 - r's
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharey=True)
    for row, (which, ch, curve, span) in enumerate((("cold", "A", model_wake, 2.0), ("warm", "B", model_warm, 1.0))):
        for (r, _, word), ax in zip(RANGES, axes[row]):
            for c in CORNERS:
                run = r if ch == "A" else 1 - r
                xs, ys = wake_curve(os.path.join(model_dir[c], f"range{run}"), which)
                ax.plot(xs, ys, color=colours[c], label=f"{c} transistors")
                mt = [x * span / 200 for x in range(-20, 201)]
                ax.plot(mt, [curve(consts[c][r], x) for x in mt], color=colours[c], linestyle="--",
                        linewidth=1, label=f"{c} model")
            ax.axhspan(0.99, 1.01, color="0.85")
            ax.set_xlim(-0.1 * span, span)
            ax.set_title(f"{ch}, {which} wake, {word} range, code 31", fontsize=9)
            ax.grid(alpha=0.3)
        axes[row][0].set_ylabel("I(IOUT) / final")
    for ax in axes[1]:
        ax.set_xlabel("time after PD falls (us)")
    axes[0][1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "datasheet_wakeup.png"), dpi=90)
    plt.close(fig)

    # DNL and INL: A in range r is run r's, B in range r is run 1 - r's
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for (r, _, word), col in zip(RANGES, (0, 1)):
        for c in CORNERS:
            for ch, style in (("A", "-"), ("B", ":")):
                run = r if ch == "A" else 1 - r
                cur = model_codes(os.path.join(model_dir[c], f"range{run}"), f"i(v.x{ch.lower()}.vim)")
                dnl, inl = ms.dnl_inl(cur)
                axes[0][col].plot(range(1, 32), dnl, linestyle=style, marker=".", color=colours[c], label=f"{c} {ch}")
                axes[1][col].plot(range(32), inl, linestyle=style, marker=".", color=colours[c], label=f"{c} {ch}")
        axes[0][col].set_title(f"{word} range, no mismatch", fontsize=9)
        axes[1][col].set_xlabel("code")
        for ax in (axes[0][col], axes[1][col]):
            ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    axes[0][1].legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "datasheet_dnl_inl.png"), dpi=90)
    plt.close(fig)

    # full scale against temperature
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for (r, _, word), ax in zip(RANGES, axes):
        for c in CORNERS:
            for ch, style in (("A", "-"), ("B", ":")):
                ys = [chan(runs, "extracted", "wakeup", c, "ifin_ua", ch, r, temp=t) for t in TEMPS]
                ax.plot(TEMPS, ys, marker="o", linestyle=style, color=colours[c], label=f"{process[c]}, {ch}")
        ax.set_title(f"{word} range, code 31", fontsize=9)
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("full scale (uA)")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "datasheet_fs_temp.png"), dpi=90)
    plt.close(fig)


# ---- document ----

def origin(path):
    try:
        with open(path) as f:
            return f.read().strip()
    except OSError:
        raise DataError(f"{path}: the runs do not say where they came from")


def clone_origin(ci_root):
    """The commit of the clone whose build/signoff folder this is."""
    repo = os.path.dirname(os.path.dirname(os.path.abspath(ci_root)))
    top = subprocess.run(["git", "-C", repo, "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if top.returncode != 0 or os.path.realpath(top.stdout.strip()) != os.path.realpath(repo):
        raise DataError(f"{repo}: not the top of a clone, so the CI run's commit is unknown")
    p = subprocess.run(["git", "-C", repo, "log", "-1", "--format=%h (%cs)"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", repo, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if p.returncode != 0 or not p.stdout.strip():
        raise DataError(f"{repo}: not a clone, so the CI run's commit is unknown")
    return f"`signoff run` in `make test` of a clone at commit {p.stdout.strip()}" + (", with uncommitted changes" if dirty else "")


def fill(doc, name, text):
    begin = f"<!-- generated: {name} (docs/datasheet.py) -->\n"
    end = f"<!-- end: {name} -->"
    a = doc.find(begin)
    b = doc.find(end, a)
    if a < 0 or b < 0:
        raise DataError(f"the datasheet has no place for {name}")
    return doc[:a + len(begin)] + text.rstrip() + "\n" + doc[b:]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--char", default="build/char", help="make characterise's folder")
    ap.add_argument("--ci", required=True, help="the CI run's build/signoff folder")
    ap.add_argument("--doc", default="docs/datasheet.md")
    ap.add_argument("--svh", default="model/viobiasdac_corners.svh")
    args = ap.parse_args()

    try:
        records = (load_runs(os.path.join(args.char, "extracted"), "extracted")
                   + load_runs(os.path.join(args.char, "schematic"), "schematic")
                   + load_runs(os.path.join(args.ci, "viobiasdac"), "ci")
                   + load_runs(os.path.join(args.ci, "dac_core"), "ci_core"))
        runs = Runs(records)
        char_from = origin(os.path.join(args.char, "origin.txt"))
        ci_from = clone_origin(args.ci)
        with open(args.doc) as f:
            doc = f.read()
        parts = {
            "sources": f"- characterisation: `make characterise` at {char_from}\n- CI run: {ci_from}",
            "per_corner": per_corner_table(runs),
            "core_gain": core_gain_table(runs),
            "supply": supply_table(runs),
            "wakeup": wake_table(runs),
            "wakeup_temp": wake_temp_table(runs),
            "wake_warm": warm_table(runs),
            "xtalk": xtalk_table(runs),
            "start_samples": start_samples_table(runs),
            "fs_spread": fs_spread_table(runs),
            "mismatch": mismatch_table(runs),
            "match": match_table(runs),
            "model": model_table(runs, args.svh),
            "area": area_rows(area_table(args.ci)),
        }
        for name, text in parts.items():
            doc = fill(doc, name, text)
        plots(runs, args.svh, os.path.dirname(os.path.abspath(args.doc)))
    except (DataError, ms.MeasureError) as e:
        sys.exit(f"datasheet: {e}")
    with open(args.doc, "w") as f:
        f.write(doc)


if __name__ == "__main__":
    main()
