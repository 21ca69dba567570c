#!/usr/bin/env python3
"""model: the rings' frequency table at one process corner, from block runs this bench makes, and
the model of the calibrated output on it (model/sactick_model.py).

Block runs (one ngspice session each, one thread, the kit's models of the corner from
$SIGNOFF_HEADER, the cells from $SIGNOFF_NETLIST: bias and ldo as schematics, the drawn rings and
level shifters extracted; outside signoff the typical corner and build/extracted):

  1. rails_a: the bias and the regulator at DC (operating points), VDDA = VDD at 1.14, 1.20 and
     1.26 V and at the temperatures TEMPS, with each mode's ring load as a current sink on the
     rail: run mode the HRRO's mean current; calibration mode the three rings' (the first pass
     takes a guess, LOAD_GUESS_UA). The stopped RRO and CRO sit on the rail through an ammeter,
     so their leakage is in both modes. Gives vrail(T, V, mode).
  2. rings: each ring with its level shifter, the kit buffer at its clock's root and its wire
     load, on a rail fed from a source through R_RAIL into the regulator's own decoupling
     capacitor (the ldo's cap_cmim, 40 x 40 um), at every temperature and at two rail values
     that bracket the rails of step 1 at that temperature; the HRRO, the RRO and the CRO each in a
     deck of its own (each alone on its rail, as in a trim run's separate windows), the HRRO's
     under the fine truncation-error control of the whole bench's HRRO windows (design review
     W1). The enables rise
     through a kit buffer from a 1 kohm source. Frequencies from rising crossings of vrail/2
     (HRRO over HRRO_RISES, RRO over RRO_RISES, CRO over CRO_RISES after the first), the mean
     current and the mean rail at the ring over the same window. At the time-step cap of every
     deck whose frequency enters a figure (benches/timestep.inc, design review V3) and whole's
     trim options (trapezoidal, reltol 1e-3).
  2b. rail_load (step 4): the constant load (spice/rail_load.sp), which runs while the rings'
     enable is low, alone on a rail source as the rings are, at the same temperatures and rail
     values: its stopped current (enable high) and its running current (the enable falls at
     T_EN) over LOAD_RISES of its own rising crossings.
  3. rails_b: step 1 again with each mode's load from step 2 (currents interpolated at the
     rails of step 1): the rails the model uses. Run mode: the HRRO and the running constant
     load; calibration mode: the three rings and the stopped constant load.
  4. noise: the period-jitter estimate (model/jitter.py), from .noise of one ring stage and of
     the rail: an estimate, labelled so.

The model (model/sactick_model.py, reading like its equations): ln f of each ring is linear in
the rail between the two bracketing rail values at each temperature; RRO and CRO at the
calibration-mode rail, the HRRO at the run-mode rail; R = fRRO/fCRO. The production trim at -25,
50 and 125 C, 1.2 V, k = 10 on that table (the per-corner fit), then at every temperature and
supply: the count's quantisation (k = 10 and 6, both counts a window can give), the polynomial's
residue, the coefficients' rounding and the divider's step (the code is an integer).

Prints (name = number): err_k10_pct (worst |error| over TEMPS and the three supplies, k = 10),
err_k10_1v2_pct (at 1.2 V), err_k6_pct, drift_pct (peak to peak over TEMPS at 1.2 V, the code
held at its 50 C value), s_ratio (design review R6: |delta ln fHRRO| / |delta ln R| from -25 to
125 C at 1.2 V) and s_ratio_local (its largest value between neighbouring temperatures), dlnr_dv (R9: the largest |d ln R / d VDDA| over TEMPS, from
1.14 to 1.26 V, per volt), rail_line_mv (R9: the largest move of the rail from VDDA 1.20 V to
either end of 1.14..1.26 V, over TEMPS and both modes), the error terms (term_*_pct, worst at
k = 10 and 6), jitter_ns (an estimate), the table's figures at the trim points, and its seconds.
Writes model_table.csv (the ring table) and model_curves.csv (the output error against
temperature and supply, both k) in its folder. A block run that fails, or a measure that fails,
makes the bench exit non-zero: no figure is printed from it.
"""
from __future__ import annotations

import csv
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import jitter  # noqa: E402
import sactick_model as sm  # noqa: E402
import ngrun  # noqa: E402  (starting and checking ngspice: one check for every bench)
import whole_decks  # noqa: E402  (header, netlist, time step, .options, .tran: one place each)

