#!/usr/bin/env python3
"""jitter: an ESTIMATE of clk_out's rms period jitter from .noise of one HRRO stage and of the rail.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from small-signal .noise at fixed operating points, never a measured jitter.

One ngspice session (one thread, the default sparse solver: KLU breaks .noise) holds two
circuits: jitter.sp (parts A and C, and the .control part of the session) and ring.cir (part B,
loaded with `source` so that its transients carry the ring alone):
  A  rail: bias and regulator (schematics) at the corner's VDDA, sense input on the rail, loaded
     by a noiseless resistor that draws the HRRO's measured mean current (part B); .op gives the
     rail voltage, .noise of v(vrail) gives S_vrail(f) with every device's contribution listed.
  B  ring: the drawn HRRO (extracted) with its level shifter and a kit buffer behind it, on the
     rail voltage of part A through 100 ohm and the regulator's 2.4 pF cmim; its enable rises
     after the operating point (a 1.2 V edge through 1 kohm; the product ties it to the rail,
     where the operating point is the ring's metastable point and a transient never leaves it).
     Three transients of 12 ns (5 ps steps) at the rail and at the rail +- 2 % give f_hrro, the
     mean rail current, beta_H = dln f / dln V and the slope dV/dt of the stage's output n1
     where it crosses the trip voltage.
  C  stage: the HRRO's stage 1 (inverter n0 -> n1), its two devices copied from the extracted
     netlist with their junction areas, loaded by the next stage's two devices (gate n1) and the
     extracted wire capacitance of n1 and n2, on a supply at the rail voltage of part A. A DC
     sweep of its input finds the trip voltage (v(n1) = v(n0)); the input is held there, .noise of
     v(n1) gives the stage's output noise, and an AC probe current gives the node's capacitance
     and resistance (Y = 1/Z = G + j 2 pi f C).

The estimate (every term printed by main()):

  1. Stage part, after McNeill, "Jitter in ring oscillators", IEEE JSSC 32(6), 1997, and
     Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC
     34(6), 1999: each transition of a ring node moves in time by the node's noise voltage over
     its slope at the trip point, dt = sigma_v / (dV/dt). sigma_v is the integral of the stage's
     output noise density at the trip point, sigma_v^2 = int S_n1(f) df over F_LO..F_HI_STAGE
     (the stage's own output pole bounds it). A period of the h = 3 stage ring holds 2h = 6
     transitions, each with its own independent error, taken with the rising and falling slopes
     of n1 three times each (the NAND stage taken like the inverters):
         sigma_T,hrro^2 = 3 (sigma_v / slope_rise)^2 + 3 (sigma_v / slope_fall)^2
     The check beside it: the node's kT/C, sigma_v,kTC = sqrt(k T / C_n1), over the same slopes.
  2. clk_out's period is M HRRO periods; independent errors accumulate as sqrt(M):
         sigma_T,stage = sqrt(M) sigma_T,hrro
  3. Rail part: a slow rail change v moves the HRRO's frequency by df/f = beta_H v / V_rail.
     Counting M cycles, the period's error is the integral of that over the period,
         dT = -(beta_H / V_rail) int_t^(t+T_out) v(s) ds,
     a moving average of v over T_out; its transfer is |H(f)| = |sin(pi f T_out)| / (pi f T_out)
     (the rectangular window's Fourier transform, = |2 sin(pi f T)| / (2 pi f T)), so
         sigma_T,rail^2 = int S_vrail(f) (beta_H T_out / V_rail)^2 |H(f)|^2 df,  F_LO..F_HI_RAIL.
  4. jitter = sqrt(sigma_T,stage^2 + sigma_T,rail^2).

Band: F_LO = 1 kHz (periods compared over about 1 ms; below it the rail's flicker noise is drift,
not jitter); the stage to 100 GHz, the rail to 10 GHz. The grid has 10 points a decade.

What it leaves out: the stage's noise is taken at the trip point for as long as its pole allows
(the integral) and not only for the transition's passage (an upper bound, see the kT/C check);
the NAND stage's own noise and slopes; flicker noise of the stage (inside its integral, treated
as white: accumulated as sqrt(M) although it is correlated); noise of the level shifter, the kit
buffers and the divider logic after the HRRO; the rail noise of the rings' own current pulses;
the supply's (VDDA) noise; any correlation between stage and rail parts; cyclostationary
weighting (Hajimiri's impulse sensitivity function) beyond the slope at the trip point.

Figures (python3 model/jitter.py --corner C, kit corner headers written by corner_header(), bias
and ldo schematic, HRRO and level shifter from build/extracted; 2026-12-24), all estimates:
  corner              tt      ss_cold   ff_hot
  jitter_ns           1.32    1.30      1.05
  jitter_stage_ns     0.159   0.122     0.190   (kT/C check 0.032, 0.024, 0.041)
  jitter_rail_ns      1.31    1.29      1.03
  sigma_v_stage_mv    4.87    4.99      4.81    (kT/C 0.98, 0.97, 1.05: C_n1 4.3, 3.6, 5.0 fF)
  slope_v_per_ns      1.51    2.02      1.24
  f_hrro_mhz, M       323, 323  332, 332  351, 351
  beta_h              2.51    2.96      1.61
  v_rail_v            0.707   0.776     0.663
  S_vrail at 1 MHz    449     404       520 nV/rtHz (2.0, 1.8, 2.4 uV/rtHz at 1 kHz)
  rppd share          19.6 %  20.0 %    18.8 % of the rail's weighted variance (rppd_noise = 1)
  wall, one core      6.7 s   6.2 s     6.9 s
The rail makes the estimate: its largest contributors are the bias mirror's PMOS (xbias.xmp2,
43 %, mostly flicker), the reference copy's mirror PMOS (xldo.xmr1, 16 %) and the bias resistor
Rs (xbias.xrs, 15 %). The stage part holds the integral at the trip point, which exceeds kT/C by
the stage's own gain (sigma_v^2 / (kT/C) = 25 at tt): the node rests at the trip point for only
a transition, so the stage figure is an upper bound and the kT/C figure a lower one.

Use from the model bench:  estimate(header, netlist, folder, m=None, beta_h=None) -> dict
Standalone (designing):     python3 model/jitter.py [--corner tt|ss_cold|ff_hot|...] [--temp C]
"""
from __future__ import annotations

