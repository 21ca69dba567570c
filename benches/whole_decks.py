"""whole_decks: the decks of the whole-circuit benches (benches/whole.py, benches/recal.py), and
the header, netlist and .spiceinit of runs outside signoff. Deck writers only: the benches run
them (benches/ngrun.py) and analyse their raw files.

Two deck kinds share one block of device lines (device_lines below): the analog top Xa, the kit
buffer of each enable, the capacitance of what the product puts on each ring's clock (the
logic's clock pins and their wire: benches/clk_loads.inc) and the kit buffer of clk_out with its
load, every kit device in the same order. ngspice draws the kit's mismatch per
instance in netlist order, so with one seed a trim deck and the final deck draw the same value
for every device (design review R7; tests/test_same_draw.py shows it for ring and buffer
devices, and a second seed as the live check).

Trim decks (design review V1, V2; architecture, Numbers): the analog top alone, no logic, no
d_cosim, no bridges, no reset sequence; the enables come from PWL sources through 1 kohm into the
same kit buffers the logic drives. Three orders (SACTICK_TRIM_ORDER in benches/whole.py):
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
place the enable (and to stop); the bench counts them again on the raw file. The model's block
run at the final run's point (model_point.sp) is a trim deck at that temperature and supply.

Final deck: the whole circuit with the logic in d_cosim through Verilator, rst_n low through the
ramp, then high, low, high; k = 6, the trimmed coefficients; calibration and three output
periods. supply_order=True changes only its supply and reset lines: the specification's
10 us ramp from zero, VDDA rising 5 us after VDD, rst_n released (its high-low-high sequence
ending) before VDDA is up (design review R11, P3; `make supply-order`).

Every deck's .options line comes from options_line() and its .tran arguments from tran_args():
one place each. The time-step cap comes from benches/timestep.inc (design review V3), the one
place for every deck; SACTICK_TSTEP overrides it for `make converge` only.
"""
from __future__ import annotations

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import sactick_model as sm  # noqa: E402

TRAMP = 0.6e-6                  # supply ramp from zero (trim runs and the final run)
T_RST = (0.1e-6, 0.05e-6, 0.05e-6)  # final run, after the ramp: rst_n low, then high, low, high (R4)
SUPPLY_ORDER_RAMP = 10e-6       # supply-order variant: the specification's 10 us ramp from zero
SUPPLY_ORDER_DELAY = 5e-6       # VDDA starts rising this long after VDD
T_RUNMODE = 0.1e-6              # trim: fHRRO in run mode over this long (about 32 HRRO periods;
                                # 0.3 us in step 2, 0.2 from step 3 for the model's point run,
                                # 0.1 from issue 20 for CI's time: doc/failures.md F36)
N_CRO_PERIODS = 3               # trim: R over this many CRO periods (k = 10 within one count;
                                # 5 in step 2, cut for the model's point run, step 3)
R_SOURCE = 1000                 # trim: source impedance of the enables, of the order of a kit
                                # cell's output resistance
T_EDGE = 30e-12                 # edges of the trim's enable sources, as the final run's bridges
FINAL_TAIL = 3.1e-6             # final run: after cal_done, three output periods and a margin
                                # (0.25 us until issue 20; the slowest periods of the CI run of
                                # 68bcaf5, -0.40 % at tt 85 C, take 3.012 us: 0.088 us to spare)
K_FINAL = 6
COSIM_SO = os.path.join(ROOT, "build", "cosim", "sactick_cosim.so")
TIMESTEP_INC = os.path.join(ROOT, "benches", "timestep.inc")


def rtl_param(name: str) -> int:
    """A product value of the logic's waits, from rtl/sactick_pkg.sv."""
    text = open(os.path.join(ROOT, "rtl", "sactick_pkg.sv")).read()
    m = re.search(rf"localparam int {name}\s*=\s*(\d+)", text)
    if not m:
        raise SystemExit(f"whole_decks: parameter {name} not found in rtl/sactick_pkg.sv")
    return int(m.group(1))


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def timestep_param(name: str) -> str:
    """The value of benches/timestep.inc's `.csparam NAME=VALUE` line, as written."""
    m = re.search(rf"(?m)^\.csparam\s+{name}\s*=\s*(\S+)", open(TIMESTEP_INC).read())
    if not m:
        raise SystemExit(f"whole_decks: no `.csparam {name}=` line in benches/timestep.inc")
    return m.group(1)


