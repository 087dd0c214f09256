"""The model bench: characterise at the corner, write the constants, run the model, compare."""

import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.getcwd()
RANGES = (0, 1)
IA, IB = "i(v.xa.vim)", "i(v.xb.vim)"
PDA, PDB = "v(pdas)", "v(pdbs)"
IREF = "@n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]"
DRIVERS = ["v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"]
# times of the deck: PD_A falls at 1 us, PD_B at 5 us, the run ends at 9 us
T_END = 9e-6
T_PD = (0.5e-6, 0.95e-6)
T_COLD_EDGE_AFTER = 0.9e-6
T_WARM_EDGE_AFTER = 4.9e-6
T_COLD_FINAL = (4.5e-6, 4.95e-6)
T_FINAL = (8.5e-6, 9e-6)


def fail(msg):
    print(f"model: {msg}; no figure")
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set")
    return v


def top_subckts(path):
    """The top level's own subcircuits, without the .include lines of its blocks."""
    with open(path) as f:
        text = f.read()
    blocks = re.findall(r"^\.subckt .*?^\.ends\b[^\n]*", text, re.S | re.M)
    if not any(b.startswith(".subckt viobiasdac ") for b in blocks):
        fail(f"{path} has no viobiasdac subcircuit")
    return "\n".join(blocks)


