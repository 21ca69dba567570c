#!/usr/bin/env python3
"""whole: the production trim emulated at -25, 50 and 125 C, then the whole circuit at the run's
corner and temperature, with k = 6.

Two deck kinds share one block of device lines (device_lines below): the analog top Xa, the kit
buffer of each enable, the kit buffer at the root of each clock tree and the kit buffer of
clk_out with its load, every kit device in the same order. ngspice draws the kit's mismatch per
instance in netlist order, so with one seed a trim deck and the final deck draw the same value
for every device (design review R7; tests/test_same_draw.py shows it for ring and buffer
devices, and a second seed as the live check).

Trim runs (design review V1, V2; architecture, Numbers): the analog top alone, no logic, no
d_cosim, no bridges, no reset sequence; the enables come from PWL sources through 1 kohm into the
same kit buffers the logic drives. Three orders (SACTICK_TRIM_ORDER):
  - op_start (the default, the one CI runs): no power-up. The run starts from the operating
    point with the supplies up, where the HRRO (its enable tied to the rail) sits still; it starts
    at once, a run-mode load step like the product's others. fHRRO is measured over T_RUNMODE
    from the W_ON-th HRRO edge (production counts clk_out over many output periods); then RRO and
    CRO are enabled, and from the W_ON-th HRRO edge after the enable R = fRRO / fCRO is measured
    over N_CRO_PERIODS CRO periods (what a k = 10 count gives within one count:
    N = round(1024 R)). Each measurement follows its own load step by the product's W_ON, which
    covers the most that any step of the rail takes to settle to 0.25 mV (rtl/sactick_pkg.sv).
  - cal_first: a 0.6 us supply ramp from zero; the enables rise on the (W_UP + 2)-th HRRO edge
    after it (the reset synchroniser's two edges), R from the W_ON-th edge after the enable, the
    rings stop right after that window, fHRRO over T_RUNMODE from the W_OFF-th edge after the
    stop: the chip's own order and waits after a power-up. `make trim-check` compares it with
    op_start at tt (extracted core, 2026-12-24: N within 4 counts, fHRRO within 0.062 %, the same
    code and err_pct).
  - run_first: the ramp, fHRRO from the (W_UP + 2)-th edge, then the enable, W_ON and R; kept for
    comparison (with step 1's W_UP = 256 its fHRRO was 7 % high: doc/failures.md F9).
The .control part runs the transient in short legs and counts the HRRO edges that have passed to
place the enable (and to stop), and the Python analysis counts them again on the raw file and
checks that the enable came where it should. Each trim run prints the rail's drift over each
measurement window (windowed means at its start and end) and its wall seconds.

Final run: the whole circuit with the logic in d_cosim through Verilator, rst_n low through the
ramp, then high, low, high; k = 6, the trimmed coefficients; calibration and three output
periods. SACTICK_SUPPLY_ORDER=1 changes only its supply and reset lines: the specification's
10 us ramp from zero, VDDA rising 5 us after VDD, rst_n released (its high-low-high sequence
ending) before VDDA is up (design review R11, P3; `make supply-order`).

Figures (name = number), from whatever netlist the run simulates (in signoff the drawn cells'
extracted netlists with the bias and regulator as schematics; outside it the same, through
build/extracted from `make extract`):
  works, err_pct (worst |error| of the three output periods, %), err1_pct..err3_pct (signed),
  idd_ua (VDDA over the three output periods), idd_cal_ua (VDDA over the count window),
  t_first_out_us (from the start of the supply ramp to the first clk_out edge), n_count, code, code_check, cal_fault,
  rail_win_mv (|mean rail over the count window - settled calibration-mode rail|),
  rail_err_mv (|rail at the first output edge - settled run-mode rail|),
  rail_cal_drift_mv and rail_run_drift_mv (how settled those two references are: the change
  between the last two windows that make them), hrro_mode_pct, f_hrro_mhz, f_out_khz,
  duty_min_pct, duty_max_pct, c2, c1, c0, trim_n_i, trim_r_i, trim_fhrro_mhz_i,
  trim_run_drift_mv_i, trim_cal_drift_mv_i, trim_s_i, trim_sim_us_i, final_s, final_sim_us,
  sim_s; and the model's agreement (design review R10, S2): agree_pct (the model's output
  frequency for this run against the transistors' mean over the three periods), n_diff (the run's
  n_count less the model's 1024 R), model_n, model_n_own (1 where the model used its own N),
  model_code, model_f_khz, model_fhrro_mhz, model_r, share_*_pct (the error's terms at this
  point: residue, count, coefficient rounding, divider step, rail), model_point_s. The model's
  ring table at this point is one more block run (model_point.sp): a trim run's deck at the
  final run's temperature and supply. A measure that fails prints 999 (and works = 0), never a passing figure.

The time-step cap comes from benches/timestep.inc (design review V3), the one place for every
deck; SACTICK_TSTEP overrides it for `make converge` only. SACTICK_TRIM_JOBS=3 runs the three
trim runs of a point at once (make converge only, never in CI).

Outside signoff (make run) it runs at the typical corner with its own header and writes to
build/run/whole/ (SACTICK_TEMP sets the final run's temperature).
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
TRAMP = 0.6e-6                  # supply ramp from zero (trim runs and the final run)
T_RST = (0.1e-6, 0.05e-6, 0.05e-6)  # final run, after the ramp: rst_n low, then high, low, high (R4)
SUPPLY_ORDER_RAMP = 10e-6       # supply-order variant: the specification's 10 us ramp from zero
SUPPLY_ORDER_DELAY = 5e-6       # VDDA starts rising this long after VDD
T_RUNMODE = 0.2e-6              # trim: fHRRO in run mode over this long (about 64 HRRO periods;
                                # 0.3 us in step 2, cut for the model's point run, step 3)
N_CRO_PERIODS = 3               # trim: R over this many CRO periods (k = 10 within one count;
                                # 5 in step 2, cut for the model's point run, step 3)
R_SOURCE = 1000                 # trim: source impedance of the enables, of the order of a kit
                                # cell's output resistance
T_EDGE = 30e-12                 # edges of the trim's enable sources, as the final run's bridges
FINAL_TAIL = 3.25e-6            # final run: after cal_done, three output periods and a margin
K_FINAL = 6
BAD = 999.0                     # printed where a measure failed
COSIM_SO = os.path.join(ROOT, "build", "cosim", "sactick_cosim.so")
TIMESTEP_INC = os.path.join(ROOT, "benches", "timestep.inc")


def log(msg: str) -> None:
    print(f"[whole] {msg}", file=sys.stderr, flush=True)


def rtl_param(name: str) -> int:
    """A product value of the logic's waits, from rtl/sactick_pkg.sv."""
    text = open(os.path.join(ROOT, "rtl", "sactick_pkg.sv")).read()
    m = re.search(rf"localparam int {name}\s*=\s*(\d+)", text)
    if not m:
        raise SystemExit(f"whole: parameter {name} not found in rtl/sactick_pkg.sv")
    return int(m.group(1))


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def tstep_max() -> float:
    """The maximum time step: SACTICK_TSTEP (make converge only), else benches/timestep.inc."""
    text = os.environ.get("SACTICK_TSTEP")
    if not text:
        m = re.search(r"(?m)^\.csparam\s+tstep_max\s*=\s*(\S+)", open(TIMESTEP_INC).read())
        if not m:
            raise SystemExit("whole: no `.csparam tstep_max=` line in benches/timestep.inc")
        text = m.group(1)
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not m:
        raise SystemExit(f"whole: unreadable time step {text!r}")
    return float(m.group(1)) * SPICE_SCALE[m.group(2)]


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


