# Sactick: a self-calibrating 1 MHz clock reference on IHP SG13G2

Sactick gives your low-power wireless sensor-node chip a 1 MHz clock with no crystal, aimed at
±1.5 % from -25 to 125 C after calibration on a 1.14 to 1.26 V supply. After each power-up it
estimates its own temperature from the frequency ratio of two ring oscillators of different delay
cells, an inverter ring (RRO) and a four-input NOR ring (CRO), counts RRO edges while the CRO
counts to 2^k (k = 6 or 10 by the cal_k10 pin), maps the count N through a quadratic whose three
coefficients are pins (c2·N² + c1·N + c0, trimmed in production at -25, 50 and 125 C), and divides
a third, half-length ring (HRRO, about 300 MHz) by the result. The technique is that of the
reference paper on a dual-ring silicon oscillator ("A 0.6 V, 200 kHz silicon oscillator with
ring-oscillator temperature compensation in 90 nm CMOS", sections II and III-A to III-C).

This is step 2 of the build: the whole circuit calibrates and clocks at every corner and over
mismatch with the three rings and their level shifter drawn (one KLayout script) and simulated
from their extracted netlists, the product's waits taken from the rail's measured settling, and
CI costed to fit two cores. The model, the logic's own bench and flow, and the datasheet are
step 3; what is not met or not built yet is listed in [signoff/pending](signoff/pending).


## Block diagram

```
 VDDA ─┬─────────────┬────────────────────────────────┐ (level shifters on VDDA)
   ┌───┴───┐ pbias ┌──┴────────────┐ vrail 0.70 V      │
   │ bias  ├──────►│ ldo           ├──┬──────┬───────┐ │
   │ β-mult│ pcas  │ 5T OTA, PMOS  │ ┌┴───┐ ┌┴───┐ ┌─┴───┐            VDD (1.2 V logic)
   │ rppd  │       │ pass, Cc + Rz │ │rro │ │cro │ │hrro │  en tied on      │
   │ start │       │ Vref=Vgs+I·R  │ │7inv│ │5nor│ │3inv │    ┌─────────────┴─────────────┐
   └───────┘       └───────────────┘ └┬─▲─┘ └┬─▲─┘ └┬────┘    │ sactick_logic (SV)         │
                                      │ │    │ │    │         │ ratio_counter  (RRO, CRO)  │
                                     ┌▼─┴────▼─┴────▼──┐      │ poly_eval      (CRO)       │
                                     │ 3 x lvlshift    ├─────►│ period_divider (HRRO)      ├─► clk_out
                                     │ 0.7 V -> VDDA   │      │ sequencer      (HRRO)      ├─► cal_done, cal_fault
                         en_rro, en_cro (1.2 V) ◄─────────────┤                            ├─► n_count[15:0], code[9:0]
                                                              └──▲─────────────────────────┘
                                                rst_n, cal_k10, c2[31:0], c1[31:0], c0[31:0]
```

| file | block |
|---|---|
| spice/bias.sp | self-biased beta multiplier with an rppd resistor, cascoded mirrors, start-up branch |
| spice/ldo.sp | ring rail regulator: 5T OTA, PMOS pass device, Miller cap with rppd nulling resistor, cap_cmim decoupling; settles a ring step in 0.23..0.40 us |
| spice/rro.sp, hrro.sp, cro.sp | the three rings on sg13_lv devices (7 and 3 inverter stages, 5 NOR4 stages); drawn |
| spice/lvlshift.sp | cross-coupled level shifter from the rail to VDDA; drawn |
| spice/sactick_analog.sp | the analog top |
| rtl/*.sv | calibration logic (sequencer, counters, shift-and-add evaluation, divider); the waits in rtl/sactick_pkg.sv |
| layout/core.py | the drawn core: rro, hrro, cro, lvlshift from the kit's PCells and plain rectangles (`make gds`); layout/png.py draws doc/layout_*.png |
| benches/ | whole.py (the whole circuit), ldo_loop, hrro_supply, bias_startup, core_* (each drawn block alone), converge.py, supply_order.py, trim_check.py (recorded runs) |
| signoff/ | sactick.toml (kind models: every locked row, on the extracted core), core.toml (kind analog: DRC, LVS and each drawn block's own rows), the copied limits, pending |

The drawn core (KLayout, extracted by signoff's LVS): RRO 104.1 um², HRRO 71.2 um², CRO
230.2 um², level shifter 48.2 um² (three instances in the analog top), 550 um² in all
(CELL.area_um2 of `signoff run signoff/core.toml`, CI run below). Pictures, made by layout/png.py:
[rro](doc/layout_rro.png), [hrro](doc/layout_hrro.png), [cro](doc/layout_cro.png),
[lvlshift](doc/layout_lvlshift.png).


## Results

All figures below come from one run unless the row says otherwise: **CI run of 2026-12-24**
(`.ci/run` on a clean clone of commit b1e9060 with an empty HOME; a second CI run, on a clean
clone of commit b9c4a64, whose later commits change text, comments and recorded-run scripts,
printed the same values.csv of both configurations; `signoff run
signoff/sactick.toml` and `signoff run signoff/core.toml`, build/signoff/*/spec/values.csv).
"Extracted" means the drawn core (rro, hrro, cro, lvlshift) simulated from its extracted
netlist (Magic, capacitance only, through signoff) with the bias and the regulator as schematics
with their estimated wire loads, as every locked row now runs; "schematic" means no drawn block
takes part. The model, the logic's own bench and flow are step 3 (signoff/pending).

