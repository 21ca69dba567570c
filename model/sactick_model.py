"""Sactick's number formats, production trim and calibration arithmetic.

The equations here are the ones the calibration logic (rtl/poly_eval.sv) evaluates, bit for bit,
and the production trim written in the datasheet:

    N   = 1024 * fRRO / fCRO, counted: RRO edges while the CRO counts 2^k, times 2^(10-k)
    M'  = c2 * N^2 + c1 * N + c0          (c2 LSB 2^-40, c1 LSB 2^-24, c0 LSB 2^-8)
    M   = round(M'),  clamped to 128..1023, cal_fault where it had to be clamped
    f_out = f_HRRO / M

Production trim (reference paper, section III-C, equations (6) and (7)): at three temperatures
the exact quadratic through (N_i, f_HRRO,i / 1 MHz) gives the real coefficients, which are then
quantised to the pin formats. A fit whose coefficients overflow their 32-bit pins is an error,
never a wrap.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

F_TARGET_HZ = 1.0e6
C2_FRAC, C1_FRAC, C0_FRAC = 40, 24, 8   # fraction bits of the three coefficient pins
PIN_BITS = 32
N_BITS = 16
N_MIN = 2048                            # below this the RRO count is absurd: cal_fault
CODE_MIN, CODE_MAX = 128, 1023


class TrimRangeError(ValueError):
    """A fitted coefficient does not fit its two's complement pin."""


@dataclass(frozen=True)
class Coefficients:
    c2: int
    c1: int
    c0: int

    def real(self) -> tuple[float, float, float]:
        return (self.c2 / 2.0**C2_FRAC, self.c1 / 2.0**C1_FRAC, self.c0 / 2.0**C0_FRAC)


def n_from_count(count: int, k: int) -> tuple[int, bool]:
    """N on the k = 10 scale from an RRO count over 2^k CRO cycles; returns (N, fault)."""
    if k not in (6, 10):
        raise ValueError(f"k must be 6 or 10, not {k}")
    n = count << (10 - k)
    if n >= 1 << N_BITS:
        return (1 << N_BITS) - 1, True
    return n, n < N_MIN


def n_from_ratio(ratio: float) -> int:
    """What a k = 10 count gives, within one count, for a frequency ratio fRRO / fCRO."""
    return int(round(1024.0 * ratio))


def fit_quadratic(n: list[float], m: list[float]) -> tuple[float, float, float]:
    """The exact quadratic m = a2 n^2 + a1 n + a0 through three points."""
    if len(n) != 3 or len(m) != 3:
        raise ValueError("the trim fits exactly three points")
    if len(set(n)) != 3:
        raise ValueError(f"the trim's three counts must differ, got {n}")
    # Centred on the middle count for conditioning, then expanded back.
    n0 = float(n[1])
    x = np.array(n, dtype=float) - n0
    b2, b1, b0 = np.linalg.solve(np.vander(x, 3), np.array(m, dtype=float))
    return b2, b1 - 2.0 * b2 * n0, b0 - b1 * n0 + b2 * n0 * n0


def quantise(a2: float, a1: float, a0: float) -> Coefficients:
    """Round the real coefficients to the pin formats; raise TrimRangeError on overflow."""
    lo, hi = -(1 << (PIN_BITS - 1)), (1 << (PIN_BITS - 1)) - 1
    raw = []
    for name, value, frac in (("c2", a2, C2_FRAC), ("c1", a1, C1_FRAC), ("c0", a0, C0_FRAC)):
        q = int(round(value * 2.0**frac))
        if not lo <= q <= hi:
            raise TrimRangeError(f"{name} = {value:.6g} needs {q}, outside the 32-bit pin")
        raw.append(q)
    return Coefficients(*raw)


def poly_eval(coef: Coefficients, n: int) -> tuple[int, bool]:
    """The logic's arithmetic, bit for bit: returns (code, clamped)."""
    acc1 = coef.c2 * n + (coef.c1 << 16)           # LSB 2^-40
    acc2 = acc1 * n + (coef.c0 << 32)              # LSB 2^-40
    mq = acc2 >> 32                                # floor; LSB 2^-8
    m = (mq + 128) >> 8                            # round half up
    if m < CODE_MIN:
        return CODE_MIN, True
    if m > CODE_MAX:
        return CODE_MAX, True
    return m, False


def trim(n: list[int], f_hrro_hz: list[float]) -> Coefficients:
    """Production trim: counts and HRRO frequencies at the three trim temperatures."""
    return quantise(*fit_quadratic(list(map(float, n)), [f / F_TARGET_HZ for f in f_hrro_hz]))


def output_error_pct(f_hrro_hz: float, code: int) -> float:
    """Signed error of the output frequency from 1 MHz, in percent."""
    return (f_hrro_hz / code / F_TARGET_HZ - 1.0) * 100.0


