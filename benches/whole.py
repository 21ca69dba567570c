#!/usr/bin/env python3
"""whole: the production trim emulated at -25, 50 and 125 C, then the whole circuit at the run's
corner and temperature, with k = 6.

Every run is one ngspice run of the same deck text: the analog top as transistors (spice/
sactick_analog.sp and the leaf cells), the kit's standard cells at the analog-digital boundary and
the calibration logic (rtl/) in d_cosim through Verilator. The trim runs and the final run differ
only in temperature, supply and pin values (cal_k10, c2, c1, c0), so that ngspice draws the same
mismatch for every device in all four runs (design review R7; the same-seed test in tests/ shows
it). The four runs are separate ngspice processes with one seed; running them in one session
(temperature changed between runs) was not tried.

The production trim (datasheet) reads N from a k = 10 count and fHRRO from clk_out with c0 = 256.
Its emulation here, on the same netlist and mismatch draw:
  - N  = round(1024 * fRRO / fCRO), the RRO and CRO frequencies measured in calibration mode after
         W_ON, over the first TMEAS seconds of the logic's window (what a k = 10 count gives within
         one count);
  - fHRRO measured in run mode: after TMEAS of the window the trim run pulls rst_n low (a reset in
         mid-calibration stops the RRO and CRO, as the sequencer does before W_OFF), waits W_OFF
         HRRO cycles of rail recovery and measures fHRRO over the last TRUN seconds.
The trim's logic runs with cal_k10 = 0 and c0 = 256. The final run prints hrro_mode_pct, fHRRO
over the last 0.4 us before the rings' enable against fHRRO in run mode: how far the rail is from
settled when W_UP ends (doc/failures.md F5).

Figures (name = number): err_pct (worst of three output periods, |f/1 MHz - 1| in %), works,
idd_ua (VDDA over the three output periods), n_count, code, rail_err_mv (rail at the first output
edge against its settled value), and for the record c2, c1, c0, the trim's N and fHRRO, f_out_khz,
hrro_mode_pct, sim_s. All figures come from the schematic (no layout is drawn yet).

Outside signoff (make run) it runs at the typical corner with its own header and writes to
build/run/whole/.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import ngraw  # noqa: E402
import sactick_model as sm  # noqa: E402

TRIM_TEMPS = (-25.0, 50.0, 125.0)
TRIM_VDD = 1.2                  # production trim: VDDA = VDD = 1.2 V
TRAMP = 0.6e-6                  # supply ramp from zero
T_RST = (0.1e-6, 0.05e-6, 0.05e-6)  # after the ramp: rst_n low, then high, low, high (R4)
TMEAS = 0.6e-6                  # ratio measurement after the window opens (trim runs): 5 CRO
                                # periods at tt, timed by interpolated edges to about 1e-5
TRUN = 0.3e-6                   # fHRRO measurement in run mode, after W_OFF (trim runs)
TSTEP = 200e-12                 # maximum time step, trapezoidal: the 3-stage HRRO reads about 0.5 % low
                                # against 10 ps, the same in trim and final run (extrapolated from
                                # -0.39 % at 160 ps; 200 ps itself not measured; doc/failures.md F2)
K_FINAL = 6
COSIM_SO = os.path.join(ROOT, "build", "cosim", "sactick_cosim.so")


def log(msg: str) -> None:
    print(f"[whole] {msg}", file=sys.stderr, flush=True)


def rtl_param(name: str) -> int:
    """A product value of the logic's waits, from rtl/sactick_pkg.sv."""
    text = open(os.path.join(ROOT, "rtl", "sactick_pkg.sv")).read()
    m = re.search(rf"localparam int {name}\s*=\s*(\d+)", text)
    if not m:
        raise SystemExit(f"whole: parameter {name} not found in rtl/sactick_pkg.sv")
    return int(m.group(1))