DRAWN = ("rro", "hrro", "cro", "lvlshift")


def own_netlist() -> str:
    """The leaf cells for runs outside signoff: bias and ldo as schematics, the drawn cells as
    their extracted netlists (build/extracted/CELL.spice, written by `make extract`)."""
    lines = [f".include {os.path.join(ROOT, 'spice', c + '.sp')}" for c in ("bias", "ldo")]
    for c in DRAWN:
        path = os.path.join(ROOT, "build", "extracted", c + ".spice")
        if not os.path.exists(path):
            raise SystemExit(f"whole: {path} is missing: run `make extract`")
        lines.append(f".include {path}")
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


def device_lines() -> str:
    """Every kit device of the whole-circuit bench, in one order for the trim and final decks:
    one mismatch draw for both (R7). The nets at the logic's side (en_*_l, ck_*, clk_out_l) are
    driven and read by the logic's bridges in the final deck and by sources in the trim deck."""
    return """* ---- the analog top; each enable leaves the logic through a kit buffer on VDD
Xa vdda 0 en_rro_b en_cro_b clk_rro clk_cro clk_hrro sactick_analog
Xbuf_rro en_rro_b en_rro_l vdd 0 sg13g2_buf_1
Xbuf_cro en_cro_b en_cro_l vdd 0 sg13g2_buf_1
* each level shifter drives the root buffer of its clock tree (a kit buffer on VDD), whose
* output ck_* is the clock the logic sees
Xck_rro  ck_rro  clk_rro  vdd 0 sg13g2_buf_1
Xck_cro  ck_cro  clk_cro  vdd 0 sg13g2_buf_1
Xck_hrro ck_hrro clk_hrro vdd 0 sg13g2_buf_1
Xw_out clk_out 0 cparasitic c=10f
* clk_out leaves through a kit buffer on VDD into 10 fF
Xbuf_out clk_out clk_out_l vdd 0 sg13g2_buf_1
"""