TEMPS = (-25.0, 0.0, 25.0, 50.0, 85.0, 100.0, 125.0)   # C; includes the trim points and 0, 85 C
assert all(t in TEMPS for t in sm.TRIM_TEMPS) and 50.0 in TEMPS
SUPPLIES = (1.14, 1.20, 1.26)                          # VDDA = VDD
LOAD_GUESS_UA = {"run": 6.0, "cal": 13.0}               # first pass only (rails_a)
R_RAIL = 50.0            # ohm, the block runs' rail source impedance (0.3 mV at 6 uA)
RAIL_BRACKET = 1.5e-3    # V beyond the lowest and highest rail of step 1 at each temperature
HRRO_RISES = (5, 45)     # HRRO: 40 periods, from the 5th rising crossing
RRO_RISES = (3, 21)      # RRO: 18 periods
CRO_RISES = (2, 4)       # CRO: 2 periods, after its first
LOAD_RISES = (3, 23)     # the constant load (step 4): 20 of its periods, from its 3rd rise
T_EN = 1e-9              # the enables rise here (30 ps edge, as whole's trim sources)
BAD = 999.0


def log(msg: str) -> None:
    print(f"[model] {msg}", file=sys.stderr, flush=True)


def fmt(x: float) -> str:
    return f"{x:.9g}"


# ---------------------------------------------------------------------------- decks