import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402  (starting and checking ngspice: one check for every bench)

K_B = 1.380649e-23          # J/K
F_OUT = 1e6                 # clk_out, Hz
F_LO = 1e3                  # lowest frequency of both integrals, Hz
F_HI_STAGE = 100e9          # the stage's integral ends here (its pole is far below)
F_HI_RAIL = 10e9            # the rail's
PTS_DEC = 10                # .noise points a decade
R_RING_SRC = 100.0          # part B: source resistance of the ring's rail (ohm)
DV_BETA = 0.02              # part B: rail steps of +-2 % for beta_H
T_RING = 12e-9              # part B: transient length; the first T_SKIP is start-up
T_SKIP = 1.5e-9
T_STEP_RING = 5e-12         # part B: maximum time step (the slope is read from it)
R_LOAD_GUESS = 100e3        # part A: first load, before the ring's current is known


def log(msg: str) -> None:
    print(f"[jitter] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- the drawn HRRO's stage

def absolute_paths(text: str, base: str) -> str:
    """The text with each relative path of an .include or .lib line made absolute from base (the
    folder the texts were written for), so the deck runs from any folder."""
    def fix(m: re.Match) -> str:
        path = m.group(3)
        if os.path.isabs(path) or not os.path.exists(os.path.join(base, path)):
            return m.group(0)
        return m.group(1) + m.group(2) + os.path.abspath(os.path.join(base, path)) + m.group(2)
    return re.sub(r"(?im)^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)\2", fix, text)


def _expand(text: str, depth: int = 0) -> str:
    """The netlist text with its .include files read in (for finding the hrro subcircuit)."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        if m and depth < 3 and os.path.exists(m.group(1)):
            out.append(_expand(open(m.group(1)).read(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def hrro_stage(netlist: str) -> dict:
    """From the hrro subcircuit in the netlist (the drawn cell's extraction): the devices of stage 1
    (drain or source on n1), of its load (gate on n1), and the wire capacitance on n1 and on n2
    (every capacitor on the node, coupling to other nets counted as to ground)."""
    text = _expand(netlist)
    m = re.search(r"(?ims)^\s*\.subckt\s+hrro\b(.*?)^\s*\.ends", text)
    if not m:
        raise SystemExit("jitter: no .subckt hrro in the netlist")
    body = []
    for line in m.group(1).splitlines()[1:]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            body.append(line.strip())
    stage, load, cap = [], [], {"n1": 0.0, "n2": 0.0}
    for line in body:
        tok = line.split()
        if tok[0][0].lower() == "x" and len(tok) > 5 and "mos" in tok[5]:
            d, g, s, b = (t.lower() for t in tok[1:5])
            if "n1" in (d, s):
                stage.append(tok)
            elif g == "n1":
                load.append(tok)
        elif tok[0][0].lower() == "c" and len(tok) >= 4:
            value = spice_number(tok[3])
            for node in cap:
                if node in (tok[1].lower(), tok[2].lower()):
                    cap[node] += value
    if len(stage) != 2 or len(load) != 2:
        raise SystemExit(f"jitter: expected 2 stage and 2 load devices on n1 in hrro, found "
                         f"{len(stage)} and {len(load)}")
    return {"stage": stage, "load": load, "c_n1": cap["n1"], "c_n2": cap["n2"]}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not m:
        raise ValueError(f"jitter: unreadable number {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def _device_line(tok: list[str], name: str, nodes: dict[str, str]) -> str:
    pins = [nodes[t.lower()] for t in tok[1:5]]
    return " ".join([name] + pins + tok[5:])


# ---------------------------------------------------------------- the deck

def ring_deck(header: str, netlist: str) -> str:
    """Part B, a circuit of its own that the session loads with `source` (so the transients
    carry only the ring): the drawn HRRO with its level shifter, whose clock driver carries the
    HRRO clock's pins and wire as capacitance (benches/clk_loads.inc, clk_cap_hrro), the rail (altered to part A's rail voltage) through R_RING_SRC with the
    regulator's 2.4 pF cmim (its CL). The product ties the HRRO's enable to the rail, where the
    ring's operating point is its metastable point; here the enable rises after the operating
    point, a 1.2 V edge of 30 ps through 1 kohm, and releases one edge, as in spice/hrro.sp."""
    return f"""* jitter, part B: the HRRO on the rail (model/jitter.py)
{header}
{netlist}
Vring rsrc 0 dc 0.7
Rring rsrc rr {R_RING_SRC:g}
Xcl rr 0 cap_cmim w=40u l=40u
Ven en_s 0 pwl(0 0 100p 0 130p {{vdd}})
Ren en_s en_h 1k
Vdd_b vddb 0 dc {{vdd}}
Vdd_d vddd 0 dc {{dvdd}}
Xh rr 0 en_h hrro_o hrro
Xw_h hrro_o 0 cparasitic c=2f
Xls rr vddb vddd 0 hrro_o clk_h lvlshift
.include {os.path.join(ROOT, 'benches', 'clk_loads.inc')}
Xck clk_h 0 clk_cap_hrro
.end
"""


def noise_deck(header: str, netlist: str, stage: dict, beta_runs: bool) -> str:
    """Parts A (rail) and C (stage) in one circuit, and the .control part of the whole session:
    it loads part B (ring.cir) as a second circuit and switches between the two (setcirc: the
    newest circuit is 1). It writes ascii files ring_*.txt, stage_noise.raw, stage_ac.txt and
    rail_noise.raw, and echoes the rail and trip voltages."""
    nodes = {"n0": "sin", "n1": "sn1", "n2": "sn2", "vrail": "vst", "vss": "0"}
    dev = [_device_line(t, f"XS{i}", nodes) for i, t in enumerate(stage["stage"])]
    dev += [_device_line(t, f"XL{i}", nodes) for i, t in enumerate(stage["load"])]
    betas = ("lo", "hi") if beta_runs else ()
    ring_runs = "".join(f"""alter vring dc = $vr_{k}
tran {T_STEP_RING} {T_RING} 0 {T_STEP_RING}
wrdata ring_{k}.txt v(xh.n1) v(rr) i(vring)
""" for k in betas)
    tran = f"tran {T_STEP_RING} {T_RING} 0 {T_STEP_RING}"
    return f"""* jitter: period-jitter estimate from .noise (model/jitter.py), parts A rail and C stage
{header}
{netlist}
* ---- A: rail. Bias and regulator at the corner's VDDA, sense on the rail (as in
* spice/sactick_analog.sp, with its wire loads); the run-mode load is a noiseless resistor that draws
* the HRRO's mean current (part B measures it; the HRRO's own noise is part C's)
Vdda vdda 0 dc {{vdd}} ac 1
Xbias vdda 0 pbias pcas bias
Xldo vdda 0 pbias pcas vrail vrail ldo
Xw_pb pbias 0 cparasitic c=10f
Xw_pc pcas 0 cparasitic c=10f
Xw_rail vrail 0 cparasitic c=10f
Rload vrail 0 {R_LOAD_GUESS:g} noisy=0
* ---- C: stage. The HRRO's stage 1 (output n1) and its load, the next stage (gate n1), copied
* from the drawn cell's extraction; the wire capacitance of n1 and n2 from the same netlist
Vst vst 0 dc 0.7
Vin sin 0 dc 0.35 ac 1
{chr(10).join(dev)}
Cw_n1 sn1 0 {stage['c_n1']:.6g}
Cw_n2 sn2 0 {stage['c_n2']:.6g}
* AC probe of n1 (zero DC): Y(n1) = G + j w C for the node's capacitance and resistance
Iprobe 0 sn1 dc 0 ac 0
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
* A: rail voltage at the first load
op
let vr0 = v(vrail)
set vr0 = "$&vr0"
echo "rail_first = $vr0"
* B: the ring on that rail: mean current, frequency, slopes
source ring.cir
alter vring dc = $vr0
{tran}
wrdata ring_nom.txt v(xh.n1) v(rr) i(vring)
meas tran iring avg i(vring) from={T_SKIP} to={T_RING}
let rl = $vr0 / abs(iring)
set rl = "$&rl"
echo "r_load = $rl"
rusage time
* A again, loaded by the ring's mean current
setcirc 2
alter rload = $rl
op
let vr = v(vrail)
set vr = "$&vr"
echo "rail = $vr"
let vr_lo = vr * {1 - DV_BETA}
let vr_hi = vr * {1 + DV_BETA}
set vr_lo = "$&vr_lo"
set vr_hi = "$&vr_hi"
* B at the rail -+ {DV_BETA * 100:g} % for beta_H
setcirc 1
{ring_runs}rusage time
* C: the stage on the rail: trip voltage from a DC sweep, then .noise and AC at the trip point
setcirc 2
alter vst dc = $vr
dc vin 0 $vr 1m
let dvt = v(sn1) - v(sin)
meas dc vtrip find v(sin) when dvt=0
echo "vtrip = $&vtrip"
alter vin dc = $&vtrip
noise v(sn1) vin dec {PTS_DEC} {F_LO:g} {F_HI_STAGE:g}
setplot previous
write stage_noise.raw all
alter vin ac = 0
alter iprobe ac = 1
ac dec {PTS_DEC} {F_LO:g} {F_HI_STAGE:g}
wrdata stage_ac.txt real(v(sn1)) imag(v(sn1))
alter iprobe ac = 0
rusage time
* A: rail noise with every device's contribution
noise v(vrail) vdda dec {PTS_DEC} {F_LO:g} {F_HI_RAIL:g} 1
setplot previous
write rail_noise.raw all
rusage time
.endc
.end
"""


# ---------------------------------------------------------------- reading results

def read_ascii_raw(path: str) -> dict[str, np.ndarray]:
    """The real vectors of an ascii raw file with one plot; names may hold spaces."""
    text = open(path).read()
    head, values = text.split("Values:", 1)
    names, in_vars = [], False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            tok = line.split("\t")
            names.append(tok[2].strip() if len(tok) >= 4 else line.split()[1])
    n = len(names)
    tok = values.split()
    rows = len(tok) // (n + 1)
    data = np.array(tok[:rows * (n + 1)], dtype=float).reshape(rows, n + 1)[:, 1:]
    return {name: data[:, i] for i, name in enumerate(names)}


def read_wrdata(path: str) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    lines = open(path).read().splitlines()
    names = lines[0].split()
    data = np.array([ln.split() for ln in lines[1:] if ln.strip()], dtype=float)
    return {name: data[:, i] for i, name in enumerate(names)}


def echoed(log_text: str, name: str) -> float:
    m = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log_text)
    if not m:
        raise SystemExit(f"jitter: ngspice printed no {name}")
    return float(m[-1])


def integrate(f: np.ndarray, s: np.ndarray) -> float:
    """Integral of a density given on a log grid (trapezoids in log f, so a 1/f density is exact
    between points)."""
    return float(np.trapezoid(s * f, np.log(f)))


def ring_figures(path: str, vtrip: float) -> dict:
    """Frequency, mean rail and current, and n1's slopes at the trip voltage, after start-up."""
    d = read_wrdata(path)
    t, v = d["time"], d["v(xh.n1)"]
    keep = t >= T_SKIP
    t, v, rr, i = t[keep], v[keep], d["v(rr)"][keep], d["i(vring)"][keep]
    up, dn, s_up, s_dn = [], [], [], []
    for k in range(len(t) - 1):
        a, b = v[k] - vtrip, v[k + 1] - vtrip
        if a < 0 <= b or a >= 0 > b:
            tc = t[k] + (t[k + 1] - t[k]) * a / (a - b)
            slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
            (up if b >= 0 else dn).append(tc)
            (s_up if b >= 0 else s_dn).append(abs(slope))
    if len(up) < 3 or len(dn) < 2:
        raise SystemExit(f"jitter: the HRRO did not run in {path} ({len(up)} rising edges)")
    period = (up[-1] - up[0]) / (len(up) - 1)
    # mean rail and current over whole periods
    w = (t >= up[0]) & (t <= up[-1])
    tw = t[w]
    fig = {"f_hz": 1.0 / period, "v_rail": float(np.trapezoid(rr[w], tw) / (tw[-1] - tw[0])),
           "slope_rise": float(np.mean(s_up)), "slope_fall": float(np.mean(s_dn)),
           "i_mean": float(abs(np.trapezoid(i[w], tw) / (tw[-1] - tw[0])))}
    return fig


