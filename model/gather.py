"""Gathers the model bench's per-corner constants into model/viobiasdac_corners.svh."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(run_root, out):
    blocks = []
    for corner in CORNERS:
        path = os.path.join(run_root, corner, "viobiasdac_corners.svh")
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            sys.exit(f"gather: {path}: {e.strerror}")
        if not text.startswith(f'      "{corner}": begin\n') or not text.rstrip().endswith("end"):
            sys.exit(f"gather: {path} is not the case item of {corner}")
        blocks.append(text)
    # the commit of the checkout that made the runs
    git = ["git", "-C", run_root]
    rev = subprocess.run(git + ["log", "-1", "--format=%h"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if not rev:
        sys.exit(f"gather: {run_root} is not inside a checkout, so its commit is unknown")
    source = (f"the model bench of `signoff run` at commit {rev}{' with uncommitted changes' if dirty else ''}"
              " (extracted core)")
    with open(out, "w") as f:
        f.write(ms.svh_file(blocks, source))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gather.py RUN_ROOT OUT.svh")
    main(sys.argv[1], sys.argv[2])
