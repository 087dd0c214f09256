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


def item_path(root, corner):
    """A signoff run's folder (ROOT/CORNER), else a signoff sim's (ROOT/CORNER/spec/model/CORNER); and which."""
    run = os.path.join(root, corner, "viobiasdac_corners.svh")
    sim = os.path.join(root, corner, "spec", "model", corner, "viobiasdac_corners.svh")
    return (sim, True) if not os.path.exists(run) and os.path.exists(sim) else (run, False)


def commit(folder):
    git = ["git", "-C", folder]
    rev = subprocess.run(git + ["log", "-1", "--format=%h"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if not rev:
        sys.exit(f"gather: {folder} is not inside a checkout, so the runs' commit is unknown")
    return rev, dirty


def main(args):
    sim = args[:1] == ["--sim"]
    if sim:
        args = args[1:]
    if len(args) != 2:
        sys.exit("usage: gather.py ROOT OUT.svh (ROOT/CORNER from a signoff run or a signoff sim), or\n"
                 "       gather.py --sim ROOT OUT.svh (runs the model bench into ROOT/CORNER first)")
    root, out = args
    # the commit of the checkout that makes the runs (this one) or made them (root's)
    rev, dirty = commit(os.getcwd() if sim else root)
    if sim:
        simulate(root)
    blocks, kinds = [], set()
    for corner in CORNERS:
        path, by_sim = item_path(root, corner)
        kinds.add(by_sim)
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            sys.exit(f"gather: {path}: {e.strerror}")
        if not text.startswith(f'      "{corner}": begin\n') or not text.rstrip().endswith("end"):
            sys.exit(f"gather: {path} is not the case item of {corner}")
        blocks.append(text)
    if len(kinds) != 1:
        sys.exit(f"gather: {root} mixes signoff run and signoff sim folders")
    how = "`signoff sim` (one corner at a time)" if kinds.pop() else "`signoff run`"
    source = (f"the model bench of {how} at commit {rev}{' with uncommitted changes' if dirty else ''}"
              " (extracted core)")
    with open(out, "w") as f:
        f.write(ms.svh_file(blocks, source))


if __name__ == "__main__":
    main(sys.argv[1:])