def own_header(corner_temp: float, seed: int | None = None) -> str:
    """The typical corner's model lines, for runs outside signoff; with a seed, the kit's mismatch
    sections and that seed (one mismatch sample)."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    mm = "" if seed is None else "_mismatch"
    libs = [("cornerMOSlv.lib", f"mos_tt{mm}"), ("cornerMOShv.lib", f"mos_tt{mm}"),
            ("cornerRES.lib", f"res_typ{mm}"), ("cornerCAP.lib", f"cap_typ{mm}"),
            ("cornerHBT.lib", f"hbt_typ{mm}"), ("cornerDIO.lib", "dio_tt")]
    lines = ["* tt, written by benches/whole.py"]
    lines += [f".lib {os.path.join(models, f)} {s}" for f, s in libs]
    lines += [".include " + os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner_temp}", ".param vdd=1.2", ".param dvdd=1.2"]
    return "\n".join(lines) + "\n"


def own_spiceinit(folder: str) -> None:
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(osdi, m)}\n")
        f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def bits(value: int, width: int) -> list[int]:
    """Two's complement bits, most significant first."""
    value &= (1 << width) - 1
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


PIN_NAMES = (["k10"] + [f"c2_{i}" for i in range(31, -1, -1)] + [f"c1_{i}" for i in range(31, -1, -1)]
             + [f"c0_{i}" for i in range(31, -1, -1)])
N_BITS = [f"n{i}" for i in range(15, -1, -1)]
CODE_BITS = [f"m{i}" for i in range(9, -1, -1)]


def pin_params(k10: int, coef: sm.Coefficients) -> str:
    vals = [k10] + bits(coef.c2, 32) + bits(coef.c1, 32) + bits(coef.c0, 32)
    return "\n".join(f".param p_{n}={v}" for n, v in zip(PIN_NAMES, vals)) + "\n"


