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

RESULTS_TABLE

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
  mode after W_ON (what a k = 10 count gives within one count), and fHRRO measured over the last
  0.4 us before the rings are enabled, where the rail and every load are as in run mode. The
  exact quadratic through (N_i, fHRRO_i / 1 MHz) is quantised to the pin formats
  (model/sactick_model.py).
- The final run at the row's corner and temperature, k = 6, with those coefficients, runs
  calibration and three output periods.

The runs differ only in temperature, supply and pin values, so a mismatch sample draws the same
devices in all four (tests/test_same_draw.py). ngspice's time step is capped at 120 ps
(trapezoidal, reltol 1e-3): a 3-stage ring then reads 0.2 % low against a 10 ps step, the same
in trim and final run (doc/failures.md).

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
