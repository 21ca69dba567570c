"""Design review R7: the trim runs and the final run of the whole bench see one mismatch draw.

The whole bench (benches/whole.py, its decks from benches/whole_decks.py) writes two kinds of deck: a trim deck (the analog top alone,
its enables from sources) and the final deck (the same device lines with the logic in d_cosim).
Both hold the kit devices in one order (whole_decks.device_lines), so one seed must draw the same
values in both. This test writes a trim deck (-25 C) and a final deck (85 C, 1.14 V, other pins),
the latter also with the recalibration appended (its stepping pins and recal_req PWL sources),
with the kit's mismatch models and one seed, and prints the drawn threshold shift (delvto) of
devices in each drawn ring and in the HRRO's level shifter (their extracted netlists) and of every
device of the kit buffers beside the analog top (the enables' and clk_out's): all three must be
equal.
A final deck with another seed must differ, which shows that the printed value is a live draw.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sactick_model as sm  # noqa: E402
import ngrun  # noqa: E402
import whole_decks as whole  # noqa: E402

# the kit cells of the bench outside the analog top: (instance path, kit cell)
KIT_CELLS = (("xbuf_rro", "sg13g2_buf_1"), ("xbuf_cro", "sg13g2_buf_1"),
             ("xbuf_out", "sg13g2_buf_1"))


def ring_devices() -> list[str]:
    """The first two MOS instances of each ring's and of the HRRO's level shifter's simulated
    netlist (the drawn cells' extracted netlists, build/extracted/CELL.spice from `make
    extract`) that are not shorted dummies, as ngspice names them inside the analog top."""
    names = []
    for ring, inst in (("hrro", "xhrro"), ("rro", "xrro"), ("cro", "xcro"),
                       ("lvlshift", "xls_hrro")):
        text = open(os.path.join(ROOT, "build", "extracted", f"{ring}.spice")).read()
        mos = re.findall(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(n|p)mos", text)
        mos = [(m, kind) for m, d, g, src, kind in mos if len({d, g, src}) > 1]
        assert len(mos) >= 2, f"no MOS instances found in build/extracted/{ring}.spice"
        for m, kind in mos[:2]:
            names.append(f"n.xa.{inst}.{m.lower()}.nsg13_lv_{kind}mos")
    return names


def buffer_devices() -> list[str]:
    """Every MOS of each kit cell of KIT_CELLS."""
    lib = open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "spice", "sg13g2_stdcell.spice")).read()
    names = []
    for path, cell in KIT_CELLS:
        body = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", lib).group(0)
        mos = re.findall(r"(?im)^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(n|p)mos", body)
        assert len(mos) >= 4, f"{cell} not read"
        names += [f"n.{path}.{m.lower()}.nsg13_lv_{kind}mos" for m, kind in mos]
    return names


def drawn(tmp_path, name: str, text: str) -> dict[str, float]:
    devices = ring_devices() + buffer_devices()
    control = "\n".join(["op"] + [f"print @{d}[delvto]" for d in devices])
    text = re.sub(r"(?ms)^\.control$.*?^\.endc$", f".control\n{control}\n.endc", text)
    text = re.sub(r"(?m)^\.tran .*$", "", text)
    path = tmp_path / name
    path.write_text(text)
    whole.own_spiceinit(str(tmp_path))
    # the ngspice check of every bench (benches/ngrun.py); each device's value must be printed
    out = ngrun.run(str(path), str(tmp_path),
                    need=[rf"@{re.escape(d)}\[delvto\]\s*=" for d in devices])
    values = {}
    for d in devices:
        m = re.search(rf"@{re.escape(d)}\[delvto\]\s*=\s*(\S+)", out, re.I)
        assert m, f"ngspice printed no delvto for {d}:\n{out[-2000:]}"
        values[d] = float(m.group(1))
    return values


def test_trim_and_final_run_draw_alike(tmp_path):
    netlist = whole.own_netlist()
    run_coef = sm.Coefficients(123456, -654321, 300 << 8)
    tstep = whole.tstep_max()
    trim = whole.trim_deck(whole.own_header(27.0, seed=11), netlist, temp=-25.0, vdd=1.2,
                           raw="x.raw", w_up=whole.rtl_param("W_UP"), w_on=whole.rtl_param("W_ON"),
                           tstep=tstep, w_off=whole.rtl_param("W_OFF"))
    final = whole.final_deck(whole.own_header(27.0, seed=11), netlist, temp=85.0, vdda=1.14,
                             vdd=1.14, k10=0, coef=run_coef, raw="x.raw", tstep=tstep)
    other = whole.final_deck(whole.own_header(27.0, seed=12), netlist, temp=85.0, vdda=1.14,
                             vdd=1.14, k10=0, coef=run_coef, raw="x.raw", tstep=tstep)
    # the final deck that carries a recalibration: PWL sources for the pins that step and for
    # recal_req in place of constant ones; a source draws no mismatch
    recal = whole.final_deck(whole.own_header(27.0, seed=11), netlist, temp=85.0, vdda=1.14,
                             vdd=1.14, k10=0, coef=run_coef, raw="x.raw", tstep=tstep,
                             recal_step=whole.RECAL_C0_STEP)
    a = drawn(tmp_path, "trim.sp", trim)
    b = drawn(tmp_path, "final.sp", final)
    c = drawn(tmp_path, "other.sp", other)
    r = drawn(tmp_path, "recal.sp", recal)
    for d in a:
        print(f"{d:45s} seed 11 trim {a[d]:+.6e}  final {b[d]:+.6e}  with recalibration "
              f"{r[d]:+.6e}  seed 12 final {c[d]:+.6e}")
    assert a == b == r
    for group in (ring_devices(), buffer_devices()):
        assert any(abs(a[d] - c[d]) > 1e-6 for d in group)


def test_trim_and_final_decks_list_the_same_kit_devices_in_order():
    """Every subcircuit instance (the analog top, the kit buffers, the clock loads, the load) of the
    final deck stands in the trim deck, in the same order, and neither deck has another."""
    netlist = whole.own_netlist()
    tstep = whole.tstep_max()
    trim = whole.trim_deck(whole.own_header(27.0), netlist, temp=50.0, vdd=1.2, raw="x.raw",
                           w_up=300, w_on=500, tstep=tstep, w_off=500)
    final = whole.final_deck(whole.own_header(27.0), netlist, temp=27.0, vdda=1.2, vdd=1.2,
                             k10=0, coef=sm.Coefficients(0, 0, 256 << 8), raw="x.raw",
                             tstep=tstep, supply_order=True)
    recal = whole.final_deck(whole.own_header(27.0), netlist, temp=27.0, vdda=1.2, vdd=1.2,
                             k10=0, coef=sm.Coefficients(0, 0, 256 << 8), raw="x.raw",
                             tstep=tstep, recal_step=-whole.RECAL_C0_STEP)
    inst = [re.findall(r"(?im)^x.*$", d) for d in (trim, final, recal)]
    assert inst[0] == inst[1] == inst[2]
    assert [ln.split()[0].lower() for ln in inst[0]][:1] == ["xa"] and len(inst[0]) == 8
