#!/usr/bin/env python3
"""ci_table: the CI cost table of the README from the folders that `signoff run` leaves.

For each configuration folder given (build/signoff/NAME), each bench's runs are the folders
under spec/BENCH/; a run's wall time is the span of its files' modification times (signoff
writes the deck first and the log last), or, for the whole bench, the sim_s line it prints.
Checks other than the benches (drc, lvs, pex, ...) take their seconds from report.json. The
faults check reruns benches in folders of its own (faults/FAULT/run/spec/BENCH/RUN, several at
once): each fault is a row with its runs' seconds summed as above, and the check's wall seconds
from report.json are printed beside the table, not added to the sum.
Prints a markdown table: bench or check, runs, core-minutes, step-1 points (the unit given by
--point, the wall seconds of one whole point of step 1 measured on this machine), and the sum,
the sum over 2 cores, and the longest run. Written by hand into the README from its output.

    python3 scripts/ci_table.py --point 568 build/signoff/sactick build/signoff/core
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys


def run_seconds(folder: str) -> float:
    log = os.path.join(folder, "command.log")
    if os.path.exists(log):
        m = re.search(r"(?m)^sim_s = (\S+)$", open(log).read())
        if m:
            return float(m.group(1))
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)]
    if not times:
        raise SystemExit(f"ci_table: empty run folder {folder}")
    return max(times) - min(times)


def bench_runs(spec: str) -> dict[str, list[float]]:
    """The seconds of each run folder spec/BENCH/RUN, by bench, for each bench with a run."""
    out = {}
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        secs = [run_seconds(os.path.join(bdir, r)) for r in sorted(os.listdir(bdir))
                if os.path.isdir(os.path.join(bdir, r))]
        if secs:
            out[bench] = secs
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--point", type=float, required=True, help="one step-1 point, wall seconds")
    ap.add_argument("folders", nargs="+")
    a = ap.parse_args()
    rows, longest, walls = [], 0.0, []
    for cfg in a.folders:
        name = os.path.basename(cfg.rstrip("/"))
        rep = os.path.join(cfg, "report.json")
        if not os.path.exists(rep):
            raise SystemExit(f"ci_table: {rep} is missing")
        report = json.load(open(rep))
        for bench, secs in bench_runs(os.path.join(cfg, "spec")).items():
            longest = max(longest, max(secs))
            rows.append((f"{name}: {bench}", len(secs), sum(secs)))
        faults = os.path.join(cfg, "faults")
        for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
            runs = bench_runs(os.path.join(faults, fault, "run", "spec"))
            secs = [x for v in runs.values() for x in v]
            if secs:
                longest = max(longest, max(secs))
                rows.append((f"{name}: fault {fault} ({', '.join(runs)})", len(secs), sum(secs)))
        for check, body in report["checks"].items():
            s = float(body.get("seconds", 0.0))
            if check == "spec" or s < 1.0:
                continue
            if check == "faults":
                walls.append(f"{name}: check faults {s/60:.1f} min wall (report.json)")
                continue
            rows.append((f"{name}: check {check} (wall, report.json)", "", s))
    total = sum(r[2] for r in rows)
    print("| bench or check | runs | core-minutes | step-1 points |")
    print("|---|---|---|---|")
    for label, n, s in rows:
        print(f"| {label} | {n} | {s/60:.1f} | {s/a.point:.2f} |")
    print(f"| sum | | {total/60:.1f} | {total/a.point:.2f} |")
    print(f"\nsum over 2 cores: {total/2/60:.1f} min (lower bound: perfect packing); "
          f"longest single run {longest/60:.1f} min")
    for w in walls:
        print(w)
    return 0


if __name__ == "__main__":
    sys.exit(main())
