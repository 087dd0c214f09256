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
TEMPS = (-40, 27, 105)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DataError(Exception):
    pass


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
    for m in re.finditer(r"_(range_hi|temp|vdd|sample)_(-?\d+(?:\.\d+)?)", rest):
        if m.group(1) == "sample":
            sample = int(m.group(2))
        else:
            params[m.group(1)] = float(m.group(2))
    if re.sub(r"_(range_hi|temp|vdd|sample)_(-?\d+(?:\.\d+)?)", "", rest):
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
            figs = parse_figures(f.read())
        out.append({"kind": kind, "bench": parts[-2], "corner": corner, "params": params,
                    "sample": sample, "figs": figs, "dir": dirpath})
    return out


class Runs:
    def __init__(self, records):
        self.records = records

    def find(self, kind, bench, corner, sample=None, **params):
        want = {k: float(v) for k, v in params.items()}
        return [r for r in self.records
                if r["kind"] == kind and r["bench"] == bench and r["corner"] == corner and r["sample"] == sample
                and r["params"] == want]

    def one(self, kind, bench, corner, name, index=0, **params):
        """One printed figure, or None where the run or the figure is missing."""
        hits = self.find(kind, bench, corner, **params)
        if len(hits) > 1:
            raise DataError(f"{kind} {bench} {corner} {params}: {len(hits)} runs")
        if not hits or name not in hits[0]["figs"]:
            return None
        return hits[0]["figs"][name][index]

    def need(self, kind, bench, corner, name, index=0, **params):
        """One printed figure; a missing run or figure is an error."""
        v = self.one(kind, bench, corner, name, index=index, **params)
        if v is None:
            raise DataError(f"no {bench}.{name} at {corner} {params} on the {kind} core")
        return v

    def samples(self, kind, bench, corner, name, **params):
        vals = [r["figs"][name][0] for r in self.records
                if r["kind"] == kind and r["bench"] == bench and r["corner"] == corner and r["sample"] is not None
                and all(r["params"].get(k) == float(v) for k, v in params.items()) and name in r["figs"]]
        return vals


# ---- statistics ----

def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise DataError("no values")
    return max(values, key=abs)


def sigma_over_mean(values):
    """Sample standard deviation over the mean."""
    if len(values) < 2:
        raise DataError(f"{len(values)} samples")
    mean = sum(values) / len(values)
    if mean == 0:
        raise DataError("mean is zero")
    var = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return math.sqrt(var) / mean


# ---- tables ----

def fmt(v, digits=3):
    if v == 0:
        return "0"
    return f"{v:.{digits}g}" if abs(v) < 10 ** digits else f"{v:.0f}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def both(runs, bench, name, corner, scale=1.0, index=0, form=fmt, **params):
    """Schematic and extracted values of one figure."""
    return [form(runs.need(kind, bench, corner, name, index=index, **params) * scale)
            for kind in ("schematic", "extracted")]