def deck(header: str, netlist: str, temp: float, vdda: float, vdd: float, k10: int,
         coef: sm.Coefficients, mode: str, raw: str, w_on: int, w_off: int) -> str:
    """One deck text; runs differ only in .temp, the supply and pin .params, and the control part
    that decides when to stop (mode 'trim' or 'final')."""
    hdr = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    hdr = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdda}", hdr)
    hdr = re.sub(r"(?m)^\.param dvdd=.*$", f".param dvdd={vdd}", hdr)
    vth = 0.5 * vdd
    t_up = TRAMP + T_RST[0]
    t_rst = [0.0, t_up, t_up + T_RST[1], t_up + T_RST[1] + T_RST[2]]
    rst_pwl = (f"0 0 {t_rst[1]} 0 {t_rst[1] + 50e-12} {vdd} {t_rst[2]} {vdd} {t_rst[2] + 50e-12} 0 "
               f"{t_rst[3]} 0 {t_rst[3] + 50e-12} {vdd}")
    pins = "\n".join(f"Vp_{n} pa_{n} 0 {{p_{n}*{vdd}}}" for n in PIN_NAMES)
    pin_a = " ".join(f"pa_{n}" for n in PIN_NAMES)
    pin_d = " ".join(f"pd_{n}" for n in PIN_NAMES)
    out_d = " ".join(["o_en_rro", "o_en_cro", "o_clk_out", "o_cal_done", "o_cal_fault"]
                     + [f"o_{b}" for b in N_BITS] + [f"o_{b}" for b in CODE_BITS])
    out_a = " ".join(["en_rro_l", "en_cro_l", "clk_out_l", "cal_done", "cal_fault"]
                     + [f"a_{b}" for b in N_BITS] + [f"a_{b}" for b in CODE_BITS])
    saves = ["v(clk_hrro)", "v(clk_rro)", "v(clk_cro)", "v(en_cro_b)", "v(rst_a)", "v(clk_out)", "v(cal_done)",
             "v(cal_fault)", "v(xa.vrail)", "i(vvdda)"]
    if mode == "final":
        saves += [f"v(a_{b})" for b in N_BITS + CODE_BITS]
    tmax = 60e-6 if mode == "final" else 30e-6
    if mode == "trim":
        # Pause when the logic enables the RRO and CRO; from the HRRO period just before, find
        # when the window opens; after TMEAS of counting, pull rst_n low (a reset in mid-
        # calibration stops both rings, as the sequencer does before W_OFF), wait W_OFF HRRO
        # cycles of rail recovery and measure fHRRO in the run-mode load over TRUN.
        control = f"""
stop when v(en_cro_b) > {vth}
run
let t_en = time[length(time)-1]
let ts = t_en - 0.3u
set tss = "$&ts"
meas tran tha when v(clk_hrro)={vth} rise=1 td=$tss
meas tran thb when v(clk_hrro)={vth} rise=31 td=$tss
let thr = (thb - tha) / 30
let t_rst = t_en + {w_on + 8} * thr + {TMEAS}
let tstop = t_rst + {w_off} * thr + {TRUN}
set trs = "$&t_rst"
let t_rst2 = t_rst + 50p
set trs2 = "$&t_rst2"
alter @vrst[pwl] = [ {rst_pwl} $trs {vdd} $trs2 0 ]
set tstops = "$&tstop"
delete all
stop when time > $tstops
resume
"""
    else:
        control = f"""
stop when v(cal_done) > {vth}
run
let t_cd = time[length(time)-1]
let tstop = t_cd + 3.25u
set tstops = "$&tstop"
delete all
stop when time > $tstops
resume
"""
    return f"""* Sactick whole circuit ({mode} run); benches/whole.py writes this deck
{hdr}
* ---- leaf cells
{netlist}
* ---- analog top
.include {os.path.join(ROOT, 'spice', 'sactick_analog.sp')}
* ---- pin values of this run (the only lines, with .temp and the supply, that differ between runs)
{pin_params(k10, coef)}
* ---- supplies from zero through 10 ohm
Vvdda vdda_s 0 PWL(0 0 {TRAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {TRAMP} {{dvdd}})
Rvdd vdd_s vdd 10
* ---- the analog top; each enable leaves the logic through a kit buffer on VDD
Xa vdda 0 en_rro_b en_cro_b clk_rro clk_cro clk_hrro sactick_analog
Xbuf_rro en_rro_b en_rro_l vdd 0 sg13g2_buf_1
Xbuf_cro en_cro_b en_cro_l vdd 0 sg13g2_buf_1
* each level shifter drives the root buffer of its clock tree (a kit buffer on VDD), whose
* output is the clock the logic sees, through the bridge
Xck_rro  ck_rro  clk_rro  vdd 0 sg13g2_buf_1
Xck_cro  ck_cro  clk_cro  vdd 0 sg13g2_buf_1
Xck_hrro ck_hrro clk_hrro vdd 0 sg13g2_buf_1
Xw_out clk_out 0 cparasitic c=10f
* clk_out leaves through a kit buffer on VDD into 10 fF
Xbuf_out clk_out clk_out_l vdd 0 sg13g2_buf_1
* ---- rst_n: low through the ramp, then high, low, high once both supplies are up (R4)
Vrst rst_a 0 PWL({rst_pwl})
{pins}
* ---- bridges (thresholds at half of VDD; delays 1 ps, not the 1 ns default)
aclk [ck_hrro ck_rro ck_cro rst_a] [d_hrro d_rro d_cro d_rst] m_in
apin [{pin_a}] [{pin_d}] m_in
.model m_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p)
acosim [d_hrro d_rro d_cro d_rst {pin_d}] [{out_d}] m_cosim
.model m_cosim d_cosim(simulation="{COSIM_SO}")
aout [{out_d}] [{out_a}] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vth} t_rise=30p t_fall=30p)
.save {' '.join(saves)}
.options reltol=1e-3 xtrtol=7
.tran {TSTEP} {tmax} 0 {TSTEP}
.control
set filetype=binary
{control}
write {raw} {' '.join(saves)}
.endc
.end
"""


def run_ngspice(path: str, folder: str) -> float:
    t0 = time.time()
    with open(path + ".log", "w") as log_f:
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                           stdout=log_f, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    text = open(path + ".log").read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\b(error|fatal|aborted|timestep too small)\b", ln, re.I)
           and "meas" not in ln.lower()]
    if r.returncode != 0 or bad:
        raise SystemExit(f"whole: ngspice failed on {path} (exit {r.returncode}): "
                         + "; ".join(bad[:3]))
    return dt


