"""The calibration logic through d_cosim and Verilator on clock sources (tests/cases/cosim_smoke.sp).

The deck checks n_count, code, the output period and high time in HRRO cycles, cal_done and
cal_fault against values worked out by hand in its comments, and prints smoke_failures.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_logic_calibrates_and_divides_in_ngspice():
    r = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    print(r.stdout[-3000:])
    m = re.search(r"^smoke_failures = (\d+)", r.stdout, re.M)
    assert m, "the smoke deck printed no smoke_failures line"
    assert r.returncode == 0
    assert int(m.group(1)) == 0