def set_conditions(header: str, temp: float, vdda: float, vdd: float) -> str:
    hdr = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    hdr = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdda}", hdr)
    return re.sub(r"(?m)^\.param dvdd=.*$", f".param dvdd={vdd}", hdr)


def control_count_edges(node: str, after: str, out: str) -> str:
    """ngspice .control lines: out = number of rising edges of node after the time in vector
    `after`, in the points simulated so far (vth is a vector of the deck)."""
    return f"""let hv = v({node})
let nn = length(hv)
let cc = (hv[0,nn-2] lt vth) and (hv[1,nn-1] ge vth) and (time[1,nn-1] gt {after})
let {out} = floor(mean(cc) * (nn - 1) + 0.5)
let tnow = time[nn-1]"""


def control_place_edge(k: int, out: str) -> str:
    """ngspice .control lines: run in legs until just before the k-th rising edge of ck_hrro
    after the time in vector `after`, each leg ending short of it by the local period (from the
    last 8 edges), the last leg half a period after the edge before it; then `out` = that edge's
    time, one local period after the last edge. The HRRO's period may still fall by a percent an
    edge there (ss_cold, W_UP = 256), so no longer extrapolation is used."""
    return f"""let found = 0
set sts = "$&after"
delete all
stop when time > $sts
resume
while found eq 0
  let legs = legs + 1
  if legs gt 400
    echo "trim: the edge was never found"
    break
  end
{control_count_edges('ck_hrro', 'after', 'nedg')}
  let tstop = tnow + 20n
  if nedg ge 9
    let kl = nedg - 8
    let tla = -1
    let tkl = -1
    meas tran tla when v(ck_hrro)=$&vth rise=$&nedg td=$&after
    meas tran tkl when v(ck_hrro)=$&vth rise=$&kl td=$&after
    let tper = (tla - tkl) / 8
    let rem = {k} - nedg
    if rem le 1
      let {out} = tla + rem * tper
      let found = 1
    else
      if rem le 4
        let tstop = tla + (rem - 0.5) * tper
      else
        let tstop = tla + 0.6 * (rem - 2) * tper
      end
    end
  end
  if found eq 0
    set sts = "$&tstop"
    delete all
    stop when time > $sts
    resume
  end
end
if {out} lt tnow
  echo "trim: the edge was passed before it was placed"
  let {out} = tnow
end
echo placed edge {k} at $&{out} s, local period $&tper s, after leg $&legs"""