def per_corner_table(runs):
    spec = [
        # label, bench, figure, scale, params
        ("full scale, low range (uA)", "dc", "ifs_lo_ua", 1, {}),
        ("full scale, high range (uA)", "dc", "ifs_hi_ua", 1, {}),
        ("LSB, low range (nA, end points)", "model", "lsb_lo_na", 1, {}),
        ("LSB, high range (nA, end points)", "model", "lsb_hi_na", 1, {}),
        ("range ratio", "dc", "range_ratio", 1, {}),
        ("code-0 current, low range (nA)", "dc", "i0_lo_ua", 1e3, {}),
        ("code-0 current, high range (nA)", "dc", "i0_hi_ua", 1e3, {}),
        ("code-0 current, low range (LSB)", "dc", "i0_lo_lsb", 1, {}),
        ("code-0 current, high range (LSB)", "dc", "i0_hi_lsb", 1, {}),
        ("worst abs DNL, low range, no mismatch (LSB)", "dnl", "dnl_lsb", 1, {"range_hi": 0}),
        ("worst abs DNL, high range, no mismatch (LSB)", "dnl", "dnl_lsb", 1, {"range_hi": 1}),
        ("worst abs INL, low range, no mismatch (LSB)", "dnl", "inl_lsb", 1, {"range_hi": 0}),
        ("worst abs INL, high range, no mismatch (LSB)", "dnl", "inl_lsb", 1, {"range_hi": 1}),
        ("supply current, worst of codes 0/31 and ranges (uA)", "supply", "idd_ua", 1, {}),
        ("power-down supply current, worst of codes 0/31 and ranges (nA)", "pd", "ipd_na", 1, {}),
        ("compliance, high range, 0.7 V to 0.35 V (%)", "compliance", "err_pct", 1, {}),
        ("I_REF (uA)", "loopgain", "iref_ua", 1, {}),
        ("reference loop gain, peak", "loopgain", "lg_peak", 1, {}),
        ("full-scale change 1.08-1.32 V, low range (%)", "supply_sens", "fs_delta_pct", 1, {"index": 0}),
        ("full-scale change 1.08-1.32 V, high range (%)", "supply_sens", "fs_delta_pct", 1, {"index": 1}),
        ("I_REF change 1.08-1.32 V (%)", "supply_sens", "iref_delta_pct", 1, {}),
        ("model agreement, worst of codes and ranges (% of full scale)", "model", "err_pct_fs", 1, {}),
    ]
    head = ["figure"] + [f"{c} {k}" for c in CORNERS for k in ("schematic", "extracted")]
    rows = []
    for label, bench, name, scale, extra in spec:
        row = [label]
        for c in CORNERS:
            if name in ("idd_ua", "ipd_na"):
                # printed once per code and range
                for kind in ("schematic", "extracted"):
                    hit = runs.find(kind, bench, c)
                    v = hit[0]["figs"].get(name) if hit else None
                    if v is not None and len(v) != 4:
                        raise DataError(f"{kind} {bench} at {c}: {len(v)} values of {name}, not 4")
                    row.append(fmt(max(v) if v else None))
            else:
                row += both(runs, bench, name, c, scale=scale, **extra)
        rows.append(row)
    # gm tracking and start-up carry the range
    for r, key, word in RANGES:
        row = [f"gm tracking at the corner's temperature, {word} range"]
        for c in CORNERS:
            row += both(runs, "gmr", "gmr_rel", c, range_hi=r, temp=CORNER_TEMP[c])
        rows.append(row)
    for r, key, word in RANGES:
        for name, what in (("ratio_fast", "10 ns"), ("ratio_slow", "100 us")):
            row = [f"start-up, {what} supply ramp, {word} range: I(IOUT) over the steady value"]
            for c in CORNERS:
                row += both(runs, "startup", name, c, form=lambda v: f"{v:.4f}", range_hi=r)
            rows.append(row)
    return table(head, rows)


def wake_table(runs):
    head = ["corner", "range", "netlist", "to 1% (us)", "output 10% (us)", "VBP within 10% (us)",
            "cascode line 99% (us)", "gate line 99% (us)", "overshoot (x final)"]
    names = ("t_settle_us", "t_start_us", "t_ref_us", "t_vc_us", "t_gl_us", "overshoot")
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            for kind in ("schematic", "extracted"):
                vals = [runs.need(kind, "wakeup", c, n, range_hi=r, temp=CORNER_TEMP[c]) for n in names]
                rows.append([c, word, kind] + [fmt(v) for v in vals[:-1]] + [f"{vals[-1]:.3f}"])
    return table(head, rows)


def wake_temp_table(runs):
    head = ["corner", "range"] + [f"{t} C (us)" for t in TEMPS]
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            rows.append([c, word] + [fmt(runs.need("extracted", "wakeup", c, "t_settle_us", range_hi=r, temp=t))
                                     for t in TEMPS])
    return table(head, rows)


