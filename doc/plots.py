#!/usr/bin/env python3
"""doc/plots.py: writes the datasheet's plots (doc/accuracy.png, doc/whole_run.png) from the runs
that made their figures. This script generated those two PNG files; `make plots` runs it. It is
not run in CI (matplotlib comes from the package registry into build/venv for it only).

  accuracy.png   the output error against temperature at each process: the model's curves
                 (model bench, model_curves.csv of each corner's run: k = 10 and k = 6, at 1.14,
                 1.20 and 1.26 V, the band between the two counts a window can give) and the
                 transistors' points on them (whole, extracted core: the mean of the three output
                 periods of each run). Sources: a signoff folder (default build/signoff/sactick,
                 left by `make signoff` or CI) and build/temp_skew (`make temp-skew`).
  whole_run.png  one whole run at tt (make run with SACTICK_KEEP_RAW=1): the ring rail, the
                 enables, cal_done and clk_out against time. Source: build/run/whole/final.raw.

Every figure on a plot names its source in the plot's title or legend.
"""
from __future__ import annotations

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngraw  # noqa: E402

PROCESS = {"tt": ["tt"], "ss": ["ss_cold", "ss_hot"], "ff": ["ff_hot", "ff_cold"]}
CORNER_POINT = {"tt": (27, 1.2), "ss_cold": (-25, 1.14), "ss_hot": (125, 1.14),
                "ff_cold": (-25, 1.26), "ff_hot": (125, 1.26)}


def figures(path: str) -> dict:
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", open(path).read(), re.M)}


def model_curves(signoff: str, corners: list[str]) -> list[dict] | None:
    for c in corners:
        p = os.path.join(signoff, "spec", "model", c, "model_curves.csv")
        if os.path.exists(p):
            return list(csv.DictReader(open(p)))
    return None


def whole_points(signoff: str, skew: str) -> dict:
    """(process) -> list of (temp, vdd, signed mean error %, label)."""
    pts: dict = {"tt": [], "ss": [], "ff": []}
    for d in sorted(glob.glob(os.path.join(signoff, "spec", "whole", "*"))):
        name = os.path.basename(d)
        log = os.path.join(d, "command.log")
        if not os.path.exists(log) or "sample" in name:
            continue
        fig = figures(log)
        m = re.fullmatch(r"(tt|ss_cold|ss_hot|ff_cold|ff_hot)(?:_temp_([-0-9.]+))?", name)
        if not m or "f_out_khz" not in fig:
            continue
        corner = m[1]
        temp, vdd = CORNER_POINT[corner]
        if m[2] is not None:
            temp = float(m[2])
        err = (fig["f_out_khz"] / 1000.0 - 1.0) * 100.0
        pts[corner[:2]].append((temp, vdd, err, "whole (CI)"))
    for log in sorted(glob.glob(os.path.join(skew, "whole_*_*", "**", "command.log"), recursive=True)):
        m = re.search(r"whole_(ss|ff)_(-?\d+)", log)
        fig = figures(log)
        if m and "f_out_khz" in fig:
            vdd = 1.14 if m[1] == "ss" else 1.26
            pts[m[1]].append((float(m[2]), vdd, (fig["f_out_khz"] / 1000.0 - 1.0) * 100.0,
                              "whole (temp-skew)"))
    return pts


def plot_accuracy(signoff: str, skew: str, out: str) -> None:
    fig, axes = plt.subplots(1, 3, figsize=(11, 4.4), sharey=True)
    pts = whole_points(signoff, skew)
    colours = {1.14: "tab:blue", 1.2: "tab:green", 1.26: "tab:red"}
    for ax, (proc, corners) in zip(axes, PROCESS.items()):
        rows = model_curves(signoff, corners)
        if rows is None:
            ax.set_title(f"{proc}: no model run found")
            continue
        for vdd, col in colours.items():
            for k, style in ((10, "-"), (6, ":")):
                sel = [r for r in rows if float(r["vdd_v"]) == vdd and int(r["k"]) == k]
                t = np.array([float(r["temp_c"]) for r in sel])
                lo = np.array([float(r["err_low_pct"]) for r in sel])
                hi = np.array([float(r["err_high_pct"]) for r in sel])
                ax.plot(t, (lo + hi) / 2, style, color=col, lw=1.2,
                        label=f"model k={k}, {vdd} V" if proc == "tt" else None)
                if k == 6:
                    ax.fill_between(t, lo, hi, color=col, alpha=0.12)
        for temp, vdd, err, src in pts[proc]:
            ax.plot([temp], [err], "o" if "CI" in src else "s", color=colours[vdd], mec="k",
                    ms=6, label=None)
        ax.axhline(1.5, color="grey", lw=0.8, ls="--")
        ax.axhline(-1.5, color="grey", lw=0.8, ls="--")
        ax.set_title(f"process {proc}")
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("output error from 1 MHz (%)")
    axes[0].plot([], [], "o", color="w", mec="k", label="whole, extracted core (CI)")
    axes[0].plot([], [], "s", color="w", mec="k", label="whole, extracted core (temp-skew)")
    fig.legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="lower center", ncol=4)
    fig.suptitle("Sactick: output error after the per-corner trim (model: model bench; points: "
                 "whole bench), ±1.5 % dashed", fontsize=9)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


def plot_run(raw: str, out: str) -> None:
    d = ngraw.read_raw(raw)
    t = d["time"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 4.2), sharex=True,
                                 gridspec_kw={"height_ratios": [1.3, 1]})
    a1.plot(t, d["v(xa.vrail)"] * 1e3, lw=0.6, color="tab:blue")
    a1.set_ylabel("ring rail (mV)")
    v = d["v(xa.vrail)"][t > 2]
    a1.set_ylim(v.min() * 1e3 - 5, v.max() * 1e3 + 5)
    a1.grid(alpha=0.3)
    a2.plot(t, d["v(en_cro_l)"], lw=0.8, label="en_cro")
    a2.plot(t, d["v(cal_done)"] + 0.02, lw=0.8, label="cal_done")
    a2.plot(t, d["v(clk_out)"] - 0.02, lw=0.8, label="clk_out")
    a2.set_ylabel("V")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=7, loc="upper left")
    a2.grid(alpha=0.3)
    fig.suptitle("Sactick whole run at tt, 27 C, 1.2 V, k = 6 (make run: trimmed coefficients, "
                 "extracted core, logic in d_cosim)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


def main() -> int:
    ap = argparse.ArgumentParser(description="the datasheet's plots")
    ap.add_argument("--signoff", default=os.path.join(ROOT, "build", "signoff", "sactick"))
    ap.add_argument("--skew", default=os.path.join(ROOT, "build", "temp_skew"))
    ap.add_argument("--raw", default=os.path.join(ROOT, "build", "run", "whole", "final.raw"))
    a = ap.parse_args()
    plot_accuracy(a.signoff, a.skew, os.path.join(ROOT, "doc", "accuracy.png"))
    if os.path.exists(a.raw):
        plot_run(a.raw, os.path.join(ROOT, "doc", "whole_run.png"))
    else:
        print(f"no {a.raw}: run `SACTICK_KEEP_RAW=1 make run` first; whole_run.png not written")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
