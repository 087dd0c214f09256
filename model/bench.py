"""The model bench: characterise at the corner, write the constants, run the model, compare."""

import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.getcwd()
RANGES = (0, 1)
T_EDGE_AFTER = 1.9e-6     # PD falls at 2 us in the deck
T_FINAL = (31.5e-6, 32e-6)
T_PD = (1.5e-6, 1.95e-6)


def fail(msg):
    print(f"model: {msg}; no figure")
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set")
    return v


def top_subckt(path):
    """The top level's own .subckt, without the .include lines of its blocks."""
    with open(path) as f:
        text = f.read()
    start = text.find(".subckt viobiasdac ")
    end = text.find(".ends viobiasdac", start)
    if start < 0 or end < 0:
        fail(f"{path} has no viobiasdac subcircuit")
    return text[start:end + len(".ends viobiasdac")]


def spiceinit(folder):
    osdi = sorted(glob.glob(os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        fail("no OSDI models in the kit")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.writelines(f"osdi {p}\n" for p in osdi)


def characterise(run_dir, r, top):
    """One range: wake-up transient and code sweep on the transistors."""
    folder = os.path.join(run_dir, f"range{r}")
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(ROOT, "model/char.sp")) as f:
        deck = f.read()
    deck = (deck.replace("@HEADER@", env("SIGNOFF_HEADER")).replace("@NETLIST@", env("SIGNOFF_NETLIST"))
            .replace("@TOP@", top).replace("@RANGE@", str(r)))
    with open(os.path.join(folder, "char.sp"), "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", "-o", "char.log", "char.sp"], cwd=folder, stdout=subprocess.DEVNULL)
    if p.returncode != 0:
        fail(f"ngspice ended with {p.returncode} in range {r} (see {folder}/char.log)")
    return folder


def transistor_figures(folder, vsup):
    iref = "@n.xdut.xref.xmn1.nsg13_lv_nmos[ids]"
    w = ms.read_wrdata(os.path.join(folder, "wake.txt"), ["i(vim)", "v(pd)", iref])
    t = w["scale"]
    if t[-1] < T_FINAL[1] * 0.9995:
        raise ms.MeasureError(f"the transient stopped at {t[-1]:.4g} s")
    tpd = ms.falling_edge(t, w["v(pd)"], 0.5 * vsup, T_EDGE_AFTER)
    fin = ms.mean_over(t, w["i(vim)"], *T_FINAL)
    iref_fin = ms.mean_over(t, w[iref], *T_FINAL)
    ipd = ms.mean_over(t, w["i(vim)"], *T_PD)
    t10 = ms.last_exit(t, w["i(vim)"], fin, 0.10, tpd) - tpd
    t1 = ms.last_exit(t, w["i(vim)"], fin, 0.01, tpd) - tpd
    td, tau = ms.wake_constants(t10, t1)

    c = ms.read_wrdata(os.path.join(folder, "codes.txt"),
                       ["i(vim)", iref, "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"])
    drivers = [c[f"v(d{k}s)"] for k in (4, 3, 2, 1, 0)]
    cur = ms.codes_in_order(drivers, c["i(vim)"], vsup)
    irefs = ms.codes_in_order(drivers, c[iref], vsup)
    # the DC points must be the state the transient settled in
    if abs(cur[31] - fin) > 1e-3 * fin:
        raise ms.MeasureError(f"code 31 by DC ({cur[31]:.6g} A) is not within 0.1% of the transient ({fin:.6g} A)")
    if max(abs(x - iref_fin) for x in irefs) > 1e-3 * iref_fin:
        raise ms.MeasureError("a code's I_REF is not within 0.1% of the transient's")
    off, lsb = ms.endpoint_line(cur)
    return {"codes": cur, "lsb": lsb, "off": off, "ipd": ipd, "td_ns": td * 1e9, "tau_ns": tau * 1e9,
            "t1_us": t1 * 1e6, "t10_us": t10 * 1e6}


def run_model(run_dir, corner, include_dir, tag):
    """The model in Icarus at every code and both ranges, with the constants in include_dir."""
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


def main():
    run_dir = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    vsup = float(env("SIGNOFF_VDD"))
    top = top_subckt(os.path.join(ROOT, "spice/viobiasdac.sp"))
    try:
        tr = [transistor_figures(characterise(run_dir, r, top), vsup) for r in RANGES]
    except ms.MeasureError as e:
        fail(str(e))

    # constants of this corner
    with open(os.path.join(run_dir, "viobiasdac_corners.svh"), "w") as f:
        f.write(ms.svh_items(corner, tr))

    try:
        fresh = run_model(run_dir, corner, run_dir, "fresh")
        err, r_w, c_w = ms.worst_error(fresh["code"], [x["codes"] for x in tr])
    except ms.MeasureError as e:
        fail(str(e))
    print(f"err_pct_fs = {err:.4f}")
    print(f"err_range = {r_w}")
    print(f"err_code = {c_w}")
    for r, name in zip(RANGES, ("lo", "hi")):
        x = tr[r]
        print(f"fs_{name}_ua = {x['codes'][31] * 1e6:.5f}")
        print(f"lsb_{name}_na = {x['lsb'] * 1e9:.4f}")
        print(f"off_{name}_na = {x['off'] * 1e9:.5f}")
        print(f"ipd_{name}_na = {x['ipd'] * 1e9:.5f}")
        print(f"td_{name}_ns = {x['td_ns']:.3f}")
        print(f"tau_{name}_ns = {x['tau_ns']:.3f}")
        print(f"t_wake_{name}_us = {x['t1_us']:.4f}")
        print(f"model_t_wake_{name}_us = {fresh['wake_ns'][r] * 1e-3:.4f}")

    # the constants a user of the model gets
    try:
        shipped = run_model(run_dir, corner, os.path.join(ROOT, "model"), "shipped")
        err_s, _, _ = ms.worst_error(shipped["code"], [x["codes"] for x in tr])
    except ms.MeasureError as e:
        fail(str(e))
    print(f"shipped_err_pct_fs = {err_s:.4f}")


if __name__ == "__main__":
    main()
