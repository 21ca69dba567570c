"""The period-jitter estimate's formulas on known numbers (model/jitter.py); no simulation."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import jitter  # noqa: E402


def test_integrate_is_exact_for_a_flicker_density():
    f = np.geomspace(1e3, 1e9, 61)
    assert jitter.integrate(f, 1.0 / f) == pytest.approx(math.log(1e6), rel=1e-12)


def test_sinc_weight_of_a_white_density_is_half_over_t():
    # int_0^inf (sin(pi f T) / (pi f T))^2 df = 1 / (2 T); the band starts at F_LO, where the
    # weight is 1, and ends at F_HI_RAIL, past which the tail 1 / (2 pi^2 T^2 F_HI) is missing
    t = 1e-6
    grid, h2 = jitter.sinc2_grid(t)
    expected = 1 / (2 * t) - jitter.F_LO - 1 / (2 * math.pi ** 2 * t ** 2 * jitter.F_HI_RAIL)
    assert jitter.integrate(grid, h2) == pytest.approx(expected, rel=2e-3)


def test_rail_jitter_of_a_white_rail():
    # 500 nV/rtHz white, beta 2.5, 0.7 V, 1 us: beta T / V * sqrt(S / (2 T)) = 1.263 ns
    f = np.geomspace(jitter.F_LO, jitter.F_HI_RAIL, 71)
    dens = np.full_like(f, 500e-9)
    expected = 2.5 * 1e-6 / 0.7 * math.sqrt((500e-9) ** 2 * (1 / 2e-6 - jitter.F_LO))
    assert jitter.rail_jitter(f, dens, 2.5, 0.7, 1e-6) == pytest.approx(expected, rel=3e-3)


def test_stage_jitter_sums_six_transitions_and_m_periods():
    # equal slopes: sqrt(6 M) sigma_v / slope
    got = jitter.stage_jitter(1e-3, 1e9, 1e9, 300)
    assert got == pytest.approx(math.sqrt(6 * 300) * 1e-12, rel=1e-12)


def test_ascii_raw_names_with_spaces():
    text = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
            "\t1\tonoise_n.x.nr1_body thermal noise\tvoltage-density\n"
            "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t2e-9\n\t3e-9\n\n"
            " 1\t1e4\n\t4e-9\n\t5e-9\n")
    path = os.path.join(ROOT, "build", "test_jitter_raw.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").write(text)
    d = jitter.read_ascii_raw(path)
    assert list(d["onoise_n.x.nr1_body thermal noise"]) == [2e-9, 4e-9]
    assert list(d["onoise_spectrum"]) == [3e-9, 5e-9]


def test_the_drawn_stage_is_found_in_the_hrro_netlist():
    path = os.path.join(ROOT, "build", "extracted", "hrro.spice")
    if not os.path.exists(path):
        pytest.skip("build/extracted/hrro.spice is missing: make extract")
    st = jitter.hrro_stage(f".include {path}\n")
    assert sorted(t[5] for t in st["stage"]) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert all(t[2].lower() == "n1" for t in st["load"])
    assert 0.5e-15 < st["c_n1"] < 3e-15