| row | limit | figure | where | kind |
|---|---|---|---|---|
| acc_model_k10: model, k = 10, -25..125 C, 1.14..1.26 V | ±1.5 % | not built (step 3) | | model |
| acc_tt_0_85: output error, tt, 1.2 V, k = 6 | ±1.0 % | 0.628 % (0 C), 0.270 % (85 C) | tt | extracted |
| acc_corners: output error, k = 6 | ±2.0 % | 0.455 % tt, 0.200 % ss_cold, 0.268 % ss_hot, 0.119 % ff_cold, 0.264 % ff_hot | five corners | extracted |
| hrro_supply: HRRO change over 1.14..1.26 V | ±0.75 % | 0.214 % (fHRRO 322.9 MHz at 1.2 V) | tt, 27 C | extracted |
| ldo_pm: regulator phase margin, worst of four loads | ≥ 45° | 72.9° tt, 83.5° ss_cold, 68.9° ss_hot, 73.0° ff_cold, 61.2° ff_hot (the bleeder-only load is the worst at each) | five corners | extracted |
| bias_startup: to 95 % after a 10 us ramp | ≤ 5 us | 0 us (tt, ss_hot, ff_cold, ff_hot), 0.975 us (ss_cold) | five corners | schematic |
| bias_startup_mc | ≤ 5 us | 0 us in every sample | tt, 5 samples | schematic |
| idd_analog: VDDA current once calibrated | ≤ 32 uA | 26.1 uA (step 1: 21.1; the faster regulator takes 3.4 uA more) | tt | extracted |
| works_tt: calibrates, three periods near 1 MHz | 1 | 1 (f_out 1004.4 kHz, duty 50.0 %, code 320, n_count 17712) | tt | extracted |
| works_corners | 1 | 1 at all five corners | five corners | extracted |
| acc_mc: output error over mismatch, own trim each | ±2.0 % | 0.334 %, 0.252 %, 0.327 % | tt, 3 samples | extracted |
| model_agrees: model against transistors | ±0.5 % | not built (step 3) | | model |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routed | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | not built (step 3) | | logic |
| stretch: acc_model_1v2 (±0.5 %), jitter (≤ 5 ns), drift_uncompensated | | not built (step 3) | | model |

The project's own rows (signoff/sactick.toml, not locked), same run:

| row | limit | figure | kind |
|---|---|---|---|
| rail_window, rail_window_mc: mean rail over the count window against the settled calibration-mode rail | ≤ 0.25 mV | 0.0005 (ss_cold) .. 0.0021 mV (ff_cold) over the five corners; 0.0003 .. 0.0011 mV over the three samples; 0.0001, 0.0005 mV at tt 85 and 0 C | extracted |
| rail_first_edge, rail_first_edge_mc: rail at the first output edge against the settled run-mode rail | ≤ 0.25 mV | 0.0009 (ss_cold) .. 0.0058 mV (ff_hot); 0.0001 .. 0.0060 mV over the samples; 0.0021, 0.0019 mV at 85 and 0 C | extracted |
| hrro_one_edge, rro_one_edge, cro_one_edge: edges in flight, each ring started from its enable on the real bias and regulator (ldo_loop) | 1 | 1 in every ring at all five corners | extracted |

The drawn blocks alone (signoff/core.toml, kind analog; tt, ss_cold, ff_cold, ff_hot), same run:
DRC 0 errors and LVS match in all four cells; every row met:

| row | limit | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| hrro_band: HRRO alone on the corner's rail | 200..450 MHz | 316.1 | 326.1 | 349.1 | 331.5 |
| rro_band | 85.7..192.9 MHz | 139.3 | 144.4 | 153.8 | 145.1 |
| cro_band | 5.36..12.06 MHz | 8.04 | 8.34 | 9.52 | 8.23 |
| hrro_mode, rro_mode, cro_mode: edges in flight | 1 | 1 | 1 | 1 | 1 |
| lvlshift_pw: shortest output pulse at the kit flip-flop's clock pin minus its Liberty minimum, input at 1.5 x fHRRO | ≥ 0 ps | 608 | 433 | 548 | 591 |
| lvlshift_pw_mc: the same over three fixed-seed samples | ≥ 0 ps | | 377, 520, 545 | | |

Also printed by that run: the VDDA current at ff_hot is 34.3 uA once calibrated (idd_analog
is held at tt only, by the specification); the output's duty is 50.0 % at every corner.