def tstep_max() -> float:
    """The maximum time step: SACTICK_TSTEP (make converge only), else benches/timestep.inc."""
    text = os.environ.get("SACTICK_TSTEP") or timestep_param("tstep_max")
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not m:
        raise SystemExit(f"whole_decks: unreadable time step {text!r}")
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
    """The leaf cells for runs outside signoff: bias, ldo and the constant load (rail_load) as
    schematics, the drawn cells as their extracted netlists (build/extracted/CELL.spice, written
    by `make extract`)."""
    lines = [f".include {os.path.join(ROOT, 'spice', c + '.sp')}"
             for c in ("bias", "ldo", "rail_load")]
    for c in DRAWN:
        path = os.path.join(ROOT, "build", "extracted", c + ".spice")
        if not os.path.exists(path):
            raise SystemExit(f"whole_decks: {path} is missing: run `make extract`")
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


# ---- the d_cosim wrapper's bit map (rtl/sactick_cosim.sv), each list top bit first: the one place
# to edit when the map changes. din: the three clocks and rst_n from the bridge aclk, then the
# pins from sources (PIN_NAMES); dout: (the logic's digital node o_NAME, the analog node it drives).
# pd (power-down) is low in every deck here: the whole circuit runs as before step 5.
PIN_NAMES = (["pd", "k10", "recal_req", "recal_sel_1", "recal_sel_0"]
             + [f"c2_{i}" for i in range(31, -1, -1)] + [f"c1_{i}" for i in range(31, -1, -1)]
             + [f"c0_{i}" for i in range(31, -1, -1)])
N_BITS = [f"n{i}" for i in range(15, -1, -1)]
CODE_BITS = [f"m{i}" for i in range(9, -1, -1)]
COSIM_IN = ["d_hrro", "d_rro", "d_cro", "d_rst"] + [f"pd_{n}" for n in PIN_NAMES]
COSIM_OUT = ([("en_rro", "en_rro_l"), ("en_cro", "en_cro_l"), ("clk_out", "clk_out_l"),
              ("cal_done", "cal_done"), ("cal_fault", "cal_fault"), ("recal_busy", "recal_busy")]
             + [(b, f"a_{b}") for b in N_BITS] + [(b, f"a_{b}") for b in CODE_BITS])


def options_line(cosim: bool) -> str:
    """The .options line of every whole-circuit deck and of the model bench's ring decks (one
    place, design review V3): trapezoidal (the default), reltol 1e-3, and the truncation-error
    factor of the coarse stretches (trtol_coarse, benches/timestep.inc); with d_cosim the same
    as xtrtol, as ngspice cuts trtol to 1 once an XSPICE device is present and sets it from xtrtol
    at each resume."""
    tr = f"{trtol('trtol_coarse'):g}"
    return f".options reltol=1e-3 trtol={tr}" + (f" xtrtol={tr}" if cosim else "")


CHGTOL_DEFAULT = 1e-14     # ngspice's own charge tolerance, outside the measuring windows


def trtol(name: str) -> float:
    """A truncation-error factor of benches/timestep.inc (trtol_coarse, trtol_window)."""
    return float(timestep_param(name))


def trtol_option(name: str) -> str:
    """`trtol=X xtrtol=X` for an `option` line of .control: a deck with d_cosim takes xtrtol
    (ngspice sets trtol from it at each resume), a deck without it takes trtol."""
    value = f"{trtol(name):g}"
    return f"trtol={value} xtrtol={value}"


def chgtol_window() -> float:
    """The charge tolerance inside a measuring window (benches/timestep.inc; design review W1)."""
    return float(timestep_param("chgtol_window"))


def chgtol_recal() -> float:
    """The charge tolerance of the recalibration run (benches/timestep.inc): coarser than the
    fine window's, as that run is long, but no period locked to a whole number of steps."""
    return float(timestep_param("chgtol_recal"))