def analyse_trim(raw: str, vdd: float, w_on: int) -> tuple[float, float, float, float]:
    """(ratio, fHRRO in run mode, fRRO, fCRO) from a trim run's raw file."""
    d = ngraw.read_raw(raw)
    t = d["time"]
    vth = 0.5 * vdd
    en = ngraw.rising_edges(t, d["v(en_cro_b)"], vth)
    rst = ngraw.falling_edges(t, d["v(rst_a)"], vth, 1e-9)
    if len(en) == 0:
        raise SystemExit("whole: the logic never enabled the RRO and CRO in a trim run")
    t_en = en[0]
    rst = rst[rst > t_en]
    if len(rst) == 0:
        raise SystemExit("whole: the trim run's reset after the window never came")
    f_up = ngraw.frequency(t, d["v(clk_hrro)"], vth, t_en - 0.3e-6, t_en - 0.02e-6, 30)
    t_win = t_en + (w_on + 8) / f_up
    f_r = ngraw.frequency(t, d["v(clk_rro)"], vth, t_win, rst[0], 30)
    f_c = ngraw.frequency(t, d["v(clk_cro)"], vth, t_win, rst[0], 3)
    f_h = ngraw.frequency(t, d["v(clk_hrro)"], vth, t[-1] - TRUN, t[-1], 30)
    return f_r / f_c, f_h, f_r, f_c


def analyse_final(raw: str, vdd: float) -> dict:
    d = ngraw.read_raw(raw)
    t = d["time"]
    vth = 0.5 * vdd
    fig: dict = {"works": 0}
    cd = ngraw.rising_edges(t, d["v(cal_done)"], vth)
    up = ngraw.rising_edges(t, d["v(clk_out)"], vth)
    dn = ngraw.falling_edges(t, d["v(clk_out)"], vth)
    fault = bool(np.max(d["v(cal_fault)"]) > vth)
    fig["cal_fault"] = int(fault)
    fig["n_count"] = int(sum((d[f"v(a_{b})"][-1] > vth) << (15 - i) for i, b in enumerate(N_BITS)))
    fig["code"] = int(sum((d[f"v(a_{b})"][-1] > vth) << (9 - i) for i, b in enumerate(CODE_BITS)))
    if len(cd) == 0 or len(up) < 4:
        log(f"cal_done edges {len(cd)}, clk_out rising edges {len(up)}: the run did not finish")
        fig["err_pct"] = 100.0
        return fig
    e = up[up >= cd[0] - 1e-9][:4]
    if len(e) < 4:
        fig["err_pct"] = 100.0
        return fig
    periods = np.diff(e)
    errs = np.abs(1.0 / periods / sm.F_TARGET_HZ - 1.0) * 100.0
    duties = []
    for a, b in zip(e[:-1], e[1:]):
        f = dn[(dn > a) & (dn < b)]
        duties.append((f[0] - a) / (b - a) * 100.0 if len(f) else 0.0)
    fig["err_pct"] = float(np.max(errs))
    fig["f_out_khz"] = float(3.0 / (e[-1] - e[0]) / 1e3)
    fig["duty_min_pct"] = float(min(duties))
    fig["duty_max_pct"] = float(max(duties))
    fig["idd_ua"] = float(-ngraw.mean_over(t, d["i(vvdda)"], e[0], e[-1]) * 1e6)
    f_run = ngraw.frequency(t, d["v(clk_hrro)"], vth, e[0], e[-1], 50)
    en = ngraw.rising_edges(t, d["v(en_cro_b)"], vth)
    if len(en):
        f_up = ngraw.frequency(t, d["v(clk_hrro)"], vth, en[0] - 0.4e-6, en[0] - 0.02e-6, 50)
        fig["hrro_mode_pct"] = float((f_up / f_run - 1.0) * 100.0)
    fig["f_hrro_mhz"] = float(f_run / 1e6)
    # Rail at the first output edge against its settled value, each averaged over 20 HRRO periods.
    w = 20.0 / f_run
    v0 = ngraw.mean_over(t, d["v(xa.vrail)"], e[0] - w / 2, e[0] + w / 2)
    v1 = ngraw.mean_over(t, d["v(xa.vrail)"], t[-1] - w, t[-1])
    fig["rail_err_mv"] = float(abs(v0 - v1) * 1e3)
    fig["works"] = int(all(x <= 5.0 for x in errs) and all(40.0 <= x <= 60.0 for x in duties)
                       and not fault)
    return fig