def control_cro_window(w_on: int) -> str:
    """ngspice .control lines: run until N_CRO_PERIODS + 1 CRO edges have passed after the
    W_ON-th HRRO edge after the enable (tenx, the enable's crossing at the analog top)."""
    return f"""let found = 0
while found eq 0
  let legs = legs + 1
  if legs gt 400
    echo "trim: the CRO edges never came"
    break
  end
  set sts = "$&tstop"
  delete all
  stop when time > $sts
  resume
  let tenx = -1
  meas tran tenx when v(en_cro_b)=$&vth rise=1
  let twin = -1
  if tenx gt 0
    meas tran twin when v(ck_hrro)=$&vth rise={w_on} td=$&tenx
  end
  let tnow = time[length(time)-1]
  let tstop = tnow + 0.2u
  if twin gt 0
{control_count_edges('ck_cro', 'twin', 'ncro')}
    let tstop = tnow + 0.2u
    if ncro ge {N_CRO_PERIODS + 1}
      let found = 1
    else
      if ncro ge 2
        let kl = ncro - 1
        let tca = -1
        let tcb = -1
        meas tran tca when v(ck_cro)=$&vth rise=$&ncro td=$&twin
        meas tran tcb when v(ck_cro)=$&vth rise=$&kl td=$&twin
        let tstop = tca + ({N_CRO_PERIODS + 1} - ncro) * (tca - tcb) + 2n
      end
    end
  end
end"""


DEFAULT_TRIM_ORDER = "op_start"   # what CI runs; SACTICK_TRIM_ORDER chooses another


def first_wait(order: str, w_up: int, w_on: int) -> tuple[float, int]:
    """Where a trim run's first wait starts and how many HRRO edges it counts: from t = 0, W_ON
    edges for op_start (the HRRO's own start is a load step like the product's others); from
    the ramp's end, W_UP + 2 edges (the reset synchroniser's two) after a power-up."""
    return (0.0, w_on) if order == "op_start" else (TRAMP, w_up + 2)


def trim_supplies(order: str) -> str:
    """The trim deck's supplies: from zero through 10 ohm, or (op_start) at their value from the
    operating point on, through the same 10 ohm."""
    if order == "op_start":
        return """* ---- supplies at their value from the operating point on, through 10 ohm (no power-up)
Vvdda vdda_s 0 {vdd}
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 {dvdd}
Rvdd vdd_s vdd 10"""
    return f"""* ---- supplies from zero through 10 ohm
Vvdda vdda_s 0 PWL(0 0 {TRAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {TRAMP} {{dvdd}})
Rvdd vdd_s vdd 10"""


