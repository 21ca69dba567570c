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
