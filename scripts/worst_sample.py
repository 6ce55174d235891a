#!/usr/bin/env python3
# ==============================================================================
# worst_sample.py    Picks the mismatch draw with the largest branch difference
# ==============================================================================
"""Read the mismatch bench's runs of several draws and name the worst sample.

Each folder given is one `signoff sim ... mismatch --seed S --out DIR`,
named mismatch_S. The script reads branch_diff_mv from every run.log
under DIR/spec/mismatch/, and prints the draw's seed, the sample and the
figure of the largest absolute branch difference as `seed = S`,
`sample_seed = N` (the number that signoff gives the run folder, the
sample's ngspice seed) and `branch_diff_mv = X`. A run.log without the figure, a
folder with no run, or a folder name without its seed stops it.
"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^branch_diff_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")
SEED = re.compile(r"^mismatch_(\d+)$")


def draws(folders):
    """Every (seed, sample, figure) of the folders."""
    found = []
    for folder in folders:
        seed = SEED.match(folder.name)
        if not seed:
            raise ValueError(f"{folder}: name is not mismatch_SEED")
        runs = sorted((folder / "spec" / "mismatch").glob("*_sample_*"))
        if not runs:
            raise ValueError(f"{folder}: no mismatch run")
        for run in runs:
            sample = SAMPLE.search(run.name)
            log = run / "run.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            value = FIGURE.findall(text)
            if not sample or len(value) != 1:
                raise ValueError(f"{run}: no single branch_diff_mv")
            found.append((int(seed.group(1)), int(sample.group(1)), float(value[0])))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        found = draws(args.folders)
    except (OSError, ValueError) as err:
        print(f"worst_sample: {err}", file=sys.stderr)
        return 1
    seed, sample, value = max(found, key=lambda d: abs(d[2]))
    print(f"samples_read = {len(found)}")
    print(f"seed = {seed}")
    print(f"sample_seed = {sample}")
    print(f"branch_diff_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