def rails_deck(header: str, netlist: str, loads: dict) -> str:
    """Operating points of bias and regulator with each mode's load; loads[(T, V, mode)] in A."""
    ctl = []
    for t in TEMPS:
        for v in SUPPLIES:
            for mode in ("run", "cal"):
                i = loads[(t, v, mode)]
                ctl.append(f"alter vvdda dc = {v}\nalter iload dc = {fmt(i)}\noption temp = {t}\nop\n"
                           f"let vr = v(vrail)\nlet il = i(vleak)\n"
                           f'echo "RAIL {t} {v} {mode} $&vr $&il"')
    return f"""* model rails: bias and regulator at DC with each mode's ring load (benches/model.py)
{header}
{netlist}
Vvdda vdda 0 1.2
Xb vdda 0 pbias pcas bias
Xl vdda 0 pbias pcas vrail vrail ldo
Xw_pb pbias 0 cparasitic c=10f
Xw_pc pcas 0 cparasitic c=10f
Xw_rail vrail 0 cparasitic c=10f
* the running rings' mean current (step 2 of the bench), as a sink
Iload vrail 0 DC 0
* the stopped RRO and CRO (enables low) leak from the rail through an ammeter
Vleak vrail vlk 0
Ven0 en0 0 0
Xr vlk 0 en0 ro rro
Xc vlk 0 en0 co cro
Xlr vlk vdda vdda 0 ro rc lvlshift
Xlc vlk vdda vdda 0 co cc lvlshift
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""


def ring_group(tag: str, cell: str) -> str:
    """One ring on its own rail (source, R_RAIL, the regulator's decoupling cap), its wire load,
    level shifter and, on the shifter's clock driver, its clock's pins and wire as capacitance
    (benches/clk_loads.inc, clk_cap_*); the enable through a kit buffer from a 1 kohm source
    (the HRRO too, which the analog top ties on: from the operating point a tied-on ring sits at
    its metastable point, and the enable gives it one edge as the product's rail ramp does)."""
    en = (f"Ven_{tag} en_{tag}_s 0 PWL(0 0 {T_EN} 0 {T_EN + 30e-12} 1.2)\n"
          f"Ren_{tag} en_{tag}_s en_{tag}_l 1k\n"
          f"Xbe_{tag} en_{tag} en_{tag}_l vd 0 sg13g2_buf_1\n")
    return f"""* ---- {cell}
Vs_{tag} s_{tag} 0 0.7
Rs_{tag} s_{tag} r_{tag} {R_RAIL}
XCl_{tag} r_{tag} 0 cap_cmim w=40u l=40u
{en}X{tag} r_{tag} 0 en_{tag} o_{tag} {cell}
Xw_{tag} o_{tag} 0 cparasitic c=2f
Xls_{tag} r_{tag} va vd 0 o_{tag} c_{tag} lvlshift
Xck_{tag} c_{tag} 0 clk_cap_{cell}
"""


def ring_deck(header: str, netlist: str, tags: list[tuple[str, str, tuple[int, int]]],
              points: list[tuple[float, list[float]]], tstep: float, tstop0: float,
              fine: bool = False) -> str:
    """A transient for each temperature and rail value; measures each ring's rising crossings of
    half its rail, its mean rail and its mean current over its window. fine: the whole deck under
    the fine truncation-error control of the whole bench's HRRO windows (benches/timestep.inc,
    design review W1), as the HRRO's frequency is read there; the RRO and CRO stay at the cap,
    as the whole bench reads R."""
    groups = "".join(ring_group(tag, cell) for tag, cell, _ in tags)
    saves = " ".join(f"v(o_{t}) v(r_{t}) i(vs_{t})" for t, _, _ in tags)
    ctl = ([whole_decks.window_on()] if fine else []) + ["let tstop = " + fmt(tstop0)]
    for t, rails in points:
        for j, vr in enumerate(rails):
            # the source sits a typical ring current's drop above the wanted rail; the table is
            # indexed by the mean rail measured at the ring, so the drop need not be exact
            lines = [f"alter vs_{tag} dc = {fmt(vr + 6e-6 * R_RAIL)}" for tag, _, _ in tags]
            lines += [f"option temp = {t}", f"tran {whole_decks.tran_args(tstep, '$&tstop')}",
                      "let tnext = 0"]
            for tag, _, (r1, r2) in tags:
                lines += [
                    f"let th = v(r_{tag})[0] / 2",
                    f"let a1 = -1", f"let a2 = -1",
                    f"meas tran a1 when v(o_{tag})=$&th rise={r1}",
                    f"meas tran a2 when v(o_{tag})=$&th rise={r2}",
                    "if a2 gt a1",
                    f"  meas tran vm avg v(r_{tag}) from=$&a1 to=$&a2",
                    f"  meas tran im avg i(vs_{tag}) from=$&a1 to=$&a2",
                    f"  let f = {r2 - r1} / (a2 - a1)",
                    f"  let ia = -im",
                    f'  echo "RING {tag} {t} {j} $&f $&vm $&ia"',
                    # the next point may run a few per cent slower (a lower rail, another
                    # temperature): its window ends within 10 % past this one's
                    f"  let tn = 1.1 * a2 + (a2 - a1) * 1.6 / {r2 - r1}",
                    "  if tn gt tnext",
                    "    let tnext = tn",
                    "  end",
                    "else",
                    f'  echo "RINGFAIL {tag} {t} {j}"',
                    "end"]
            # the next run's stop: the slowest ring's window end plus a margin
            # (the stop time never shrinks: a deck of the HRRO alone has no slower ring whose
            # window covers the next point's, doc/failures.md F20)
            lines += ["if tnext gt tstop", "  let tstop = tnext + 2n", "end"]
            ctl += lines
    return f"""* model rings: block runs of the rings on a rail source (benches/model.py)
{header}
{netlist}
.include {os.path.join(ROOT, 'benches', 'clk_loads.inc')}
Vvd vd 0 1.2
Vva va 0 1.2
{groups}
.save {saves}
{whole_decks.options_line(False)}
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""


def load_deck(header: str, netlist: str, points: list[tuple[float, list[float]]],
              tstep: float) -> str:
    """Step 4: the constant load alone on a rail source (R_RAIL into the regulator's decoupling
    cap, as ring_group), its enable from a kit buffer that falls at T_EN. Prints its running
    current as a ring line (tag l: frequency at its node n4, mean rail, mean current) and its
    stopped current before T_EN (tag ls: frequency 1, the rail, the current)."""
    r1, r2 = LOAD_RISES
    ctl = []
    for t, rails in points:
        for j, vr in enumerate(rails):
            ctl += [f"alter vs_l dc = {fmt(vr + 6e-6 * R_RAIL)}", f"option temp = {t}",
                    f"tran {whole_decks.tran_args(tstep, '160n')}",
                    f"meas tran vst avg v(r_l) from=0.2n to={fmt(T_EN)}",
                    f"meas tran ist avg i(vs_l) from=0.2n to={fmt(T_EN)}",
                    "let th = v(r_l)[0] / 2", "let a1 = -1", "let a2 = -1",
                    f"meas tran a1 when v(xl.n4)=$&th rise={r1}",
                    f"meas tran a2 when v(xl.n4)=$&th rise={r2}",
                    "if a2 gt a1",
                    "  meas tran vm avg v(r_l) from=$&a1 to=$&a2",
                    "  meas tran im avg i(vs_l) from=$&a1 to=$&a2",
                    f"  let f = {r2 - r1} / (a2 - a1)", "  let ia = -im", "  let ib = -ist",
                    f'  echo "RING l {t} {j} $&f $&vm $&ia"',
                    f'  echo "RING ls {t} {j} 1 $&vst $&ib"',
                    "else", f'  echo "RINGFAIL l {t} {j}"', "end"]
    return f"""* model: the constant load on a rail source (benches/model.py, step 4)
{header}
{netlist}
Vvd vd 0 1.2
Vs_l s_l 0 0.7
Rs_l s_l r_l {R_RAIL}
XCl_l r_l 0 cap_cmim w=40u l=40u
Ven_l en_l_s 0 PWL(0 1.2 {T_EN} 1.2 {T_EN + 30e-12} 0)
Ren_l en_l_s en_l_l 1k
Xbe_l en_l en_l_l vd 0 sg13g2_buf_1
Xl r_l 0 en_l rail_load
.save v(xl.n4) v(r_l) i(vs_l)
{whole_decks.options_line(False)}
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""


def run_deck(text: str, folder: str, name: str, need: str) -> str:
    """Write and run one deck; its stdout, the lines that `need` names present (benches/ngrun.py:
    a non-zero exit, an error line, "timestep too small", "simulation(s) aborted" or "no
    convergence" on either stream, or no line matching `need`, stops the bench). A warning that
    gmin stepping then cured is no failure: every operating point's rail is checked in
    parse_rails, and every ring measure in parse_rings."""
    path = os.path.join(folder, name + ".sp")
    open(path, "w").write(text)
    t0 = time.time()
    out = ngrun.run(path, folder, need=[need])
    log(f"{name}: {time.time() - t0:.1f} s")
    return out


# ---------------------------------------------------------------------------- parsing

def parse_rails(out: str) -> dict:
    rails = {}
    for m in re.finditer(r"^RAIL (\S+) (\S+) (\w+) (\S+) (\S+)", out, re.M):
        t, v, mode, vr, il = float(m[1]), float(m[2]), m[3], float(m[4]), float(m[5])
        if not 0.55 < vr < 0.85:
            raise SystemExit(f"model: rail {vr:.4f} V at {t} C, {v} V, {mode}: the bias or the "
                             "regulator is not at its operating point")
        rails[(t, v, mode)] = (vr, il)
    if len(rails) != len(TEMPS) * len(SUPPLIES) * 2:
        raise SystemExit(f"model: {len(rails)} of {len(TEMPS) * len(SUPPLIES) * 2} operating points")
    return rails


def parse_rings(out: str, tags: list[str], n_rails: int) -> dict:
    if "RINGFAIL" in out:
        raise SystemExit("model: a ring's frequency measure failed: "
                         + "; ".join(re.findall(r"^RINGFAIL.*$", out, re.M)[:4]))
    ring = {}
    for m in re.finditer(r"^RING (\w+) (\S+) (\d) (\S+) (\S+) (\S+)", out, re.M):
        ring[(m[1], float(m[2]), int(m[3]))] = (float(m[4]), float(m[5]), float(m[6]))
    want = len(tags) * len(TEMPS) * n_rails
    if len(ring) != want:
        raise SystemExit(f"model: {len(ring)} of {want} ring measures")
    return ring


class RingTable:
    """ln f and the mean current of each ring, linear in the rail at each temperature."""

    def __init__(self, ring: dict):
        self.ring = ring

    def _line(self, tag: str, t: float, col: int, log_: bool):
        (f0, v0, i0), (f1, v1, i1) = self.ring[(tag, t, 0)], self.ring[(tag, t, 1)]
        y0, y1 = ((f0, f1) if col == 0 else (i0, i1))
        if log_:
            y0, y1 = np.log(y0), np.log(y1)
        return v0, y0, (y1 - y0) / (v1 - v0)

    def f(self, tag: str, t: float, vrail: float) -> float:
        v0, y0, k = self._line(tag, t, 0, True)
        return float(np.exp(y0 + k * (vrail - v0)))

    def beta(self, tag: str, t: float) -> float:
        """d ln f / d ln vrail at the table's rail."""
        v0, _, k = self._line(tag, t, 0, True)
        return float(k * v0)

    def i(self, tag: str, t: float, vrail: float) -> float:
        v0, y0, k = self._line(tag, t, 1, False)
        return float(y0 + k * (vrail - v0))


# ---------------------------------------------------------------------------- main

def main() -> int:
    t_start = time.time()
    if "SIGNOFF_HEADER" in os.environ:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        header = whole_decks.own_header(27.0)
        netlist = whole_decks.own_netlist()
        folder = os.environ.get("SACTICK_OUT", os.path.join(ROOT, "build", "run", "model"))
        os.makedirs(folder, exist_ok=True)
        whole_decks.own_spiceinit(folder)
        corner = "tt (make model)"
    tstep = whole_decks.tstep_max()
    log(f"corner {corner}; temperatures {TEMPS}; supplies {SUPPLIES}; time step "
        f"{tstep * 1e12:.0f} ps; folder {folder}")

    # 1. rails with a guessed load
    guess = {(t, v, m): LOAD_GUESS_UA[m] * 1e-6 for t in TEMPS for v in SUPPLIES
             for m in ("run", "cal")}
    rails_a = parse_rails(run_deck(rails_deck(header, netlist, guess), folder, "rails_a", "^RAIL "))

    # 2. rings at two rail values bracketing step 1's rails at each temperature
    points = []
    for t in TEMPS:
        vs = [rails_a[(t, v, m)][0] for v in SUPPLIES for m in ("run", "cal")]
        points.append((t, [min(vs) - RAIL_BRACKET, max(vs) + RAIL_BRACKET]))
    # the HRRO under the whole bench's fine step control (its frequency is read so there), the
    # RRO and the CRO at the cap (as the whole bench reads R): design review W1, V3
    out_h = run_deck(ring_deck(header, netlist, [("h", "hrro", HRRO_RISES)], points, tstep, 0.2e-6,
                               fine=True), folder, "rings_h", "^RING ")
    out_r = run_deck(ring_deck(header, netlist, [("r", "rro", RRO_RISES)], points, tstep, 0.2e-6),
                     folder, "rings_r", "^RING ")
    out_s = run_deck(ring_deck(header, netlist, [("c", "cro", CRO_RISES)], points, tstep, 0.65e-6),
                     folder, "rings_c", "^RING ")
    ring = parse_rings(out_h, ["h"], 2)
    ring.update(parse_rings(out_r, ["r"], 2))
    ring.update(parse_rings(out_s, ["c"], 2))
    # 2b. the constant load (step 4): running in run mode, stopped while calibrating
    out_l = run_deck(load_deck(header, netlist, points, tstep), folder, "rail_load", "^RING ")
    ring.update(parse_rings(out_l, ["l", "ls"], 2))
    table = RingTable(ring)

    # 3. rails with each mode's load from the block runs
    loads = {}
    for t in TEMPS:
        for v in SUPPLIES:
            vr_run, leak = rails_a[(t, v, "run")]
            vr_cal, _ = rails_a[(t, v, "cal")]
            # step 4: run mode is the HRRO and the running constant load
            loads[(t, v, "run")] = table.i("h", t, vr_run) + table.i("l", t, vr_run)
            # the running RRO and CRO replace their stopped leakage, which the deck keeps; the
            # constant load is stopped (step 4: its leakage)
            loads[(t, v, "cal")] = (table.i("h", t, vr_cal) + table.i("r", t, vr_cal)
                                    + table.i("c", t, vr_cal) - leak + table.i("ls", t, vr_cal))
    rails = parse_rails(run_deck(rails_deck(header, netlist, loads), folder, "rails_b", "^RAIL "))

    # the ring table at each point: fRRO, fCRO at the calibration rail, fHRRO at the run rail
    pts = {}
    for t in TEMPS:
        for v in SUPPLIES:
            vc, vr = rails[(t, v, "cal")][0], rails[(t, v, "run")][0]
            pts[(t, v)] = sm.RingPoint(f_rro=table.f("r", t, vc), f_cro=table.f("c", t, vc),
                                       f_hrro=table.f("h", t, vr), vrail_cal=vc, vrail_run=vr)
    with open(os.path.join(folder, "model_table.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "vdd_v", "vrail_cal_v", "vrail_run_v", "f_rro_mhz", "f_cro_mhz",
                    "f_hrro_mhz", "ratio_r", "i_run_ua", "i_cal_ua"])
        for (t, v), p in sorted(pts.items()):
            w.writerow([t, v, f"{p.vrail_cal:.6f}", f"{p.vrail_run:.6f}", f"{p.f_rro / 1e6:.5f}",
                        f"{p.f_cro / 1e6:.6f}", f"{p.f_hrro / 1e6:.5f}", f"{p.r:.6f}",
                        f"{loads[(t, v, 'run')] * 1e6:.3f}", f"{loads[(t, v, 'cal')] * 1e6:.3f}"])

    # 4. the model
    res = sm.accuracy(pts, TEMPS, SUPPLIES)
    with open(os.path.join(folder, "model_curves.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "vdd_v", "k", "n_low", "code_low", "err_low_pct", "n_high",
                    "code_high", "err_high_pct", "residue_pct", "drift_pct"])
        for row in res["curves"]:
            w.writerow(row)
    coef = res["coef"]
    print(f"c2 = {coef.c2}\nc1 = {coef.c1}\nc0 = {coef.c0}")
    for name in ("err_k10_pct", "err_k10_1v2_pct", "err_k6_pct", "err_k6_1v2_pct", "drift_pct",
                 "s_ratio", "s_ratio_local", "term_residue_pct", "term_count_k10_pct", "term_count_k6_pct",
                 "term_coef_pct", "term_divider_pct"):
        print(f"{name} = {res[name]:.5g}")
    # supply: the rail's line regulation and the ratio's supply sensitivity (design review R9)
    line = max(abs(rails[(t, v, m)][0] - rails[(t, 1.2, m)][0]) for t in TEMPS
               for v in (1.14, 1.26) for m in ("run", "cal"))
    dlnr = max(abs(np.log(pts[(t, 1.26)].r / pts[(t, 1.14)].r)) / 0.12 for t in TEMPS)
    dlnh = max(abs(np.log(pts[(t, 1.26)].f_hrro / pts[(t, 1.14)].f_hrro)) / 0.12 for t in TEMPS)
    print(f"rail_line_mv = {line * 1e3:.5g}\ndlnr_dv = {dlnr:.5g}\ndlnfh_dv = {dlnh:.5g}")
    beta_h = np.mean([table.beta("h", t) for t in TEMPS])
    print(f"beta_hrro = {beta_h:.4g}\nbeta_rro = {np.mean([table.beta('r', t) for t in TEMPS]):.4g}"
          f"\nbeta_cro = {np.mean([table.beta('c', t) for t in TEMPS]):.4g}")
    for i, t in enumerate(sm.TRIM_TEMPS):
        p = pts[(t, 1.2)]
        print(f"trim_n_{i} = {sm.n_from_ratio(p.r)}\ntrim_fhrro_mhz_{i} = {p.f_hrro / 1e6:.6f}")
    fmax = max(p.f_hrro for p in pts.values())
    print(f"f_hrro_max_mhz = {fmax / 1e6:.5g}\nf_rro_max_mhz = "
          f"{max(p.f_rro for p in pts.values()) / 1e6:.5g}\nf_cro_min_mhz = "
          f"{min(p.f_cro for p in pts.values()) / 1e6:.5g}\nf_cro_max_mhz = "
          f"{max(p.f_cro for p in pts.values()) / 1e6:.5g}")
    print(f"i_run_ua = {loads[(25.0, 1.2, 'run')] * 1e6:.4g}\n"
          f"i_cal_ua = {loads[(25.0, 1.2, 'cal')] * 1e6:.4g}")
    # step 4: the constant load's current and frequency at 25 C on the run-mode rail at 1.2 V
    vr25 = rails[(25.0, 1.2, "run")][0]
    print(f"i_load_ua = {table.i('l', 25.0, vr25) * 1e6:.4g}\n"
          f"f_load_mhz = {table.f('l', 25.0, vr25) / 1e6:.5g}")
    # 5. the period-jitter estimate at the corner's own temperature and supply (model/jitter.py)
    t0 = time.time()
    jit = jitter.estimate(header, netlist, os.path.join(folder, "jitter"), base=folder)
    log("period jitter of clk_out: an ESTIMATE from .noise of one HRRO stage and of the rail "
        "(ngspice has no periodic noise analysis; its devices are silent in transient)")
    for k, v in jit.items():
        if isinstance(v, (int, float)):
            print(f"{k if k.startswith('jitter') else 'jit_' + k} = {v:.6g}")
    for i, (n, p) in enumerate(jit["top_rail"], 1):
        log(f"rail noise contributor {i}: {n} {p:.1f} % of the weighted variance")
    log(f"jitter estimate {jit['jitter_ns']:.3f} ns rms (stage {jit['jitter_stage_ns']:.3f}, "
        f"rail {jit['jitter_rail_ns']:.3f}), {time.time() - t0:.1f} s")
    print(f"sim_s = {time.time() - t_start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