def trim_deck(header: str, netlist: str, temp: float, vdd: float, raw: str,
              w_up: int, w_on: int, tstep: float, w_off: int | None = None,
              order: str = DEFAULT_TRIM_ORDER) -> str:
    """A trim run's deck: the analog top alone, the enables from sources (see the module text).
    order 'cal_first': enable on the (W_UP + 2)-th HRRO edge after the ramp, R from the W_ON-th
    edge after the enable, stop the rings, fHRRO from the W_OFF-th edge after the stop.
    order 'run_first': fHRRO from the (W_UP + 2)-th HRRO edge after the ramp, enable T_RUNMODE
    later, R from the W_ON-th edge after the enable."""
    hdr = set_conditions(header, temp, vdd, vdd)
    vth = 0.5 * vdd
    t_first, n_first = first_wait(order, w_up, w_on)
    saves = ["v(ck_hrro)", "v(ck_rro)", "v(ck_cro)", "v(en_cro_b)", "v(en_rro_b)", "v(xa.vrail)",
             "i(vvdda)"]
    head = f"""
set filetype=binary
let vth = {vth}
let after = {t_first}
let tper = 3n
let tev = 0
let legs = 0
stop when time > 1p
run
{control_place_edge(n_first, 'tev')}"""
    # enable RRO and CRO at ten (after the run-mode window, or on the W_UP edge), then run
    # through the W_ON wait and the ratio window
    enable = f"""let ten2 = ten + {T_EDGE}
set tes = "$&ten"
set tes2 = "$&ten2"
alter @ven_rro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} ]
alter @ven_cro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} ]
let tstop = ten + {w_on} * tper + 0.3u
{control_cro_window(w_on)}"""
    if order in ("run_first", "op_start"):
        control = f"""{head}
let ten = tev + {T_RUNMODE}
{enable}
write {raw} {' '.join(saves)}
"""
    elif order == "cal_first":
        assert w_off is not None
        control = f"""{head}
let ten = tev
{enable}
* stop both rings (the sequencer stops them after the arithmetic; here right after the window)
let toff = tnow + 100p
let toff2 = toff + {T_EDGE}
set tos = "$&toff"
set tos2 = "$&toff2"
alter @ven_rro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} $tos {vdd} $tos2 0 ]
alter @ven_cro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} $tos {vdd} $tos2 0 ]
let tstop = toff + {w_off} * tper + {T_RUNMODE} + 5n
let found = 0
while found eq 0
  let legs = legs + 1
  if legs gt 400
    echo "trim: the run-mode window never ended"
    break
  end
  set sts = "$&tstop"
  delete all
  stop when time > $sts
  resume
  let tnow = time[length(time)-1]
  let tdis = -1
  meas tran tdis when v(en_cro_b)=$&vth fall=1
  let tw2 = -1
  if tdis gt 0
    meas tran tw2 when v(ck_hrro)=$&vth rise={w_off} td=$&tdis
  end
  let tstop = tnow + 0.2u
  if tw2 gt 0
    let tend = tw2 + {T_RUNMODE} + 2 * tper
    if tnow ge tend
      let found = 1
    else
      let tstop = tend
    end
  end
end
write {raw} {' '.join(saves)}
"""
    else:
        raise ValueError(f"unknown trim order {order!r}")
    return f"""* Sactick trim run (the analog top alone); benches/whole.py writes this deck
{hdr}
* ---- leaf cells
{netlist}
* ---- analog top
.include {os.path.join(ROOT, 'spice', 'sactick_analog.sp')}
{trim_supplies(order)}
{device_lines()}
* ---- the logic's side: the enables from sources through {R_SOURCE} ohm (the .control part
* sets when they rise); clk_out held low; ck_* unloaded, as into the final deck's bridges
Ven_rro en_rro_s 0 PWL(0 0 1 0)
Ren_rro en_rro_s en_rro_l {R_SOURCE}
Ven_cro en_cro_s 0 PWL(0 0 1 0)
Ren_cro en_cro_s en_cro_l {R_SOURCE}
Vout clk_out_s 0 0
Rout clk_out_s clk_out_l {R_SOURCE}
.save {' '.join(saves)}
.options reltol=1e-3
.tran {tstep} 30u 0 {tstep}
.control
{control}
.endc
.end
"""


def final_deck(header: str, netlist: str, temp: float, vdda: float, vdd: float, k10: int,
               coef: sm.Coefficients, raw: str, tstep: float, supply_order: bool = False) -> str:
    """The final run's deck: the same device lines with the logic in d_cosim."""
    hdr = set_conditions(header, temp, vdda, vdd)
    vth = 0.5 * vdd
    if supply_order:
        # VDD from zero over 10 us; VDDA from zero over 10 us starting 5 us later; rst_n low
        # through VDD's ramp, then high, low, high: released while VDDA is still rising.
        t_vdd_up = SUPPLY_ORDER_RAMP
        supplies = f"""* ---- supply order (design review R11, P3): VDD ramps from zero over 10 us, VDDA over
* 10 us from 5 us later; both through 10 ohm
Vvdda vdda_s 0 PWL(0 0 {SUPPLY_ORDER_DELAY} 0 {SUPPLY_ORDER_DELAY + SUPPLY_ORDER_RAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {SUPPLY_ORDER_RAMP} {{dvdd}})
Rvdd vdd_s vdd 10"""
    else:
        t_vdd_up = TRAMP
        supplies = f"""* ---- supplies from zero through 10 ohm
Vvdda vdda_s 0 PWL(0 0 {TRAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {TRAMP} {{dvdd}})
Rvdd vdd_s vdd 10"""
    t_up = t_vdd_up + T_RST[0]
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
    saves = ["v(ck_hrro)", "v(ck_rro)", "v(ck_cro)", "v(en_cro_l)", "v(en_cro_b)", "v(rst_a)",
             "v(clk_out)", "v(cal_done)", "v(cal_fault)", "v(xa.vrail)", "i(vvdda)"]
    saves += [f"v(a_{b})" for b in N_BITS + CODE_BITS]
    tmax = 60e-6 + (SUPPLY_ORDER_DELAY + SUPPLY_ORDER_RAMP if supply_order else 0.0)
    control = f"""
set filetype=binary
stop when v(cal_done) > {vth}
run
let t_cd = time[length(time)-1]
let tstop = t_cd + {FINAL_TAIL}
set tstops = "$&tstop"
delete all
stop when time > $tstops
resume
write {raw} {' '.join(saves)}
"""
    return f"""* Sactick whole circuit (final run); benches/whole.py writes this deck
{hdr}
* ---- leaf cells
{netlist}
* ---- analog top
.include {os.path.join(ROOT, 'spice', 'sactick_analog.sp')}
* ---- pin values of this run
{pin_params(k10, coef)}
{supplies}
{device_lines()}
* ---- rst_n: low through the ramp, then high, low, high once VDD is up (R4)
Vrst rst_a 0 PWL({rst_pwl})
{pins}
* ---- bridges (thresholds at half of VDD; delays 1 ps, not the 1 ns default)
aclk [ck_hrro ck_rro ck_cro rst_a] [d_hrro d_rro d_cro d_rst] m_in
apin [{pin_a}] [{pin_d}] m_in
.model m_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p)
acosim [d_hrro d_rro d_cro d_rst {pin_d}] [{out_d}] m_cosim
.model m_cosim d_cosim(simulation="{COSIM_SO}")
aout [{out_d}] [{out_a}] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vth} t_rise={T_EDGE} t_fall={T_EDGE})
.save {' '.join(saves)}
.options reltol=1e-3 xtrtol=7
.tran {tstep} {tmax} 0 {tstep}
.control
{control}
.endc
.end
"""