def spiceinit(folder):
    osdi = sorted(glob.glob(os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        fail("no OSDI models in the kit")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.writelines(f"osdi {p}\n" for p in osdi)


def characterise(run_dir, top):
    """Both runs at once (A in range r, B in the other): A's cold wake, B's warm wake, every code."""
    with open(os.path.join(ROOT, "model/char.sp")) as f:
        template = f.read()
    folders, procs = [], []
    for r in RANGES:
        folder = os.path.join(run_dir, f"range{r}")
        os.makedirs(folder, exist_ok=True)
        spiceinit(folder)
        deck = (template.replace("@HEADER@", env("SIGNOFF_HEADER")).replace("@NETLIST@", env("SIGNOFF_NETLIST"))
                .replace("@TOP@", top).replace("@ROOT@", ROOT).replace("@RANGE@", str(r)))
        with open(os.path.join(folder, "char.sp"), "w") as f:
            f.write(deck)
        folders.append(folder)
        procs.append(subprocess.Popen(["ngspice", "-b", "-o", "char.log", "char.sp"], cwd=folder,
                                      stdout=subprocess.DEVNULL))
    codes = [p.wait() for p in procs]
    for r, rc in zip(RANGES, codes):
        if rc != 0:
            fail(f"ngspice ended with {rc} in the run with A in range {r} (see {folders[r]}/char.log)")
    return folders


def transistor_figures(folder, vsup):
    """One run's figures: static fits of A and B, A's cold wake, B's warm wake and sleep current."""
    w = ms.read_wrdata(os.path.join(folder, "wake.txt"), [IA, IB, PDA, PDB, IREF])
    t = w["scale"]
    if t[-1] < T_END * 0.9995:
        raise ms.MeasureError(f"the transient stopped at {t[-1]:.4g} s")

    # A wakes with the reference asleep
    tpa = ms.falling_edge(t, w[PDA], 0.5 * vsup, T_COLD_EDGE_AFTER)
    tpb = ms.falling_edge(t, w[PDB], 0.5 * vsup, T_WARM_EDGE_AFTER)
    fin_a = ms.mean_over(t, w[IA], *T_COLD_FINAL)
    t10 = ms.last_exit(t, w[IA], fin_a, 0.10, tpa, T_COLD_FINAL[1]) - tpa
    t1 = ms.last_exit(t, w[IA], fin_a, 0.01, tpa, T_COLD_FINAL[1]) - tpa
    td, tau = ms.wake_constants(t10, t1, ms.mean_over(t, w[IA], *T_PD) / fin_a)
    cold = {"td_ns": td * 1e9, "tau_ns": tau * 1e9, "t1_us": t1 * 1e6, "t10_us": t10 * 1e6}

    # B wakes with the reference running
    fin_b = ms.mean_over(t, w[IB], *T_FINAL)
    t1w = ms.last_exit(t, w[IB], fin_b, 0.01, tpb) - tpb
    isl = ms.mean_over(t, w[IB], *T_COLD_FINAL)
    warm = {"t1_us": t1w * 1e6, "isl": isl, "tau_ns": ms.warm_tau(t1w, isl, fin_b) * 1e9}
    # what the model leaves out: A moved by B's wake
    fin_a2 = ms.mean_over(t, w[IA], *T_FINAL)
    moved = [abs(y - fin_a2) for x, y in zip(t, w[IA]) if x >= tpb]
    warm["a_moved_pct"] = max(moved) / fin_a2 * 100

    c = ms.read_wrdata(os.path.join(folder, "codes.txt"), [IA, IB, IREF] + DRIVERS)
    drivers = [c[d] for d in DRIVERS]
    irefs = ms.codes_in_order(drivers, c[IREF], vsup)
    iref_fin = ms.mean_over(t, w[IREF], *T_FINAL)
    # the DC points must be the state the transient settled in
    if max(abs(x - iref_fin) for x in irefs) > 1e-3 * iref_fin:
        raise ms.MeasureError("a code's I_REF is not within 0.1% of the transient's")
    fits = {}
    for ch, col in (("A", IA), ("B", IB)):
        cur = ms.codes_in_order(drivers, c[col], vsup)
        fin = ms.mean_over(t, w[col], *T_FINAL)
        if abs(cur[31] - fin) > 1e-3 * fin:
            raise ms.MeasureError(f"{ch}'s code 31 by DC ({cur[31]:.6g} A) is not within 0.1% of the transient"
                                  f" ({fin:.6g} A)")
        off, lsb = ms.endpoint_line(cur)
        fits[ch] = {"codes": cur, "lsb": lsb, "off": off, "ipd": ms.mean_over(t, w[col], *T_PD)}
    return {"fits": fits, "cold": cold, "warm": warm}


def run_model(run_dir, corner, include_dir, tag):
    """The model in Icarus, as the transistor runs: both channels, every code, both ranges."""
    vvp = os.path.join(run_dir, f"sweep_{tag}.vvp")
    cmd = ["iverilog", "-g2012", "-I", include_dir, f'-Psweep.CORNER="{corner}"', "-o", vvp,
           os.path.join(ROOT, "model/viobiasdac.sv"), os.path.join(ROOT, "model/sweep.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"iverilog: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    with open(os.path.join(run_dir, f"sweep_{tag}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or "ERROR" in p.stdout + p.stderr:
        fail(f"the model run ({tag}) reported an error (see sweep_{tag}.log)")
    return ms.parse_model_run(p.stdout)


def errors(model, fits):
    """Each channel's worst |model - transistors|: {channel: (percent, range, code)}."""
    return {ch: ms.worst_error(model["code"][ch], [fits[ch][r]["codes"] for r in RANGES]) for ch in ms.CHANNELS}


def main():
    run_dir = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    vsup = float(env("SIGNOFF_VDD"))
    top = top_subckts(os.path.join(ROOT, "spice/viobiasdac.sp"))
    try:
        runs = [transistor_figures(folder, vsup) for folder in characterise(run_dir, top)]
    except ms.MeasureError as e:
        fail(str(e))
    # run r has A in range r and B in range 1 - r
    fits = {"A": [runs[r]["fits"]["A"] for r in RANGES], "B": [runs[1 - r]["fits"]["B"] for r in RANGES]}
    cold = [runs[r]["cold"] for r in RANGES]
    warm = [runs[1 - r]["warm"] for r in RANGES]

    # constants of this corner
    consts = ms.shared_constants(fits, cold, warm)
    with open(os.path.join(run_dir, "viobiasdac_corners.svh"), "w") as f:
        f.write(ms.svh_items(corner, consts))

    try:
        fresh = run_model(run_dir, corner, run_dir, "fresh")
        err = errors(fresh, fits)
        split = ms.split_pct([x["codes"] for x in fits["A"]], [x["codes"] for x in fits["B"]])
    except ms.MeasureError as e:
        fail(str(e))
    # channel A, then B
    for ch in ms.CHANNELS:
        print(f"err_pct_fs = {err[ch][0]:.4f}")
    for ch in ms.CHANNELS:
        print(f"err_range = {err[ch][1]}")
        print(f"err_code = {err[ch][2]}")
    print(f"ch_split_pct = {split[0]:.4f}")
    # A in the low range, then in the high range
    for x in runs:
        print(f"warm_moves_other_pct = {x['warm']['a_moved_pct']:.4f}")
    for r, name in zip(RANGES, ("lo", "hi")):
        for ch in ms.CHANNELS:
            x = fits[ch][r]
            print(f"fs_{name}_ua = {x['codes'][31] * 1e6:.5f}")
            print(f"lsb_{name}_na = {x['lsb'] * 1e9:.4f}")
            print(f"off_{name}_na = {x['off'] * 1e9:.5f}")
            print(f"ipd_{name}_na = {x['ipd'] * 1e9:.5f}")
        print(f"isl_{name}_na = {warm[r]['isl'] * 1e9:.5f}")
        print(f"td_{name}_ns = {cold[r]['td_ns']:.3f}")
        print(f"tau_{name}_ns = {cold[r]['tau_ns']:.3f}")
        print(f"t_wake_{name}_us = {cold[r]['t1_us']:.4f}")
        print(f"model_t_wake_{name}_us = {fresh['wake_ns'][('A', r, 'cold')] * 1e-3:.4f}")
        print(f"tauw_{name}_ns = {warm[r]['tau_ns']:.3f}")
        print(f"t_warm_{name}_us = {warm[r]['t1_us']:.4f}")
        print(f"model_t_warm_{name}_us = {fresh['wake_ns'][('B', r, 'warm')] * 1e-3:.4f}")

    # the constants a user of the model gets
    try:
        shipped = run_model(run_dir, corner, os.path.join(ROOT, "model"), "shipped")
        err_s = errors(shipped, fits)
    except ms.MeasureError as e:
        fail(str(e))
    for ch in ms.CHANNELS:
        print(f"shipped_err_pct_fs = {err_s[ch][0]:.4f}")


if __name__ == "__main__":
    main()
