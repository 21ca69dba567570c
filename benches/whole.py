#!/usr/bin/env python3
"""whole: the production trim emulated at -25, 50 and 125 C, then the whole circuit at the run's
corner and temperature, with k = 6.

The decks come from benches/whole_decks.py (what each deck holds and why: its module text),
ngspice runs and is checked through benches/ngrun.py; this file runs the decks, analyses their
raw files and prints the figures.

Trim runs (design review V1, V2): three trim decks at -25, 50 and 125 C, VDDA = VDD = 1.2 V, in
the order SACTICK_TRIM_ORDER chooses (op_start, the default and the one CI runs; cal_first;
run_first). The analysis counts the HRRO edges again on the raw file and checks that the enable
came where the waits put it; each trim run prints the rail's drift over each measurement window
(windowed means at its start and end) and its wall seconds. The exact quadratic through
(N_i, fHRRO_i / 1 MHz) is quantised to the pin formats (model/sactick_model.py).

Final run: the final deck at the row's conditions (SACTICK_SUPPLY_ORDER=1: the supply-order
variant, design review R11, P3; `make supply-order`). At the corners that --recal-at names
(signoff: `--recal-at ss_cold,ff_hot`, compared with SIGNOFF_CORNER; outside signoff the corner is
tt, so `--recal-at tt` puts it in `make run`'s run) the final run goes on after its tail with one
tracking recalibration (design review W3, W4; architecture, step 4, "CI time from step 4 on"):
the recalibration's step control (benches/timestep.inc, chgtol_recal), two full output periods
under it as the reference, c0's pins eight codes up (down where that would pass 1023), recal_req,
the hand-over and three output periods after it (whole_decks.recal_control, the same .control
text as benches/recal.py's deck). The final run's figures are read up to the end of its tail
only (tail_end), so the recalibration changes none of them; benches/recal.py's analysis gives
the recalibration's figures, printed under its names.

Figures (name = number), from whatever netlist the run simulates (in signoff the drawn cells'
extracted netlists with the bias and regulator as schematics; outside it the same, through
build/extracted from `make extract`):
  works, err_pct (worst |error| of the three output periods, %), err1_pct..err3_pct (signed),
  idd_ua (VDDA over the three output periods), idd_cal_ua (VDDA over the count window),
  idd_drv_ua and idd_drv_cal_ua (the analog top's VDD, its three clock drivers, which charge the
  logic's clock pins and their wire, over the same spans),
  t_first_out_us (from the start of the supply ramp to the first clk_out edge), n_count, code, code_check, cal_fault,
  rail_win_mv (|mean rail over the count window - settled calibration-mode rail|),
  rail_err_mv (|rail at the first output edge - settled run-mode rail|),
  rail_cal_drift_mv and rail_run_drift_mv (how settled those two references are: the change
  between the last two windows that make them), hrro_mode_pct, f_hrro_mhz, f_out_khz,
  duty_min_pct, duty_max_pct, c2, c1, c0, trim_n_i, trim_r_i, trim_fhrro_mhz_i,
  trim_run_drift_mv_i, trim_cal_drift_mv_i, trim_s_i, trim_sim_us_i, final_s, final_sim_us,
  sim_s; with the recalibration: recal_dev_pct, recal_ok and the rest of benches/recal.py's
  figures (m_old the final run's code, m_new the logic's arithmetic with c0 eight codes away on
  the recalibration's own count; the recalibration's cal_fault as
  recal_cal_fault), hrro_period_std_ps and hrro_period_steps (the HRRO over the reference: a
  spread under 0.5 ps is a locked period and gives recal_ok = 0), recal_sim_us (simulated after
  the tail) and recal_run_s (ngspice's analysis seconds after the tail, `rusage time`); the bench
  exits non-zero when a recalibration figure could not be measured; and the model's agreement (design review R10, S2): agree_pct (the model's output
  frequency for this run against the transistors' mean over the three periods), n_diff (the run's
  n_count less the model's 1024 R), model_n, model_n_own (1 where the model used its own N),
  model_code, model_f_khz, model_fhrro_mhz, model_r, share_*_pct (the error's terms at this
  point: residue, count, coefficient rounding, divider step, rail), model_point_s. The model's
  ring table at this point is one more block run (model_point.sp): a trim run's deck at the
  final run's temperature and supply. A measure that fails prints 999 (and works = 0), never a passing figure.

The time-step cap comes from benches/timestep.inc (design review V3); SACTICK_TSTEP overrides it
for `make converge` only. SACTICK_TRIM_JOBS=3 runs the three trim runs of a point at once (make
converge only, never in CI).

Outside signoff (make run) it runs at the typical corner with its own header and writes to
build/run/whole/ (SACTICK_TEMP sets the final run's temperature).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import ngraw  # noqa: E402
import ngrun  # noqa: E402
import recal  # noqa: E402
import sactick_model as sm  # noqa: E402
from whole_decks import (CODE_BITS, COSIM_SO, DEFAULT_TRIM_ORDER, FINAL_TAIL,  # noqa: E402
                         K_FINAL, N_BITS, N_CRO_PERIODS, T_RUNMODE, final_deck, first_wait,
                         own_header, own_netlist, own_spiceinit, recal_c0_step, rtl_param,
                         trim_deck, tstep_max)

TRIM_TEMPS = (-25.0, 50.0, 125.0)
TRIM_VDD = 1.2                  # production trim: VDDA = VDD = 1.2 V
BAD = 999.0                     # printed where a measure failed


def log(msg: str) -> None:
    print(f"[whole] {msg}", file=sys.stderr, flush=True)


def nth_edge_after(edges: np.ndarray, t0: float, n: int) -> float | None:
    """The n-th edge (1-based) strictly after t0, or None."""
    e = edges[edges > t0]
    return float(e[n - 1]) if len(e) >= n else None


def analyse_trim(raw: str, vdd: float, w_up: int, w_on: int, w_off: int,
                 order: str = DEFAULT_TRIM_ORDER) -> dict:
    """A trim run's measures from its raw file, the HRRO edges counted again here; raises
    ValueError when a window or edge is missing or an enable came elsewhere than the waits put
    it."""
    d = ngraw.read_raw(raw)
    t = d["time"]
    vth = 0.5 * vdd
    rail = d["v(xa.vrail)"]
    eh = ngraw.rising_edges(t, d["v(ck_hrro)"], vth)
    t_up = nth_edge_after(eh, *first_wait(order, w_up, w_on))
    en = ngraw.rising_edges(t, d["v(en_cro_b)"], vth)
    if t_up is None or len(en) == 0:
        raise ValueError("no edge ending the first wait, or no enable, in the trim run")
    t_en = float(en[0])
    near = eh[(eh > t_up - 20e-9) & (eh < t_up + 20e-9)]
    th = float(np.median(np.diff(near))) if len(near) > 2 else float("nan")
    # the enable: on the first wait's last edge (cal_first) or T_RUNMODE after it (op_start,
    # run_first), plus the source's edge and the buffer's delay
    late = t_en - (t_up + (0.0 if order == "cal_first" else T_RUNMODE))
    if not -0.5 * th < late < 0.5 * th + 200e-12:
        raise ValueError(f"the enable came {late*1e9:.3f} ns off its place")
    # calibration mode: the W_ON-th HRRO edge after the enable opens the window
    t_win = nth_edge_after(eh, t_en, w_on)
    if t_win is None:
        raise ValueError("the run stopped before W_ON HRRO edges after the enable")
    ec = ngraw.rising_edges(t, d["v(ck_cro)"], vth, t_win)
    if len(ec) < N_CRO_PERIODS + 1:
        raise ValueError(f"only {len(ec)} CRO edges after the window opened")
    c = ec[:N_CRO_PERIODS + 1]
    f_c = N_CRO_PERIODS / (c[-1] - c[0])
    f_r = ngraw.frequency(t, d["v(ck_rro)"], vth, c[0], c[-1], 30)
    cal_drift = ngraw.mean_over(t, rail, c[-2], c[-1]) - ngraw.mean_over(t, rail, c[0], c[1])
    # run mode: from the W_UP edge to the enable (run_first), or from the W_OFF-th HRRO edge
    # after the rings' stop over T_RUNMODE (cal_first)
    if order in ("run_first", "op_start"):
        r0, r1 = t_up, t_en
    else:
        dis = ngraw.falling_edges(t, d["v(en_cro_b)"], vth, t_en)
        if len(dis) == 0 or dis[0] < c[-1]:
            raise ValueError("the rings were not stopped after the window")
        r0 = nth_edge_after(eh, float(dis[0]), w_off)
        if r0 is None or t[-1] < r0 + T_RUNMODE:
            raise ValueError("the run stopped before the run-mode window ended")
        r1 = r0 + T_RUNMODE
    e_run = eh[(eh >= r0 - 1e-15) & (eh <= r1)]
    if len(e_run) < 20:
        raise ValueError("too few HRRO edges in the run-mode window")
    f_h = (len(e_run) - 1) / (e_run[-1] - e_run[0])
    w = 20 / f_h
    run_drift = (ngraw.mean_over(t, rail, e_run[-1] - w, e_run[-1])
                 - ngraw.mean_over(t, rail, e_run[0], e_run[0] + w))
    return {"r": f_r / f_c, "f_h": f_h, "f_r": f_r, "f_c": f_c,
            "run_drift_mv": run_drift * 1e3, "cal_drift_mv": cal_drift * 1e3,
            "t_run": float(e_run[0]), "t_win": t_win, "sim_us": float(t[-1]) * 1e6}


def tail_end(d: dict, vth: float) -> int | None:
    """The index of the final run's last point up to the end of its tail: the deck stops at the
    first point where cal_done is above vth (t_cd) and then at the first point past
    t_cd + FINAL_TAIL; a recalibration appended there (final_deck's recal_step) comes after it.
    None when cal_done never rose or the run stopped before that point."""
    t = d["time"]
    hi = np.nonzero(d["v(cal_done)"] > vth)[0]
    if len(hi) == 0:
        return None
    past = np.nonzero(t > t[hi[0]] + FINAL_TAIL)[0]
    return int(past[0]) if len(past) else None


def analyse_final(d: dict, vdd: float, w_on: int) -> dict:
    """The final run's figures from its waveforms (read_raw's dict) up to the end of its tail
    (tail_end): a recalibration appended after it changes none of them. Every measure that fails
    leaves BAD in its figure."""
    vth0 = 0.5 * vdd
    k_end = tail_end(d, vth0)
    if k_end is not None and k_end + 1 < len(d["time"]):
        d = {k: v[:k_end + 1] for k, v in d.items()}
    t = d["time"]
    vth = 0.5 * vdd
    rail = d["v(xa.vrail)"]
    fig: dict = {"works": 0, "err_pct": BAD, "err1_pct": BAD, "err2_pct": BAD, "err3_pct": BAD,
                 "rail_win_mv": BAD, "rail_cal_drift_mv": BAD, "rail_err_mv": BAD,
                 "rail_run_drift_mv": BAD, "idd_ua": BAD, "idd_drv_ua": BAD, "f_hrro_mhz": BAD,
                 "f_out_khz": BAD, "duty_min_pct": BAD, "duty_max_pct": BAD, "hrro_mode_pct": BAD}
    fault = bool(np.max(d["v(cal_fault)"]) > vth)
    fig["cal_fault"] = int(fault)
    fig["n_count"] = int(sum((d[f"v(a_{b})"][-1] > vth) << (15 - i) for i, b in enumerate(N_BITS)))
    fig["code"] = int(sum((d[f"v(a_{b})"][-1] > vth) << (9 - i) for i, b in enumerate(CODE_BITS)))
    fig["final_sim_us"] = float(t[-1]) * 1e6
    eh = ngraw.rising_edges(t, d["v(ck_hrro)"], vth)
    ec = ngraw.rising_edges(t, d["v(ck_cro)"], vth)
    en_up = ngraw.rising_edges(t, d["v(en_cro_l)"], vth)
    en_dn = ngraw.falling_edges(t, d["v(en_cro_l)"], vth)

    # ---- the count window and the settled calibration-mode rail
    if len(en_up):
        t_open = nth_edge_after(eh, en_up[0], w_on)
        t_close = nth_edge_after(ec, t_open, 2 ** K_FINAL) if t_open is not None else None
        stops = en_dn[en_dn > en_up[0]]
        if t_close is not None and len(stops):
            # the arithmetic phase: whole CRO periods from the window's close to the rings' stop;
            # its last half is the settled calibration-mode rail, and the change between its
            # last two quarters says how settled that is
            ea = ec[(ec >= t_close) & (ec <= stops[0])]
            if len(ea) >= 5:
                h = (len(ea) - 1) // 2
                q = max(h // 2, 1)
                v_cal = ngraw.mean_over(t, rail, ea[-1 - h], ea[-1])
                fig["rail_win_mv"] = float(abs(ngraw.mean_over(t, rail, t_open, t_close) - v_cal)
                                           * 1e3)
                # VDDA current while calibrating: the mean over the count window
                fig["idd_cal_ua"] = float(-ngraw.mean_over(t, d["i(vvdda)"], t_open, t_close) * 1e6)
                # Vvdd_a runs from VDD to the analog top: its current is positive into the top
                fig["idd_drv_cal_ua"] = float(ngraw.mean_over(t, d["i(vvdd_a)"], t_open, t_close)
                                              * 1e6)
                fig["rail_cal_drift_mv"] = float(abs(ngraw.mean_over(t, rail, ea[-1 - q], ea[-1])
                                                     - ngraw.mean_over(t, rail, ea[-1 - 2 * q],
                                                                       ea[-1 - q])) * 1e3)
                log(f"  count window {t_open*1e6:.3f}..{t_close*1e6:.3f} us, arithmetic phase "
                    f"{len(ea) - 1} CRO periods to the stop at {stops[0]*1e6:.3f} us")
    if fig["rail_win_mv"] == BAD:
        log("no count window or no arithmetic phase found: rail_win_mv = 999")

    # ---- the output periods
    cd = ngraw.rising_edges(t, d["v(cal_done)"], vth)
    up = ngraw.rising_edges(t, d["v(clk_out)"], vth)
    dn = ngraw.falling_edges(t, d["v(clk_out)"], vth)
    e = up[up >= cd[0] - 1e-9][:4] if len(cd) else up[:0]
    if len(e) < 4:
        log(f"cal_done edges {len(cd)}, clk_out rising edges after it {len(e)}: the run did "
            "not finish")
        return fig
    periods = np.diff(e)
    errs = (1.0 / periods / sm.F_TARGET_HZ - 1.0) * 100.0
    for i, x in enumerate(errs):
        fig[f"err{i + 1}_pct"] = float(x)
    fig["err_pct"] = float(np.max(np.abs(errs)))
    duties = []
    for a, b in zip(e[:-1], e[1:]):
        f = dn[(dn > a) & (dn < b)]
        duties.append((f[0] - a) / (b - a) * 100.0 if len(f) else 0.0)
    fig["f_out_khz"] = float(3.0 / (e[-1] - e[0]) / 1e3)
    # start-up: from the start of the supply ramp (t = 0) to the first clk_out rising edge
    fig["t_first_out_us"] = float(e[0] * 1e6)
    fig["duty_min_pct"] = float(min(duties))
    fig["duty_max_pct"] = float(max(duties))
    fig["idd_ua"] = float(-ngraw.mean_over(t, d["i(vvdda)"], e[0], e[-1]) * 1e6)
    fig["idd_drv_ua"] = float(ngraw.mean_over(t, d["i(vvdd_a)"], e[0], e[-1]) * 1e6)
    f_run = ngraw.frequency(t, d["v(ck_hrro)"], vth, e[0], e[-1], 50)
    fig["f_hrro_mhz"] = float(f_run / 1e6)
    en_l = ngraw.rising_edges(t, d["v(en_cro_b)"], vth)
    if len(en_l):
        try:
            f_up = ngraw.frequency(t, d["v(ck_hrro)"], vth, en_l[0] - 0.4e-6, en_l[0] - 0.02e-6, 50)
            fig["hrro_mode_pct"] = float((f_up / f_run - 1.0) * 100.0)
        except ValueError as exc:
            log(f"hrro_mode_pct not measured: {exc}")
    # Rail at the first output edge (20 HRRO periods about it) against the settled run-mode
    # rail: the mean over the last 0.5 us of the run; rail_run_drift_mv is its change from the
    # 0.5 us before, which shows whether it is settled.
    w = 20.0 / f_run
    v0 = ngraw.mean_over(t, rail, e[0] - w / 2, e[0] + w / 2)
    v1 = ngraw.mean_over(t, rail, t[-1] - 0.5e-6, t[-1])
    v2 = ngraw.mean_over(t, rail, t[-1] - 1.0e-6, t[-1] - 0.5e-6)
    fig["rail_err_mv"] = float(abs(v0 - v1) * 1e3)
    fig["rail_run_drift_mv"] = float(abs(v1 - v2) * 1e3)
    fig["works"] = int(all(abs(x) <= 5.0 for x in errs) and all(40.0 <= x <= 60.0 for x in duties)
                       and not fault)
    return fig


def model_point_run(header: str, netlist: str, temp: float, vdda: float, folder: str,
                    w_up: int, w_on: int, w_off: int, tstep: float, order: str,
                    keep: bool) -> dict | None:
    """The model's block run at the final run's conditions: a trim run's deck (the analog top
    alone, the same device lines, so the same mismatch draw) at the final temperature and supply:
    R in calibration mode and fHRRO in run mode, each on a settled rail. None if it fails."""
    path = os.path.join(folder, "model_point.sp")
    raw = os.path.join(folder, "model_point.raw")
    open(path, "w").write(trim_deck(header, netlist, temp, vdda, raw, w_up, w_on, tstep, w_off,
                                    order))
    log(f"model point run at {temp:g} C, {vdda} V ...")
    t0 = time.time()
    ngrun.run(path, folder, files=[os.path.basename(raw)], allow=ngrun.ALLOW_MEASURE)
    print(f"model_point_s = {time.time() - t0:.1f}")
    try:
        m = analyse_trim(raw, vdda, w_up, w_on, w_off, order)
    except ValueError as exc:
        log(f"  the model point run failed its measure: {exc}")
        return None
    finally:
        if not keep and os.path.exists(raw):
            os.remove(raw)
    log(f"  fHRRO {m['f_h']/1e6:.3f} MHz (run mode), R {m['r']:.5f} (calibration mode)")
    return m


def model_agreement(point: dict | None, fig: dict, ns: list, fs: list,
                    coef: sm.Coefficients) -> dict:
    """The model's output frequency for this run against the transistors' (design review R10, S2).
    The model predicts N = 1024 R from its own block run; it takes the run's n_count only where
    the two differ by at most one raw count (16 at k = 6), else its own N (the nearest count a
    k = 6 window gives). Code by the logic's arithmetic, f = fHRRO / code. The shares of the
    error's terms at this point (count, residue, divider step, coefficient rounding, and the
    rail: the final run's fHRRO against the block run's) go to the log and the figures."""
    out = {"agree_pct": BAD, "n_diff": BAD}
    if point is None or fig.get("f_out_khz", BAD) == BAD:
        log("agree_pct not measured: the model point run or the final run failed")
        return out
    n_exact = 1024.0 * point["r"]
    diff = fig["n_count"] - n_exact
    raw_count = 2 ** (10 - K_FINAL)
    n_used = fig["n_count"] if abs(diff) <= raw_count else raw_count * int(round(n_exact / raw_count))
    code, _ = sm.poly_eval(coef, n_used)
    f_model = point["f_h"] / code
    f_tr = fig["f_out_khz"] * 1e3
    a = sm.fit_quadratic([float(n) for n in ns], [f / sm.F_TARGET_HZ for f in fs])
    m_ideal = point["f_h"] / sm.F_TARGET_HZ
    m_exact = sm.poly_real(a, n_exact)
    m_count = sm.poly_real(a, n_used)
    m_q = sm.poly_real(coef.real(), n_used)
    # shares in the output frequency's sense (a code too high makes the output low)
    share = {"residue": -(m_exact / m_ideal - 1.0) * 100.0,
             "count": -(m_count / m_exact - 1.0) * 100.0,
             "coef": -(m_q / m_count - 1.0) * 100.0,
             "divider": -(code / m_q - 1.0) * 100.0,
             "rail": (fig["f_hrro_mhz"] * 1e6 / point["f_h"] - 1.0) * 100.0}
    out.update({"agree_pct": abs(f_model / f_tr - 1.0) * 100.0, "n_diff": float(diff),
                "model_n": int(n_used), "model_n_own": int(n_used != fig["n_count"]),
                "model_code": int(code), "model_f_khz": f_model / 1e3,
                "model_fhrro_mhz": point["f_h"] / 1e6, "model_r": point["r"]})
    for k, v in share.items():
        out[f"share_{k}_pct"] = v
    log(f"  model: N {n_exact:.1f} from its block run, n_count {fig['n_count']} (difference "
        f"{diff:+.1f}; {'own N' if out['model_n_own'] else 'the run n_count'} used), code {code}, "
        f"f {f_model/1e3:.3f} kHz against the transistors' {f_tr/1e3:.3f} kHz: agree_pct "
        f"{out['agree_pct']:.3f}; shares of the output error (%): "
        + ", ".join(f"{k} {v:+.3f}" for k, v in share.items())
        + f"; sum {sum(share.values()):+.3f} against the run's mean "
        f"{(f_tr / sm.F_TARGET_HZ - 1.0) * 100.0:+.3f}")
    return out


def print_figures(fig: dict) -> None:
    for k, v in fig.items():
        if k.startswith("_"):
            continue
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)


def analysis_seconds(out: str, mark: str) -> float | None:
    """ngspice's analysis seconds (`rusage time`) printed after the line that echoes mark."""
    m = re.search(rf"(?m)^{mark}:.*\n(?:.*\n)*?\s*Total analysis time \(seconds\) = (\S+)", out)
    return float(m.group(1)) if m else None


