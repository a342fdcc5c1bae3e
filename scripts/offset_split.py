#!/usr/bin/env python3
"""Offset sigma with the mismatch of one block at a time, outside CI, on the schematic.

The decks are the offset bench's own mismatch samples as signoff writes them
(same seeds).  Each copy sets the kit's mismatch_factor to zero and gives it
back to the devices of one block through a parameter on that block's
.subckt line, which ngspice passes down to the kit's device models.
"""
import argparse
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

BLOCKS = ["balun", "gilbert", "loads", "follower", "lo_buffer", "bias"]


def run_one(sample, block, out):
    folder = out / block / sample.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = (sample / "run.sp").read_text()
    cells = (sample / "cells.spice").read_text()
    if block != "all":
        deck, found = re.subn(r"^\.param mismatch_factor=1$", ".param mismatch_factor=0", deck, flags=re.M)
        if not found:
            raise SystemExit(f"no .param mismatch_factor=1 in {sample}/run.sp")
        cells, count = re.subn(rf"^(\.subckt {block} .*)$", r"\1 params: mismatch_factor=1", cells, flags=re.M)
        if count != 1:
            raise SystemExit(f"no .subckt {block} in {sample}/cells.spice")
    # the kit's own ngspice start-up settings, which the sign-off runs use too
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^offset_mv\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise SystemExit(f"ngspice failed in {folder}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", default="build/offset_split")
    args = parser.parse_args()
    out = pathlib.Path(args.out) / args.corner

    # the schematic, because the extracted core is one flat cell with no leaves to pick
    subprocess.run(["signoff", "sim", "signoff/gibmix.toml", "offset", "--corner", args.corner, "--schematic",
                    "--out", str(out / "signoff")], check=True, stdout=subprocess.DEVNULL)
    samples = sorted((out / "signoff").glob(f"spec/offset/{args.corner}_sample_*"),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit("signoff wrote no mismatch samples")

    print(f"offset at {args.corner}, {len(samples)} samples, mismatch in one block at a time")
    print(f"{'block':10} {'mean mV':>8} {'sigma mV':>9} {'|mean|+3 sigma':>15}")
    for block in ["all"] + BLOCKS:
        with ThreadPoolExecutor(args.j) as pool:
            values = list(pool.map(lambda s: run_one(s, block, out), samples))
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        print(f"{block:10} {mean:8.2f} {sigma:9.2f} {abs(mean) + 3 * sigma:15.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