Schematic against extracted, tt (the drawn blocks' own decks: `signoff sim signoff/core.toml
core_* --corner tt`, with and without `--schematic`; the step-1 schematic carried estimated wire
loads, which the drawn cells' schematics have now given up for extraction):

| block | step-1 schematic, estimated wire loads | schematic, no wire loads | extracted |
|---|---|---|---|
| HRRO, on a 0.70 V rail | 296.3 MHz | 341.5 MHz | 316.1 MHz |
| RRO | 129.8 MHz | 150.8 MHz | 139.3 MHz |
| CRO | 8.64 MHz | 9.66 MHz | 8.04 MHz |
| level shifter, VDDA current at 1.5 x fHRRO (480 MHz) | not run | 9.46 uA | 12.0 uA |

HRRO/RRO is 2.269 extracted against 2.265 on the schematic, so the two rings track as the trim
assumes. In the whole circuit (CI run) the HRRO runs at 321.4 MHz at tt 27 C in run mode (step 1,
schematic with estimated loads: 299.2 MHz) and R = fRRO/fCRO is about 17.5 (step 1: 15.2).

## Recorded runs (make targets, not in CI)

- `make converge` (V3), tt 27 C, whole.py outside signoff with the kit's tt models (its tt
  point gives the same figures as signoff's): at the shared 200 ps cap err_pct 0.455 %, code 320, trim fHRRO at 50 C
  317.53 MHz, final run's fHRRO 321.42 MHz; at 50 ps err_pct 0.238 %, code 323, 320.05 and
  323.75 MHz. The cap reads the HRRO 0.79 % (trim) and 0.72 % (final run) low, almost the same in
  both, so the error moves by only -0.22 points (err_pct at 50 ps minus at the cap); N moves by
  +104 counts at 50 C. Extracted core, 2026-12-24 (build/converge.log; 649 s and 1274 s wall with
  three trim runs at once).
- `make supply-order` (R11, P3), ss_cold and ff_cold at -25 C, 10 us ramps, VDDA 5 us after VDD,
  rst_n released before VDDA is up (extracted core, 2026-12-24): ss_cold err_pct 0.200 %, works 1,
  code 334, rail_win_mv 0.0009; ff_cold err_pct 0.121 %, works 1, code 352, rail_win_mv 0.277
  (the count window opens while VDDA still rises; the datasheet's rule holds rst_n low until both
  supplies are in range). Both meet err_pct ≤ 2.0 %.
- `make trim-check`, tt 27 C: the trim from the operating point (the CI's) against a trim after a 0.6 us power-up
  with the product's waits (W_UP, the enable, W_ON, the window, the stop, W_OFF): N differs by +1,
  +4, -1 counts and fHRRO by +0.001, +0.004, -0.062 % at -25, 50, 125 C; the final run gives the
  same code (320) and err_pct (0.455 %) with either. Extracted core, 2026-12-24
  (build/trim_check.log).

## CI time

The unit is one **step-1 point**: the whole bench at tt 27 C as step 1 built it (commit 7242866),
567.7 s wall on this 8-core machine (`signoff sim signoff/sactick.toml whole --corner tt`, three
such runs at once, whole.py's sim_s). Side by side, started together on one machine under one
load: the step-1 deck 640.3 s, this step's (extracted core, W_UP 768, W_ON = W_OFF 224, trim from
the operating point) 552.0 s, **0.86 step-1 points** (target 0.9).

Cost table of the CI run above (scripts/ci_table.py on its build/signoff folders; one run a core
on 8 cores; a run's time is its folder's span or whole's sim_s):

| bench or check | runs | simulated per run | core-minutes | step-1 points (unit 567.7 s) | architecture's line (end of step 3) |
|---|---|---|---|---|---|
| sactick: whole (three trim runs of 2.2..2.6 us, final run of 15.9..19.9 us) | 10 | about 25 us | 99.2 | 10.48 | 9.0 |
| sactick: ldo_loop | 5 | 5.2 us | 7.5 | 0.80 | 0.75 |
| sactick: hrro_supply | 1 | 4.9 us | 6.2 | 0.65 | 0.4 (doc/failures.md F12) |
| sactick: bias_startup | 10 | 10 us ramp, short | 0.4 | 0.05 | 0.05 |
| sactick: faults (bias start-up fault, bias_startup at five corners) | | | 0.1 | 0.01 | |
| core: core_rro, core_hrro, core_cro, core_lvlshift | 19 | 17 ring or shifter periods | 3.0 | 0.32 | 0.7 (with DRC, LVS, extraction) |
| core: DRC, LVS, extraction, the layout fault (wall, report.json) | | | 0.3 | 0.03 | |
| sum | | | 116.6 | 12.33 | 13.7 with step 3's model, logic and flow |

Wall time of that CI run: 1253 s (21 min) on this machine's 8 cores; the sum over 2 cores is at
least 58 minutes (116.6 core-minutes, perfect packing), the longest single run 10.8 minutes. The
second CI run (commit b9c4a64) took 1358 s and 124.8 core-minutes (13.19 points against the
lightly loaded unit): the same runs, the machine's load differing by 7 %.

The unit depends on the load it is measured under: signoff starts one run a core, and with eight
runs at once each runs slower. Measured on this machine (whole.py's sim_s, tt 27 C):

| load | step-1 deck (commit 7242866) | this step's deck | ratio |
|---|---|---|---|
| three step-1 runs at once, helpers starting (the unit above) | 567.7 s | | |
| one step-1 and one new point started together (about six runs at once) | 640.3 s | 552.0 s | 0.86 |
| four step-1 and four new points started together (eight runs at once, 2026-12-24) | 759.8 s (tt), 752.8 s (ff_hot 125 C) | 679.6 s (tt), 646.5 s (ff_hot 125 C) | 0.89, 0.86 |

Against the unit measured lightly loaded (567.7 s) the CI run's sum is 12.33 step-1 points, over
the 11.5 that the issue sets; against the unit measured under CI's own load of eight runs at once
(759.8 s) it is 9.2, and against a unit scaled from the CI run's own whole points by the
side-by-side ratio (their mean, 595 s, over 0.87: 684 s) it is 10.2. The whole point itself is
0.86..0.89 of a step-1 point under every load measured (target 0.9). Where a 2-core machine of
the slower kind runs CI, no plan with these rows lands in 120 minutes (architecture, CI time).


## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, KLayout,
Magic and Netgen, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off
command, which the project needs and does not contain. `signoff run` ends with one verdict line;
only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that failed is on the
pending list).

Run the main job, the whole circuit at the typical corner (the drawn core drawn and extracted,
production trim emulated at -25, 50 and 125 C, then the calibrated circuit at 27 C with k = 6; it
prints the trimmed coefficients, the code, the output frequency and its error):

    make run

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` does the same on a fresh machine: it installs numpy, scipy and pytest into a venv of its
own, builds the co-simulation library from rtl/, the drawn core's GDS and its extracted netlists,
runs `make test`, prints signoff/pending and its own wall time. While designing,
`make sim BENCH=ldo_loop CORNER=tt` runs one bench at one corner. Recorded runs, not in CI:
`make converge`, `make supply-order`, `make trim-check` (below).

## How the whole-circuit bench works

`benches/whole.py` writes two kinds of deck that hold the same kit devices in the same order (the
analog top, a kit buffer on VDD for each enable, a kit buffer at the root of each clock tree, a
kit buffer on clk_out), so that one seed draws the same mismatch in all four runs of a point
(tests/test_same_draw.py checks the drawn threshold of ring and buffer devices):

- Three trim runs at -25, 50 and 125 C (VDDA = VDD = 1.2 V) emulate the production trim on the
  analog top alone, its enables driven by the kit buffers from sources: no logic, no reset
  sequence, no power-up. Each starts from the operating point with the supplies up; the HRRO
  starts at once (run mode) and fHRRO is measured over 0.3 us after W_ON HRRO edges; then RRO and
  CRO are enabled and, W_ON HRRO edges later, R = fRRO/fCRO over five CRO periods gives
  N = round(1024 R) (what a k = 10 count gives within one count). The rail's drift over each
  window is printed (at most 0.011 mV in this step's runs). The exact quadratic through
  (N_i, fHRRO_i / 1 MHz) is quantised to the pin formats (model/sactick_model.py).
- The final run at the row's corner and temperature: the whole circuit with the logic in d_cosim
  through Verilator (build/cosim/sactick_cosim.so, built by scripts/build_cosim.sh from rtl/),
  supplies from zero through 10 Ω in 0.6 us, rst_n low through the ramp, then high, low, high;
  k = 6, the trimmed coefficients; calibration and three output periods. It prints err_pct (the
  worst of the three periods) and each period's signed error, works, idd_ua, n_count, code,
  rail_win_mv (the mean rail over the count window against the settled calibration-mode rail)
  and rail_err_mv (the rail at the first output edge against the settled run-mode rail).

The product's waits, in HRRO cycles (rtl/sactick_pkg.sv), come from ldo_loop's count of HRRO
edges within each step of the rail's settling to 0.25 mV at the five corners: start-up 130..513,
rings on 83..131, rings off 84..129; W_UP = 768, W_ON = W_OFF = 224.

Every deck whose ring frequency enters a figure takes its maximum time step from
benches/timestep.inc (200 ps, trapezoidal, reltol 1e-3, xtrtol 7 for d_cosim): the 3-stage HRRO
then reads about 0.6 % low against 50 ps, the same in trim and final run (`make converge`).

Production trim (for the datasheet): at -25, 50 and 125 C, VDDA = VDD = 1.2 V, set c2 = c1 = 0,
c0 = 256 (raw 256·2^8), release rst_n with cal_k10 = 1; read N from n_count and
fHRRO = 256·f(clk_out); fit the exact quadratic through (N_i, fHRRO_i / 1 MHz); quantise to the
pin formats (c2 LSB 2^-40, c1 LSB 2^-24, c0 LSB 2^-8, two's complement, 32 bits each). Hold
rst_n low until both supplies are within 1.14..1.26 V.

## Documents

- [doc/design_review.rst](doc/design_review.rst): each fault found in the plan and in the
  reviews, its fix and the run that answers it.
- [doc/failures.md](doc/failures.md): each design failure met, with its cause and fix.
- [signoff/pending](signoff/pending): every row not met and every part not built yet.
