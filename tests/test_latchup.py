"""The kit's latch-up rule LU.b on the drawn cells (tests/latchup.py), which the sign-off
command's DRC deck does not hold: every part of N+ Activ outside NWell within 20 um of a
substrate tie. Run on build/gds (`make gds`), on the planted case
tests/faults/bias_core_ties_dropped.patch drawn into a folder of its own, and on the shapes of
tests/cases/lu_b_shapes.py, whose answers are known by hand."""
import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(ROOT, "signoff", "core.toml"), "rb") as f:
    CELLS = tomllib.load(f)["library"]["cells"]                 # the drawn cells
LINE = re.compile(r"^lu_b (\w+) parts=(\d+) worst_um=(\S+) ties=(\d+)( [-\d.,]+(?: [-\d.,]+)*)?$")
ERROR = re.compile(r"^lu_b (\S+) error=\S+")


def klayout(script, env_add, cwd=ROOT):
    env = dict(os.environ, **env_add,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                         "klayout"))
    return subprocess.run(["klayout", "-zz", "-r", script], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=600)


def lu_b(gds, cells=CELLS):
    """{cell: (parts beyond 20 um, worst distance in um, ties)}; a non-zero exit, any other line,
    and a cell of `cells` with no GDS or a GDS of none of them, fail."""
    r = klayout(os.path.join(ROOT, "tests", "latchup.py"), {"SACTICK_GDS": gds})
    assert r.returncode == 0, r.stdout + r.stderr
    out = {}
    for line in r.stdout.splitlines():
        m = LINE.match(line)
        assert m, "unparsed line of tests/latchup.py: %r" % line
        out[m.group(1)] = (int(m.group(2)), float(m.group(3)), int(m.group(4)))
    assert sorted(out) == sorted(cells), out
    return out


def test_drawn_cells_meet_lu_b():
    got = lu_b(os.path.join(ROOT, "build", "gds"))
    for cell, (parts, worst, ties) in sorted(got.items()):
        print("LU.b %s: worst N+ Activ to tie %.3f um, %d ties" % (cell, worst, ties))
    assert {c: v for c, v in got.items() if v[0] or v[1] > 20.0} == {}


def test_planted_ties_dropped_is_caught(tmp_path):
    # the patch is applied to a copy of layout/ and drawn into tmp_path/gds; the product's files
    # and build/gds are not touched. The copy's bias is the one drawn before its core row had a
    # tie between devices: 20.68 um, measured apart on a 50 nm grid
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "bias_core_ties_dropped.patch")
    r = subprocess.run(["patch", "-p1", "-i", patch], cwd=tmp_path, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    gds = str(tmp_path / "gds")
    r = klayout(str(tmp_path / "layout" / "core.py"), {"SACTICK_GDS": gds}, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = lu_b(gds)
    print("planted: bias %d parts beyond 20 um, worst %.3f um" % got["bias"][:2])
    assert got["bias"][0] >= 1 and 20.6 <= got["bias"][1] <= 20.8
    assert {c: v for c, v in got.items() if c != "bias" and (v[0] or v[1] > 20.0)} == {}


@pytest.fixture(scope="module")
def shapes(tmp_path_factory):
    out = tmp_path_factory.mktemp("lu_b_shapes")
    r = klayout(os.path.join(ROOT, "tests", "cases", "lu_b_shapes.py"),
                {"SACTICK_CASES": str(out)})
    assert r.returncode == 0, r.stdout + r.stderr
    return out


@pytest.mark.parametrize("case, parts, worst", [
    ("beside", 0, 3.0),
    ("diagonal", 0, math.hypot(5.0, 6.0)),
    ("two_ab", 1, 20.5),
    ("two_ba", 1, 20.5),
    ("in_well", 0, 3.0),
])
def test_known_shapes(shapes, case, parts, worst):
    got = lu_b(str(shapes / case), [case])[case]
    # the true distance, up to the 128-gon's shortfall (3.0e-4 of it) and the 10 nm search step
    assert got[0] == parts and worst - 0.0005 <= got[1] <= worst * 1.0003 + 0.0105, got


@pytest.mark.parametrize("case", ["empty", "no_tie", "missing"])
def test_a_layout_that_cannot_be_measured_fails(shapes, tmp_path, case):
    folder = str(tmp_path) if case == "missing" else str(shapes / case)   # missing: no GDS
    r = klayout(os.path.join(ROOT, "tests", "latchup.py"), {"SACTICK_GDS": folder})
    assert r.returncode != 0, r.stdout
    assert any(ERROR.match(line) for line in r.stdout.splitlines()), r.stdout
