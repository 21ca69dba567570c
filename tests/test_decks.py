"""The whole-circuit decks (benches/whole_decks.py): every deck kind takes its .options line and
its .tran arguments from the one place that holds each (options_line, tran_args), and the
d_cosim instance of the final and recalibration decks lists as many nodes as the wrapper's
words hold bits (rtl/sactick_cosim.sv). The recalibration's .control text is one (recal_control)
in the final deck that carries it and in the recalibration deck alone; the final deck without it
holds none of it. No deck's text is pinned here: the time step, the options and the bit map may
change."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sactick_model as sm  # noqa: E402
import whole_decks as wd  # noqa: E402

HEADER = "* header\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n"
NETLIST = "* netlist\n"
TSTEP = 200e-12
COEF = sm.Coefficients(0, 0, 320 << 8)


def decks() -> dict[str, tuple[str, bool]]:
    """Each deck kind: (text, whether it holds d_cosim)."""
    out = {}
    for order in ("op_start", "cal_first", "run_first"):
        out[f"trim_{order}"] = (wd.trim_deck(HEADER, NETLIST, 50.0, 1.2, "x.raw", 768, 224,
                                             TSTEP, 224, order), False)
    out["final"] = (wd.final_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 0, COEF, "x.raw", TSTEP), True)
    out["final_supply_order"] = (wd.final_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 0, COEF, "x.raw",
                                               TSTEP, supply_order=True), True)
    out["final_recal"] = (wd.final_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 0, COEF, "x.raw", TSTEP,
                                        recal_step=wd.RECAL_C0_STEP), True)
    out["recal"] = (wd.recal_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 320, 322, "x.raw", TSTEP), True)
    return out


@pytest.mark.parametrize("kind", sorted(decks()))
def test_options_and_tran_come_from_one_place(kind):
    text, cosim = decks()[kind]
    options = re.findall(r"(?im)^\.options\b.*$", text)
    tran = re.findall(r"(?im)^\.tran\b.*$", text)
    assert options == [wd.options_line(cosim)]
    assert len(tran) == 1
    assert tran[0] == ".tran " + wd.tran_args(TSTEP, tran[0].split()[2])


def test_cosim_lists_match_the_wrapper():
    text = open(os.path.join(ROOT, "rtl", "sactick_cosim.sv")).read()
    din = int(re.search(r"logic\s*\[(\d+):0\]\s*din\s*;", text).group(1)) + 1
    dout = int(re.search(r"output\s+logic\s*\[(\d+):0\]\s*dout", text).group(1)) + 1
    assert len(wd.COSIM_IN) == din
    assert len(wd.COSIM_OUT) == dout
    for kind in ("final", "final_recal", "recal"):
        text, _ = decks()[kind]
        inst = re.search(r"(?m)^acosim \[([^\]]*)\] \[([^\]]*)\]", text)
        assert inst.group(1).split() == wd.COSIM_IN
        assert inst.group(2).split() == [f"o_{d}" for d, _ in wd.COSIM_OUT]


def control(text: str) -> str:
    return text[text.index(".control"):text.index(".endc")]


def test_one_recalibration_control_text():
    """recal_deck and final_deck (with the recalibration) hold recal_control's text verbatim; the
    final deck's recalibration follows its fine tail, and its step control is chgtol_recal's."""
    d = decks()
    _, alters = wd.recal_sources(320 << 8, 322 << 8, 1.2)
    shared = wd.recal_control(1.2, 4, 3.2e-6, alters)
    assert shared in control(d["recal"][0])
    assert f"option chgtol={wd.chgtol_recal():g}" in shared
    fin = control(d["final_recal"][0])
    _, alters = wd.recal_sources(COEF.c0, COEF.c0 + wd.RECAL_C0_STEP, 1.2)
    n_edge = wd.RECAL_N_REF + 1
    m = re.search(rf"(?m)^let tstop = t_from \+ (\S+)$", fin)
    shared = wd.recal_control(1.2, n_edge, float(m.group(1)), alters)
    assert shared in fin
    # after the tail: the fine window first, then the recalibration's setting
    assert fin.index(wd.window_on()) < fin.index("stop when time > $tstops") < fin.index(shared)
    assert fin.count(f"rise={n_edge} td=$&t_from") == 1
    # the first leg ends after the RECAL_N_REF-th full period past the tail, 0.1 us into the next
    # (the tail, FINAL_TAIL = 3.1 us after cal_done, whose edge is clk_out's first, ends 0.9 us
    # before the next rising edge)
    assert wd.FINAL_TAIL == pytest.approx(3.1e-6)
    assert float(m.group(1)) == pytest.approx(0.9e-6 + wd.RECAL_N_REF * 1e-6 + 0.1e-6)


def test_the_final_deck_without_the_recalibration_holds_none_of_it():
    text, _ = decks()["final"]
    for s in ("v(recal_busy)", "option chgtol=" + f"{wd.chgtol_recal():g}", "PWL(0 0 1 0)",
              "alter", "rusage"):
        assert s not in text


@pytest.mark.parametrize("c0,step,flipped", [
    (320 << 8, 512, ["c0_9"]),                                    # bit 9 was 0
    ((323 << 8) + 0x80, 512, ["c0_9", "c0_10"]),                  # 323.5 + 2 = 325.5: a carry
    (1021 << 8, -512, ["c0_9", "c0_10"]),                         # 1021 - 2 = 1019: a borrow
    (320 << 8, 1024, ["c0_10"]),                                  # 320 + 4 = 324
    (1021 << 8, -1024, ["c0_10"]),                                # 1021 - 4 = 1017
])
def test_the_pins_that_step_are_pwl_sources(c0, step, flipped):
    """Only c0's pins whose bit changes, and recal_req, become PWL sources; every other pin is the
    final deck's constant source; the kit devices are the same lines in the same order."""
    coef = sm.Coefficients(0, 0, c0)
    plain = wd.final_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 0, coef, "x.raw", TSTEP)
    rec = wd.final_deck(HEADER, NETLIST, 27.0, 1.2, 1.2, 0, coef, "x.raw", TSTEP, recal_step=step)
    pwl = sorted(ln.split()[0][3:] for ln in rec.splitlines()
                 if ln.startswith("Vp_") and "PWL" in ln)
    assert pwl == sorted(flipped + ["recal_req"])
    assert [ln for ln in plain.splitlines() if re.match(r"(?i)^[xa]", ln)] == \
        [ln for ln in rec.splitlines() if re.match(r"(?i)^[xa]", ln)]
    assert (c0 + step) >> 8 == (c0 >> 8) + step // 256


def test_the_step_goes_down_where_it_would_pass_1023():
    assert wd.RECAL_C0_STEP % 256 == 0
    top = 1023 - wd.RECAL_C0_STEP // 256
    assert wd.recal_c0_step(321) == wd.recal_c0_step(top) == wd.RECAL_C0_STEP
    assert wd.recal_c0_step(top + 1) == -wd.RECAL_C0_STEP
