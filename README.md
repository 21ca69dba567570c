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

This is the first step of the build: the whole circuit as first-cut transistors, calibrating and
clocking at the typical corner. Corners, mismatch, the Python model, the logic's own bench and
flow, and the drawn core are the next steps; what is not met or not built yet is listed in
[signoff/pending](signoff/pending).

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
| spice/ldo.sp | ring rail regulator: 5T OTA, PMOS pass device, Miller cap with rppd nulling resistor, cap_cmim decoupling |
| spice/rro.sp, hrro.sp, cro.sp | the three rings on sg13_lv devices (7 and 3 inverter stages, 5 NOR4 stages) |
| spice/lvlshift.sp | cross-coupled level shifter from the rail to VDDA |
| spice/sactick_analog.sp | the analog top |
| rtl/*.sv | calibration logic (sequencer, counters, shift-and-add evaluation, divider) |

## Results

All figures below come from the schematic (no layout is drawn yet) and from one run:
**CI run of 2026-12-23** (`.ci/run` on a clean clone of commit 8b3fb55, `signoff run
signoff/sactick.toml`, build/signoff/sactick/report.json), unless the row says otherwise. The
model, the logic's own bench and flow, and the drawn core are not built yet (signoff/pending).

| row | limit | figure | where | kind |
|---|---|---|---|---|
| acc_model_k10: model, k = 10, -25..125 C, 1.14..1.26 V | ±1.5 % | not built (step 2) | | model |
| acc_tt_0_85: output error, tt, 1.2 V, k = 6 | ±1.0 % | 0.080 % (0 C), 0.188 % (85 C) | tt | schematic |
| acc_corners: output error, k = 6 | ±2.0 % | 0.137 % tt, 0.288 % ss_cold, 0.367 % ss_hot, 0.065 % ff_cold, 0.144 % ff_hot | five corners | schematic |
| hrro_supply: HRRO change over 1.14..1.26 V | ±0.75 % | 0.340 % (fHRRO 300.6 MHz at 1.2 V) | tt, 27 C | schematic |
| ldo_pm: regulator phase margin, worst ring load | ≥ 45° | 74.5° tt, 85.9° ss_cold, 69.4° ss_hot, 75.2° ff_cold, 62.9° ff_hot (the bleeder-only load is the worst at each) | five corners | schematic |
| bias_startup: to 95 % after a 10 us ramp | ≤ 5 us | 0 us (tt, ss_hot, ff_cold, ff_hot), 0.96 us (ss_cold) | five corners | schematic |
| bias_startup_mc | ≤ 5 us | 0 us in every sample | tt, 5 samples | schematic |
| idd_analog: VDDA current once calibrated | ≤ 32 uA | 21.1 uA | tt | schematic |
| works_tt: calibrates, three periods near 1 MHz | 1 | 1 (f_out 1000.66 kHz, duty 49.8 %, code 299, n_count 15360) | tt | schematic |
| works_corners | 1 | 1 at all five corners | five corners | schematic |
| acc_mc: output error over mismatch, own trim each | ±2.0 % | 0.149 %, 0.223 %, 0.129 % (works = 1 in each) | tt, 3 samples | schematic |
| model_agrees: model against transistors | ±0.5 % | not built (step 2) | | model |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_routed | 0 failures, 0 unknowns, slack ≥ 0, 0 violations | not built (step 2) | | logic |
| stretch: acc_model_1v2 (±0.5 %), jitter (≤ 5 ns), drift_uncompensated | | not built (step 2) | | model |

Also measured in that run (no row holds them): the rail's error at the first output edge,
rail_err_mv, 0.44 to 1.44 mV (design review R2 aims at 0.25 mV: the waits W_ON and W_OFF are short
of the rail's settling, an open item); at tt the trim fitted c2 = 11355944, c1 = -5607692,
c0 = 767108 (raw pin values) from N = 14753, 15572, 16123 and fHRRO = 313.34, 296.11,
292.31 MHz at -25, 50 and 125 C.

The first whole run (one point: three trim runs and the final run, about 16 us simulated in the
final run) took 1753 s on one core of this 8-core machine with eight such runs at once; the
deck holds 127 MOS devices in the analog top, 5 rppd, 2 cap_cmim and six kit buffers (24 MOS),
plus the logic in d_cosim. That is about 29 core-minutes a point against the architecture's 10
(design review R8: open). The whole CI run took 3196 s (53 min) on this 8-core machine; on a 2-core machine the ten whole points alone would need about 150 minutes, over CI's 120 (open, R8).

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Python 3 with
numpy, scipy and pytest, and `signoff`, the project's sign-off command. `signoff run` ends with
one verdict line; only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything that
failed is on the pending list).

Run the main job, the whole circuit at the typical corner (production trim emulated at -25, 50
and 125 C, then the calibrated circuit at 27 C with k = 6; it prints the trimmed coefficients,
the code, the output frequency and its error):

    make run

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` does the same on a fresh machine: it installs numpy, scipy and pytest into a venv of its
own, builds the co-simulation library from rtl/, runs `make test`, prints signoff/pending and its
own wall time. While designing, `make sim BENCH=ldo_loop CORNER=tt` runs one bench at one corner.

## How the whole-circuit bench works

`benches/whole.py` writes one deck text for four ngspice runs: the analog top as transistors
with its leaf cells, the kit's standard cells at the analog-digital boundary (a kit buffer on VDD
for each enable, a kit buffer as the root of each clock tree, a kit buffer on clk_out), and the
logic in d_cosim through Verilator (build/cosim/sactick_cosim.so, built by scripts/build_cosim.sh
from rtl/). The supplies ramp from zero through 10 Ω; rst_n is low through the ramp, then goes
high, low, high.

- Three trim runs at -25, 50 and 125 C (VDDA = VDD = 1.2 V, c2 = c1 = 0, c0 = 256) emulate the
  production trim: N = round(1024·fRRO/fCRO) from the ring frequencies measured in calibration
  mode after W_ON (what a k = 10 count gives within one count), and fHRRO measured in run mode:
  after the ratio window the run pulls rst_n low (a reset in mid-calibration stops the RRO and
  CRO, as the sequencer does), waits W_OFF HRRO cycles and measures the HRRO. The exact quadratic
  through (N_i, fHRRO_i / 1 MHz) is quantised to the pin formats (model/sactick_model.py).
- The final run at the row's corner and temperature, k = 6, with those coefficients, runs
  calibration and three output periods.

The runs differ only in temperature, supply and pin values, so a mismatch sample draws the same
devices in all four (tests/test_same_draw.py). ngspice's time step is capped at 200 ps
(trapezoidal, reltol 1e-3, xtrtol 7): a 3-stage ring then reads about 0.5 % low against a 10 ps
step, the same in trim and final run (doc/failures.md).

Production trim (for the datasheet): at -25, 50 and 125 C, VDDA = VDD = 1.2 V, set c2 = c1 = 0,
c0 = 256 (raw 256·2^8), release rst_n with cal_k10 = 1; read N from n_count and
fHRRO = 256·f(clk_out); fit the exact quadratic through (N_i, fHRRO_i / 1 MHz); quantise to the
pin formats (c2 LSB 2^-40, c1 LSB 2^-24, c0 LSB 2^-8, two's complement, 32 bits each). Hold
rst_n low until both supplies are within 1.14..1.26 V.

## Documents

- [doc/design_review.rst](doc/design_review.rst): each fault found in the plan, its fix and the
  run that answers it.
- [doc/failures.md](doc/failures.md): each design failure met, with its cause and fix.
- [signoff/pending](signoff/pending): every row not met and every part not built yet.