def recal_figures(d: dict, vdd: float, fig: dict, coef: sm.Coefficients, step: int,
                  tstep: float, out: str) -> dict:
    """The appended recalibration's figures (benches/recal.py's analysis, the same names): from
    the code of the final run (m_old) to m_new, the logic's arithmetic (the model's poly_eval)
    with c0 + step on the recalibration's own count (the count pins at the end): that count is
    the power-up one give or take a few raw counts, so m_new is m_old + step / 256 give or take
    a code. The reference is the full output periods that start after the tail (under the
    recalibration's step control). The recalibration's cal_fault is printed as recal_cal_fault
    beside the final run's cal_fault."""
    t = d["time"]
    vth = 0.5 * vdd
    k_end = tail_end(d, vth)
    if k_end is None or fig.get("code") is None:
        log("the recalibration: the final run never reached its tail's end")
        return {"recal_dev_pct": BAD, "recal_ok": 0, "_measured": False}
    t_tail = float(t[k_end])
    m = re.search(r"(?m)^recal: from (\S+) s", out)
    if m is None or abs(float(m.group(1)) - t_tail) > 1e-5 * t_tail:   # six digits printed
        log(f"the tail's end read here ({t_tail:.12e} s) is not where the deck's recalibration "
            f"began ({m.group(1) if m else 'not printed'})")
    m_old = int(fig["code"])
    n_end = int(sum((d[f"v(a_n{b})"][-1] > vth) << b for b in range(16)))
    m_new, clamped = sm.poly_eval(sm.Coefficients(coef.c2, coef.c1, coef.c0 + step), n_end)
    log(f"the recalibration: code {m_old} to {m_new} (c0 {step:+d}; the logic's arithmetic on "
        f"its count {n_end} against the power-up count {fig.get('n_count')}"
        f"{', clamped' if clamped else ''}), reference from {t_tail*1e6:.4f} us")
    if m_new == m_old:
        log("the recalibration's code is the power-up code: no hand-over to see")
        return {"recal_dev_pct": BAD, "recal_ok": 0, "m_old": m_old, "m_new": m_new,
                "_measured": False}
    r = recal.analyse_data(d, vdd, m_old, m_new, tstep, t_ref=t_tail)
    if "cal_fault" in r:
        r["recal_cal_fault"] = r.pop("cal_fault")
    r.pop("t_cal_done_us", None)
    r["recal_sim_us"] = float(t[-1] - t_tail) * 1e6
    a, b = analysis_seconds(out, "recal_from"), analysis_seconds(out, "recal_to")
    r["recal_run_s"] = round(b - a, 1) if a is not None and b is not None else BAD
    return r