def fs_spread_table(runs):
    head = ["range", "least (uA)", "where", "greatest (uA)", "where", "tt, 27 C (uA)", "spread about tt, 27 C"]
    rows = []
    for r, _, word in RANGES:
        pts = []
        for c in CORNERS:
            for t in TEMPS:
                v = runs.need("extracted", "wakeup", c, "ifin_ua", range_hi=r, temp=t)
                pts.append((v, f"{c}, {t} C"))
        lo, hi = min(pts), max(pts)
        typ = runs.need("extracted", "wakeup", "tt", "ifin_ua", range_hi=r, temp=27)
        rows.append([word, fmt(lo[0], 4), lo[1], fmt(hi[0], 4), hi[1], fmt(typ, 4),
                     f"{(lo[0] / typ - 1) * 100:+.0f}% / {(hi[0] / typ - 1) * 100:+.0f}%"])
    return table(head, rows)


def mismatch_table(runs):
    head = ["corner", "range", "samples", "worst abs DNL (LSB)", "worst abs INL (LSB)",
            "full scale, mean (uA)", "full scale, sigma/mean", "I_REF, sigma/mean"]
    rows = []
    for c in CORNERS:
        for r, _, word in RANGES:
            dnl = runs.samples("ci", "dnl", c, "dnl_lsb", range_hi=r)
            inl = runs.samples("ci", "dnl", c, "inl_lsb", range_hi=r)
            fs = runs.samples("ci", "dnl", c, "i31_ua", range_hi=r)
            iref = runs.samples("ci", "dnl", c, "iref_ua", range_hi=r)
            if not (len(dnl) == len(inl) == len(fs) == len(iref)) or len(fs) < 2:
                raise DataError(f"dnl samples at {c}, range {r}: {len(dnl)} {len(inl)} {len(fs)} {len(iref)}")
            rows.append([c, word, str(len(fs)), fmt(worst_abs(dnl)), fmt(worst_abs(inl)),
                         fmt(sum(fs) / len(fs), 4), f"{sigma_over_mean(fs) * 100:.2f}%",
                         f"{sigma_over_mean(iref) * 100:.2f}%"])
    return table(head, rows)


def model_table(runs, svh):
    consts = read_svh(svh)
    head = ["corner", "range", "LSB (nA)", "offset (nA)", "power-down (nA)", "dead time (ns)",
            "time constant (ns)", "to 1%, model (us)", "to 1%, transistors (us)",
            "agreement, worse range (% FS)"]
    rows = []
    for c in CORNERS:
        if c not in consts:
            raise DataError(f"{svh} has no constants for {c}")
        for r, key, word in RANGES:
            k = consts[c][r]
            t1 = (k["td_ns"] + k["tau_ns"] * math.log(100.0)) * 1e-3
            rows.append([c, word, fmt(k["lsb"] * 1e9, 4), fmt(k["off"] * 1e9), fmt(k["ipd"] * 1e9),
                         fmt(k["td_ns"]), fmt(k["tau_ns"]), fmt(t1),
                         fmt(runs.need("extracted", "model", c, f"t_wake_{key}_us")),
                         fmt(runs.need("extracted", "model", c, "shipped_err_pct_fs"))])
    return table(head, rows)


def read_svh(path):
    """Constants of model/viobiasdac_corners.svh: {corner: [range0 dict, range1 dict]}."""
    with open(path) as f:
        text = f.read()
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
    """dac_core's bounding-box area from the CI run's report of the dac_core configuration."""
    path = os.path.join(ci_root, "dac_core", "report.json")
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, ValueError) as e:
        raise DataError(f"{path}: {e}")
    area = rep.get("figures", {}).get("dac_core.area_um2")
    if not isinstance(area, (int, float)):
        raise DataError(f"{path}: no figure dac_core.area_um2")
    return area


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


# ---- plots ----

