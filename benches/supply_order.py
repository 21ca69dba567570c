#!/usr/bin/env python3
"""supply_order: the whole circuit with the supplies in the wrong order (design review R11, P3;
`make supply-order`, recorded, not in CI).

At ss_cold and ff_cold, through `signoff sim signoff/sactick.toml whole --corner C --samples 0
--at temp=-25 --out build/supply_order/C` with SACTICK_SUPPLY_ORDER=1: the trim as usual, then a final run
with the specification's 10 us ramp from zero, VDDA rising 5 us after VDD, and rst_n released
(its high-low-high sequence ending) while VDDA is still rising. Judged by err_pct <= 2.0 %
(acc_corners' limit), printed with works. The two corners run one after the other unless
SUPPLY_ORDER_JOBS=2. Figures from the extracted core through
signoff (bias and regulator as schematics).
"""
from __future__ import annotations

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("ss_cold", "ff_cold")
TEMP = "-25"        # the two corners' own temperature: without --at, signoff sim adds the
                    # 0 and 85 C points that tt's rows name, three runs at once
LIMIT_PCT = 2.0


def start(corner: str) -> tuple[subprocess.Popen, str]:
    out = os.path.join("build", "supply_order", corner)
    env = dict(os.environ, SACTICK_SUPPLY_ORDER="1")
    cmd = ["signoff", "sim", "signoff/sactick.toml", "whole", "--corner", corner, "--samples", "0",
           "--at", f"temp={TEMP}", "--out", out]
    log = open(os.path.join(ROOT, "build", "supply_order", f"{corner}.log"), "w")
    return subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT), out


def figures(out: str) -> dict[str, float]:
    logs = glob.glob(os.path.join(ROOT, out, "spec", "whole", "*", "command.log"))
    if len(logs) != 1:
        return {}
    text = open(logs[0]).read()
    if "supply order;" not in text:
        raise SystemExit(f"supply_order: {logs[0]} is not a supply-order run")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def main() -> int:
    os.makedirs(os.path.join(ROOT, "build", "supply_order"), exist_ok=True)
    jobs = max(1, int(os.environ.get("SUPPLY_ORDER_JOBS", "1")))
    done: list[tuple[str, str, int]] = []
    todo = list(CORNERS)
    while todo:
        batch, todo = todo[:jobs], todo[jobs:]
        procs = [(c, *start(c)) for c in batch]
        for c, p, out in procs:
            done.append((c, out, p.wait()))
    ok = True
    for c, out, rc in done:
        f = figures(out)
        err, works = f.get("err_pct", 999.0), int(f.get("works", 0))
        # signoff sim exits 1 while a row stays unmeasured (model_agrees, step 3), so the run is
        # judged by its figures: a run that printed none reads err_pct 999 and works 0
        good = works == 1 and err <= LIMIT_PCT
        ok &= good
        print(f"supply_order {c}: err_pct = {err:.4g} (limit {LIMIT_PCT}), works = {works}, "
              f"err1/2/3 = {f.get('err1_pct', 999):.4g} {f.get('err2_pct', 999):.4g} "
              f"{f.get('err3_pct', 999):.4g} %, code {f.get('code', -1):.0f}, "
              f"rail_win_mv {f.get('rail_win_mv', 999):.4g}, rail_err_mv "
              f"{f.get('rail_err_mv', 999):.4g}, final_s {f.get('final_s', 0):.0f}: "
              f"{'pass' if good else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
