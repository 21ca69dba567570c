"""Design review R7: the trim runs and the final run of the whole bench see one mismatch draw.

The whole bench (benches/whole.py) writes one deck text for its three trim runs and its final
run, differing only in temperature, supply and pin values, and runs them as separate ngspice
runs with one seed. This test writes a trim deck (-25 C, trim pins) and a final deck (85 C,
other pins) with the kit's mismatch models and one seed, and prints the drawn threshold shift
(delvto) of devices in each ring: the two must be equal, and a run with another seed must
differ, which shows that the printed value is a live draw.
"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sactick_model as sm  # noqa: E402
import whole  # noqa: E402

def ring_devices() -> list[str]:
    """The first two stage MOS instances of each ring (not its enable path), as ngspice names them inside the analog top."""
    names = []
    for ring, inst in (("hrro", "xhrro"), ("rro", "xrro"), ("cro", "xcro")):
        text = open(os.path.join(ROOT, "spice", f"{ring}.sp")).read()
        mos = re.findall(r"(?im)^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(n|p)mos", text)
        mos = [(m, kind) for m, kind in mos if not m.lower().startswith("xme")]   # stage devices
        assert len(mos) >= 2, f"no stage MOS instances found in spice/{ring}.sp"
        for m, kind in mos[:2]:
            names.append(f"n.xa.{inst}.{m.lower()}.nsg13_lv_{kind}mos")
    return names


def drawn(tmp_path, name: str, text: str) -> dict[str, float]:
    devices = ring_devices()
    control = "\n".join(["op"] + [f"print @{d}[delvto]" for d in devices])
    text = re.sub(r"(?s)\.control.*?\.endc", f".control\n{control}\n.endc", text)
    text = re.sub(r"(?m)^\.tran .*$", "", text)
    path = tmp_path / name
    path.write_text(text)
    whole.own_spiceinit(str(tmp_path))
    out = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    out = out.stdout + out.stderr
    values = {}
    for d in devices:
        m = re.search(rf"@{re.escape(d)}\[delvto\]\s*=\s*(\S+)", out, re.I)
        assert m, f"ngspice printed no delvto for {d}:\n{out[-2000:]}"
        values[d] = float(m.group(1))
    return values


def test_trim_and_final_run_draw_alike(tmp_path):
    netlist = f".include {os.path.join(ROOT, 'spice', 'sactick_leaves.sp')}"
    trim_coef = sm.Coefficients(0, 0, 256 << 8)
    run_coef = sm.Coefficients(123456, -654321, 300 << 8)
    common = dict(netlist=netlist, raw="x.raw", w_on=whole.rtl_param("W_ON"), w_off=whole.rtl_param("W_OFF"))
    trim = whole.deck(whole.own_header(27.0, seed=11), temp=-25.0, vdda=1.2, vdd=1.2, k10=0, coef=trim_coef,
                      mode="trim", **common)
    final = whole.deck(whole.own_header(27.0, seed=11), temp=85.0, vdda=1.14, vdd=1.14, k10=0, coef=run_coef,
                       mode="final", **common)
    other = whole.deck(whole.own_header(27.0, seed=12), temp=85.0, vdda=1.14, vdd=1.14, k10=0, coef=run_coef,
                       mode="final", **common)
    a = drawn(tmp_path, "trim.sp", trim)
    b = drawn(tmp_path, "final.sp", final)
    c = drawn(tmp_path, "other.sp", other)
    print("seed 11, trim deck :", a)
    print("seed 11, final deck:", b)
    print("seed 12, final deck:", c)
    assert a == b
    assert any(abs(a[d] - c[d]) > 1e-6 for d in a)