def model_wake(k, t_us):
    """The model's wake-up at code 31 over its final value, t_us after PD falls (its equation)."""
    fin = k["off"] + 31 * k["lsb"]
    x = t_us * 1e3 - k["td_ns"]
    if x <= 0:
        return k["ipd"] / fin
    return 1 - (1 - k["ipd"] / fin) * math.exp(-x / k["tau_ns"])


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

    # wake-up
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for (r, _, word), ax in zip(RANGES, axes):
        for c in CORNERS:
            hit = runs.find("extracted", "model", c)
            if not hit:
                raise DataError(f"no model bench run at {c}")
            w = ms.read_wrdata(os.path.join(hit[0]["dir"], f"range{r}", "wake.txt"), ["i(vim)", "v(pd)"])
            t, i = w["scale"], w["i(vim)"]
            vdd = max(w["v(pd)"])
            tpd = ms.falling_edge(t, w["v(pd)"], 0.5 * vdd, 1.9e-6)
            fin = ms.mean_over(t, i, 31.5e-6, 32e-6)
            xs = [(a - tpd) * 1e6 for a in t]
            ax.plot(xs, [v / fin for v in i], color=colours[c], label=f"{c} transistors")
            model_t = [x * 0.01 for x in range(-20, 201)]
            ax.plot(model_t, [model_wake(consts[c][r], x) for x in model_t], color=colours[c],
                    linestyle="--", linewidth=1, label=f"{c} model")
        ax.axhspan(0.99, 1.01, color="0.85")
        ax.set_xlim(-0.2, 2.0)
        ax.set_title(f"{word} range, code 31")
        ax.set_xlabel("time after PD falls (us)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("I(IOUT) / final")
    axes[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "datasheet_wakeup.png"), dpi=90)
    plt.close(fig)

    # DNL and INL
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for (r, _, word), col in zip(RANGES, (0, 1)):
        for c in CORNERS:
            hit = runs.find("extracted", "model", c)
            d = ms.read_wrdata(os.path.join(hit[0]["dir"], f"range{r}", "codes.txt"),
                               ["i(vim)", "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"])
            vdd = max(d["v(d4s)"])
            cur = ms.codes_in_order([d[f"v(d{k}s)"] for k in (4, 3, 2, 1, 0)], d["i(vim)"], vdd)
            dnl, inl = ms.dnl_inl(cur)
            axes[0][col].plot(range(1, 32), dnl, marker=".", color=colours[c], label=c)
            axes[1][col].plot(range(32), inl, marker=".", color=colours[c], label=c)
        axes[0][col].set_title(f"{word} range, no mismatch")
        axes[1][col].set_xlabel("code")
        for ax in (axes[0][col], axes[1][col]):
            ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    axes[0][1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(outdir, "datasheet_dnl_inl.png"), dpi=90)
    plt.close(fig)

    # full scale against temperature
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for (r, _, word), ax in zip(RANGES, axes):
        for c in CORNERS:
            ys = [runs.need("extracted", "wakeup", c, "ifin_ua", range_hi=r, temp=t) for t in TEMPS]
            ax.plot(TEMPS, ys, marker="o", color=colours[c], label=process[c])
        ax.set_title(f"{word} range, code 31")
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("full scale (uA)")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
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
                   + load_runs(os.path.join(args.ci, "viobiasdac"), "ci"))
        runs = Runs(records)
        char_from = origin(os.path.join(args.char, "origin.txt"))
        ci_from = clone_origin(args.ci)
        with open(args.doc) as f:
            doc = f.read()
        area = area_table(args.ci)
        blocks = [os.path.join(ROOT, "spice", b + ".sp") for b in ("bmref", "startup", "biasgen", "steer", "pdpark")]
        gate, res = device_area(blocks)
        parts = {
            "sources": f"- characterisation: `make characterise` at {char_from}\n- CI run: {ci_from}",
            "per_corner": per_corner_table(runs),
            "wakeup": wake_table(runs),
            "wakeup_temp": wake_temp_table(runs),
            "fs_spread": fs_spread_table(runs),
            "mismatch": mismatch_table(runs),
            "model": model_table(runs, args.svh),
            "area": table(["part", "area (um²)", "source"], [
                ["dac_core, drawn (bounding box)", fmt(area, 4), "lvs figure dac_core.area_um2, CI run"],
                ["bmref, startup, biasgen, steer, pdpark: not drawn",
                 f"{gate:.0f} gate + {res:.0f} resistor", "sum of W x L of their devices in spice/ (a lower bound, no layout)"]]),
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
