#!/usr/bin/env python3
"""temp-skew (design review V5; recorded, not in CI): the whole circuit at the skewed processes
between the trim temperatures, beside the model at the same points.

Runs, through signoff (the drawn core extracted, bias and regulator schematic):
  whole at ss (the ss_cold corner's process and supply, 1.14 V) and at ff (ff_cold's, 1.26 V),
  each at 0 and 85 C, k = 6, each with its own trim at -25, 50 and 125 C;
  model at ss_cold and ff_cold (the model sweeps temperature and supply itself).
Prints one line a point: the transistors' err_pct (worst of three periods) and agree_pct, and the
model's k = 6 error at the same temperature and supply for both counts a window can give
(model_curves.csv), and writes build/temp_skew/summary.txt. Four whole points and two model runs
at once: about 12 minutes on 6 free cores.
"""
from __future__ import annotations

import csv
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "temp_skew")
POINTS = (("ss", "ss_cold", 1.14), ("ff", "ff_cold", 1.26))
TEMPS = (0, 85)


def figures(log: str) -> dict:
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)
            if re.fullmatch(r"[-+0-9.eE]+", m[2])}


def main() -> int:
    os.makedirs(OUT, exist_ok=True)
    procs = []
    for proc_name, corner, _ in POINTS:
        for t in TEMPS:
            out = os.path.join(OUT, f"whole_{proc_name}_{t}")
            cmd = ["signoff", "sim", "signoff/sactick.toml", "whole", "--corner", corner,
                   "--at", f"temp={t}", "--samples", "0", "--out", out]
            procs.append((("whole", proc_name, t), out, subprocess.Popen(
                cmd, cwd=ROOT, stdout=open(out + ".log", "w"), stderr=subprocess.STDOUT)))
        out = os.path.join(OUT, f"model_{proc_name}")
        cmd = ["signoff", "sim", "signoff/sactick.toml", "model", "--corner", corner,
               "--samples", "0", "--out", out]
        procs.append((("model", proc_name, None), out, subprocess.Popen(
            cmd, cwd=ROOT, stdout=open(out + ".log", "w"), stderr=subprocess.STDOUT)))
    for _, _, p in procs:
        p.wait()
    lines = ["point           err_pct (transistors, worst of 3)  agree_pct   model k = 6 "
             "(both counts)"]
    for proc_name, corner, vdd in POINTS:
        mdir = os.path.join(OUT, f"model_{proc_name}")
        curves = [os.path.join(r, f) for r, _, fs in os.walk(mdir) for f in fs
                  if f == "model_curves.csv"]
        model = {}
        if curves:
            for row in csv.DictReader(open(curves[0])):
                if int(row["k"]) == 6:
                    model[(float(row["temp_c"]), float(row["vdd_v"]))] = (
                        float(row["err_low_pct"]), float(row["err_high_pct"]))
        for t in TEMPS:
            logs = [os.path.join(r, f) for r, _, fs in
                    os.walk(os.path.join(OUT, f"whole_{proc_name}_{t}")) for f in fs
                    if f == "command.log"]
            fig = figures(open(logs[0]).read()) if logs else {}
            m = model.get((float(t), vdd))
            lines.append(f"{proc_name} {t:3d} C {vdd} V   err_pct {fig.get('err_pct', 'missing')!s:>10}"
                         f"   signed {fig.get('err1_pct', 'missing')!s:>10}   agree_pct "
                         f"{fig.get('agree_pct', 'missing')!s:>8}   model "
                         + (f"{m[0]:+.3f} / {m[1]:+.3f} %" if m else "missing"))
    text = "\n".join(lines)
    print(text)
    open(os.path.join(OUT, "summary.txt"), "w").write(text + "\n")
    return 0 if all(p.returncode in (0, 1) for _, _, p in procs) else 1


if __name__ == "__main__":
    sys.exit(main())