def start_ngspice(path: str, folder: str) -> subprocess.Popen:
    log_f = open(path + ".log", "w")
    return subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                            stdout=log_f, stderr=subprocess.STDOUT)


def check_ngspice(proc: subprocess.Popen, path: str) -> None:
    rc = proc.wait()
    text = open(path + ".log").read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\b(error|fatal|aborted|timestep too small)\b", ln, re.I)
           and "meas" not in ln.lower()]
    if rc != 0 or bad:
        raise SystemExit(f"whole: ngspice failed on {path} (exit {rc}): " + "; ".join(bad[:3]))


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


def analyse_final(raw: str, vdd: float, w_on: int) -> dict:
    """The final run's figures; every measure that fails leaves BAD in its figure."""
    d = ngraw.read_raw(raw)
    t = d["time"]
    vth = 0.5 * vdd
    rail = d["v(xa.vrail)"]
    fig: dict = {"works": 0, "err_pct": BAD, "err1_pct": BAD, "err2_pct": BAD, "err3_pct": BAD,
                 "rail_win_mv": BAD, "rail_cal_drift_mv": BAD, "rail_err_mv": BAD,
                 "rail_run_drift_mv": BAD, "idd_ua": BAD, "f_hrro_mhz": BAD, "f_out_khz": BAD,
                 "duty_min_pct": BAD, "duty_max_pct": BAD, "hrro_mode_pct": BAD}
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
    check_ngspice(start_ngspice(path, folder), path)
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
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)


def main() -> int:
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
        corner = "tt (make run)"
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
    log(f"corner {corner}, {temp} C, VDDA {vdda} V, VDD {vdd} V; waits W_UP {w_up}, W_ON {w_on}, "
        f"W_OFF {w_off} HRRO cycles; trim order {order}; time step {tstep*1e12:.0f} ps; "
        f"{'supply order; ' if supply_order else ''}folder {folder}")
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
            started.append((i, tt, path, raw, time.time(), start_ngspice(path, os.path.dirname(path))))
        for i, tt, path, raw, t0, proc in started:
            check_ngspice(proc, path)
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
    path = os.path.join(folder, "final.sp")
    raw = os.path.join(folder, "final.raw")
    open(path, "w").write(final_deck(header, netlist, temp, vdda, vdd, 0, coef, raw, tstep,
                                     supply_order))
    log(f"final run at {temp:g} C, k = {K_FINAL} ...")
    t0 = time.time()
    check_ngspice(start_ngspice(path, folder), path)
    dt = time.time() - t0
    fig = analyse_final(raw, vdd, w_on)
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
    print(f"sim_s = {time.time() - t_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
