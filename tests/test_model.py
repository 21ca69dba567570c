"""The model of the calibrated output (model/sactick_model.py, accuracy) on ring tables written
here, whose answers follow from the equations."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import sactick_model as sm  # noqa: E402

TEMPS = (-25.0, 0.0, 25.0, 50.0, 85.0, 100.0, 125.0)
SUPPLIES = (1.14, 1.2, 1.26)


def table(f_hrro_of_r, r_of_t, supply_pct_per_v=0.0):
    """fCRO fixed at 8 MHz; R from r_of_t; fHRRO from f_hrro_of_r (Hz); the supply moves fHRRO."""
    pts = {}
    for t in TEMPS:
        for v in SUPPLIES:
            r = r_of_t(t)
            f_h = f_hrro_of_r(r) * (1.0 + supply_pct_per_v / 100.0 * (v - 1.2))
            pts[(t, v)] = sm.RingPoint(f_rro=r * 8e6, f_cro=8e6, f_hrro=f_h, vrail_cal=0.705,
                                       vrail_run=0.707)
    return pts


def test_exact_quadratic_leaves_only_quantisation():
    # fHRRO exactly quadratic in N = 1024 R: the residue term vanishes, and the error is only the
    # count's quantisation, the coefficients' rounding and the integer code (at most half a code,
    # 1/(2*300) = 0.17 %, plus the count's term)
    pts = table(lambda r: (300.0 + 0.002 * (1024 * r - 17500) + 1e-6 * (1024 * r - 17500) ** 2) * 1e6,
                lambda t: 16.8 + 0.008 * (t + 25))
    res = sm.accuracy(pts, TEMPS, SUPPLIES)
    assert res["term_residue_pct"] < 0.01
    assert res["term_divider_pct"] <= 100.0 / (2 * 300) + 1e-6
    assert res["err_k10_pct"] < 0.2
    assert res["err_k6_pct"] >= res["err_k10_1v2_pct"] - 1e-12


def test_supply_moves_the_error_and_trim_is_at_1v2():
    # a 1 %/V supply sensitivity of fHRRO: at 1.26 V the output is about 0.06 % high
    f = lambda r: (310.0 + 0.0 * r) * 1e6  # noqa: E731
    r = lambda t: 16.8 + 0.008 * (t + 25)  # noqa: E731
    flat = sm.accuracy(table(f, r), TEMPS, SUPPLIES)
    moved = sm.accuracy(table(f, r, supply_pct_per_v=1.0), TEMPS, SUPPLIES)
    assert moved["err_k10_1v2_pct"] == pytest.approx(flat["err_k10_1v2_pct"], abs=1e-9)
    assert moved["err_k10_pct"] > flat["err_k10_pct"]


def test_drift_and_s_ratio_follow_their_definitions():
    # fHRRO falls 6 % from -25 to 125 C while R rises 3 %: S = |ln 0.94| / ln 1.03
    r = lambda t: 17.0 * (1.0 + 0.03 * (t + 25) / 150)  # noqa: E731
    f = lambda rr: 330e6 * (1.0 - 0.06 * (rr / 17.0 - 1.0) / 0.03)  # noqa: E731
    res = sm.accuracy(table(f, r), TEMPS, SUPPLIES)
    assert res["s_ratio"] == pytest.approx(abs(np.log(0.94)) / np.log(1.03), rel=1e-9)
    # the code held at its 50 C value (fHRRO 320.1 MHz there: code 320): the output follows
    # fHRRO, 6 % of 330 MHz over code 320 peak to peak
    assert res["drift_pct"] == pytest.approx(0.06 * 330.0 / 320 * 100.0, rel=1e-6)


def test_window_counts_are_the_two_a_window_can_give():
    assert sm.window_counts(17.3, 10) == [17715, 17716]
    assert sm.window_counts(17.3, 6) == [1107 * 16, 1108 * 16]