def main() -> int:
    t_start = time.time()
    inside = "SIGNOFF_HEADER" in os.environ
    if inside:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        netlist = open(netlist_path).read()
        folder = os.environ["SIGNOFF_DIR"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdda = float(os.environ["SIGNOFF_VDD"])
        vdd = float(os.environ.get("SIGNOFF_DVDD", vdda))
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        temp = float(os.environ.get("SACTICK_TEMP", "27"))
        header = own_header(temp)
        netlist = f".include {os.path.join(ROOT, 'spice', 'sactick_leaves.sp')}"
        folder = os.path.join(ROOT, "build", "run", "whole")
        os.makedirs(folder, exist_ok=True)
        own_spiceinit(folder)
        vdda = vdd = 1.2
        corner = "tt (make run)"
    if not os.path.exists(COSIM_SO):
        raise SystemExit(f"whole: {COSIM_SO} is missing: build it with `make cosim`")
    w_on = rtl_param("W_ON")
    w_off = rtl_param("W_OFF")
    log(f"corner {corner}, {temp} C, VDDA {vdda} V, VDD {vdd} V; folder {folder}")

    # ---- production trim, emulated
    trim_coef = sm.Coefficients(0, 0, 256 << 8)
    ns, fs = [], []
    for i, tt in enumerate(TRIM_TEMPS):
        path = os.path.join(folder, f"trim{i}.sp")
        raw = os.path.join(folder, f"trim{i}.raw")
        open(path, "w").write(deck(header, netlist, tt, TRIM_VDD, TRIM_VDD, 0, trim_coef, "trim",
                                   raw, w_on, w_off))
        log(f"trim run at {tt:g} C ...")
        dt = run_ngspice(path, folder)
        r, f_h, f_r, f_c = analyse_trim(raw, TRIM_VDD, w_on)
        if not os.environ.get("SACTICK_KEEP_RAW"):
            os.remove(raw)
        n = sm.n_from_ratio(r)
        ns.append(n)
        fs.append(f_h)
        log(f"  {dt:.0f} s: fRRO {f_r/1e6:.3f} MHz, fCRO {f_c/1e6:.4f} MHz, R {r:.5f}, N {n}, "
            f"fHRRO {f_h/1e6:.3f} MHz")
        print(f"trim_n_{i} = {n}")
        print(f"trim_fhrro_mhz_{i} = {f_h/1e6:.6f}")
    coef = sm.trim(ns, fs)
    log(f"coefficients c2 = {coef.c2}, c1 = {coef.c1}, c0 = {coef.c0} (raw pin values)")
    print(f"c2 = {coef.c2}\nc1 = {coef.c1}\nc0 = {coef.c0}")

    # ---- final run at the row's conditions, k = 6
    path = os.path.join(folder, "final.sp")
    raw = os.path.join(folder, "final.raw")
    open(path, "w").write(deck(header, netlist, temp, vdda, vdd, 0, coef, "final", raw, w_on, w_off))
    log(f"final run at {temp:g} C, k = {K_FINAL} ...")
    dt = run_ngspice(path, folder)
    fig = analyse_final(raw, vdd)
    if not os.environ.get("SACTICK_KEEP_RAW"):
        os.remove(raw)
    code_model, _ = sm.poly_eval(coef, fig["n_count"])
    log(f"  {dt:.0f} s: n_count {fig['n_count']}, code {fig['code']} (arithmetic of the model on "
        f"that count: {code_model}), works {fig['works']}, error {fig['err_pct']:.3f} %")
    fig["code_check"] = int(code_model == fig["code"])
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"sim_s = {time.time() - t_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