# ---- The model of the calibrated output on a ring table (the model bench, benches/model.py) ----
#
# Each point of the table holds the rings' frequencies at one temperature and supply: fRRO and
# fCRO at the calibration-mode rail, fHRRO at the run-mode rail. From them:
#
#   R        = fRRO / fCRO
#   count    = floor(2^k R + phi), phi in [0, 1): the RRO edges a window of 2^k CRO periods holds,
#              so either floor(2^k R) or one more; N = count * 2^(10 - k)
#   trim     : the exact quadratic through (round(1024 R_i), fHRRO_i / 1 MHz) at -25, 50, 125 C,
#              1.2 V, quantised to the pins (production reads a k = 10 count)
#   code     = poly_eval(coefficients, N)           (the logic's arithmetic, bit for bit)
#   f_out    = fHRRO / code
# and the error's terms, each relative to the ideal code fHRRO / 1 MHz:
#   residue  : the real quadratic at the exact 1024 R against fHRRO / 1 MHz
#   count    : the real quadratic at the counted N against it at 1024 R
#   coef     : the quantised coefficients against the real ones, at the counted N
#   divider  : the integer code against the quantised quadratic's real value M'

TRIM_TEMPS = (-25.0, 50.0, 125.0)
TRIM_VDD = 1.2


@dataclass(frozen=True)
class RingPoint:
    f_rro: float
    f_cro: float
    f_hrro: float
    vrail_cal: float
    vrail_run: float

    @property
    def r(self) -> float:
        return self.f_rro / self.f_cro


def window_counts(ratio: float, k: int) -> list[int]:
    """Both N (k = 10 scale) that a count window of 2^k CRO periods can give for a ratio."""
    lo = int(np.floor(ratio * 2**k))
    return [lo << (10 - k), (lo + 1) << (10 - k)]


def poly_real(a: tuple[float, float, float], n: float) -> float:
    return (a[0] * n + a[1]) * n + a[2]


def accuracy(pts: dict, temps, supplies) -> dict:
    """The calibrated output's error over a ring table: pts[(temp, vdd)] = RingPoint."""
    n_i = [n_from_ratio(pts[(t, TRIM_VDD)].r) for t in TRIM_TEMPS]
    m_i = [pts[(t, TRIM_VDD)].f_hrro / F_TARGET_HZ for t in TRIM_TEMPS]
    a = fit_quadratic([float(n) for n in n_i], m_i)
    coef = quantise(*a)
    aq = coef.real()
    out = {"coef": coef, "curves": [], "err_k10_pct": 0.0, "err_k10_1v2_pct": 0.0,
           "err_k6_pct": 0.0, "err_k6_1v2_pct": 0.0, "term_residue_pct": 0.0,
           "term_count_k10_pct": 0.0, "term_count_k6_pct": 0.0, "term_coef_pct": 0.0,
           "term_divider_pct": 0.0}
    code50, _ = poly_eval(coef, n_from_ratio(pts[(50.0, TRIM_VDD)].r))
    drift = {t: (pts[(t, TRIM_VDD)].f_hrro / code50 / F_TARGET_HZ - 1.0) * 100.0 for t in temps}
    out["drift_pct"] = max(drift.values()) - min(drift.values())
    for t in temps:
        for v in supplies:
            p = pts[(t, v)]
            m_ideal = p.f_hrro / F_TARGET_HZ
            residue = (poly_real(a, 1024.0 * p.r) / m_ideal - 1.0) * 100.0
            out["term_residue_pct"] = max(out["term_residue_pct"], abs(residue))
            for k in (10, 6):
                row = [t, v, k]
                for n in window_counts(p.r, k):
                    code, _ = poly_eval(coef, n)
                    err = output_error_pct(p.f_hrro, code)
                    row += [n, code, f"{err:.5f}"]
                    key = f"err_k{k}_pct"
                    out[key] = max(out[key], abs(err))
                    if v == TRIM_VDD:
                        out[f"err_k{k}_1v2_pct"] = max(out[f"err_k{k}_1v2_pct"], abs(err))
                    count = abs(poly_real(a, n) / poly_real(a, 1024.0 * p.r) - 1.0) * 100.0
                    out[f"term_count_k{k}_pct"] = max(out[f"term_count_k{k}_pct"], count)
                    mq = poly_real(aq, n)
                    out["term_coef_pct"] = max(out["term_coef_pct"],
                                               abs(mq / poly_real(a, n) - 1.0) * 100.0)
                    out["term_divider_pct"] = max(out["term_divider_pct"],
                                                  abs(code / mq - 1.0) * 100.0)
                row += [f"{residue:.5f}", f"{drift[t]:.5f}" if v == TRIM_VDD else ""]
                out["curves"].append(row)
    # design review R6: S = |delta ln fHRRO| / |delta ln R| over -25..125 C at 1.2 V (the CRO is
    # sized for S <= 2); and its largest value between neighbouring temperatures, which sets the
    # count's term locally
    def s_between(t0: float, t1: float) -> float:
        p0, p1 = pts[(t0, TRIM_VDD)], pts[(t1, TRIM_VDD)]
        return abs(np.log(p1.f_hrro / p0.f_hrro) / np.log(p1.r / p0.r))
    out["s_ratio"] = s_between(temps[0], temps[-1])
    out["s_ratio_local"] = max(s_between(t0, t1) for t0, t1 in zip(temps[:-1], temps[1:]))
    return out
