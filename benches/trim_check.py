#!/usr/bin/env python3
"""trim_check: the trim emulation's own error (`make trim-check`, recorded, not in CI).

The whole bench's trim runs start from the analog top's operating point with the supplies up
(SACTICK_TRIM_ORDER=op_start, the default: no power-up, each measurement after the product's
W_ON of its own load step). This runs the tt point (benches/whole.py outside signoff, 27 C, as
`make run`) with that trim and again with the full power-up trim (cal_first: a 0.6 us supply ramp,
W_UP, the enable, W_ON and the count window, the stop, W_OFF and the run-mode window, as the
chip does it), and prints the differences in the trim's N and fHRRO at each temperature and in
the final run's err_pct. The trim runs of a point run three at once here (never in CI).
"""
from __future__ import annotations

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import converge  # noqa: E402


def main() -> int:
    a = converge.point("op_start", None, {"SACTICK_TRIM_ORDER": "op_start"}, "trim_check")
    b = converge.point("cal_first", None, {"SACTICK_TRIM_ORDER": "cal_first"}, "trim_check")
    for i, t in enumerate((-25, 50, 125)):
        dn = a[f"trim_n_{i}"] - b[f"trim_n_{i}"]
        df = (a[f"trim_fhrro_mhz_{i}"] / b[f"trim_fhrro_mhz_{i}"] - 1) * 100
        print(f"trim at {t} C: N {a[f'trim_n_{i}']:.0f} (op_start) against {b[f'trim_n_{i}']:.0f} "
              f"(power-up), difference {dn:+.0f}; fHRRO differs by {df:+.4f} %")
    print(f"err_pct: {a['err_pct']:.4f} % (op_start trim) against {b['err_pct']:.4f} % (power-up "
          f"trim); code {a['code']:.0f} against {b['code']:.0f}")
    print(f"trim_check_derr_pct = {a['err_pct'] - b['err_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
