"""The production trim's fit and the coefficient formats (model/sactick_model.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import sactick_model as sm  # noqa: E402


def test_fit_reproduces_a_quadratic():
    # A map of the size the rings give: M near 300 at N near 16384, with curvature.
    a2, a1, a0 = 2.0e-6, -0.05, 1000.0
    n = [15800.0, 16400.0, 17100.0]
    m = [a2 * x * x + a1 * x + a0 for x in n]
    b2, b1, b0 = sm.fit_quadratic(n, m)
    assert b2 == pytest.approx(a2, rel=1e-9)
    assert b1 == pytest.approx(a1, rel=1e-9)
    assert b0 == pytest.approx(a0, rel=1e-9)


def test_trim_then_logic_arithmetic_lands_on_the_trim_points():
    n = [15800, 16400, 17100]
    f = [290e6, 300e6, 312e6]
    coef = sm.trim(n, f)
    for ni, fi in zip(n, f):
        code, clamped = sm.poly_eval(coef, ni)
        assert not clamped
        assert code == round(fi / 1e6)


def test_quantisation_error_is_within_the_budget():
    # Coefficient rounding <= 0.02 % of M (architecture, error budget) across the count range.
    n = [15000.0, 16384.0, 18000.0]
    m = [250.0, 300.0, 380.0]
    real = sm.fit_quadratic(n, m)
    coef = sm.quantise(*real)
    q2, q1, q0 = coef.real()
    for x in np.linspace(15000, 18000, 31):
        exact = real[0] * x * x + real[1] * x + real[2]
        quant = q2 * x * x + q1 * x + q0
        assert abs(quant - exact) / exact < 2e-4


def test_overflowing_coefficient_is_an_error_not_a_wrap():
    with pytest.raises(sm.TrimRangeError):
        sm.quantise(3.0e-3, 0.0, 300.0)      # c2 needs 3e-3 * 2^40 > 2^31
    with pytest.raises(sm.TrimRangeError):
        sm.quantise(0.0, 200.0, 300.0)       # c1 needs 200 * 2^24 > 2^31
    with pytest.raises(sm.TrimRangeError):
        sm.quantise(0.0, 0.0, -9.0e6)        # c0 needs -9e6 * 2^8 < -2^31


def test_three_equal_counts_cannot_be_fitted():
    with pytest.raises(ValueError):
        sm.fit_quadratic([16000.0, 16000.0, 16100.0], [300.0, 301.0, 302.0])


def test_logic_arithmetic_rounds_and_clamps():
    # c0 alone: M' = c0 exactly; half rounds up.
    assert sm.poly_eval(sm.Coefficients(0, 0, 300 * 256 + 127), 16384) == (300, False)
    assert sm.poly_eval(sm.Coefficients(0, 0, 300 * 256 + 128), 16384) == (301, False)
    assert sm.poly_eval(sm.Coefficients(0, 0, 100 * 256), 16384) == (128, True)
    assert sm.poly_eval(sm.Coefficients(0, 0, 2000 * 256), 16384) == (1023, True)
    assert sm.poly_eval(sm.Coefficients(0, 0, -5 * 256), 16384) == (128, True)


def test_logic_arithmetic_matches_real_numbers():
    rng = np.random.default_rng(7)
    for _ in range(200):
        c2 = int(rng.integers(-2**31, 2**31 - 1))
        c1 = int(rng.integers(-2**31, 2**31 - 1))
        c0 = int(rng.integers(-2**31, 2**31 - 1))
        n = int(rng.integers(2048, 65536))
        coef = sm.Coefficients(c2, c1, c0)
        q2, q1, q0 = coef.real()
        exact = q2 * n * n + q1 * n + q0
        code, clamped = sm.poly_eval(coef, n)
        if 128 <= exact <= 1023 and abs(exact - round(exact) - 0.5) > 1e-6:
            assert code == int(np.floor(exact + 0.5)) and not clamped


def test_count_scaling_and_range():
    assert sm.n_from_count(1024, 6) == (16384, False)
    assert sm.n_from_count(16384, 10) == (16384, False)
    assert sm.n_from_count(4096, 6) == (65535, True)     # overflows 16 bits after the shift
    assert sm.n_from_count(100, 6) == (1600, True)       # a dead or absurd RRO
    with pytest.raises(ValueError):
        sm.n_from_count(100, 8)
