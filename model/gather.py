"""Gathers the model bench's per-corner constants into model/viobiasdac_corners.svh."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIG = "signoff/viobiasdac.toml"


def simulate(sim_root):
    """The model bench at each corner. sim exits 1 when a row misses (stale committed constants), so
    only a run that gave no figure stops the gathering."""
    for corner in CORNERS:
        out = os.path.join(sim_root, corner)
        print(f"gather: model bench at {corner} into {out}", flush=True)
        p = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", out],
                           capture_output=True, text=True)
        print(p.stdout, end="", flush=True)
        if "Not a sign-off" not in p.stdout or "not measured" in p.stdout:
            sys.exit(f"gather: the model bench at {corner} gave no figure:\n{p.stderr}")


def item_path(root, corner, sim):
    if sim:
        return os.path.join(root, corner, "spec", "model", corner, "viobiasdac_corners.svh")
    return os.path.join(root, corner, "viobiasdac_corners.svh")


def main(args):
    sim = args[:1] == ["--sim"]
    if sim:
        args = args[1:]
    if len(args) != 2:
        sys.exit("usage: gather.py RUN_ROOT OUT.svh (RUN_ROOT/CORNER from a signoff run), or\n"
                 "       gather.py --sim SIM_ROOT OUT.svh (runs the model bench into SIM_ROOT/CORNER first)")
    root, out = args
    if sim:
        simulate(root)
    blocks = []
    for corner in CORNERS:
        path = item_path(root, corner, sim)
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            sys.exit(f"gather: {path}: {e.strerror}")
        if not text.startswith(f'      "{corner}": begin\n') or not text.rstrip().endswith("end"):
            sys.exit(f"gather: {path} is not the case item of {corner}")
        blocks.append(text)
    # the commit of the checkout that made the runs
    git = ["git", "-C", root]
    rev = subprocess.run(git + ["log", "-1", "--format=%h"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if not rev:
        sys.exit(f"gather: {root} is not inside a checkout, so its commit is unknown")
    how = "`signoff sim`, one corner at a time" if sim else "`signoff run`"
    source = (f"the model bench of {how} at commit {rev}{' with uncommitted changes' if dirty else ''}"
              " (extracted core)")
    with open(out, "w") as f:
        f.write(ms.svh_file(blocks, source))


if __name__ == "__main__":
    main(sys.argv[1:])