def window_on() -> str:
    """The .control line that opens a measuring window: the truncation-error control takes the
    step down where the rings' nodes switch (benches/timestep.inc)."""
    return f"option chgtol={chgtol_window():g} {trtol_option('trtol_window')}"


def window_off() -> str:
    return f"option chgtol={CHGTOL_DEFAULT:g} {trtol_option('trtol_coarse')}"


def tran_args(tstep: float, tstop) -> str:
    """The arguments of every such deck's transient (`.tran ARGS`, or `tran ARGS` in .control):
    the time-step cap as both the print step and the maximum step."""
    return f"{tstep} {tstop} 0 {tstep}"


def pin_params(k10: int, coef: sm.Coefficients, recal_req: int = 0, recal_sel: int = 0,
               pd: int = 0) -> str:
    """The pins' values as .param lines, in PIN_NAMES's order. recal_req low and recal_sel = 0
    (the default) are the specification's behaviour: calibrate at power-up only; pd low (the
    default): never powered down."""
    vals = ([pd, k10, recal_req] + bits(recal_sel, 2) + bits(coef.c2, 32) + bits(coef.c1, 32)
            + bits(coef.c0, 32))
    return "\n".join(f".param p_{n}={v}" for n, v in zip(PIN_NAMES, vals)) + "\n"


def device_lines() -> str:
    """Every kit device of the whole-circuit bench, in one order for the trim and final decks:
    one mismatch draw for both (R7). The nets at the logic's side (en_*_l, ck_*, clk_out_l) are
    driven and read by the logic's bridges in the final deck and by sources in the trim deck.
    Each ring's clock ck_* is driven by its level shifter's clock driver (on VDD, in the analog
    top) and carries the capacitance of what the product puts on it (benches/clk_loads.inc,
    clk_cap_*: the logic's clock pins and their wire; the pins as the kit's cells stand in
    hrro_supply and core_lvlshift, which hold the VDDA current and the pulse widths that they set:
    as cells here they doubled the bench's cost a step, doc/failures.md F32)."""
    return f"""* ---- the analog top; each enable leaves the logic through a kit buffer on VDD
.include {os.path.join(ROOT, 'benches', 'clk_loads.inc')}
* the analog top's VDD (its three clock drivers) through an ammeter of its own
Vvdd_a vdd vdd_a 0
Xa vdda vdd_a 0 en_rro_b en_cro_b ck_rro ck_cro ck_hrro sactick_analog
Xbuf_rro en_rro_b en_rro_l vdd 0 sg13g2_buf_1
Xbuf_cro en_cro_b en_cro_l vdd 0 sg13g2_buf_1
* each ring's clock from its clock driver into the capacitance of the logic's clock pins (the
* HRRO's four, the roots of the RRO's and the CRO's clock trees) and their wire; the bridges read
* the clocks there
Xpins_rro  ck_rro  0 clk_cap_rro
Xpins_cro  ck_cro  0 clk_cap_cro
Xpins_hrro ck_hrro 0 clk_cap_hrro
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
    last 8 edges, once 16 have passed: a ring started from rest may pause after its first edges,
    and a period taken over that pause overshot the edge, doc/failures.md F35), the last leg
    half a period after the edge before it; then `out` = that edge's time, one local period after
    the last edge. The HRRO's period may still fall by a percent an edge there (ss_cold,
    W_UP = 256), so no longer extrapolation is used."""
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
  if nedg ge 16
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


# Each supply's source resistance and the chip's decoupling at the IP's pins (outside the IP: a
# plain capacitor, which draws no mismatch). Through 10 ohm alone a supply node held a few
# femtofarads, a time constant far under the 200 ps step, and the trapezoidal rule rang on it
# point to point once the clock drivers' edges drew from VDD, until the transient stopped
# ("timestep too small", doc/failures.md F34). 10 pF makes it 100 ps.
SUPPLY_DECOUPLING = """Cdc_vdda vdda 0 10p
Cdc_vdd vdd 0 10p"""


