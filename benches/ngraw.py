"""Reading ngspice's binary raw files and measuring clocks in them, for Sactick's bench scripts."""
from __future__ import annotations

import numpy as np


def read_raw(path: str) -> dict[str, np.ndarray]:
    """The vectors of the last plot of a binary raw file (real data), by lower-case name."""
    with open(path, "rb") as f:
        blob = f.read()
    plots = {}
    pos = 0
    while pos < len(blob):
        end = blob.index(b"Binary:\n", pos)
        header = blob[pos:end].decode("latin-1").splitlines()
        pos = end + len(b"Binary:\n")
        nvars = npoints = None
        names: list[str] = []
        flags = ""
        in_vars = False
        for line in header:
            if line.startswith("Flags:"):
                flags = line.split(":", 1)[1].strip()
            elif line.startswith("No. Variables:"):
                nvars = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                npoints = int(line.split(":", 1)[1])
            elif line.startswith("Variables:"):
                in_vars = True
            elif in_vars and line.strip():
                names.append(line.split()[1].lower())
        if nvars is None or npoints is None or len(names) != nvars:
            raise ValueError(f"{path}: unreadable raw header")
        if "complex" in flags:
            raise ValueError(f"{path}: complex data is not read here")
        size = nvars * npoints * 8
        data = np.frombuffer(blob[pos:pos + size], dtype="<f8")
        if data.size != nvars * npoints:
            raise ValueError(f"{path}: raw file is cut short")
        data = data.reshape(npoints, nvars)
        plots = {name: data[:, i].copy() for i, name in enumerate(names)}
        pos += size
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots


def rising_edges(t: np.ndarray, v: np.ndarray, level: float,
                 t0: float = -np.inf, t1: float = np.inf) -> np.ndarray:
    """Times at which v rises through level, linearly interpolated, within [t0, t1]."""
    above = v >= level
    i = np.nonzero(~above[:-1] & above[1:])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc[(tc >= t0) & (tc <= t1)]


def falling_edges(t: np.ndarray, v: np.ndarray, level: float,
                  t0: float = -np.inf, t1: float = np.inf) -> np.ndarray:
    return rising_edges(t, -v, -level, t0, t1)


def frequency(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float,
              min_periods: int = 4) -> float:
    """Mean frequency over the whole periods between t0 and t1; raises if too few."""
    e = rising_edges(t, v, level, t0, t1)
    if len(e) < min_periods + 1:
        raise ValueError(f"only {len(e)} rising edges between {t0:.4g} and {t1:.4g} s")
    return (len(e) - 1) / (e[-1] - e[0])


def mean_over(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """Time average of v over [t0, t1] (trapezoidal on the simulator's own points)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise ValueError(f"no points between {t0:.4g} and {t1:.4g} s")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