def main() -> int:
    ap = argparse.ArgumentParser(description="the whole bench (see the module text)")
    ap.add_argument("--recal-at", default="",
                    help="corners (commas) where the final run carries one recalibration after "
                         "its tail; compared with SIGNOFF_CORNER, or tt outside signoff")
    args = ap.parse_args()
    recal_at = [c.strip() for c in args.recal_at.split(",") if c.strip()]
    t_start = time.time()
    inside = "SIGNOFF_HEADER" in os.environ
    if inside:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
        folder = os.environ["SIGNOFF_DIR"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdda = float(os.environ["SIGNOFF_VDD"])
        vdd = float(os.environ.get("SIGNOFF_DVDD", vdda))
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        temp = float(os.environ.get("SACTICK_TEMP", "27"))
        header = own_header(temp)
        netlist = own_netlist()
        folder = os.environ.get("SACTICK_OUT", os.path.join(ROOT, "build", "run", "whole"))
        os.makedirs(folder, exist_ok=True)
        own_spiceinit(folder)
        vdda = vdd = 1.2
        corner = "tt"
    if not os.path.exists(COSIM_SO):
        raise SystemExit(f"whole: {COSIM_SO} is missing: build it with `make cosim`")
    w_up, w_on, w_off = rtl_param("W_UP"), rtl_param("W_ON"), rtl_param("W_OFF")
    tstep = tstep_max()
    supply_order = os.environ.get("SACTICK_SUPPLY_ORDER", "") not in ("", "0")
    jobs = max(1, int(os.environ.get("SACTICK_TRIM_JOBS", "1")))
    order = os.environ.get("SACTICK_TRIM_ORDER", DEFAULT_TRIM_ORDER)
    if order not in ("op_start", "cal_first", "run_first"):
        raise SystemExit(f"whole: SACTICK_TRIM_ORDER must be op_start, cal_first or run_first, "
                         f"not {order}")
    keep = bool(os.environ.get("SACTICK_KEEP_RAW"))
    with_recal = corner in recal_at
    log(f"corner {corner}{'' if inside else ' (make run)'}, {temp} C, VDDA {vdda} V, VDD {vdd} V; "
        f"waits W_UP {w_up}, W_ON {w_on}, W_OFF {w_off} HRRO cycles; trim order {order}; time "
        f"step {tstep*1e12:.0f} ps; {'supply order; ' if supply_order else ''}"
        f"{'one recalibration after the final run; ' if with_recal else ''}folder {folder}")
    print(f"tstep_ps = {tstep*1e12:.6g}")

    # ---- production trim, emulated on the analog top alone
    fig: dict = {}
    runs = []
    for i, tt in enumerate(TRIM_TEMPS):
        path = os.path.join(folder, f"trim{i}.sp")
        raw = os.path.join(folder, f"trim{i}.raw")
        open(path, "w").write(trim_deck(header, netlist, tt, TRIM_VDD, raw, w_up, w_on, tstep,
                                        w_off, order))
        runs.append((i, tt, path, raw))
    ns, fs, trim_ok = [], [], True
    pending = list(runs)
    while pending:
        batch, pending = pending[:jobs], pending[jobs:]
        started = []
        for i, tt, path, raw in batch:
            log(f"trim run at {tt:g} C ...")
            started.append((i, tt, path, raw, time.time(), ngrun.start(
                path, files=[os.path.basename(raw)], allow=ngrun.ALLOW_MEASURE)))
        for i, tt, path, raw, t0, run in started:
            ngrun.finish(run)
            dt = time.time() - t0
            print(f"trim_s_{i} = {dt:.1f}")
            try:
                m = analyse_trim(raw, TRIM_VDD, w_up, w_on, w_off, order)
            except ValueError as exc:
                log(f"  trim run at {tt:g} C failed its measure: {exc}")
                print(f"trim_n_{i} = {BAD:g}\ntrim_fhrro_mhz_{i} = {BAD:g}")
                trim_ok = False
                continue
            finally:
                if not keep and os.path.exists(raw):
                    os.remove(raw)
            n = sm.n_from_ratio(m["r"])
            ns.append(n)
            fs.append(m["f_h"])
            log(f"  {tt:g} C, {dt:.0f} s wall, {m['sim_us']:.3f} us simulated: fHRRO "
                f"{m['f_h']/1e6:.3f} MHz in run mode ({T_RUNMODE*1e6:.2f} us from "
                f"{m['t_run']*1e6:.3f} us; rail drift {m['run_drift_mv']:+.3f} mV); fRRO "
                f"{m['f_r']/1e6:.3f} MHz, fCRO {m['f_c']/1e6:.4f} MHz, R {m['r']:.5f}, N {n} "
                f"(window from {m['t_win']*1e6:.3f} us; rail drift {m['cal_drift_mv']:+.3f} mV)")
            print(f"trim_n_{i} = {n}\ntrim_r_{i} = {m['r']:.7f}\n"
                  f"trim_fhrro_mhz_{i} = {m['f_h']/1e6:.6f}\n"
                  f"trim_run_drift_mv_{i} = {m['run_drift_mv']:.4f}\n"
                  f"trim_cal_drift_mv_{i} = {m['cal_drift_mv']:.4f}\n"
                  f"trim_sim_us_{i} = {m['sim_us']:.4f}", flush=True)
    try:
        coef = sm.trim(ns, fs) if trim_ok else None
    except ValueError as exc:
        log(f"trim fit failed: {exc}")
        coef = None
    if coef is None:
        print_figures({"works": 0, "err_pct": BAD, "rail_win_mv": BAD, "rail_err_mv": BAD,
                       "agree_pct": BAD})
        print(f"sim_s = {time.time() - t_start:.1f}")
        return 0
    log(f"coefficients c2 = {coef.c2}, c1 = {coef.c1}, c0 = {coef.c0} (raw pin values)")
    print(f"c2 = {coef.c2}\nc1 = {coef.c1}\nc0 = {coef.c0}")

    # ---- the model's ring table at the final run's point (design review R10, S2): one more block
    # run, a trim run's deck at the final run's temperature and supply (same devices, same draw)
    point = model_point_run(header, netlist, temp, vdda, folder, w_up, w_on, w_off, tstep, order,
                            keep)

    # ---- final run at the row's conditions, k = 6
    # with the recalibration: c0 steps by eight codes, down where the code the trim gives at this
    # point (the model point's N, else the trim counts) plus eight would pass 1023
    step = 0
    if with_recal:
        n_est = list(ns) + ([sm.n_from_ratio(point["r"])] if point is not None else [])
        step = recal_c0_step(max(sm.poly_eval(coef, n)[0] for n in n_est))
    path = os.path.join(folder, "final.sp")
    raw = os.path.join(folder, "final.raw")
    open(path, "w").write(final_deck(header, netlist, temp, vdda, vdd, 0, coef, raw, tstep,
                                     supply_order, recal_step=step))
    log(f"final run at {temp:g} C, k = {K_FINAL}"
        f"{f', then one recalibration (c0 {step:+d})' if step else ''} ...")
    t0 = time.time()
    out = ngrun.run(path, folder, files=[os.path.basename(raw)], allow=ngrun.ALLOW_MEASURE)
    dt = time.time() - t0
    d = ngraw.read_raw(raw)
    fig = analyse_final(d, vdd, w_on)
    rfig = recal_figures(d, vdd, fig, coef, step, tstep, out) if step else {}
    if not keep:
        os.remove(raw)
    code_model, _ = sm.poly_eval(coef, fig["n_count"])
    fig["code_check"] = int(code_model == fig["code"])
    fig["final_s"] = round(dt, 1)
    fig.update(model_agreement(point, fig, ns, fs, coef))
    log(f"  {dt:.0f} s wall, {fig['final_sim_us']:.3f} us simulated: n_count {fig['n_count']}, "
        f"code {fig['code']} (the model's arithmetic on that count: {code_model}), works "
        f"{fig['works']}, error {fig['err_pct']:.3f} %, rail_win_mv {fig['rail_win_mv']:.3f}, "
        f"rail_err_mv {fig['rail_err_mv']:.3f}")
    print_figures(fig)
    if step:
        measured = rfig.pop("_measured", False)
        log(f"  the recalibration: {rfig.get('recal_sim_us', BAD):.3f} us simulated, "
            f"{rfig.get('recal_run_s', BAD):g} s of ngspice's analysis: recal_ok "
            f"{rfig['recal_ok']}, recal_dev_pct {rfig['recal_dev_pct']:.4g}")
        print_figures(rfig)
    print(f"sim_s = {time.time() - t_start:.1f}")
    return 0 if not step or measured else 1


if __name__ == "__main__":
    sys.exit(main())