def sinc2_grid(t_out: float) -> tuple[np.ndarray, np.ndarray]:
    """A frequency grid F_LO..F_HI_RAIL and |H(f)|^2 = (sin(pi f T) / (pi f T))^2 on it. Below
    50 / T the grid steps at most 1 / (20 T), so the sinc's ripple is resolved; above it, where
    |H|^2 holds less than 1 % of the weight, the ripple is replaced by its mean 1 / (2 (pi f T)^2)."""
    f_knee = 50.0 / t_out
    n_low = int(math.log(f_knee / F_LO) * 20 * f_knee * t_out) + 2
    low = np.geomspace(F_LO, f_knee, n_low)
    high = np.geomspace(f_knee, F_HI_RAIL, 400)[1:]
    x_low, x_high = math.pi * low * t_out, math.pi * high * t_out
    return (np.concatenate([low, high]),
            np.concatenate([(np.sin(x_low) / x_low) ** 2, 0.5 / x_high ** 2]))


def split_contributions(noise: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Each device's total output density (V/rtHz) from a .noise run with a summary: a device's
    total is a name that others extend with _<source>."""
    names = [n for n in noise if n.startswith("onoise_") and n != "onoise_spectrum"]
    return {n: noise[n] for n in names
            if any(o.startswith(n + "_") for o in names)}


# ---------------------------------------------------------------- the formulas

def hrro_period_jitter(sigma_v: float, slope_rise: float, slope_fall: float, h: int = 3) -> float:
    """rms jitter of one HRRO period (s): 2h independent transitions, h rising and h falling,
    each moved by sigma_v / slope (McNeill 1997; Hajimiri, Limotyrakis and Lee 1999)."""
    return math.sqrt(h * (sigma_v / slope_rise) ** 2 + h * (sigma_v / slope_fall) ** 2)


def stage_jitter(sigma_v: float, slope_rise: float, slope_fall: float, m: float,
                 h: int = 3) -> float:
    """rms period jitter of clk_out (s) from the stages: M independent HRRO periods, sqrt(M)."""
    return math.sqrt(m) * hrro_period_jitter(sigma_v, slope_rise, slope_fall, h)


def weighted_variance(f: np.ndarray, dens: np.ndarray, grid: np.ndarray, h2: np.ndarray) -> float:
    """int S(f) |H(f)|^2 df (V^2): S = dens^2 (dens in V/rtHz on the .noise grid f), interpolated
    log-log onto the grid that carries |H|^2."""
    s = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(dens, 1e-30) ** 2)))
    return integrate(grid, s * h2)


def rail_jitter(f: np.ndarray, dens: np.ndarray, beta_h: float, v_rail: float,
                t_out: float) -> float:
    """rms period jitter of clk_out (s) from the rail's noise density dens (V/rtHz) on f:
    sigma_T^2 = int S_vrail(f) (beta_H T_out / V_rail)^2 |H(f)|^2 df,
    |H(f)| = |sin(pi f T_out)| / (pi f T_out), the period's moving average of the rail."""
    grid, h2 = sinc2_grid(t_out)
    return beta_h * t_out / v_rail * math.sqrt(weighted_variance(f, dens, grid, h2))


# ---------------------------------------------------------------- the estimate

def estimate(header: str, netlist: str, folder: str, m: float | None = None,
             beta_h: float | None = None, f_out: float = F_OUT, base: str | None = None) -> dict:
    """An ESTIMATE of clk_out's rms period jitter from .noise (see the module's docstring).

    header, netlist: the texts of $SIGNOFF_HEADER and $SIGNOFF_NETLIST (kit .lib lines, .param vdd
    and dvdd, .temp; the leaf cells with the drawn hrro's extraction). folder: where the deck and
    its results are written and ngspice runs (one session, one thread); relative .include and
    .lib paths in the texts are taken from base (default: $SIGNOFF_DIR, else the working folder).
    m: HRRO periods in one
    output period (default: round(f_hrro / f_out) from the ring's transient). beta_h: dln f / dln V
    of the HRRO (default: measured from transients at the rail +- 2 %).

    Returns a dict, every figure from that one run, in the units its name carries:
      jitter_ns, jitter_stage_ns, jitter_rail_ns: the estimate (rms period jitter of clk_out) and
        its two parts; sigma_v_stage_mv (integrated stage output noise at the trip point),
        sigma_v_ktc_mv and jitter_stage_ktc_ns (the kT/C check), c_n1_ff, r_n1_kohm (the node from
        the AC probe), c_wire_n1_ff (extracted), s_n1_nv_rthz_at_1mhz;
      slope_v_per_ns (mean of slope_rise_v_per_ns and slope_fall_v_per_ns), dt_transition_ps,
        sigma_t_hrro_ps, vtrip_v, v_rail_v (part A's .op), v_ring_v, i_ring_ua, f_hrro_mhz, m,
        t_out_ns, beta_h, beta_h_measured (1 measured, 0 given);
      sigma_vrail_mv (1 kHz..10 GHz, unweighted), sigma_vrail_weighted_mv (through |H|^2),
        rail_below_10khz_pct, s_vrail_nv_rthz_at_1khz, s_vrail_nv_rthz_at_1mhz;
      rppd_noise (1 when every rppd resistor contributes to the rail noise), rppd_count,
        rppd_share_pct (their part of the rail's weighted variance), sum_check_pct (the devices'
        contributions against the total, %), sim_s;
      and two that are not numbers: top_rail, a list of the three largest contributors
        (device, % of the weighted variance), and rppd_parts, {device: %}. print_figures()
        prints them all, numbers as `name = number`, the rest as comments.
    """
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    base = base or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header, netlist = absolute_paths(header, base), absolute_paths(netlist, base)
    stage = hrro_stage(netlist)
    deck = os.path.join(folder, "jitter.sp")
    open(deck, "w").write(noise_deck(header, netlist, stage, beta_runs=beta_h is None))
    open(os.path.join(folder, "ring.cir"), "w").write(ring_deck(header, netlist))
    t0 = time.time()
    # one check for every bench (benches/ngrun.py): exit status, failure lines on either stream,
    # and every echoed figure and written file that the parts below read
    number = r"[-+0-9.eE]+\s*$"
    text = ngrun.run(deck, folder,
                     need=[rf"^{n} = {number}" for n in ("rail_first", "r_load", "rail", "vtrip")],
                     files=["ring_nom.txt", "stage_noise.raw", "stage_ac.txt", "rail_noise.raw"]
                     + (["ring_lo.txt", "ring_hi.txt"] if beta_h is None else []))
    sim_s = time.time() - t0

    fig: dict = {"sim_s": sim_s}
    vtrip = echoed(text, "vtrip")
    v_rail = echoed(text, "rail")
    fig["vtrip_v"], fig["v_rail_v"] = vtrip, v_rail

    # B: the ring at the rail voltage (its source was at the first rail, within a few mV)
    nom = ring_figures(os.path.join(folder, "ring_nom.txt"), vtrip)
    fig["f_hrro_mhz"] = nom["f_hz"] / 1e6
    fig["i_ring_ua"] = nom["i_mean"] * 1e6
    fig["v_ring_v"] = nom["v_rail"]
    fig["slope_rise_v_per_ns"] = nom["slope_rise"] * 1e-9
    fig["slope_fall_v_per_ns"] = nom["slope_fall"] * 1e-9
    fig["slope_v_per_ns"] = 0.5 * (nom["slope_rise"] + nom["slope_fall"]) * 1e-9
    if beta_h is None:
        lo = ring_figures(os.path.join(folder, "ring_lo.txt"), vtrip)
        hi = ring_figures(os.path.join(folder, "ring_hi.txt"), vtrip)
        beta_h = math.log(hi["f_hz"] / lo["f_hz"]) / math.log(hi["v_rail"] / lo["v_rail"])
        fig["beta_h_measured"] = 1
    else:
        fig["beta_h_measured"] = 0
    fig["beta_h"] = beta_h
    if m is None:
        m = round(nom["f_hz"] / f_out)
    fig["m"] = m
    t_out = m / nom["f_hz"]
    fig["t_out_ns"] = t_out * 1e9

    # C: the stage's output noise at the trip point, and the node's C and R
    sn = read_ascii_raw(os.path.join(folder, "stage_noise.raw"))
    f_s, s_s = sn["frequency"], sn["onoise_spectrum"] ** 2
    sigma_v = math.sqrt(integrate(f_s, s_s))
    ac = read_wrdata(os.path.join(folder, "stage_ac.txt"))
    z = ac["real(v(sn1))"] + 1j * ac["imag(v(sn1))"]
    y = 1.0 / z
    f_ac = ac["frequency"]
    k1g = int(np.argmin(abs(f_ac - 1e9)))
    c_n1 = float(y[k1g].imag / (2 * math.pi * f_ac[k1g]))
    r_n1 = float(1.0 / y[0].real)
    temp = float(re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", header)[-1]) \
        if re.search(r"(?im)^\s*\.temp\s", header) else 27.0
    kt = K_B * (temp + 273.15)
    sigma_ktc = math.sqrt(kt / c_n1)
    s_r, s_f = nom["slope_rise"], nom["slope_fall"]
    sig_hrro = hrro_period_jitter(sigma_v, s_r, s_f)
    stage_part = stage_jitter(sigma_v, s_r, s_f, m)
    fig.update(sigma_v_stage_mv=sigma_v * 1e3, sigma_v_ktc_mv=sigma_ktc * 1e3,
               c_n1_ff=c_n1 * 1e15, r_n1_kohm=r_n1 / 1e3, c_wire_n1_ff=stage["c_n1"] * 1e15,
               dt_transition_ps=sig_hrro / math.sqrt(6) * 1e12, sigma_t_hrro_ps=sig_hrro * 1e12,
               jitter_stage_ns=stage_part * 1e9,
               jitter_stage_ktc_ns=stage_jitter(sigma_ktc, s_r, s_f, m) * 1e9,
               s_n1_nv_rthz_at_1mhz=float(np.interp(6.0, np.log10(f_s), sn["onoise_spectrum"])) * 1e9)

    # A: the rail's noise, weighted by the period's transfer
    rn = read_ascii_raw(os.path.join(folder, "rail_noise.raw"))
    f_r, s_r_dens = rn["frequency"], rn["onoise_spectrum"]
    grid, h2 = sinc2_grid(t_out)

    def weighted(dens: np.ndarray) -> float:
        return weighted_variance(f_r, dens, grid, h2)

    rail_part = rail_jitter(f_r, s_r_dens, beta_h, v_rail, t_out)
    rail_w = weighted(s_r_dens)
    rail_var = rail_part ** 2
    low = grid <= 10e3
    s_low = np.exp(np.interp(np.log(grid[low]), np.log(f_r), np.log(s_r_dens ** 2)))
    fig.update(jitter_rail_ns=rail_part * 1e9,
               sigma_vrail_mv=math.sqrt(integrate(f_r, s_r_dens ** 2)) * 1e3,
               sigma_vrail_weighted_mv=math.sqrt(rail_w) * 1e3,
               rail_below_10khz_pct=100.0 * integrate(grid[low], s_low * h2[low]) / rail_w,
               s_vrail_nv_rthz_at_1khz=float(s_r_dens[0]) * 1e9,
               s_vrail_nv_rthz_at_1mhz=float(np.interp(6.0, np.log10(f_r), s_r_dens)) * 1e9)
    # which devices make it; rppd resistors are the kit subcircuit's r3_cmc element NR1
    parts = {name: weighted(dens) for name, dens in split_contributions(rn).items()}
    total_w = sum(parts.values())
    rppd = {n: w for n, w in parts.items() if n.endswith(".nr1")}
    fig["rppd_noise"] = int(len(rppd) > 0 and all(w > 0 for w in rppd.values()))
    fig["rppd_count"] = len(rppd)
    fig["rppd_share_pct"] = 100.0 * sum(rppd.values()) / total_w if total_w else 0.0
    fig["sum_check_pct"] = 100.0 * (total_w / rail_w - 1.0)
    top = sorted(parts.items(), key=lambda kv: -kv[1])[:3]
    fig["top_rail"] = [(n.removeprefix("onoise_"), 100.0 * w / total_w) for n, w in top]
    fig["rppd_parts"] = {n.removeprefix("onoise_"): 100.0 * w / total_w for n, w in rppd.items()}

    fig["jitter_ns"] = math.sqrt(stage_part ** 2 + rail_var) * 1e9
    return fig


def write_spiceinit(folder: str) -> None:
    """ngspice reads .spiceinit from its working folder: the kit's OSDI models, one thread. An
    existing file (signoff's) is left as it is."""
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        return
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(path, "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for mod in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(osdi, mod)}\n")


# ---------------------------------------------------------------- standalone

CORNERS = {  # corner -> (.lib sections of cornerMOSlv/MOShv, RES, CAP, HBT, DIO; temperature;
    # VDDA = VDD), as the corners of signoff/sactick.limits.toml (Sactick has no diode or HBT)
    "tt": (("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"), 27.0, 1.2),
    "ss_cold": (("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_tt"), -25.0, 1.14),
    "ss_hot": (("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_tt"), 125.0, 1.14),
    "ff_cold": (("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_tt"), -25.0, 1.26),
    "ff_hot": (("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_tt"), 125.0, 1.26),
}


def corner_header(corner: str, temp: float | None = None, vdd: float | None = None) -> str:
    """A header like signoff's for one corner (kit .lib sections, .temp, .param vdd and dvdd)."""
    (mos, res, cap, hbt, dio), t_default, v_default = CORNERS[corner]
    temp = t_default if temp is None else temp
    vdd = v_default if vdd is None else vdd
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    libs = [("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos), ("cornerRES.lib", res),
            ("cornerCAP.lib", cap), ("cornerHBT.lib", hbt), ("cornerDIO.lib", dio)]
    lines = [f"* {corner}, written by model/jitter.py"]
    lines += [f".lib {os.path.join(models, f)} {s}" for f, s in libs]
    lines.append(".include " + os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                            "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param dvdd={vdd}"]
    return "\n".join(lines) + "\n"


def own_netlist(root: str) -> str:
    """As benches/whole.py: bias and ldo as schematics, the drawn cells' extractions."""
    ext = os.environ.get("SACTICK_EXTRACTED", os.path.join(root, "build", "extracted"))
    lines = [f".include {os.path.join(root, 'spice', c + '.sp')}" for c in ("bias", "ldo")]
    for c in ("rro", "hrro", "cro", "lvlshift"):
        path = os.path.join(ext, c + ".spice")
        if not os.path.exists(path):
            raise SystemExit(f"jitter: {path} is missing: run `make extract` (or set SACTICK_EXTRACTED)")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def print_figures(fig: dict, label: str) -> None:
    print(f"* period jitter of clk_out: an ESTIMATE from .noise (no periodic noise analysis in "
          f"ngspice), {label}")
    for k, v in fig.items():
        if k in ("top_rail", "rppd_parts"):
            continue
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for i, (n, p) in enumerate(fig["top_rail"], 1):
        print(f"* rail noise contributor {i}: {n} {p:.1f} % of the weighted variance")
    for n, p in fig["rppd_parts"].items():
        print(f"* rppd {n}: {p:.2f} % of the weighted rail variance")


def main() -> int:
    import argparse
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--m", type=float, default=None)
    ap.add_argument("--beta", type=float, default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    folder = a.out or os.path.join(root, "build", "jitter", a.corner)
    t0 = time.time()
    header = corner_header(a.corner, a.temp, a.vdd)
    fig = estimate(header, own_netlist(root), folder, m=a.m, beta_h=a.beta)
    fig["wall_s"] = time.time() - t0
    temp = CORNERS[a.corner][1] if a.temp is None else a.temp
    vdd = CORNERS[a.corner][2] if a.vdd is None else a.vdd
    print_figures(fig, f"corner {a.corner}, {temp:g} C, VDDA = VDD = {vdd:g} V; bias and ldo schematic, "
                       f"HRRO and level shifter extracted; folder {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