def trim_supplies(order: str) -> str:
    """The trim deck's supplies: from zero through 10 ohm, or (op_start) at their value from the
    operating point on, through the same 10 ohm; each with the chip's decoupling."""
    if order == "op_start":
        return f"""* ---- supplies at their value from the operating point on, through 10 ohm (no power-up)
Vvdda vdda_s 0 {{vdd}}
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 {{dvdd}}
Rvdd vdd_s vdd 10
{SUPPLY_DECOUPLING}"""
    return f"""* ---- supplies from zero through 10 ohm
Vvdda vdda_s 0 PWL(0 0 {TRAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {TRAMP} {{dvdd}})
Rvdd vdd_s vdd 10
{SUPPLY_DECOUPLING}"""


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
{control_place_edge(n_first, 'tev')}
* the run-mode window (from the edge just placed to the enable) under the fine step control
{window_on()}"""
    # enable RRO and CRO at ten (after the run-mode window, or on the W_UP edge), then run
    # through the W_ON wait and the ratio window; the window's fine step control ends at ten
    enable = f"""let ten2 = ten + {T_EDGE}
set tes = "$&ten"
set tes2 = "$&ten2"
alter @ven_rro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} ]
alter @ven_cro[pwl] = [ 0 0 $tes 0 $tes2 {vdd} ]
delete all
stop when time > $tes
resume
{window_off()}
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
* cal_first's run-mode window comes after W_OFF: fine step control from the stop on
{window_on()}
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
* sets when they rise); clk_out held low
Ven_rro en_rro_s 0 PWL(0 0 1 0)
Ren_rro en_rro_s en_rro_l {R_SOURCE}
Ven_cro en_cro_s 0 PWL(0 0 1 0)
Ren_cro en_cro_s en_cro_l {R_SOURCE}
Vout clk_out_s 0 0
Rout clk_out_s clk_out_l {R_SOURCE}
.save {' '.join(saves)}
{options_line(False)}
.tran {tran_args(tstep, '30u')}
.control
{control}
.endc
.end
"""


def power_up(vdd: float, supply_order: bool = False) -> tuple[str, str]:
    """The whole circuit's supply lines and rst_n's PWL: the product's power-up (supplies from
    zero through 10 ohm in TRAMP; rst_n low through the ramp, then high, low, high: R4), or the
    supply-order variant (design review R11, P3)."""
    if supply_order:
        # VDD from zero over 10 us; VDDA from zero over 10 us starting 5 us later; rst_n low
        # through VDD's ramp, then high, low, high: released while VDDA is still rising.
        t_vdd_up = SUPPLY_ORDER_RAMP
        supplies = f"""* ---- supply order (design review R11, P3): VDD ramps from zero over 10 us, VDDA over
* 10 us from 5 us later; both through 10 ohm, each with the chip's decoupling
Vvdda vdda_s 0 PWL(0 0 {SUPPLY_ORDER_DELAY} 0 {SUPPLY_ORDER_DELAY + SUPPLY_ORDER_RAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {SUPPLY_ORDER_RAMP} {{dvdd}})
Rvdd vdd_s vdd 10
{SUPPLY_DECOUPLING}"""
    else:
        t_vdd_up = TRAMP
        supplies = f"""* ---- supplies from zero through 10 ohm, each with the chip's decoupling
Vvdda vdda_s 0 PWL(0 0 {TRAMP} {{vdd}})
Rvdda vdda_s vdda 10
Vvdd vdd_s 0 PWL(0 0 {TRAMP} {{dvdd}})
Rvdd vdd_s vdd 10
{SUPPLY_DECOUPLING}"""
    t_up = t_vdd_up + T_RST[0]
    t_rst = [0.0, t_up, t_up + T_RST[1], t_up + T_RST[1] + T_RST[2]]
    rst_pwl = (f"0 0 {t_rst[1]} 0 {t_rst[1] + 50e-12} {vdd} {t_rst[2]} {vdd} {t_rst[2] + 50e-12} 0 "
               f"{t_rst[3]} 0 {t_rst[3] + 50e-12} {vdd}")
    return supplies, rst_pwl


def logic_deck(title: str, writer: str, hdr: str, netlist: str, params: str, supplies: str,
               rst_pwl: str, pins: str, saves: list[str], tstep: float, tmax: float, control: str,
               vdd: float) -> str:
    """A deck of the whole circuit with the logic in d_cosim (the final and the recalibration
    decks): the device lines, the reset, the pin sources, the bridges and d_cosim with the
    wrapper's bit map (COSIM_IN, COSIM_OUT)."""
    vth = 0.5 * vdd
    pin_a = " ".join(f"pa_{n}" for n in PIN_NAMES)
    pin_d = " ".join(f"pd_{n}" for n in PIN_NAMES)
    out_d = " ".join(f"o_{d}" for d, _ in COSIM_OUT)
    out_a = " ".join(a for _, a in COSIM_OUT)
    return f"""* {title}; {writer} writes this deck
{hdr}
* ---- leaf cells
{netlist}
* ---- analog top
.include {os.path.join(ROOT, 'spice', 'sactick_analog.sp')}
* ---- pin values of this run
{params}
{supplies}
{device_lines()}
* ---- rst_n: low through the ramp, then high, low, high once VDD is up (R4)
Vrst rst_a 0 PWL({rst_pwl})
{pins}
* ---- bridges (thresholds at half of VDD; delays 1 ps, not the 1 ns default)
aclk [ck_hrro ck_rro ck_cro rst_a] [d_hrro d_rro d_cro d_rst] m_in
apin [{pin_a}] [{pin_d}] m_in
.model m_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p)
acosim [{' '.join(COSIM_IN)}] [{out_d}] m_cosim
.model m_cosim d_cosim(simulation="{COSIM_SO}")
aout [{out_d}] [{out_a}] m_out
.model m_out dac_bridge(out_low=0 out_high={vdd} out_undef={vth} t_rise={T_EDGE} t_fall={T_EDGE})
.save {' '.join(saves)}
{options_line(True)}
.tran {tran_args(tstep, tmax)}
.control
{control}
.endc
.end
"""


def final_deck(header: str, netlist: str, temp: float, vdda: float, vdd: float, k10: int,
               coef: sm.Coefficients, raw: str, tstep: float, supply_order: bool = False,
               recal_step: int = 0) -> str:
    """The final run's deck: the same device lines with the logic in d_cosim. recal_step = 0 (the
    default): calibration, three output periods under the fine step control, RECAL's text absent.
    recal_step = +2048 or -2048 (recal_c0_step): after that tail, one recalibration (recal_control):
    the step control of the recalibration run, RECAL_N_REF full output periods under it as the
    reference, then c0's pins step by recal_step and recal_req rises."""
    hdr = set_conditions(header, temp, vdda, vdd)
    vth = 0.5 * vdd
    supplies, rst_pwl = power_up(vdd, supply_order)
    saves = ["v(ck_hrro)", "v(ck_rro)", "v(ck_cro)", "v(en_cro_l)", "v(en_cro_b)", "v(rst_a)",
             "v(clk_out)", "v(cal_done)", "v(cal_fault)", "v(xa.vrail)", "i(vvdda)", "i(vvdd_a)"]
    saves += [f"v(a_{b})" for b in N_BITS + CODE_BITS]
    tmax = 60e-6 + (SUPPLY_ORDER_DELAY + SUPPLY_ORDER_RAMP if supply_order else 0.0)
    title = "Sactick whole circuit (final run)"
    recal = ""
    if recal_step:
        assert recal_step % 256 == 0
        pins, alters = recal_sources(coef.c0, coef.c0 + recal_step, vdd)
        saves += RECAL_SAVES
        # the first clk_out edge after the tail comes (1 us - FINAL_TAIL mod 1 us) after it
        t_next = (math.ceil(FINAL_TAIL / 1e-6 - 1e-9) - FINAL_TAIL / 1e-6) * 1e-6
        title = "Sactick whole circuit (final run, then one recalibration)"
        sign = "+" if recal_step > 0 else "-"
        way = "up" if recal_step > 0 else "down: up would pass 1023"
        codes = abs(recal_step) // 256
        recal = f"""* ---- one recalibration after the tail (benches/whole.py --recal-at). The trimmed code is
* the power-up code give or take a count, so c0's pins step by {recal_step:+d} before the request:
* {codes} codes (c0's LSB is 2^-8 of a code: round(M' {sign} {codes}) = round(M') {sign} {codes} on one count; the
* recalibration's own count moves it by a code or two more), a step such as a warming part's
* code makes ({way}). The fine window ends here; the reference is the {RECAL_N_REF} full output
* periods that follow, under the recalibration's step control.
echo "recal_from: ngspice's analysis seconds so far"
rusage time
{recal_control(vdd, RECAL_N_REF + 1, t_next + RECAL_N_REF * 1e-6 + 0.1e-6, alters)}
echo "recal_to: ngspice's analysis seconds so far"
rusage time
"""
    else:
        pins = "\n".join(f"Vp_{n} pa_{n} 0 {{p_{n}*{vdd}}}" for n in PIN_NAMES)
    control = f"""
set filetype=binary
stop when v(cal_done) > {vth}
run
* the output periods (from cal_done's edge, clk_out's first) under the fine step control
{window_on()}
let t_cd = time[length(time)-1]
let tstop = t_cd + {FINAL_TAIL}
set tstops = "$&tstop"
delete all
stop when time > $tstops
resume
{recal}write {raw} {' '.join(saves)}
"""
    return logic_deck(title, "benches/whole.py", hdr, netlist, pin_params(k10, coef),
                      supplies, rst_pwl, pins, saves, tstep, tmax, control, vdd)


# ---- the recalibration: one request while clk_out runs, appended to the final deck after its tail
# (at the corners benches/whole.py is given) or alone (benches/recal.py); one .control text for both
RECAL_PINS_AFTER = 50e-9      # c0's pins change this long after the leg that passed the reference's
                              # last output period's end (the leg ends up to 0.2 us after it)
RECAL_REQ_AFTER = 100e-9      # recal_req rises this long after that leg (pins settled 50 ns before)
RECAL_FIRST_LEG = 5e-6        # after the request: recal_busy must have risen within this
                              # (it rises on clk_out's third rising edge after the request)
RECAL_GUESS = 15e-6           # after the request: three output periods to take it, W_ON, 2^6 CRO
                              # periods, the arithmetic, W_OFF and up to an output period at
                              # k = 6; legs of 0.5 us after it
RECAL_TAIL = 0.2e-6           # after the third full output period past the hand-over
RECAL_GRID = 100e-12          # the pins' and the request's step times and edges: a grid that
                              # ngspice's six-digit $& strings hold exactly from 10 to 100 us
                              # (doc/failures.md F18); the logic reads the pins through bridges
RECAL_C0_STEP = 2048          # the final run's c0 step before the request: eight codes (c0's LSB
                              # is 2^-8 of a code); the recalibration's own count, under a finer
                              # step control than the power-up count's, moves the code by up to
                              # four codes either way (chgtol_recal 1e-16: -4 at ss_cold, +4 at
                              # ff_hot), so two and four codes could cancel (failures F19, F28)
RECAL_N_REF = 2               # the final run: full output periods under the recalibration's step
                              # control before the request, the reference of recal_dev_pct
RECAL_SAVES = ["v(recal_busy)", "v(pa_recal_req)"]
C0_PINS = [f"c0_{i}" for i in range(31, -1, -1)]


def recal_c0_step(m_old: int) -> int:
    """c0's step for a recalibration of the final run whose code is about m_old: RECAL_C0_STEP
    (+8 codes), or -8 codes where m_old + 8 would pass the largest code, 1023."""
    return RECAL_C0_STEP if m_old + RECAL_C0_STEP // 256 <= 1023 else -RECAL_C0_STEP


def recal_sources(c0_old: int, c0_new: int, vdd: float) -> tuple[str, str]:
    """The pin sources of a deck that recalibrates, in PIN_NAMES's order: each of c0's pins that
    steps from c0_old to c0_new, and recal_req, is a PWL source held at its old value (a source
    draws no mismatch: the kit devices and their order are final_deck's); every other pin is
    final_deck's constant source. Also the .control lines (for recal_control) that set the pins'
    step from $tcs to $tcs2."""
    old_bits = dict(zip(C0_PINS, bits(c0_old, 32)))
    new_bits = dict(zip(C0_PINS, bits(c0_new, 32)))
    steps = [n for n in C0_PINS if new_bits[n] != old_bits[n]]
    pins = []
    for n in PIN_NAMES:
        if n in steps:
            v = old_bits[n] * vdd
            pins.append(f"Vp_{n} pa_{n} 0 PWL(0 {v} 1 {v})")
        elif n == "recal_req":
            pins.append(f"Vp_{n} pa_{n} 0 PWL(0 0 1 0)")
        else:
            pins.append(f"Vp_{n} pa_{n} 0 {{p_{n}*{vdd}}}")
    alters = "\n".join(f"  alter @vp_{n}[pwl] = [ 0 {old_bits[n] * vdd} $tcs {old_bits[n] * vdd} "
                       f"$tcs2 {new_bits[n] * vdd} ]" for n in steps)
    return "\n".join(pins), alters


def recal_control(vdd: float, n_edge: int, first_leg: float, alters: str,
                  periods_after: int = 3) -> str:
    """ngspice .control lines of one recalibration, from where the run stands (t_from): the
    recalibration's step control (option chgtol, benches/timestep.inc: no period locked to a whole
    number of steps), then legs of 0.2 us (the first to first_leg after t_from) until clk_out's
    n_edge-th rising edge after t_from has passed; c0's stepping pins (alters, recal_sources) step
    RECAL_PINS_AFTER after that leg's end and recal_req rises RECAL_REQ_AFTER after it (edges of
    RECAL_GRID from sources, on that grid: a time that the six-digit strings of the alter lines
    would not hold stops the run with an error line; a PWL source altered to a time already passed would jump at once, so the
    times count from the leg's end, inside the next output period: doc/failures.md F15); then
    the run goes on until recal_busy has fallen and periods_after rising edges of clk_out have
    followed its fall, and RECAL_TAIL more. If recal_busy has not risen RECAL_FIRST_LEG after the
    request, or not fallen within 40 legs of 0.5 us after RECAL_GUESS, it says so and stops there:
    the bench then finds no hand-over in the raw file and prints no figure from it."""
    vth = 0.5 * vdd

    def leg(indent: str) -> str:
        return (f'{indent}set sts = "$&tstop"\n{indent}delete all\n{indent}stop when time > $sts\n'
                f"{indent}resume\n{indent}let tnow = time[length(time)-1]")

    def legs_until(base: str, var: str, meas: str, never: str, step: str) -> str:
        """Legs until the measure `meas` gives `var` a value (at most 40; else it says `never`
        and breaks), each leg `step` past the last point."""
        i = base + "  "
        return (f"{base}while {var} lt 0\n{i}let legs = legs + 1\n{i}if legs gt 40\n"
                f'{i}  echo "recal: {never}"\n{i}  break\n{i}end\n{leg(i)}\n{i}{meas}\n'
                f"{i}let tstop = tnow + {step}\n{base}end")

    return f"""* the recalibration's step control (timestep.inc, chgtol_recal): no locked period
option chgtol={chgtol_recal():g} {trtol_option('trtol_window')}
let vth = {vth}
let legs = 0
let t_from = time[length(time)-1]
echo "recal: from $&t_from s"
* the request comes in the output period after clk_out's rising edge {n_edge} after t_from
let te = -1
let tstop = t_from + {first_leg:.6g}
{legs_until("", "te", f"meas tran te when v(clk_out)=$&vth rise={n_edge} td=$&t_from",
            "clk_out's edges before the request never came", "0.2u")}
if te gt 0
  * c0's pins step, then recal_req rises; the times on a {RECAL_GRID * 1e12:.0f} ps grid, as the alter lines
  * take them as ngspice's six-digit strings (doc/failures.md F18), each edge one grid step
  let tc = (floor(tnow / {RECAL_GRID}) + {round(RECAL_PINS_AFTER / RECAL_GRID)}) * {RECAL_GRID}
  let tc2 = tc + {RECAL_GRID}
  let tq = (floor(tnow / {RECAL_GRID}) + {round(RECAL_REQ_AFTER / RECAL_GRID)}) * {RECAL_GRID}
  let tq2 = tq + {RECAL_GRID}
  set tcs = "$&tc"
  set tcs2 = "$&tc2"
  set tqs = "$&tq"
  set tqs2 = "$&tq2"
  let tcx = $tcs
  let tcx2 = $tcs2
  let tqx = $tqs
  let tqx2 = $tqs2
  if (tcx2 le tcx) or (tqx2 le tqx)
    echo "recal error: the step times print alike ($tcs $tcs2, $tqs $tqs2)"
  end
{alters}
  alter @vp_recal_req[pwl] = [ 0 0 $tqs 0 $tqs2 {vdd} ]
  let tstop = tq + {RECAL_FIRST_LEG}
{leg('  ')}
  let tr = -1
  meas tran tr when v(recal_busy)=$&vth rise=1 td=$&tq
  let tb = -1
  if tr gt 0
    let tstop = tq + {RECAL_GUESS}
    let legs = 0
{legs_until("    ", "tb", "meas tran tb when v(recal_busy)=$&vth fall=1 td=$&tr",
            "recal_busy never fell", "0.5u")}
  else
    echo "recal: recal_busy did not rise after the request"
  end
  if tb gt 0
    * {periods_after} full output periods after the hand-over: busy falls at the hand-over
    * edge's own event, so count clk_out's rising edges from 1 ns after its fall
    let tbe = tb + 1n
    let tz = -1
    let tstop = tb + {periods_after * 1e-6 + 0.1e-6}
    let legs = 0
{legs_until("    ", "tz", f"meas tran tz when v(clk_out)=$&vth rise={periods_after} td=$&tbe",
            "clk_out's edges after the hand-over never came", "0.2u")}
    if tz gt 0
      let tstop = tz + {RECAL_TAIL}
{leg('      ')}
    end
  end
end"""


def recal_deck(header: str, netlist: str, temp: float, vdda: float, vdd: float, m_old: int,
               m_new: int, raw: str, tstep: float, periods_before: int = 3,
               periods_after: int = 3) -> str:
    """The recalibration run's deck alone (benches/recal.py, make recal): the final deck's circuit,
    power-up and reset with k = 6, recal_sel = 0, c2 = c1 = 0 and c0 = 256 m_old (the power-up
    calibration's code is m_old whatever N is). From cal_done on, recal_control (the .control
    text of the final deck's recalibration): the request in the output period after the
    (periods_before + 1)-th rising edge of clk_out after cal_done, c0's pins stepping to
    256 m_new, periods_after full output periods after the hand-over."""
    hdr = set_conditions(header, temp, vdda, vdd)
    vth = 0.5 * vdd
    supplies, rst_pwl = power_up(vdd)
    old = sm.Coefficients(0, 0, 256 * m_old)
    pins, alters = recal_sources(256 * m_old, 256 * m_new, vdd)
    saves = ["v(ck_hrro)", "v(clk_out)", "v(cal_done)", "v(cal_fault)", "v(en_cro_l)",
             "v(en_rro_l)", "v(xa.vrail)", "i(vvdda)"] + RECAL_SAVES
    saves += [f"v(a_{b})" for b in N_BITS + CODE_BITS]
    control = f"""
set filetype=binary
stop when v(cal_done) > {vth}
run
let t_cd = time[length(time)-1]
{recal_control(vdd, periods_before + 1, periods_before * 1e-6 + 0.2e-6, alters, periods_after)}
write {raw} {' '.join(saves)}
"""
    return logic_deck(f"Sactick whole circuit, one recalibration (code {m_old} to {m_new})",
                      "benches/recal.py", hdr, netlist, pin_params(0, old), supplies, rst_pwl,
                      pins, saves, tstep, 60e-6, control, vdd)
